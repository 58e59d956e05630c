module eqcmp8 (
    input  [7:0] a,
    input  [7:0] b,
    input        en,
    input        force_hit,
    input        inv,
    output [7:0] a_out,
    output [7:0] a_out_n,
    output [7:0] b_out,
    output [7:0] b_out_n,
    output       en_out,
    output       en_out_n,
    output       force_hit_out,
    output       force_hit_out_n,
    output       inv_out,
    output       inv_out_n,
    output       eq,
    output       eq_n
);

    // and2 tree, level 1
    wire [3:0] level_1;
    wire [3:0] level_1_n;

    // and2 tree, level 2
    wire [1:0] level_2;
    wire [1:0] level_2_n;

    // inputs to dual rail
    dcvs_spl_1 split_a_0 (.A(a[0]), .X(a_out[0]), .X_N(a_out_n[0]));
    dcvs_spl_1 split_a_1 (.A(a[1]), .X(a_out[1]), .X_N(a_out_n[1]));
    dcvs_spl_1 split_a_2 (.A(a[2]), .X(a_out[2]), .X_N(a_out_n[2]));
    dcvs_spl_1 split_a_3 (.A(a[3]), .X(a_out[3]), .X_N(a_out_n[3]));
    dcvs_spl_1 split_a_4 (.A(a[4]), .X(a_out[4]), .X_N(a_out_n[4]));
    dcvs_spl_1 split_a_5 (.A(a[5]), .X(a_out[5]), .X_N(a_out_n[5]));
    dcvs_spl_1 split_a_6 (.A(a[6]), .X(a_out[6]), .X_N(a_out_n[6]));
    dcvs_spl_1 split_a_7 (.A(a[7]), .X(a_out[7]), .X_N(a_out_n[7]));

    dcvs_spl_1 split_b_0 (.A(b[0]), .X(b_out[0]), .X_N(b_out_n[0]));
    dcvs_spl_1 split_b_1 (.A(b[1]), .X(b_out[1]), .X_N(b_out_n[1]));
    dcvs_spl_1 split_b_2 (.A(b[2]), .X(b_out[2]), .X_N(b_out_n[2]));
    dcvs_spl_1 split_b_3 (.A(b[3]), .X(b_out[3]), .X_N(b_out_n[3]));
    dcvs_spl_1 split_b_4 (.A(b[4]), .X(b_out[4]), .X_N(b_out_n[4]));
    dcvs_spl_1 split_b_5 (.A(b[5]), .X(b_out[5]), .X_N(b_out_n[5]));
    dcvs_spl_1 split_b_6 (.A(b[6]), .X(b_out[6]), .X_N(b_out_n[6]));
    dcvs_spl_1 split_b_7 (.A(b[7]), .X(b_out[7]), .X_N(b_out_n[7]));

    dcvs_spl_2 split_en (.A(en), .X(en_out), .X_N(en_out_n));
    dcvs_spl_2 split_force_hit (.A(force_hit), .X(force_hit_out), .X_N(force_hit_out_n));
    dcvs_spl_4 split_inv (.A(inv), .X(inv_out), .X_N(inv_out_n));

    // and2 tree, level 1
    // swap the rails of both input pairs, so that a gate is asserted when both of its bits are low.
    dcvs_and2_1 match_0 (.A(a_out_n[0]), .A_N(a_out[0]), .B(b_out_n[0]), .B_N(b_out[0]), .X(level_1[0]), .X_N(level_1_n[0]));
    dcvs_and2_1 match_1 (.A(a_out_n[1]), .A_N(a_out[1]), .B(b_out_n[1]), .B_N(b_out[1]), .X(level_1[1]), .X_N(level_1_n[1]));
    dcvs_and2_1 match_2 (.A(a_out_n[2]), .A_N(a_out[2]), .B(b_out_n[2]), .B_N(b_out[2]), .X(level_1[2]), .X_N(level_1_n[2]));
    dcvs_and2_1 match_3 (.A(a_out_n[3]), .A_N(a_out[3]), .B(b_out_n[3]), .B_N(b_out[3]), .X(level_1[3]), .X_N(level_1_n[3]));

    // and2 tree, level 2
    dcvs_and2_2 match_01 (.A(level_1[0]), .A_N(level_1_n[0]), .B(level_1[1]), .B_N(level_1_n[1]), .X(level_2[0]), .X_N(level_2_n[0]));
    dcvs_and2_2 match_23 (.A(level_1[2]), .A_N(level_1_n[2]), .B(level_1[3]), .B_N(level_1_n[3]), .X(level_2[1]), .X_N(level_2_n[1]));

    // and2 tree, level 3
    dcvs_and2_4 match_all (.A(level_2[0]), .A_N(level_2_n[0]), .B(level_2[1]), .B_N(level_2_n[1]), .X(eq), .X_N(eq_n));

endmodule

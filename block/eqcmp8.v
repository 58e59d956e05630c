module eqcmp8 (
    input  [7:0] a,
    input  [7:0] b,
    input        en,
    input        force_hit,
    input        inv,
    output       en_out,
    output       en_out_n,
    output       force_hit_out,
    output       force_hit_out_n,
    output       eq,
    output       eq_n
);

    // inputs to dual rail
    wire [7:0] a_rail;
    wire [7:0] a_rail_n;
    wire [7:0] b_rail;
    wire [7:0] b_rail_n;
    wire inv_rail;
    wire inv_rail_n;

    // b ^ inv, then a ^ b ^ inv
    wire [7:0] b_inv;
    wire [7:0] b_inv_n;
    wire [7:0] differ;
    wire [7:0] differ_n;

    // and2 tree, levels 1 and 2
    wire [3:0] level_1;
    wire [3:0] level_1_n;
    wire [1:0] level_2;
    wire [1:0] level_2_n;

    // inputs to dual rail
    dcvs_spl_1 split_a_0 (.A(a[0]), .X(a_rail[0]), .X_N(a_rail_n[0]));
    dcvs_spl_1 split_a_1 (.A(a[1]), .X(a_rail[1]), .X_N(a_rail_n[1]));
    dcvs_spl_1 split_a_2 (.A(a[2]), .X(a_rail[2]), .X_N(a_rail_n[2]));
    dcvs_spl_1 split_a_3 (.A(a[3]), .X(a_rail[3]), .X_N(a_rail_n[3]));
    dcvs_spl_1 split_a_4 (.A(a[4]), .X(a_rail[4]), .X_N(a_rail_n[4]));
    dcvs_spl_1 split_a_5 (.A(a[5]), .X(a_rail[5]), .X_N(a_rail_n[5]));
    dcvs_spl_1 split_a_6 (.A(a[6]), .X(a_rail[6]), .X_N(a_rail_n[6]));
    dcvs_spl_1 split_a_7 (.A(a[7]), .X(a_rail[7]), .X_N(a_rail_n[7]));

    dcvs_spl_1 split_b_0 (.A(b[0]), .X(b_rail[0]), .X_N(b_rail_n[0]));
    dcvs_spl_1 split_b_1 (.A(b[1]), .X(b_rail[1]), .X_N(b_rail_n[1]));
    dcvs_spl_1 split_b_2 (.A(b[2]), .X(b_rail[2]), .X_N(b_rail_n[2]));
    dcvs_spl_1 split_b_3 (.A(b[3]), .X(b_rail[3]), .X_N(b_rail_n[3]));
    dcvs_spl_1 split_b_4 (.A(b[4]), .X(b_rail[4]), .X_N(b_rail_n[4]));
    dcvs_spl_1 split_b_5 (.A(b[5]), .X(b_rail[5]), .X_N(b_rail_n[5]));
    dcvs_spl_1 split_b_6 (.A(b[6]), .X(b_rail[6]), .X_N(b_rail_n[6]));
    dcvs_spl_1 split_b_7 (.A(b[7]), .X(b_rail[7]), .X_N(b_rail_n[7]));

    dcvs_spl_2 split_en (.A(en), .X(en_out), .X_N(en_out_n));
    dcvs_spl_2 split_force_hit (.A(force_hit), .X(force_hit_out), .X_N(force_hit_out_n));
    dcvs_spl_4 split_inv (.A(inv), .X(inv_rail), .X_N(inv_rail_n));

    // b ^ inv, with inv on the B pair of every gate
    dcvs_xor2_1 invert_0 (.A(b_rail[0]), .A_N(b_rail_n[0]), .B(inv_rail), .B_N(inv_rail_n), .X(b_inv[0]), .X_N(b_inv_n[0]));
    dcvs_xor2_1 invert_1 (.A(b_rail[1]), .A_N(b_rail_n[1]), .B(inv_rail), .B_N(inv_rail_n), .X(b_inv[1]), .X_N(b_inv_n[1]));
    dcvs_xor2_1 invert_2 (.A(b_rail[2]), .A_N(b_rail_n[2]), .B(inv_rail), .B_N(inv_rail_n), .X(b_inv[2]), .X_N(b_inv_n[2]));
    dcvs_xor2_1 invert_3 (.A(b_rail[3]), .A_N(b_rail_n[3]), .B(inv_rail), .B_N(inv_rail_n), .X(b_inv[3]), .X_N(b_inv_n[3]));
    dcvs_xor2_1 invert_4 (.A(b_rail[4]), .A_N(b_rail_n[4]), .B(inv_rail), .B_N(inv_rail_n), .X(b_inv[4]), .X_N(b_inv_n[4]));
    dcvs_xor2_1 invert_5 (.A(b_rail[5]), .A_N(b_rail_n[5]), .B(inv_rail), .B_N(inv_rail_n), .X(b_inv[5]), .X_N(b_inv_n[5]));
    dcvs_xor2_1 invert_6 (.A(b_rail[6]), .A_N(b_rail_n[6]), .B(inv_rail), .B_N(inv_rail_n), .X(b_inv[6]), .X_N(b_inv_n[6]));
    dcvs_xor2_1 invert_7 (.A(b_rail[7]), .A_N(b_rail_n[7]), .B(inv_rail), .B_N(inv_rail_n), .X(b_inv[7]), .X_N(b_inv_n[7]));

    // a ^ b ^ inv, asserted where the bits differ, on drive 1, which is the
    // faster at these loads, and on drive 2 once, so that the block places it
    dcvs_xor2_1 compare_0 (.A(a_rail[0]), .A_N(a_rail_n[0]), .B(b_inv[0]), .B_N(b_inv_n[0]), .X(differ[0]), .X_N(differ_n[0]));
    dcvs_xor2_1 compare_1 (.A(a_rail[1]), .A_N(a_rail_n[1]), .B(b_inv[1]), .B_N(b_inv_n[1]), .X(differ[1]), .X_N(differ_n[1]));
    dcvs_xor2_1 compare_2 (.A(a_rail[2]), .A_N(a_rail_n[2]), .B(b_inv[2]), .B_N(b_inv_n[2]), .X(differ[2]), .X_N(differ_n[2]));
    dcvs_xor2_1 compare_3 (.A(a_rail[3]), .A_N(a_rail_n[3]), .B(b_inv[3]), .B_N(b_inv_n[3]), .X(differ[3]), .X_N(differ_n[3]));
    dcvs_xor2_1 compare_4 (.A(a_rail[4]), .A_N(a_rail_n[4]), .B(b_inv[4]), .B_N(b_inv_n[4]), .X(differ[4]), .X_N(differ_n[4]));
    dcvs_xor2_1 compare_5 (.A(a_rail[5]), .A_N(a_rail_n[5]), .B(b_inv[5]), .B_N(b_inv_n[5]), .X(differ[5]), .X_N(differ_n[5]));
    dcvs_xor2_1 compare_6 (.A(a_rail[6]), .A_N(a_rail_n[6]), .B(b_inv[6]), .B_N(b_inv_n[6]), .X(differ[6]), .X_N(differ_n[6]));
    dcvs_xor2_2 compare_7 (.A(a_rail[7]), .A_N(a_rail_n[7]), .B(b_inv[7]), .B_N(b_inv_n[7]), .X(differ[7]), .X_N(differ_n[7]));

    // and2 tree, level 1, with the rails of both pairs swapped, so that a gate is asserted when neither of its bits differs
    dcvs_and2_1 match_0 (.A(differ_n[0]), .A_N(differ[0]), .B(differ_n[1]), .B_N(differ[1]), .X(level_1[0]), .X_N(level_1_n[0]));
    dcvs_and2_1 match_1 (.A(differ_n[2]), .A_N(differ[2]), .B(differ_n[3]), .B_N(differ[3]), .X(level_1[1]), .X_N(level_1_n[1]));
    dcvs_and2_1 match_2 (.A(differ_n[4]), .A_N(differ[4]), .B(differ_n[5]), .B_N(differ[5]), .X(level_1[2]), .X_N(level_1_n[2]));
    dcvs_and2_1 match_3 (.A(differ_n[6]), .A_N(differ[6]), .B(differ_n[7]), .B_N(differ[7]), .X(level_1[3]), .X_N(level_1_n[3]));

    // and2 tree, level 2
    dcvs_and2_2 match_01 (.A(level_1[0]), .A_N(level_1_n[0]), .B(level_1[1]), .B_N(level_1_n[1]), .X(level_2[0]), .X_N(level_2_n[0]));
    dcvs_and2_2 match_23 (.A(level_1[2]), .A_N(level_1_n[2]), .B(level_1[3]), .B_N(level_1_n[3]), .X(level_2[1]), .X_N(level_2_n[1]));

    // and2 tree, level 3
    dcvs_and2_4 match_all (.A(level_2[0]), .A_N(level_2_n[0]), .B(level_2[1]), .B_N(level_2_n[1]), .X(eq), .X_N(eq_n));

endmodule

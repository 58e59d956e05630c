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
    output       inv_out_n
);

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

endmodule

`timescale 1ns / 1ps

module eqcmp8_tb;
    reg [7:0] a;
    reg [7:0] b;
    reg en;
    reg force_hit;
    reg inv;
    wire [7:0] a_out;
    wire [7:0] a_out_n;
    wire [7:0] b_out;
    wire [7:0] b_out_n;
    wire en_out;
    wire en_out_n;
    wire force_hit_out;
    wire force_hit_out_n;
    wire inv_out;
    wire inv_out_n;
    wire eq;
    wire eq_n;
    integer vector;
    integer errors;

    eqcmp8 dut (
        .a(a), .b(b), .en(en), .force_hit(force_hit), .inv(inv),
        .a_out(a_out), .a_out_n(a_out_n), .b_out(b_out), .b_out_n(b_out_n),
        .en_out(en_out), .en_out_n(en_out_n),
        .force_hit_out(force_hit_out), .force_hit_out_n(force_hit_out_n),
        .inv_out(inv_out), .inv_out_n(inv_out_n),
        .eq(eq), .eq_n(eq_n)
    );

    // every value of a and b, with the single-ended inputs from their low bits
    initial begin
        errors = 0;
        for (vector = 0; vector < 65536; vector = vector + 1) begin
            a = vector[7:0];
            b = vector[15:8];
            en = vector[0];
            force_hit = vector[1];
            inv = vector[2];
            #5;
            if (a_out !== a || a_out_n !== ~a || b_out !== b || b_out_n !== ~b
                    || en_out !== en || en_out_n !== !en
                    || force_hit_out !== force_hit || force_hit_out_n !== !force_hit
                    || inv_out !== inv || inv_out_n !== !inv) begin
                errors = errors + 1;
                if (errors <= 5)
                    $display("FAIL splitters at a=%h b=%h", a, b);
            end
            if (eq !== (a[3:0] == 0 && b[3:0] == 0) || eq_n !== !(a[3:0] == 0 && b[3:0] == 0)) begin
                errors = errors + 1;
                if (errors <= 5)
                    $display("FAIL eq=%b eq_n=%b at a=%h b=%h", eq, eq_n, a, b);
            end
        end
        $display("%0d vectors, %0d errors", vector, errors);
        if (errors == 0)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end
endmodule

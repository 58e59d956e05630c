`timescale 1ns / 1ps

module eqcmp8_tb;
    // Each vector holds for 10 ns and is checked 5 ns after it is applied,
    // past the slowest path of the models' delays. An output that moves
    // after the check fails the vector.
    localparam settle = 5;
    localparam hold = 5;

    reg [7:0] a;
    reg [7:0] b;
    reg en;
    reg force_hit;
    reg inv;
    wire en_out;
    wire en_out_n;
    wire force_hit_out;
    wire force_hit_out_n;
    wire eq;
    wire eq_n;

    reg settled;
    integer checks;
    integer errors;
    integer word;
    integer position;
    integer flip;
    reg [7:0] words [0:7];

    eqcmp8 dut (
        .a(a), .b(b), .en(en), .force_hit(force_hit), .inv(inv),
        .en_out(en_out), .en_out_n(en_out_n),
        .force_hit_out(force_hit_out), .force_hit_out_n(force_hit_out_n),
        .eq(eq), .eq_n(eq_n)
    );

    // the comparator's function
    function expected_eq;
        input [7:0] a;
        input [7:0] b;
        input inv;
        begin
            expected_eq = a == (b ^ {8{inv}});
        end
    endfunction

    task report;
        input [8*24-1:0] what;
        begin
            errors = errors + 1;
            if (errors <= 10)
                $display("FAIL %0s at a=%h b=%h inv=%b: eq=%b eq_n=%b", what, a, b, inv, eq, eq_n);
        end
    endtask

    // one vector, with en and force_hit from the count of checks
    task apply;
        input [7:0] a_value;
        input [7:0] b_value;
        input inv_value;
        begin
            settled = 0;
            a = a_value;
            b = b_value;
            inv = inv_value;
            en = checks[0];
            force_hit = checks[1];
            #settle;
            checks = checks + 1;
            if (en_out !== en || en_out_n !== !en
                    || force_hit_out !== force_hit || force_hit_out_n !== !force_hit)
                report("splitter rails");
            if (eq !== expected_eq(a, b, inv) || eq_n !== !expected_eq(a, b, inv))
                report("eq and eq_n");
            settled = 1;
            #hold;
        end
    endtask

    always @(en_out or en_out_n or force_hit_out or force_hit_out_n or eq or eq_n)
        if (settled)
            report("output after settling");

    initial begin
        words[0] = 8'h00;
        words[1] = 8'hff;
        words[2] = 8'h55;
        words[3] = 8'haa;
        words[4] = 8'h0f;
        words[5] = 8'hf0;
        words[6] = 8'h3c;
        words[7] = 8'h96;
        settled = 0;
        checks = 0;
        errors = 0;

        // every equal pair, with inv both ways
        for (flip = 0; flip < 2; flip = flip + 1)
            for (word = 0; word < 256; word = word + 1)
                apply(word, word ^ {8{flip[0]}}, flip[0]);

        // each single-bit difference of the words in both orders, and each word against its complement
        for (flip = 0; flip < 2; flip = flip + 1)
            for (word = 0; word < 8; word = word + 1) begin
                for (position = 0; position < 8; position = position + 1) begin
                    apply(words[word], words[word] ^ (8'b1 << position) ^ {8{flip[0]}}, flip[0]);
                    apply(words[word] ^ (8'b1 << position), words[word] ^ {8{flip[0]}}, flip[0]);
                end
                apply(words[word], ~words[word] ^ {8{flip[0]}}, flip[0]);
            end

        settled = 0;
        $display("eqcmp8_tb: %0d checks, %0d failed", checks, errors);
        if (errors != 0)
            $fatal(1, "eqcmp8_tb failed");
        $finish;
    end
endmodule

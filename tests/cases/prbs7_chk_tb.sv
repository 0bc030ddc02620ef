// Checker test: lock and polarity on PRBS7 of both polarities, no lock on PRBS15 or a constant input.
`timescale 1ns / 1ps

module prbs7_chk_tb;

    logic        clk = 0;
    logic        rst_n = 0;
    logic [15:0] d_word = '0;
    logic        word_error, locked, inverted;
    logic [15:0] errors;

    prbs7_chk dut (
        .clk (clk), .rst_n (rst_n), .d_word (d_word), .count_en (1'b1), .clear (1'b0),
        .word_error (word_error), .locked (locked), .inverted (inverted), .errors (errors)
    );

    always #4 clk = ~clk;

    // SOURCES
    logic [6:0]  prbs7_state = 7'h7F;
    logic [14:0] prbs15_state = 15'h7FFF;

    function automatic logic [15:0] next_prbs7();
        logic [15:0] bits;
        for (int n = 0; n < 16; n++) begin
            bits[n]     = prbs7_state[6] ^ prbs7_state[5];
            prbs7_state = {prbs7_state[5:0], bits[n]};
        end
        return bits;
    endfunction

    function automatic logic [15:0] next_prbs15();
        logic [15:0] bits;
        for (int n = 0; n < 16; n++) begin
            bits[n]      = prbs15_state[14] ^ prbs15_state[13];
            prbs15_state = {prbs15_state[13:0], bits[n]};
        end
        return bits;
    endfunction

    // RUNS
    int locked_words, error_words;

    task automatic run(input int kind, input int words);
        locked_words = 0;
        error_words  = 0;
        for (int word = 0; word < words; word++) begin
            @(negedge clk);
            case (kind)
                0: d_word = next_prbs7();
                1: d_word = ~next_prbs7();
                2: d_word = next_prbs15();
                default: d_word = 16'h0000;
            endcase
            #3;
            error_words += word_error;
            @(posedge clk);
            #1;
            locked_words += locked;
        end
    endtask

    initial begin
        #10 rst_n = 1;
        run(0, 40);
        $display("true_locked_words = %0d", locked_words);
        $display("true_inverted = %0d", inverted);
        $display("true_error_words = %0d", error_words);
        run(2, 200);
        $display("prbs15_locked_words = %0d", locked_words);
        $display("prbs15_error_words = %0d", error_words);
        run(1, 40);
        $display("inverted_locked_words = %0d", locked_words);
        $display("inverted_inverted = %0d", inverted);
        $display("inverted_error_words = %0d", error_words);
        run(3, 40);
        $display("constant_locked_words = %0d", locked_words);
        $finish;
    end

endmodule

// Reset test for word_2to1: outputs known through a reset with clk250 stopped, then words checked.
`timescale 1ns / 1ps

module word_2to1_reset_tb;

    logic        clk250 = 1'b0;
    logic        clk_run = 1'b0;
    logic        rst_n;
    logic [7:0]  d_byte = 'x;
    logic [7:0]  err_byte = 'x;
    logic        clk125;
    logic [15:0] d_word;
    logic [15:0] err_word;

    int unknown = 0;
    int wrong = 0;
    int words = 0;
    logic checking = 1'b0;

    word_2to1 dut (.*);

    always #2 if (clk_run) clk250 = ~clk250;

    task automatic check_known(string when);
        if (^{clk125, d_word, err_word} === 1'bx) begin
            unknown++;
            $display("unknown output %s: clk125=%b d_word=%h err_word=%h", when, clk125, d_word, err_word);
        end
    endtask

    // BYTE SOURCE
    // Bytes launch shortly after each rising edge, as from the demux. Byte n carries n in the
    // data lane and its complement in the error lane.
    logic [7:0] count = 8'd0;
    always @(posedge clk250) begin
        #0.3;
        d_byte   <= count;
        err_byte <= ~count;
        count    <= count + 8'd1;
    end

    // WORD CHECK
    // The first word after reset still holds a cleared byte, so checking starts later.
    always @(posedge clk125) if (checking) begin
        #0.5;
        check_known("at a word edge");
        if (d_word[15:8] != d_word[7:0] + 8'd1 || err_word != ~d_word) begin
            wrong++;
            $display("wrong word %h %h", d_word, err_word);
        end
        words++;
    end

    initial begin
        // RESET WITH THE CLOCK STOPPED
        rst_n = 1'b0;
        #1 check_known("in reset, clock stopped low");
        clk250 = 1'b1;
        #5 check_known("in reset, clock stopped high");
        clk250 = 1'b0;
        #20 rst_n = 1'b1;
        #5 check_known("after release, clock still stopped");

        // CLOCK STARTS
        clk_run = 1'b1;
        #10 checking = 1'b1;
        #400;
        check_known("after 400 ns");

        // RESET AGAIN WHILE RUNNING
        clk_run = 1'b0;
        rst_n = 1'b0;
        #3 check_known("in the second reset");
        if (d_word !== '0 || err_word !== '0 || clk125 !== 1'b0) begin
            wrong++;
            $display("second reset did not clear the outputs");
        end

        $display("words_checked = %0d", words);
        $display("word_errors = %0d", wrong);
        $display("reset_unknown_outputs = %0d", unknown);
        if (unknown != 0 || wrong != 0 || words < 40)
            $fatal(1, "word_2to1 reset test failed");
        $finish;
    end

endmodule

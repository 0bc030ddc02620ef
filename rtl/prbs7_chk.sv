// Self-synchronising PRBS7 checker on the 16-bit word with a saturating error counter.
`timescale 1ns / 1ps

module prbs7_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] d_word,   // bit 0 is the earliest bit
    input  logic        count_en,
    input  logic        clear,
    output logic        word_error,  // a mismatch in this word, counted or not
    output logic [15:0] errors
);

    // PREDICTION
    // Each bit is checked against bits n-6 and n-7 of the received stream itself, so a single
    // wrong bit counts up to three times.
    logic [6:0]  history;   // bits 9 to 15 of the previous word
    logic [22:0] stream;
    logic [15:0] mismatch;

    assign stream = {d_word, history};

    always_comb begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
            mismatch[bit_index] = stream[bit_index + 7] ^ stream[bit_index + 1] ^ stream[bit_index];
    end

    assign word_error = |mismatch;

    // WORD COUNT
    logic [4:0] word_errors;

    always_comb begin
        word_errors = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            word_errors = word_errors + 5'(mismatch[bit_index]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            history <= '0;
        else
            history <= d_word[15:9];
    end

    // SATURATING COUNTER
    logic [4:0] pending;
    logic       pending_valid;
    logic [16:0] total;

    assign total = {1'b0, errors} + 17'(pending);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending       <= '0;
            pending_valid <= 1'b0;
            errors        <= '0;
        end else begin
            pending       <= word_errors;
            pending_valid <= count_en;
            if (clear)
                errors <= '0;
            else if (pending_valid)
                errors <= total[16] ? 16'hFFFF : total[15:0];
        end
    end

endmodule

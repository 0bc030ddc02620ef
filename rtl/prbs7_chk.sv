// Self-synchronising PRBS7 checker of either polarity with a saturating error counter.
`timescale 1ns / 1ps

module prbs7_chk #(
    parameter int LOCK_WORDS   = 4,  // clean words in a row at one polarity to lock
    parameter int UNLOCK_WORDS = 4   // words in a row with a mismatch to unlock
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] d_word,      // bit 0 is the earliest bit
    input  logic        count_en,
    input  logic        clear,
    output logic        word_error,  // unlocked, or a mismatch in this word, counted or not
    output logic        locked,
    output logic        inverted,    // polarity of the last lock
    output logic [15:0] errors
);

    // PREDICTION
    // Each bit is checked against bits n-6 and n-7 of the received stream itself, so a single
    // wrong bit counts up to three times. Inverted PRBS7 gives a syndrome of all ones.
    logic [6:0]  history;   // bits 9 to 15 of the previous word
    logic [22:0] stream;
    logic [15:0] syndrome;
    logic [15:0] mismatch;

    assign stream = {d_word, history};

    always_comb begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
            syndrome[bit_index] = stream[bit_index + 7] ^ stream[bit_index + 1] ^ stream[bit_index];
    end

    assign mismatch   = syndrome ^ {16{inverted}};
    assign word_error = !locked || |mismatch;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            history <= '0;
        else
            history <= d_word[15:9];
    end

    // POLARITY LOCK
    // A constant word fits the recurrence at either polarity but never occurs in PRBS7, so it does
    // not count towards lock.
    logic       varied, clean_true, clean_inverted;
    logic [2:0] clean_words, dirty_words;
    logic       run_inverted;

    assign varied         = d_word != 16'h0000 && d_word != 16'hFFFF;
    assign clean_true     = varied && syndrome == 16'h0000;
    assign clean_inverted = varied && syndrome == 16'hFFFF;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked       <= 1'b0;
            inverted     <= 1'b0;
            run_inverted <= 1'b0;
            clean_words  <= '0;
            dirty_words  <= '0;
        end else if (locked) begin
            if (!(|mismatch))
                dirty_words <= '0;
            else if (dirty_words == 3'(UNLOCK_WORDS - 1)) begin
                locked      <= 1'b0;
                clean_words <= '0;
                dirty_words <= '0;
            end else
                dirty_words <= dirty_words + 3'd1;
        end else if (clean_true || clean_inverted) begin
            run_inverted <= clean_inverted;
            if (clean_words != 3'd0 && run_inverted != clean_inverted)
                clean_words <= 3'd1;
            else if (clean_words == 3'(LOCK_WORDS - 1)) begin
                locked      <= 1'b1;
                inverted    <= clean_inverted;
                clean_words <= '0;
            end else
                clean_words <= clean_words + 3'd1;
        end else
            clean_words <= '0;
    end

    // WORD COUNT
    logic [4:0] word_errors;

    always_comb begin
        word_errors = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            word_errors = word_errors + 5'(mismatch[bit_index]);
    end

    // SATURATING COUNTER
    // Mismatches count against the polarity of the last lock, locked or not, so that traffic or a
    // slipping loop still shows in the count.
    logic [4:0]  pending;
    logic        pending_valid;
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

// Bring-up sequencer: start-up wait, data-slicer calibration, acquisition, lock and tracking.
`timescale 1ns / 1ps

module seq #(
    parameter int CAL_SETTLE       = 8,    // words after a trim change before counting
    parameter int CAL_COUNT        = 8,    // words counted for each trim decision
    parameter int CAL_LIMIT        = 1024, // words allowed for the whole calibration
    parameter int WINDOW           = 64,   // words in one lock window
    parameter int LOCK_VOTES       = 48,   // largest magnitude of the window's vote sum
    parameter int LOCK_DRIFT       = 512,  // integral change over a window, half a step over the next
    parameter int LOCK_INFORMATIVE = 32,   // fewest informative samples in each phase
    parameter int LOCK_EACH_SIGN   = 8,    // fewest samples of each e sign at d = +1 in each phase
    parameter int DLEV_FLOOR       = 36,   // lowest dlev code that counts as a data level
    parameter int LOCK_WINDOWS     = 4,    // passing windows in a row to declare lock
    parameter int LOSS_WINDOWS     = 8     // failing windows in a row to drop lock
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [20:0] startup_wait,
    input  logic [15:0] acquire_limit,

    input  logic [15:0] d_word,
    input  logic signed [5:0]  votes,
    input  logic [3:0]  informative_ev,
    input  logic [3:0]  informative_od,
    input  logic [3:0]  e_high_ev,
    input  logic [3:0]  e_high_od,
    input  logic [3:0]  e_low_ev,
    input  logic [3:0]  e_low_od,
    input  logic signed [17:0] integral,
    input  logic [5:0]  dlev_ev,
    input  logic [5:0]  dlev_od,

    output logic        cal,
    output logic [5:0]  trim_ev,
    output logic [5:0]  trim_od,
    output logic        hold,
    output logic        dlev_load,
    output logic        integral_load,
    output logic [1:0]  integral_start,
    output logic        locked,
    output logic [15:0] status
);

    // STATES
    typedef enum logic [2:0] {
        WAIT    = 3'd0,
        CAL     = 3'd1,
        SETTLE  = 3'd2,
        ACQUIRE = 3'd3,
        TRACK   = 3'd4,
        FAILED  = 3'd5
    } state_t;

    state_t      state;
    logic [20:0] timer;       // words spent in the state
    logic        fail_ev, fail_od;
    logic        cal_timeout, acquire_timeout, lock_lost;

    assign hold   = !(state == ACQUIRE || state == TRACK);
    assign locked = state == TRACK;
    assign status = {7'd0, lock_lost, acquire_timeout, cal_timeout, fail_od, fail_ev, locked, state};

    // TRIM SEARCH
    // Successive approximation from the top bit. With cal asserted the slicer sees only its own
    // offset, and a majority of ones means the threshold is still too low, so the bit is kept.
    logic [2:0]  search_bit;    // bit under trial, 6 when the search is done
    logic [5:0]  search_ev, search_od;
    logic [4:0]  step_words;
    logic [6:0]  ones_ev, ones_od;
    logic [3:0]  word_ones_ev, word_ones_od;
    logic        counting;

    assign counting = step_words >= 5'(CAL_SETTLE);

    always_comb begin
        word_ones_ev = '0;
        word_ones_od = '0;
        for (int bit_index = 0; bit_index < 16; bit_index += 2) begin
            word_ones_ev = word_ones_ev + 4'(d_word[bit_index]);
            word_ones_od = word_ones_od + 4'(d_word[bit_index + 1]);
        end
    end

    // The bit is decided on the last counted word, so that word's ones are added here.
    logic [5:0] next_ev, next_od;

    assign next_ev = (ones_ev + 7'(word_ones_ev) > 7'(4 * CAL_COUNT)) ? trim_ev : search_ev;
    assign next_od = (ones_od + 7'(word_ones_od) > 7'(4 * CAL_COUNT)) ? trim_od : search_od;

    // LOCK WINDOW
    logic [6:0]  window_words;
    logic signed [11:0] window_votes;
    logic [9:0]  window_informative_ev, window_informative_od;
    logic [9:0]  window_high_ev, window_high_od, window_low_ev, window_low_od;
    logic signed [17:0] window_integral;
    logic [3:0]  pass_count, fail_count;
    logic        window_end, window_pass;
    logic signed [18:0] drift;

    assign window_end = window_words == 7'(WINDOW - 1);
    assign drift      = 19'(integral) - 19'(window_integral);

    assign window_pass = (window_votes <= 12'(LOCK_VOTES)) && (window_votes >= -12'(LOCK_VOTES))
                      && (drift <= 19'(LOCK_DRIFT)) && (drift >= -19'(LOCK_DRIFT))
                      && (window_informative_ev >= 10'(LOCK_INFORMATIVE))
                      && (window_informative_od >= 10'(LOCK_INFORMATIVE))
                      && (window_high_ev >= 10'(LOCK_EACH_SIGN)) && (window_low_ev >= 10'(LOCK_EACH_SIGN))
                      && (window_high_od >= 10'(LOCK_EACH_SIGN)) && (window_low_od >= 10'(LOCK_EACH_SIGN))
                      && (dlev_ev >= 6'(DLEV_FLOOR)) && (dlev_od >= 6'(DLEV_FLOOR));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_words          <= '0;
            window_votes          <= '0;
            window_informative_ev <= '0;
            window_informative_od <= '0;
            window_high_ev        <= '0;
            window_high_od        <= '0;
            window_low_ev         <= '0;
            window_low_od         <= '0;
            window_integral       <= '0;
        end else if (hold || window_end) begin
            window_words          <= '0;
            window_votes          <= '0;
            window_informative_ev <= '0;
            window_informative_od <= '0;
            window_high_ev        <= '0;
            window_high_od        <= '0;
            window_low_ev         <= '0;
            window_low_od         <= '0;
            window_integral       <= integral;
        end else begin
            window_words          <= window_words + 7'd1;
            window_votes          <= window_votes + 12'(votes);
            window_informative_ev <= window_informative_ev + 10'(informative_ev);
            window_informative_od <= window_informative_od + 10'(informative_od);
            window_high_ev        <= window_high_ev + 10'(e_high_ev);
            window_high_od        <= window_high_od + 10'(e_high_od);
            window_low_ev         <= window_low_ev + 10'(e_low_ev);
            window_low_od         <= window_low_od + 10'(e_low_od);
        end
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= WAIT;
            timer           <= '0;
            cal             <= 1'b0;
            trim_ev         <= 6'd32;
            trim_od         <= 6'd32;
            search_bit      <= 3'd6;
            search_ev       <= '0;
            search_od       <= '0;
            step_words      <= '0;
            ones_ev         <= '0;
            ones_od         <= '0;
            fail_ev         <= 1'b0;
            fail_od         <= 1'b0;
            cal_timeout     <= 1'b0;
            acquire_timeout <= 1'b0;
            lock_lost       <= 1'b0;
            pass_count      <= '0;
            fail_count      <= '0;
            dlev_load       <= 1'b0;
            integral_load   <= 1'b0;
            integral_start  <= 2'd0;
        end else begin
            dlev_load     <= 1'b0;
            integral_load <= 1'b0;
            timer     <= timer + 21'd1;

            if (restart && state != WAIT) begin
                // recalibrate with the CDR held
                state           <= CAL;
                timer           <= '0;
                cal             <= 1'b1;
                search_bit      <= 3'd5;
                search_ev       <= '0;
                search_od       <= '0;
                trim_ev         <= 6'd32;
                trim_od         <= 6'd32;
                step_words      <= '0;
                ones_ev         <= '0;
                ones_od         <= '0;
                fail_ev         <= 1'b0;
                fail_od         <= 1'b0;
                cal_timeout     <= 1'b0;
                acquire_timeout <= 1'b0;
                lock_lost       <= 1'b0;
            end else begin
                case (state)
                    WAIT: begin
                        if (!enable)
                            timer <= '0;
                        else if (timer >= startup_wait) begin
                            state      <= CAL;
                            timer      <= '0;
                            cal        <= 1'b1;
                            search_bit <= 3'd5;
                            search_ev  <= '0;
                            search_od  <= '0;
                            trim_ev    <= 6'd32;
                            trim_od    <= 6'd32;
                            step_words <= '0;
                            ones_ev    <= '0;
                            ones_od    <= '0;
                            dlev_load  <= 1'b1;
                        end
                    end

                    CAL: begin
                        step_words <= step_words + 5'd1;
                        if (counting) begin
                            ones_ev <= ones_ev + 7'(word_ones_ev);
                            ones_od <= ones_od + 7'(word_ones_od);
                        end
                        if (timer >= 21'(CAL_LIMIT)) begin
                            cal_timeout <= 1'b1;
                            cal         <= 1'b0;
                            state       <= FAILED;
                            timer       <= '0;
                        end else if (step_words == 5'(CAL_SETTLE + CAL_COUNT - 1)) begin
                            search_ev  <= next_ev;
                            search_od  <= next_od;
                            step_words <= '0;
                            ones_ev    <= '0;
                            ones_od    <= '0;
                            if (search_bit == 3'd0) begin
                                // a search that ends at either end of the range has not found the offset
                                trim_ev    <= next_ev;
                                trim_od    <= next_od;
                                fail_ev    <= next_ev == 6'd0 || next_ev == 6'd63;
                                fail_od    <= next_od == 6'd0 || next_od == 6'd63;
                                search_bit <= 3'd6;
                                cal        <= 1'b0;
                                state      <= SETTLE;
                                timer      <= '0;
                            end else begin
                                search_bit <= search_bit - 3'd1;
                                trim_ev    <= next_ev | (6'd1 << (search_bit - 3'd1));
                                trim_od    <= next_od | (6'd1 << (search_bit - 3'd1));
                            end
                        end
                    end

                    SETTLE: begin
                        if (fail_ev || fail_od) begin
                            state <= FAILED;
                            timer <= '0;
                        end else if (timer >= 21'(CAL_SETTLE)) begin
                            state      <= ACQUIRE;
                            timer      <= '0;
                            pass_count <= '0;
                        end
                    end

                    ACQUIRE: begin
                        if (window_end) begin
                            if (window_pass && pass_count == 4'(LOCK_WINDOWS - 1)) begin
                                state      <= TRACK;
                                timer      <= '0;
                                fail_count <= '0;
                            end
                            pass_count <= window_pass ? pass_count + 4'd1 : '0;
                        end
                        if (timer >= 21'(acquire_limit)) begin
                            // Restart the integral at -0.15 step a word, then +0.15, then 0. While
                            // cycles slip, the vote is positive over more of the UI and can hold
                            // the integral at a false frequency above the true one, so the start
                            // below zero comes first. One of the three lies within the proportional
                            // path's reach of any offset up to 250 ppm.
                            acquire_timeout <= 1'b1;
                            integral_load   <= 1'b1;
                            integral_start  <= integral_start == 2'd0 ? 2'd2 : integral_start - 2'd1;
                            timer           <= '0;
                            pass_count      <= '0;
                        end
                    end

                    TRACK: begin
                        if (window_end) begin
                            if (!window_pass && fail_count == 4'(LOSS_WINDOWS - 1)) begin
                                lock_lost  <= 1'b1;
                                state      <= ACQUIRE;
                                timer      <= '0;
                                pass_count <= '0;
                            end
                            fail_count <= window_pass ? '0 : fail_count + 4'd1;
                        end
                    end

                    default: timer <= '0;
                endcase
            end
        end
    end

endmodule

// Bring-up sequencer: start-up wait, data-slicer calibration, acquisition, lock and tracking.
`timescale 1ns / 1ps

module seq #(
    parameter int CAL_SETTLE       = 8,    // words after a trim change before counting
    parameter int CAL_COUNT        = 8,    // words counted for each trim decision
    parameter int CAL_LIMIT        = 1024, // words allowed for the whole calibration
    parameter int WINDOW           = 64,   // words in one lock window
    parameter int LOCK_VOTES       = 48,   // largest magnitude of the window's vote sum
    parameter int LOCK_DRIFT       = 512,  // integral change over a window, half a step over the next
    parameter int TRACK_STEERING   = 32,   // largest net of early and late words in a window once locked
    parameter int LOCK_INFORMATIVE = 32,   // fewest informative samples in each phase
    parameter int LOCK_EACH_SIGN   = 8,    // fewest samples of each e sign at d = +1 in each phase
    parameter int DLEV_FLOOR       = 36,   // lowest dlev code that counts as a data level
    parameter int LOCK_WINDOWS     = 4,    // passing windows in a row to declare lock
    parameter int LOSS_WINDOWS     = 8,    // failing windows in a row to drop lock
    parameter int TRAIN_SETTLE     = 8,    // words after an offset step before counting, D plus margin
    parameter int TRAIN_COUNT      = 16,   // words counted at each offset, two PRBS7 periods
    parameter int TRAIN_RUN        = 128,  // words the CDR runs between scans
    parameter int TRAIN_SETTLE_RUN = 2048, // words the CDR runs before the first scan
    parameter int SCAN_LIMIT       = 48,   // largest offset in pi steps; clean there means no edge
    parameter int DELAY_RATIO      = 29    // pi step over twice the nominal delay step, in 32nds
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
    input  logic        train_enable,
    input  logic        cdr_enable,
    input  logic        word_error,      // the checker is unlocked or found a mismatch in this word
    input  logic [5:0]  lock_point,      // the register's delay code of the mode in use
    input  logic        delay_clear,     // a write to MODE, BOOST or LOCK_POINT

    output logic        cal,
    output logic [5:0]  trim_ev,
    output logic [5:0]  trim_od,
    output logic        hold,
    output logic        dlev_load,
    output logic        integral_load,
    output logic [1:0]  integral_start,
    output logic        locked,
    output logic        freeze,
    output logic        settle,          // the integral takes its acquisition step before the first scan
    output logic signed [6:0] train_offset, // pi steps added to the CDR's code
    output logic [5:0]  data_delay,
    output logic        train_end,
    output logic [11:0] status
);

    // STATES
    typedef enum logic [2:0] {
        WAIT    = 3'd0,
        CAL     = 3'd1,
        SETTLE  = 3'd2,
        ACQUIRE = 3'd3,
        TRACK   = 3'd4,
        FAILED  = 3'd5,
        TRAIN   = 3'd6
    } state_t;

    state_t      state;
    logic [20:0] timer;       // words spent in the state
    logic        fail_ev, fail_od;
    logic        cal_timeout, acquire_timeout, lock_lost;

    logic        trained, train_done, train_fail, train_skip;

    assign hold   = !(state == ACQUIRE || state == TRACK || state == TRAIN);
    assign locked = state == TRACK || state == TRAIN;
    assign status = {train_skip, train_fail, train_done, lock_lost, acquire_timeout, cal_timeout, fail_od, fail_ev,
                     locked, state};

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
    logic signed [7:0]  window_steering;
    logic [9:0]  window_informative_ev, window_informative_od;
    logic [9:0]  window_high_ev, window_high_od, window_low_ev, window_low_od;
    logic signed [17:0] window_integral;
    logic [3:0]  pass_count, fail_count;
    logic        window_end, window_pass, lock_declared;
    logic signed [18:0] drift;

    // Once locked the integral's step times the window equals LOCK_DRIFT, so its drift cannot fail
    // a window, and TRACK judges the phase's own drift instead. A loop that slips against a wrong
    // integral can keep its votes and integral balanced over a window, but its proportional path
    // then pushes one way for most of the window. At lock the words are nearly as often early as
    // late.
    logic loop_steady;

    assign window_end  = window_words == 7'(WINDOW - 1);
    assign drift       = 19'(integral) - 19'(window_integral);
    assign loop_steady = state == TRACK
                       ? window_steering <= 8'(TRACK_STEERING) && window_steering >= -8'(TRACK_STEERING)
                       : drift <= 19'(LOCK_DRIFT) && drift >= -19'(LOCK_DRIFT);

    assign window_pass = loop_steady
                      && (window_votes <= 12'(LOCK_VOTES)) && (window_votes >= -12'(LOCK_VOTES))
                      && (window_informative_ev >= 10'(LOCK_INFORMATIVE))
                      && (window_informative_od >= 10'(LOCK_INFORMATIVE))
                      && (window_high_ev >= 10'(LOCK_EACH_SIGN)) && (window_low_ev >= 10'(LOCK_EACH_SIGN))
                      && (window_high_od >= 10'(LOCK_EACH_SIGN)) && (window_low_od >= 10'(LOCK_EACH_SIGN))
                      && (dlev_ev >= 6'(DLEV_FLOOR)) && (dlev_od >= 6'(DLEV_FLOOR));

    assign lock_declared = window_end && window_pass && pass_count == 4'(LOCK_WINDOWS - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_words          <= '0;
            window_votes          <= '0;
            window_steering       <= '0;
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
            window_steering       <= '0;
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
            window_steering       <= window_steering + (votes > 0 ? 8'sd1 : votes < 0 ? -8'sd1 : 8'sd0);
            window_informative_ev <= window_informative_ev + 10'(informative_ev);
            window_informative_od <= window_informative_od + 10'(informative_od);
            window_high_ev        <= window_high_ev + 10'(e_high_ev);
            window_high_od        <= window_high_od + 10'(e_high_od);
            window_low_ev         <= window_low_ev + 10'(e_low_ev);
            window_low_od         <= window_low_od + 10'(e_low_od);
        end
    end

    // DELAY TRAINING
    // The data slicers and the checker serve as the eye monitor here, not the error slicer, because
    // the eye that must be centred is the data slicers' own, behind their delay line. With the CDR's
    // phase frozen, the pi code is stepped outward on each side until the checker sees errors, and
    // the delay code moves by the mean of the last clean offsets. A frozen phase still advances at
    // the loop's mean rate, so a frequency offset stays followed. Training starts and ends with the
    // CDR running. Each scan opens with offset 0, and a checker that is not clean there (no PRBS7,
    // or the loop not settled) ends the training with the code in use, because scanning live
    // traffic would move the code at random.
    localparam int STEP_OFFSET = TRAIN_SETTLE + TRAIN_COUNT;
    localparam int STEP_HOLD   = 8;
    localparam int STEP_WORDS  = STEP_OFFSET + STEP_HOLD + 8;

    logic        scanning, scan_left, last_round, limit_clean, scan_dirty;
    logic [5:0]  scan_words;
    logic signed [6:0]  offset;
    logic [1:0]  round;
    logic signed [6:0]  right_edge, left_edge;
    logic signed [7:0]  edge_sum;
    logic signed [8:0]  edge_total, edges;
    logic signed [13:0] scaled, move;
    logic               averaged;
    logic signed [7:0]  moved_delay;
    logic [5:0]  trained_delay;
    logic        step_done, step_dirty, no_clean;

    // Each step holds the CDR until the loop delay has passed after the offset returns to zero, so
    // that it never sees votes from an offset code, and then lets it run a few words to take out
    // the drift of the frozen words.
    assign freeze       = state == TRAIN && cdr_enable
                       && (scanning ? scan_words < 6'(STEP_OFFSET + STEP_HOLD) : timer < 21'(STEP_HOLD));

    // The integral has not settled at lock, and near lock the vote moves so little with the phase
    // that an integral 100 LSB off holds the phase about two steps away. The CDR therefore runs
    // 2048 words with the acquisition's integral step before the first scan, so that the scans see
    // the phase that the loop keeps afterwards.
    assign settle       = state == TRAIN && !scanning && round == 2'd0;

    assign train_offset = state == TRAIN && scanning && scan_words < 6'(STEP_OFFSET) ? offset : 7'sd0;
    assign data_delay   = trained ? trained_delay : lock_point;
    assign step_done    = scan_words == 6'(STEP_OFFSET - 1);
    assign step_dirty   = scan_dirty
                       || (word_error && scan_words >= 6'(TRAIN_SETTLE) && scan_words < 6'(STEP_OFFSET));

    // Half the sum of the edges is the eye centre in pi steps, then scaled to delay codes. Rounds 0
    // and 1 move the code, the second only if the first moved it, since the real delay step differs
    // from the nominal one by up to 25 %. Rounds 2 and 3 scan at the same code and move it once by
    // their mean, because each edge found is uncertain by about a step.
    assign averaged    = round == 2'd3;
    assign left_edge   = step_dirty ? offset + 7'sd1 : offset;
    assign edge_sum    = 8'(right_edge) + 8'(left_edge);
    assign edges       = 9'(edge_sum) + (averaged ? edge_total : 9'sd0);
    assign scaled      = 14'(edges) * 14'(DELAY_RATIO);
    assign move        = averaged ? (scaled + 14'sd32) >>> 6 : (scaled + 14'sd16) >>> 5;
    assign moved_delay = 8'({2'b00, data_delay}) + 8'(move);
    assign no_clean    = limit_clean || !step_dirty || (right_edge == 7'sd0 && left_edge == 7'sd0);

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
            scanning        <= 1'b0;
            scan_left       <= 1'b0;
            scan_dirty      <= 1'b0;
            scan_words      <= '0;
            round           <= '0;
            edge_total      <= '0;
            last_round      <= 1'b0;
            limit_clean     <= 1'b0;
            right_edge      <= '0;
            offset          <= '0;
            trained_delay   <= '0;
            trained         <= 1'b0;
            train_done      <= 1'b0;
            train_fail      <= 1'b0;
            train_skip      <= 1'b0;
            train_end       <= 1'b0;
        end else begin
            dlev_load     <= 1'b0;
            integral_load <= 1'b0;
            train_end     <= 1'b0;
            timer         <= timer + 21'd1;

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
                scanning        <= 1'b0;
                offset          <= '0;
                trained         <= 1'b0;
                train_done      <= 1'b0;
                train_fail      <= 1'b0;
                train_skip      <= 1'b0;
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
                            if (lock_declared) begin
                                state        <= TRACK;
                                timer        <= '0;
                                fail_count   <= '0;
                                scanning     <= 1'b0;
                                scan_dirty   <= 1'b0;
                                scan_words   <= '0;
                                round        <= '0;
                                last_round   <= 1'b0;
                                train_done   <= 1'b0;
                                train_fail   <= 1'b0;
                                train_skip   <= 1'b0;
                                if (train_enable)
                                    state <= TRAIN;
                            end
                            pass_count <= window_pass ? pass_count + 4'd1 : '0;
                        end
                        // A window that declares lock in the time-out's word wins.
                        if (timer >= 21'(acquire_limit) && !lock_declared) begin
                            // Restart the integral at -0.2 step a word, then +0.2, then 0. While
                            // cycles slip, the vote is positive over more of the UI and can hold
                            // the integral at a false frequency above the true one, so the start
                            // below zero comes first. One of the three lies within the proportional
                            // path's reach of any offset up to 317 ppm.
                            acquire_timeout <= 1'b1;
                            integral_load   <= 1'b1;
                            integral_start  <= integral_start == 2'd0 ? 2'd2 : integral_start - 2'd1;
                            timer           <= '0;
                            pass_count      <= '0;
                        end
                    end

                    // A passing window takes one failure back rather than clearing them, because a
                    // slipping loop passes now and then as the phase error swings through zero.
                    TRACK: begin
                        if (window_end) begin
                            if (!window_pass && fail_count == 4'(LOSS_WINDOWS - 1)) begin
                                lock_lost  <= 1'b1;
                                state      <= ACQUIRE;
                                timer      <= '0;
                                pass_count <= '0;
                            end
                            if (!window_pass)
                                fail_count <= fail_count + 4'd1;
                            else if (fail_count != '0)
                                fail_count <= fail_count - 4'd1;
                        end
                    end

                    TRAIN: begin
                        if (!cdr_enable) begin
                            // stop with the code in use
                            state      <= TRACK;
                            timer      <= '0;
                            fail_count <= '0;
                            scanning   <= 1'b0;
                            train_skip <= 1'b1;
                            train_done <= 1'b1;
                            train_end  <= 1'b1;
                        end else if (scanning) begin
                            scan_words <= scan_words == 6'(STEP_WORDS - 1) ? 6'd0 : scan_words + 6'd1;
                            scan_dirty <= step_dirty;
                            if (step_done) begin
                                scan_dirty <= 1'b0;
                                if (!scan_left && offset == 7'sd0 && step_dirty) begin
                                    state      <= TRACK;
                                    timer      <= '0;
                                    fail_count <= '0;
                                    scanning   <= 1'b0;
                                    train_skip <= 1'b1;
                                    train_done <= 1'b1;
                                    train_end  <= 1'b1;
                                end else if (!scan_left) begin
                                    if (step_dirty || offset == 7'(SCAN_LIMIT)) begin
                                        right_edge   <= step_dirty ? offset - 7'sd1 : offset;
                                        limit_clean  <= !step_dirty;
                                        scan_left    <= 1'b1;
                                        offset       <= -7'sd1;
                                    end else
                                        offset <= offset + 7'sd1;
                                end else if (step_dirty || offset == -7'(SCAN_LIMIT)) begin
                                    scanning     <= 1'b0;
                                    scan_words   <= '0;
                                    timer        <= '0;
                                    round        <= round == 2'd0 && move == 14'sd0 ? 2'd2 : round + 2'd1;
                                    edge_total   <= 9'(edge_sum);
                                    last_round   <= no_clean || averaged;
                                    if (no_clean)
                                        train_fail <= 1'b1;
                                    else if (round != 2'd2) begin
                                        trained       <= 1'b1;
                                        trained_delay <= moved_delay < 8'sd0 ? 6'd0
                                                       : moved_delay > 8'sd63 ? 6'd63 : moved_delay[5:0];
                                    end
                                end else
                                    offset <= offset - 7'sd1;
                            end
                        end else if (timer >= (settle ? 21'(TRAIN_SETTLE_RUN) : 21'(TRAIN_RUN))) begin
                            timer <= '0;
                            if (last_round) begin
                                state      <= TRACK;
                                fail_count <= '0;
                                train_done <= 1'b1;
                                train_end  <= 1'b1;
                            end else begin
                                scanning    <= 1'b1;
                                scan_left   <= 1'b0;
                                limit_clean <= 1'b0;
                                offset      <= 7'sd0;
                            end
                        end
                    end

                    default: timer <= '0;
                endcase
            end

            if (delay_clear) begin
                trained    <= 1'b0;
                train_done <= 1'b0;
                train_fail <= 1'b0;
                train_skip <= 1'b0;
            end
        end
    end

endmodule

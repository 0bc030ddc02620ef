// Baud-rate Mueller-Muller phase detector, dlev adaptation and loop filter driving the pi code.
`timescale 1ns / 1ps

// Loop delay D = 6 words from a bit's sampling to the first word sampled with the code it moves.
// A word reaches the word register about three words after its first bit is sampled (the demux,
// word_2to1 and the wait for the word's last bit), then the vote, code and pi_decode registers
// take one word each. The proportional path moves 1/8 of a step a word, below 1/(D + 1).
// Near lock the mean sign of a word's votes moves by only about 0.04 a step on the long channel,
// which puts the crossover near 0.1 MHz. The logic bench checks it closed-loop at 0.6 MHz.
module cdr_mm #(
    parameter int FRACTION         = 16,   // fractional bits of the phase below one pi step
    parameter int PROP_SHIFT       = 3,    // proportional step 1/8 of a pi step a word
    parameter int INT_STEP         = 32,   // integral step 2^-11 of a pi step a word, per word
    parameter int TRACK_INT_STEP   = 8,    // 2^-13 of a step a word once locked
    parameter int INT_LIMIT        = 32768, // integral limit 0.5 step a word, 490 ppm
    parameter int INT_DEADBAND     = 3,    // smallest word vote sum that moves the integral
    parameter int INT_SEED         = 13107 // 0.2 step a word, where a frequency search starts
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] d_word,      // bit 0 is the earliest, even bits from clk
    input  logic [15:0] err_word,
    input  logic        hold,
    input  logic        track,       // locked, so the loop takes its narrow gains
    input  logic        freeze,      // phase advanced by the mean rate alone, dlev held, unless held
    input  logic        integral_load,
    input  logic [1:0]  integral_start, // 0, +INT_SEED or -INT_SEED
    input  logic        settle,      // locked, with the acquisition's integral step
    input  logic        dlev_adapt,
    input  logic        dlev_load,
    input  logic [5:0]  dlev_start,

    output logic [6:0]  code,
    output logic [5:0]  dlev_ev,
    output logic [5:0]  dlev_od,

    output logic signed [5:0]  votes,           // registered word statistics for the lock rule
    output logic [3:0]         informative_ev,
    output logic [3:0]         informative_od,
    output logic [3:0]         e_high_ev,
    output logic [3:0]         e_high_od,
    output logic [3:0]         e_low_ev,
    output logic [3:0]         e_low_od,
    output logic signed [17:0] integral
);

    localparam int PHASE_BITS = 7 + FRACTION;

    // SAMPLE WINDOW
    // Bit n needs bit n+1, so the votes cover bit 15 of the previous word and bits 0 to 14 of this
    // one. Position 0 of the window is then an odd bit.
    logic [1:0]  last_d;
    logic        last_e;
    logic [17:0] data;
    logic [15:0] error;

    assign data  = {d_word, last_d};
    assign error = {err_word[14:0], last_e};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_d <= '0;
            last_e <= 1'b0;
        end else begin
            last_d <= d_word[15:14];
            last_e <= err_word[15];
        end
    end

    // PHASE VOTES
    // With e and d taken as +-1, e[n](d[n-1] - d[n+1]) / 2 at d[n] = +1 is +1 when the window
    // is early, -1 when it is late and 0 when d[n-1] equals d[n+1].
    logic signed [5:0] vote_sum;
    logic [3:0] count_informative [2];
    logic [3:0] count_high [2];
    logic [3:0] count_low [2];

    always_comb begin
        vote_sum = '0;
        for (int phase = 0; phase < 2; phase++) begin
            count_informative[phase] = '0;
            count_high[phase]        = '0;
            count_low[phase]         = '0;
        end
        for (int n = 0; n < 16; n++) begin
            // window position n holds stream bit n+1 of data; odd positions are even bits
            if (data[n + 1]) begin
                if (error[n])
                    count_high[(n + 1) % 2] = count_high[(n + 1) % 2] + 4'd1;
                else
                    count_low[(n + 1) % 2] = count_low[(n + 1) % 2] + 4'd1;
                if (data[n] != data[n + 2]) begin
                    count_informative[(n + 1) % 2] = count_informative[(n + 1) % 2] + 4'd1;
                    if (error[n] == data[n])
                        vote_sum = vote_sum + 6'sd1;
                    else
                        vote_sum = vote_sum - 6'sd1;
                end
            end
        end
    end

    // VOTE REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            votes          <= '0;
            informative_ev <= '0;
            informative_od <= '0;
            e_high_ev      <= '0;
            e_high_od      <= '0;
            e_low_ev       <= '0;
            e_low_od       <= '0;
        end else begin
            votes          <= vote_sum;
            informative_ev <= count_informative[0];
            informative_od <= count_informative[1];
            e_high_ev      <= count_high[0];
            e_high_od      <= count_high[1];
            e_low_ev       <= count_low[0];
            e_low_od       <= count_low[1];
        end
    end

    // LOOP FILTER
    // Sign of the word's vote sum.
    logic signed [6:0] biased;
    logic              early;
    logic              late;
    logic              strongly_early;
    logic              strongly_late;

    assign biased = 7'(votes);
    assign early  = biased > 0;
    assign late   = biased < 0;

    // The integral moves only on clear votes. The vote is positive over more of each UI than it
    // is negative, so while cycles slip, weak votes would pull the integral one way and can hold
    // it at a false frequency near 200 ppm. Clear votes are about even in both directions.
    assign strongly_early = biased >= 7'(INT_DEADBAND);
    assign strongly_late  = biased <= -7'(INT_DEADBAND);

    // The integral narrows at lock. Kp^2 / Ki stays at 32 steps or more, so a phase error of up to
    // half a UI settles without overshoot.
    logic signed [17:0] integral_step;
    logic signed [17:0] integral_next;
    logic [PHASE_BITS-1:0] phase;
    logic signed [17:0]    proportional;
    logic signed [17:0]    proportional_step;
    logic signed [17:0]    rate;        // mean phase step a word, for a frozen phase

    assign integral_step     = track && !settle ? 18'(TRACK_INT_STEP) : 18'(INT_STEP);
    assign proportional_step = 18'sd1 <<< (FRACTION - PROP_SHIFT);

    always_comb begin
        integral_next = integral;
        if (strongly_early && integral < 18'(INT_LIMIT) - integral_step)
            integral_next = integral + integral_step;
        else if (strongly_late && integral > -18'(INT_LIMIT) + integral_step)
            integral_next = integral - integral_step;
    end

    // Proportional and integral terms share one phase accumulator that wraps modulo 128 steps,
    // so the code is its top seven bits and a signed difference needs no special case.
    always_comb begin
        proportional = '0;
        if (early)
            proportional = proportional_step;
        else if (late)
            proportional = -proportional_step;
    end

    // Hold wins over freeze, so a frozen phase stands still while the CDR is disabled.
    logic signed [17:0] phase_step;

    always_comb begin
        phase_step = '0;
        if (!integral_load && !hold)
            phase_step = freeze ? rate : proportional + integral_next;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= '0;
            phase    <= '0;
        end else if (integral_load) begin
            case (integral_start)
                2'd1:    integral <= 18'(INT_SEED);
                2'd2:    integral <= -18'(INT_SEED);
                default: integral <= '0;
            endcase
        end else if (!hold) begin
            if (!freeze)
                integral <= integral_next;
            phase <= phase + PHASE_BITS'(phase_step);
        end
    end

    assign code = phase[PHASE_BITS-1 -: 7];

    // MEAN RATE
    // A frozen phase advances by the mean step of the last 256 words rather than by the integral,
    // because near lock the proportional path still carries part of the frequency offset. The mean
    // comes from a signed sum of the steps taken, which cannot wrap as a code difference would.
    logic [7:0]         rate_words;
    logic signed [25:0] rate_sum;
    logic signed [25:0] rate_total;

    assign rate_total = rate_sum + 26'(phase_step);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rate_words <= '0;
            rate_sum   <= '0;
            rate       <= '0;
        end else begin
            rate_words <= rate_words + 8'd1;
            if (rate_words == 8'd255) begin
                rate_sum <= '0;
                rate     <= 18'(rate_total >>> 8);
            end else
                rate_sum <= rate_total;
        end
    end

    // DLEV ADAPTATION
    // Net e votes at d = +1 gather in an accumulator, so dlev dithers by about one code at the
    // data level instead of stepping every word.
    logic signed [7:0] level_sum [2];
    logic signed [7:0] level_next [2];
    logic [5:0]        level [2];

    always_comb begin
        for (int phase_index = 0; phase_index < 2; phase_index++)
            level_next[phase_index] = level_sum[phase_index] + signed'(8'(count_high[phase_index]))
                                      - signed'(8'(count_low[phase_index]));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int phase_index = 0; phase_index < 2; phase_index++) begin
                level_sum[phase_index] <= '0;
                level[phase_index]     <= 6'd32;
            end
        end else if (dlev_load) begin
            for (int phase_index = 0; phase_index < 2; phase_index++) begin
                level_sum[phase_index] <= '0;
                level[phase_index]     <= dlev_start;
            end
        end else if (!hold && !freeze && dlev_adapt) begin
            for (int phase_index = 0; phase_index < 2; phase_index++) begin
                if (level_next[phase_index] >= 8'sd32) begin
                    level_sum[phase_index] <= '0;
                    if (level[phase_index] != 6'd63)
                        level[phase_index] <= level[phase_index] + 6'd1;
                end else if (level_next[phase_index] <= -8'sd32) begin
                    level_sum[phase_index] <= '0;
                    if (level[phase_index] != 6'd0)
                        level[phase_index] <= level[phase_index] - 6'd1;
                end else
                    level_sum[phase_index] <= level_next[phase_index];
            end
        end
    end

    assign dlev_ev = level[0];
    assign dlev_od = level[1];

endmodule

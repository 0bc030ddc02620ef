// Receiver logic on the word clock: word assembly, CDR, sequencer, PRBS7 checker and registers.
`timescale 1ns / 1ps

module rx_logic (
    input  logic         clk250,
    input  logic         rst_n,
    input  logic [7:0]   d_byte,
    input  logic [7:0]   err_byte,

    input  logic [3:0]   reg_address,
    input  logic [31:0]  reg_write_data,
    input  logic         reg_write_enable,
    output logic [31:0]  reg_read_data,

    output logic         clk125,
    output logic [15:0]  word,        // bit 0 is the earliest bit
    output logic [127:0] ctrl,
    output logic [3:0]   boost,
    output logic         cal,
    output logic [5:0]   trim_ev,
    output logic [5:0]   trim_od,
    output logic [5:0]   dlev_ev,
    output logic [5:0]   dlev_od,
    output logic [5:0]   data_delay,
    output logic [15:0]  status
);

    // WORD ASSEMBLY
    logic [15:0] d_word;
    logic [15:0] err_word;

    word_2to1 assembly (
        .clk250   (clk250),
        .rst_n    (rst_n),
        .d_byte   (d_byte),
        .err_byte (err_byte),
        .clk125   (clk125),
        .d_word   (d_word),
        .err_word (err_word)
    );

    // RESET RELEASE
    // Asserted at once, released on the second word clock.
    logic [1:0] rst_sync;
    logic       rst_word_n;

    always_ff @(posedge clk125 or negedge rst_n) begin
        if (!rst_n)
            rst_sync <= 2'b00;
        else
            rst_sync <= {rst_sync[0], 1'b1};
    end

    assign rst_word_n = rst_sync[1];

    // REGISTERS
    logic [20:0] startup_wait;
    logic        seq_enable, cdr_enable, dlev_enable, checker_enable, train_enable;
    logic [5:0]  dlev_start;
    logic [15:0] acquire_limit;
    logic        restart, clear_errors, delay_clear, invert;
    logic [5:0]  lock_point;
    logic [15:0] errors;
    logic [6:0]  pi_code;

    regs registers (
        .clk            (clk125),
        .rst_n          (rst_word_n),
        .address        (reg_address),
        .write_data     (reg_write_data),
        .write_enable   (reg_write_enable),
        .read_data      (reg_read_data),
        .boost          (boost),
        .lock_point     (lock_point),
        .startup_wait   (startup_wait),
        .seq_enable     (seq_enable),
        .cdr_enable     (cdr_enable),
        .dlev_enable    (dlev_enable),
        .checker_enable (checker_enable),
        .train_enable   (train_enable),
        .dlev_start     (dlev_start),
        .acquire_limit  (acquire_limit),
        .restart        (restart),
        .delay_clear    (delay_clear),
        .clear_errors   (clear_errors),
        .invert         (invert),
        .status         (status),
        .errors         (errors),
        .pi_code        (pi_code),
        .delay_code     (data_delay),
        .dlev_ev        (dlev_ev),
        .dlev_od        (dlev_od)
    );

    // CDR
    logic signed [5:0]  votes;
    logic [3:0]         informative_ev, informative_od;
    logic [3:0]         e_high_ev, e_high_od, e_low_ev, e_low_od;
    logic signed [17:0] integral;
    logic               seq_hold, dlev_load, integral_load, locked, freeze, settle;
    logic [1:0]         integral_start;

    cdr_mm cdr (
        .clk            (clk125),
        .rst_n          (rst_word_n),
        .d_word         (d_word),
        .err_word       (err_word),
        .hold           (seq_hold || !cdr_enable),
        .track          (locked),
        .freeze         (freeze),
        .integral_load  (integral_load),
        .integral_start (integral_start),
        .settle         (settle),
        .dlev_adapt     (dlev_enable),
        .dlev_load      (dlev_load),
        .dlev_start     (dlev_start),
        .code           (pi_code),
        .dlev_ev        (dlev_ev),
        .dlev_od        (dlev_od),
        .votes          (votes),
        .informative_ev (informative_ev),
        .informative_od (informative_od),
        .e_high_ev      (e_high_ev),
        .e_high_od      (e_high_od),
        .e_low_ev       (e_low_ev),
        .e_low_od       (e_low_od),
        .integral       (integral)
    );

    // SEQUENCER
    logic signed [6:0] train_offset;
    logic              word_error, train_end, checker_locked, inverted;
    logic [11:0]       seq_status;

    assign status = {2'd0, inverted, checker_locked, seq_status};

    seq sequencer (
        .clk            (clk125),
        .rst_n          (rst_word_n),
        .enable         (seq_enable),
        .restart        (restart),
        .startup_wait   (startup_wait),
        .acquire_limit  (acquire_limit),
        .d_word         (d_word),
        .votes          (votes),
        .informative_ev (informative_ev),
        .informative_od (informative_od),
        .e_high_ev      (e_high_ev),
        .e_high_od      (e_high_od),
        .e_low_ev       (e_low_ev),
        .e_low_od       (e_low_od),
        .integral       (integral),
        .dlev_ev        (dlev_ev),
        .dlev_od        (dlev_od),
        .train_enable   (train_enable),
        .cdr_enable     (cdr_enable),
        .word_error     (word_error),
        .lock_point     (lock_point),
        .delay_clear    (delay_clear),
        .cal            (cal),
        .trim_ev        (trim_ev),
        .trim_od        (trim_od),
        .hold           (seq_hold),
        .dlev_load      (dlev_load),
        .integral_load  (integral_load),
        .integral_start (integral_start),
        .settle         (settle),
        .locked         (locked),
        .freeze         (freeze),
        .train_offset   (train_offset),
        .data_delay     (data_delay),
        .train_end      (train_end),
        .status         (seq_status)
    );

    // CHECKER
    prbs7_chk prbs (
        .clk        (clk125),
        .rst_n      (rst_word_n),
        .d_word     (d_word),
        .count_en   (checker_enable && locked),
        .clear      (clear_errors || train_end),
        .word_error (word_error),
        .locked     (checker_locked),
        .inverted   (inverted),
        .errors     (errors)
    );

    // RECEIVED WORD
    // The word leaves straight from the word register, so inverting it adds no latency.
    assign word = d_word ^ {16{invert}};

    // INTERPOLATOR CONTROLS
    pi_decode decode (
        .clk   (clk125),
        .rst_n (rst_word_n),
        .code  (pi_code + 7'(train_offset)),
        .ctrl  (ctrl)
    );

endmodule

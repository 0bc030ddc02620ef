// Register file behind a plain synchronous port on the word clock.
`timescale 1ns / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  address,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] write_data,    // bits 31 to 21 are never stored
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        write_enable,
    output logic [31:0] read_data,

    output logic [3:0]  boost,
    output logic [5:0]  lock_point,    // LOCK_POINT code of the mode in use
    output logic [20:0] startup_wait,
    output logic        seq_enable,
    output logic        cdr_enable,
    output logic        dlev_enable,
    output logic        checker_enable,
    output logic        train_enable,
    output logic [5:0]  dlev_start,
    output logic [15:0] acquire_limit,
    output logic        restart,       // a write to MODE or BOOST
    output logic        delay_clear,   // a write to MODE, BOOST or LOCK_POINT
    output logic        clear_errors,
    output logic        invert,        // invert the received word, for a swapped pair

    input  logic [15:0] status,
    input  logic [15:0] errors,
    input  logic [6:0]  pi_code,
    input  logic [5:0]  delay_code,    // data-clock delay code in use, trained or not
    input  logic [5:0]  dlev_ev,
    input  logic [5:0]  dlev_od
);

    // ADDRESS MAP
    localparam logic [3:0] MODE       = 4'd0;
    localparam logic [3:0] BOOST      = 4'd1;
    localparam logic [3:0] LOCK_POINT = 4'd2;
    localparam logic [3:0] WAIT       = 4'd3;
    localparam logic [3:0] ENABLE     = 4'd4;
    localparam logic [3:0] DLEV_START = 4'd5;
    localparam logic [3:0] ACQ_LIMIT  = 4'd6;
    localparam logic [3:0] STATUS     = 4'd7;
    localparam logic [3:0] ERRORS     = 4'd8;
    localparam logic [3:0] CODES      = 4'd9;
    localparam logic [3:0] POLARITY   = 4'd10;

    // LOCK POINT
    // The MM loop holds the error slicers where h1 crosses zero, ahead of the eye centre, so the
    // data slicers' clock runs this many delay codes behind theirs. Training starts from these codes,
    // which were chosen on the statistical model at the three sign-off corners.
    localparam logic [5:0] DELAY_LONG  = 6'd12;
    localparam logic [5:0] DELAY_SHORT = 6'd40;

    logic       mode_long;
    logic [3:0] boost_short;
    logic [3:0] boost_long;
    logic [5:0] delay_short;
    logic [5:0] delay_long;
    logic [4:0] enables;

    assign boost          = mode_long ? boost_long : boost_short;
    assign lock_point     = mode_long ? delay_long : delay_short;
    assign seq_enable     = enables[0];
    assign cdr_enable     = enables[1];
    assign dlev_enable    = enables[2];
    assign checker_enable = enables[3];
    assign train_enable   = enables[4];

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode_long     <= 1'b1;
            boost_short   <= 4'd1;
            boost_long    <= 4'd4;
            delay_long    <= DELAY_LONG;
            delay_short   <= DELAY_SHORT;
            startup_wait  <= 21'h100000;
            enables       <= 5'h1F;
            dlev_start    <= 6'd44;
            acquire_limit <= 16'd4096;
            restart       <= 1'b0;
            clear_errors  <= 1'b0;
            delay_clear   <= 1'b0;
            invert        <= 1'b0;
        end else begin
            restart      <= write_enable && (address == MODE || address == BOOST);
            delay_clear  <= write_enable && (address == MODE || address == BOOST || address == LOCK_POINT);
            clear_errors <= write_enable && address == ERRORS;
            if (write_enable) begin
                case (address)
                    MODE:       mode_long <= write_data[0];
                    BOOST:      {boost_long, boost_short} <= write_data[7:0];
                    LOCK_POINT: {delay_short, delay_long} <= {write_data[13:8], write_data[5:0]};
                    WAIT:       startup_wait <= write_data[20:0];
                    ENABLE:     enables <= write_data[4:0];
                    DLEV_START: dlev_start <= write_data[5:0];
                    ACQ_LIMIT:  acquire_limit <= write_data[15:0];
                    POLARITY:   invert <= write_data[0];
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            read_data <= '0;
        else begin
            case (address)
                MODE:       read_data <= {31'd0, mode_long};
                BOOST:      read_data <= {24'd0, boost_long, boost_short};
                LOCK_POINT: read_data <= {18'd0, delay_short, 2'd0, delay_long};
                WAIT:       read_data <= {11'd0, startup_wait};
                ENABLE:     read_data <= {27'd0, enables};
                DLEV_START: read_data <= {26'd0, dlev_start};
                ACQ_LIMIT:  read_data <= {16'd0, acquire_limit};
                STATUS:     read_data <= {16'd0, status};
                ERRORS:     read_data <= {16'd0, errors};
                CODES:      read_data <= {2'd0, delay_code, 2'd0, dlev_od, 2'd0, dlev_ev, 1'd0, pi_code};
                POLARITY:   read_data <= {31'd0, invert};
                default:    read_data <= '0;
            endcase
        end
    end

endmodule

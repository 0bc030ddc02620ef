// Times the logic from a plant word to the pi pins, driven as the cocotb plant loop drives it.
`timescale 1ns / 1ps

module loop_delay_tb;

    logic         clk250 = 1'b0;
    logic         rst_n;
    logic [15:0]  plant_d = '0;
    logic [15:0]  plant_e = '0;
    logic [31:0]  reg_read_data;
    logic         clk125;
    logic [127:0] ctrl;
    logic [3:0]   boost;
    logic         cal;
    logic [5:0]   trim_ev, trim_od, dlev_ev, dlev_od;
    logic [15:0]  status;

    logic_tb bench (
        .clk250           (clk250),
        .rst_n            (rst_n),
        .decisions        ({plant_e, plant_d}),
        .reg_address      (4'd8),
        .reg_write_data   (32'd0),
        .reg_write_enable (1'b0),
        .reg_read_data    (reg_read_data),
        .clk125           (clk125),
        .ctrl             (ctrl),
        .boost            (boost),
        .cal              (cal),
        .trim_ev          (trim_ev),
        .trim_od          (trim_od),
        .dlev_ev          (dlev_ev),
        .dlev_od          (dlev_od),
        .status           (status)
    );

    // CLOCK AND RESET
    initial begin
        #20 forever #2 clk250 = ~clk250;
    end

    initial begin
        #1 rst_n = 1'b0;
        #29 rst_n = 1'b1;
    end

    // The sequencer holds the CDR until it acquires, so the hold is released by hand to time the path.
    initial force bench.dut.cdr.hold = 1'b0;

    // WORDS
    // Words 0 to 39 carry a marker in e and no ones in d, so they hold no vote. From word 40 every
    // word holds five 0, 1, 1, 0 groups whose e makes both ones vote the same way.
    localparam int FIRST_VOTE = 40;
    localparam int WORDS = 80;
    logic [127:0] last_ctrl;

    initial begin
        @(posedge rst_n);
        for (int word = 0; word < WORDS; word++) begin
            @(posedge clk125);
            #1;
            $display("word %0d wrote %0d %0d words %0d %0d phase %0d code %0d ctrl_changed %0d", word, plant_d, plant_e,
                     bench.dut.d_word, bench.dut.err_word, bench.dut.cdr.phase, bench.dut.pi_code, ctrl !== last_ctrl);
            last_ctrl = ctrl;
            if (word < FIRST_VOTE) begin
                plant_d = '0;
                plant_e = 16'(word + 1);
            end else begin
                plant_d = 16'b0011011011011011;
                plant_e = 16'b0010010010010010;
            end
        end
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module pi_decode_table;

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic [6:0]   code = '0;
    logic [127:0] ctrl;

    pi_decode dut (.clk(clk), .rst_n(rst_n), .code(code), .ctrl(ctrl));

    always #4 clk = ~clk;

    initial begin
        #1 rst_n = 1'b0;
        #1 $display("reset %b", ctrl);

        @(negedge clk) rst_n = 1'b1;
        for (int c = 0; c < 128; c++) begin
            code = c[6:0];
            @(posedge clk) #1 $display("%0d %b", c, ctrl);
        end
        $finish;
    end

endmodule

`timescale 1ns/1ps

// A fraction written without an accepted RATIO write must never reach the divider,
// whatever reloads the ratio afterwards.
module fraction_buffer_tb;
    logic ref_clk = 1'b0, div_out = 1'b0, rst_n, write = 1'b0;
    logic [3:0] addr = '0;
    logic [7:0] wdata = '0;
    wire [7:0] rdata;
    wire en, div_rst_n, pfd_en, cal, calb, pre_lo, pre_mid, pre_hi, lock, cal_fail, ref_lost, mon_flag;
    wire [3:0] band, icp, p;
    wire [1:0] s;
    int failures = 0;

    always #2 ref_clk = ~ref_clk;
    always #2.03 div_out = ~div_out;

    mbatspc_ctrl dut (.*);

    task automatic put(input logic [3:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        addr = where;
        wdata = value;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
        repeat (10) @(posedge ref_clk);
    endtask

    task automatic expect_active(input string step, input logic [4:0] ratio, input logic [15:0] fraction);
        if (dut.ratio_active !== ratio || dut.fractional_active !== 1'b1 || dut.fraction_active !== fraction) begin
            failures++;
            $display("fail %s: N %0d, mode %b, F 0x%04h", step, dut.ratio_active, dut.fractional_active,
                     dut.fraction_active);
        end
    endtask

    initial begin
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        repeat (400) @(posedge ref_clk);

        // 14.25
        put(4'hC, 8'h00);
        put(4'hD, 8'h40);
        put(4'h0, 8'h8E);
        expect_active("14.25 written", 5'd14, 16'h4000);

        // a fraction alone, a refused ratio, then a restart
        put(4'hD, 8'h80);
        expect_active("fraction written alone", 5'd14, 16'h4000);
        put(4'h0, 8'h8A);
        expect_active("ratio 10 refused in fractional mode", 5'd14, 16'h4000);
        put(4'h1, 8'h09);
        repeat (400) @(posedge ref_clk);
        expect_active("restart without a ratio write", 5'd14, 16'h4000);

        // the staged fraction arrives with the next accepted ratio
        put(4'h0, 8'h8E);
        repeat (400) @(posedge ref_clk);
        expect_active("14.5 written", 5'd14, 16'h8000);

        $display("buffer_failures = %0d", failures);
        $finish;
    end
endmodule

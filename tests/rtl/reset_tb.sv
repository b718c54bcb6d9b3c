`timescale 1ns/1ps

// Reset test: every output of mbatspc_ctrl must be 0 or 1 during reset and after
// its release, with both clocks running throughout.
module reset_tb;

    logic ref_clk = 1'b0;
    logic div_out = 1'b0;
    logic rst_n;

    initial rst_n = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic write = 1'b0;

    logic [7:0] rdata;
    logic en, div_rst_n, pfd_en, cal, calb, pre_lo, pre_mid, pre_hi;
    logic [3:0] band, icp, p;
    logic [1:0] s;
    logic lock, cal_fail, ref_lost, mon_flag;

    always #2.0 ref_clk = !ref_clk;
    always #1.3 div_out = !div_out;

    mbatspc_ctrl dut (.*);

    localparam int OUTPUTS = 17;
    logic [OUTPUTS-1:0] unknown = '0;

    task automatic check(input string when);
        logic [OUTPUTS-1:0] now;
        now = {$isunknown(rdata), $isunknown(en), $isunknown(div_rst_n), $isunknown(pfd_en),
               $isunknown(cal), $isunknown(calb), $isunknown(pre_lo), $isunknown(pre_mid),
               $isunknown(pre_hi), $isunknown(band), $isunknown(icp), $isunknown(p),
               $isunknown(s), $isunknown(lock), $isunknown(cal_fail), $isunknown(ref_lost),
               $isunknown(mon_flag)};
        if (now != '0) $display("unknown outputs %s: %b", when, now);
        unknown = unknown | now;
    endtask

    string names [OUTPUTS] = '{"rdata", "en", "div_rst_n", "pfd_en", "cal", "calb", "pre_lo",
                               "pre_mid", "pre_hi", "band", "icp", "p", "s", "lock", "cal_fail",
                               "ref_lost", "mon_flag"};

    initial begin
        int total;
        #(20 * 4.0 + 0.7);
        check("in reset");
        rst_n = 1'b1;
        #0.5;
        check("at release");
        #(40 * 4.0);
        check("after release");
        #(400 * 4.0);
        check("after the bias wait");

        total = 0;
        for (int index = 0; index < OUTPUTS; index++) begin
            if (unknown[OUTPUTS-1-index]) begin
                $display("unknown output: %s", names[index]);
                total++;
            end
        end
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule

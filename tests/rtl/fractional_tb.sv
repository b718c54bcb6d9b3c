`timescale 1ns/1ps

// Fractional mode of mbatspc_ctrl on the behavioural plant: register refusals,
// lock at N = 14.25, the mean ratio sent to the divider, and P and S changing
// only on reference falls.
module fractional_tb;

    logic ref_clk = 1'b0;
    logic rst_n;

    // an assignment rather than an initialiser, so that the asynchronous resets see a fall
    initial rst_n = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic write = 1'b0;

    logic [7:0] rdata;
    logic div_out, en, div_rst_n, pfd_en, cal, calb, pre_lo, pre_mid, pre_hi;
    logic [3:0] band, icp, p;
    logic [1:0] s;
    logic lock, cal_fail, ref_lost, mon_flag;

    always #2.0 ref_clk = !ref_clk;

    mbatspc_ctrl dut (.*);

    plant loop (
        .ref_clk(ref_clk), .en(en), .div_rst_n(div_rst_n), .pfd_en(pfd_en), .cal(cal),
        .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi), .band(band), .icp(icp),
        .p(p), .s(s), .div_out(div_out)
    );

    int failures = 0;

    task automatic expect_true(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        addr = address;
        wdata = data;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        addr = address;
        @(negedge ref_clk);
        data = rdata;
    endtask

    // P and S may move only on a reference fall once the divider runs
    realtime last_fall = 0;
    int late_changes = 0;
    int changes = 0;

    always @(negedge ref_clk) last_fall = $realtime;
    always @(p or s) begin
        #0;
        if (div_rst_n && dut.fractional_active) begin
            changes++;
            if ($realtime - last_fall > 0.001 || ref_clk) late_changes++;
        end
    end

    localparam int CYCLES = 2048;
    logic [7:0] outside [5] = '{8'd11, 8'd28, 8'd9, 8'd31, 8'd10};

    initial begin
        logic [7:0] value;
        realtime released, locked;
        int total, low, high, ratio, losses;

        #43.3 rst_n = 1'b1;
        released = $realtime;

        // refusals; RATIO bit 7 selects the fractional mode
        write_register(4'hC, 8'h00);
        write_register(4'hD, 8'h40);
        for (int index = 0; index < 5; index++) begin
            write_register(4'h0, 8'h80 | outside[index]);
            read_register(4'h4, value);
            expect_true(value[4], "integer part outside 12 to 27 not refused");
        end
        read_register(4'h0, value);
        expect_true(value == 8'd10, "a refused write changed N or the mode");
        write_register(4'h0, 8'd31);
        read_register(4'h4, value);
        expect_true(!value[4], "N = 31 refused in integer mode");
        write_register(4'h0, 8'h80 | 8'd27);
        write_register(4'h0, 8'h80 | 8'd12);
        write_register(4'h0, 8'h80 | 8'd14);
        read_register(4'h4, value);
        expect_true(!value[4], "N = 14 refused in fractional mode");
        read_register(4'h0, value);
        expect_true(value == 8'h8E, "RATIO does not read back fractional N = 14");
        read_register(4'hD, value);
        expect_true(value == 8'h40, "fraction high byte not read back");

        // calibration at the rounded ratio, then lock
        while (dut.state != 4'd2 && $realtime < released + 3000.0) #10;
        #10;
        expect_true(3 * p + s == 14, "calibration ratio not 14");
        while (!lock && $realtime < released + 20000.0) #10;
        locked = $realtime;
        expect_true(lock, "no lock at N = 14.25");
        $display("frac_lock_us = %.3f", (locked - released) / 1000.0);
        expect_true(locked - released < 15000.0, "lock later than 15 us");

        // ratio sent in lock
        total = 0;
        low = 99;
        high = 0;
        losses = 0;
        repeat (CYCLES) begin
            @(posedge ref_clk);
            ratio = 3 * p + s;
            total += ratio;
            if (ratio < low) low = ratio;
            if (ratio > high) high = ratio;
            if (!lock) losses++;
        end
        $display("frac_mean = %.4f over %0d cycles, ratios %0d to %0d", real'(total) / CYCLES, CYCLES, low, high);
        expect_true(total == 14 * CYCLES + CYCLES / 4, "mean ratio not 14.25");
        expect_true(low >= 11 && high <= 18, "ratio outside N - 3 to N + 4");
        expect_true(losses == 0, "lock lost");
        expect_true(changes > CYCLES / 2, "P and S hardly changed");
        expect_true(late_changes == 0, "P or S changed away from a reference fall");
        $display("frac_changes = %0d, frac_late_changes = %0d", changes, late_changes);
        $display("frac_failures = %0d", failures);
        $finish;
    end

endmodule

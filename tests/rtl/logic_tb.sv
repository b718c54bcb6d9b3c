`timescale 1ns/1ps

// Self-checking cases of mbatspc_ctrl on the behavioural plant, or on a divided
// clock driven directly where a case needs a fixed phase. +case= picks one, and
// each prints "case NAME pass|fail" with its figures.
module logic_tb;

    localparam real REF_HALF = 2.0;

    logic ref_clk = 1'b0;
    logic rst_n;

    initial rst_n = 1'b0;
    logic [3:0] addr = 4'h0;
    logic [7:0] wdata = 8'h00;
    logic write = 1'b0;

    logic [7:0] rdata;
    logic div_out, plant_div, en, div_rst_n, pfd_en, cal, calb, pre_lo, pre_mid, pre_hi;
    logic [3:0] band, icp, p;
    logic [1:0] s;
    logic lock, cal_fail, ref_lost, mon_flag;

    // reference: stops at the level asked for, restarts, and steps in frequency
    real ref_half = REF_HALF;
    logic ref_running = 1'b1;

    always begin
        #(ref_half);
        if (ref_running) ref_clk = !ref_clk;
    end

    task automatic stop_reference(input logic level);
        wait (ref_clk == level);
        ref_running = 1'b0;
    endtask

    // divided clock: the plant's, or a free-running one
    logic forced = 1'b0;
    logic forced_div = 1'b0;
    logic forced_running = 1'b1;
    real forced_half = REF_HALF;

    initial begin
        real delay;
        if (!$value$plusargs("phase=%f", delay)) delay = 0.0;
        #(delay);
        forever begin
            #(forced_half);
            if (forced_running) forced_div = !forced_div;
        end
    end

    assign div_out = forced ? forced_div : plant_div;

    mbatspc_ctrl dut (.*, .div_out(div_out));

    plant loop (
        .ref_clk(ref_clk), .en(en), .div_rst_n(div_rst_n), .pfd_en(pfd_en), .cal(cal),
        .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi), .band(band), .icp(icp),
        .p(p), .s(s), .div_out(plant_div)
    );

    // register port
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

    // phase error at every divided edge: divided minus nearest reference edge
    real last_ref = 0.0;
    real phase_error = 1e9;
    real release_time = 0.0;
    real lock_time = -1.0;
    real lock_error = 1e9;
    real cal_fail_time = -1.0;
    real first_div = -1.0;
    real lost_time = -1.0;

    always @(posedge ref_clk) last_ref = $realtime;
    always @(posedge div_out) begin
        if (first_div < 0.0) first_div = $realtime;
        phase_error = $realtime - last_ref;
        if (phase_error > REF_HALF) phase_error = phase_error - 2.0 * ref_half;
    end
    always @(posedge lock) if (lock_time < 0.0) begin
        lock_time = $realtime;
        lock_error = phase_error;
    end
    always @(posedge cal_fail) if (cal_fail_time < 0.0) cal_fail_time = $realtime;
    always @(posedge ref_lost) if (lost_time < 0.0) lost_time = $realtime;

    // results
    int failures = 0;
    string notes = "";

    task automatic expect_true(input logic condition, input string what);
        if (!condition) begin
            failures++;
            notes = {notes, " [", what, "]"};
        end
    endtask

    task automatic finish(input string name);
        $display("case %s %s%s", name, failures == 0 ? "pass" : "fail", notes);
        $finish;
    endtask

    task automatic start(input int ratio);
        #(10 * 2.0 * REF_HALF + 0.3);
        rst_n = 1'b1;
        release_time = $realtime;
        if (ratio != 10) write_register(4'h0, 8'(ratio));
    endtask

    task automatic wait_lock(input real limit_ns);
        real deadline;
        deadline = $realtime + limit_ns;
        while (!lock && $realtime < deadline) #10;
    endtask

    function automatic real us(input real ns);
        return ns / 1000.0;
    endfunction

    string name;
    logic [7:0] refused_ratios [5] = '{8'd8, 8'd0, 8'd32, 8'd41, 8'd255};
    int ratio, expected_gain, offset_count;
    real phase, percent;

    initial begin
        logic [7:0] low, high, value;
        if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
        if (!$value$plusargs("ratio=%d", ratio)) ratio = 10;
        if (!$value$plusargs("gain=%d", expected_gain)) expected_gain = -1;
        if (!$value$plusargs("step=%f", percent)) percent = 0.5;

        if (0) begin end

            // lock from reset; N is written during the bias wait
            else if (name == "lock") begin
                start(ratio);
                wait_lock(20000.0);
                $display("lock_us = %.3f", us(lock_time - release_time));
                $display("lock_error_ps = %.1f", lock_error * 1000.0);
                $display("band = %0d code = %0d", band, icp);
                expect_true(lock, "no lock");
                expect_true(lock_time - release_time < 15000.0, "lock later than 15 us");
                expect_true(lock_error < 0.020 && lock_error > -0.020, "phase error at the flag over 20 ps");
                expect_true(cal_fail_time < 0.0, "cal_fail");
                expect_true(3 * p + s == ratio, "divider ratio");
                if (expected_gain >= 0) begin
                    read_register(4'h9, low);
                    read_register(4'hA, high);
                    $display("gain = %0d", {high[3:0], low});
                    expect_true({high[3:0], low} >= 12'(expected_gain - 2) && {high[3:0], low} <= 12'(expected_gain + 2),
                                "gain count");
                end
                #2000;
                expect_true(lock && !mon_flag, "lock or monitor after 2 us");
                finish(name);
            end

            // a ratio that no band reaches, or one only near a window end
            else if (name == "unreachable") begin
                start(ratio);
                #20000;
                $display("cal_fail_us = %.3f", us(cal_fail_time - release_time));
                expect_true(cal_fail, "no cal_fail");
                expect_true(!lock, "lock");
                finish(name);
            end

            // the reference stopped high or low with div_out still running
            else if (name == "stopped_high" || name == "stopped_low") begin
                forced = 1'b1;
                start(10);
                #2000;
                expect_true(!ref_lost, "flag while running");
                phase = $realtime;
                stop_reference(name == "stopped_high");
                phase = $realtime;
                #1000;
                $display("detect_ns = %.1f", lost_time - phase);
                expect_true(ref_lost && lost_time - phase < 300.0, "flag late or missing");
                expect_true(!pfd_en && pre_mid && !pre_lo && !pre_hi, "pfd_en or presets");
                finish(name);
            end

            // div_out locked to the reference at a phase offset, or at half the rate
            else if (name == "locked_phase" || name == "half_rate") begin
                forced = 1'b1;
                if (name == "half_rate") forced_half = 2.0 * REF_HALF;
                start(10);
                #6000;
                expect_true(lost_time < 0.0, "flag");
                finish(name);
            end

            // the reference lost in lock and returned
            else if (name == "lost_returned") begin
                start(ratio);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                #1000;
                phase = $realtime;
                stop_reference(1'b0);
                #2000;
                expect_true(ref_lost && lost_time - phase < 1000.0, "flag late or missing");
                expect_true(!pfd_en && pre_mid && !lock, "pfd_en, vmid or lock while lost");
                ref_running = 1'b1;
                phase = $realtime;
                lock_time = -1.0;
                #500;
                expect_true(!ref_lost, "flag after return");
                wait_lock(20000.0);
                $display("relock_us = %.3f", us(lock_time - phase));
                expect_true(lock && lock_time - phase < 15000.0, "no lock after return");
                finish(name);
            end

            // a divided clock that stops while the flag is set must not freeze it
            else if (name == "divider_stopped") begin
                forced = 1'b1;
                start(10);
                #2000;
                stop_reference(1'b1);
                #1000;
                expect_true(ref_lost, "no flag");
                forced_running = 1'b0;
                #100;
                ref_running = 1'b1;
                #1000;
                expect_true(!ref_lost, "flag frozen");
                finish(name);
            end

            // N written in lock
            else if (name == "rewrite") begin
                start(10);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                #1000;
                write_register(4'h0, 8'(ratio));
                #100;
                expect_true(!lock && pre_mid && cal, "still locked after the write");
                phase = $realtime;
                lock_time = -1.0;
                wait_lock(20000.0);
                $display("relock_us = %.3f", us(lock_time - phase));
                expect_true(lock && 3 * p + s == ratio, "no lock at the new N");
                finish(name);
            end

            // refused ratios leave N and the sequence alone
            else if (name == "refused") begin
                start(10);
                #3000;
                read_register(4'h5, low);
                foreach (refused_ratios[index]) begin
                    write_register(4'h0, refused_ratios[index]);
                    read_register(4'h0, value);
                    expect_true(value == 8'd10, "refused write changed N");
                end
                read_register(4'h4, value);
                expect_true(value[4], "refused flag");
                read_register(4'h5, high);
                expect_true(high == low, "sequence restarted");
                write_register(4'h0, 8'd31);
                read_register(4'h0, value);
                expect_true(value == 8'd31, "31 refused");
                read_register(4'h4, value);
                expect_true(!value[4], "refused flag not cleared");
                finish(name);
            end

            // nine-bit count read across window updates
            else if (name == "count_read") begin
                forced = 1'b1;
                forced_half = REF_HALF * 256.0 / 255.5;
                start(10);
                #3000;
                offset_count = 0;
                for (int trial = 0; trial < 40; trial++) begin
                    repeat (trial % 7) @(negedge ref_clk);
                    read_register(4'h7, low);
                    repeat (1 + trial % 5) @(negedge ref_clk);
                    read_register(4'h8, high);
                    if ({high[0], low} != 9'd255 && {high[0], low} != 9'd256) begin
                        offset_count++;
                        $display("torn read %0d", {high[0], low});
                    end
                    repeat (97) @(negedge ref_clk);
                end
                expect_true(offset_count == 0, "torn read");
                finish(name);
            end

            // no reference from reset
            else if (name == "no_reference") begin
                ref_running = 1'b0;
                start(10);
                #5000;
                $display("detect_us = %.3f", us(lost_time - first_div));
                expect_true(first_div > 0.0, "div_out never started");
                expect_true(ref_lost && lost_time - first_div < 3000.0, "flag late or missing");
                expect_true(!pfd_en && pre_mid, "pfd_en or vmid");
                finish(name);
            end

            // slow slip: the reference steps above the band's top
            else if (name == "slow_slip") begin
                start(ratio);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                #1000;
                ref_half = REF_HALF / (1.0 + percent / 100.0);
                phase = $realtime;
                while (lock && $realtime - phase < 10000.0) #10;
                $display("drop_us = %.3f", us($realtime - phase));
                expect_true(!lock, "lock held while slipping");
                finish(name);
            end

            else $fatal(1, "unknown case %s", name);
    end

endmodule

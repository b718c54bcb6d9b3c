`timescale 1ns/1ps

// Self-checking cases of mbatspc_ctrl on the behavioural plant, on the ideal
// loop (IDEAL = 1, for the sweeps), or on a divided clock driven directly where
// a case needs a fixed phase. +case= picks one, and each prints
// "case NAME pass|fail" with its figures.
module logic_tb #(
    parameter bit IDEAL = 1'b0
);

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

    if (IDEAL) begin : ideal_loop
        ideal_plant loop (
            .ref_clk(ref_clk), .en(en), .div_rst_n(div_rst_n), .pfd_en(pfd_en),
            .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi), .band(band),
            .p(p), .s(s), .div_out(plant_div)
        );
    end else begin : analog_loop
        plant loop (
            .ref_clk(ref_clk), .en(en), .div_rst_n(div_rst_n), .pfd_en(pfd_en), .cal(cal),
            .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi), .band(band), .icp(icp),
            .p(p), .s(s), .div_out(plant_div)
        );
    end

    // register port
    int writes = 0;

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        addr = address;
        wdata = data;
        write = 1'b1;
        writes++;
        @(negedge ref_clk);
        write = 1'b0;
    endtask

    // Analog controls against the sequence's steps. A step is a state of the
    // sequencer, a trial of the search, a phase of the trim, or the time between
    // two register writes. Every control may change at most once in a step,
    // and the samples come after both clock edges, since P and S move on the
    // fall. Value changes are also counted as events, so a pulse between two
    // samples shows up as two events with no change.
    localparam int CONTROLS = 12;
    localparam int SEARCH_CYCLES = 4 * (8 + 64);
    localparam int TRIM_CYCLES = 2 * (8 + 512);
    localparam logic [3:0] STATE_SEARCH = 4'd2;
    localparam logic [3:0] STATE_TRIM = 4'd3;
    localparam logic [3:0] STATE_CENTER = 4'd4;

    string control_names [CONTROLS] = '{"en", "div_rst_n", "pfd_en", "cal", "calb", "pre_lo", "pre_mid",
                                        "pre_hi", "band", "icp", "p", "s"};
    logic [3:0] control_now [CONTROLS];
    logic [3:0] control_last [CONTROLS];
    int control_changes [CONTROLS];
    int control_events [CONTROLS];
    logic [47:0] step_now, step_last;
    int control_violations = 0;
    int state_cycles = 0;
    logic [3:0] state_last = 4'd0;
    string control_notes = "";
    logic checking = 1'b0;

    always_comb begin
        control_now[0] = {3'b000, en};
        control_now[1] = {3'b000, div_rst_n};
        control_now[2] = {3'b000, pfd_en};
        control_now[3] = {3'b000, cal};
        control_now[4] = {3'b000, calb};
        control_now[5] = {3'b000, pre_lo};
        control_now[6] = {3'b000, pre_mid};
        control_now[7] = {3'b000, pre_hi};
        control_now[8] = band;
        control_now[9] = icp;
        control_now[10] = p;
        control_now[11] = {2'b00, s};
    end

    always @* step_now = {writes[15:0], dut.state, dut.search.trial, 1'b0, dut.search.final_step, dut.search.busy,
                          dut.search.done, 1'b0, dut.trim.phase, 3'b000, dut.trim.done, 8'h00};

    always @(en) control_events[0]++;
    always @(div_rst_n) control_events[1]++;
    always @(pfd_en) control_events[2]++;
    always @(cal) control_events[3]++;
    always @(calb) control_events[4]++;
    always @(pre_lo) control_events[5]++;
    always @(pre_mid) control_events[6]++;
    always @(pre_hi) control_events[7]++;
    always @(band) control_events[8]++;
    always @(icp) control_events[9]++;
    always @(p) control_events[10]++;
    always @(s) control_events[11]++;

    task automatic control_violation(input string what);
        control_violations++;
        if (control_violations <= 4) control_notes = {control_notes, " {", what, "}"};
    endtask

    always @(ref_clk) begin
        #0.5;
        if (!checking) begin
            checking = rst_n;
            step_last = step_now;
            state_last = dut.state;
            for (int index = 0; index < CONTROLS; index++) begin
                control_last[index] = control_now[index];
                control_changes[index] = 0;
                control_events[index] = 0;
            end
        end else begin
            if (step_now != step_last) begin
                for (int index = 0; index < CONTROLS; index++) control_changes[index] = 0;
                step_last = step_now;
            end
            for (int index = 0; index < CONTROLS; index++) begin
                if (control_now[index] != control_last[index]) begin
                    control_changes[index]++;
                    if (control_changes[index] == 2)
                        control_violation($sformatf("%s changed twice in state %0d at %.3f us",
                                                    control_names[index], dut.state, $realtime / 1000.0));
                end
                if (control_events[index] > (control_now[index] != control_last[index]))
                    control_violation($sformatf("%s pulsed at %.3f us", control_names[index], $realtime / 1000.0));
                control_last[index] = control_now[index];
                control_events[index] = 0;
            end
            if ((pre_lo || pre_hi) && dut.state != STATE_TRIM)
                control_violation($sformatf("preset outside the trim at %.3f us", $realtime / 1000.0));

            // a search or trim ended by a done of its own start lasts its full length
            if (ref_clk) begin
                if (dut.state != state_last) begin
                    if (state_last == STATE_SEARCH && dut.state == STATE_TRIM && state_cycles < SEARCH_CYCLES)
                        control_violation($sformatf("search taken after %0d cycles at %.3f us", state_cycles,
                                                    $realtime / 1000.0));
                    if (state_last == STATE_TRIM && dut.state == STATE_CENTER && state_cycles < TRIM_CYCLES)
                        control_violation($sformatf("trim taken after %0d cycles at %.3f us", state_cycles,
                                                    $realtime / 1000.0));
                    state_cycles = 0;
                end
                state_cycles++;
                state_last = dut.state;
            end
        end
    end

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
        $display("control_violations = %0d", control_violations);
        expect_true(control_violations == 0, {"controls:", control_notes});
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


    // sweeps of restarts across a sequence
    localparam logic [3:0] STATE_BIAS = 4'd0;
    localparam logic [3:0] STATE_LOAD = 4'd1;
    localparam logic [3:0] STATE_RUN = 4'd5;
    localparam int BIAS_CYCLES = 375;
    localparam int LOCK_TIMEOUT_CYCLES = 2000;
    localparam int MAX_OFFSET = 4095;

    int ratio, expected_gain, first_ratio, band_expected, code_min, code_max, near, every, hold;
    int boundaries [$];
    int offsets [$];
    int points = 0;
    int missed_points = 0;
    string missed_notes = "";
    int cal_fail_rises = 0;
    int mon_flag_rises = 0;

    always @(posedge cal_fail) cal_fail_rises++;
    always @(posedge mon_flag) mon_flag_rises++;

    task automatic wait_state(input logic [3:0] target);
        int cycles;
        cycles = 0;
        do begin
            @(posedge ref_clk);
            #0.5;
            cycles++;
        end while (dut.state != target && cycles < 20000);
    endtask

    // step boundaries of one undisturbed sequence, in cycles from its entry
    // into the first measuring state, up to the release
    task automatic probe(input logic [3:0] entry);
        logic [31:0] marker;
        int cycle;
        cycle = 0;
        wait_state(entry);
        marker = step_now[31:0];
        boundaries.delete();
        while (dut.state != STATE_RUN && cycle < MAX_OFFSET) begin
            @(posedge ref_clk);
            #0.5;
            cycle++;
            if (step_now[31:0] != marker) begin
                boundaries.push_back(cycle);
                marker = step_now[31:0];
            end
        end
    endtask

    // every boundary and its neighbours, and a plain grid
    task automatic choose_offsets();
        bit chosen [0:MAX_OFFSET];
        int last, offset;
        last = boundaries[boundaries.size() - 1];
        for (int index = 0; index <= MAX_OFFSET; index++) chosen[index] = 1'b0;
        foreach (boundaries[index]) begin
            for (int shift = -near; shift <= near; shift++) begin
                offset = boundaries[index] + shift;
                if (offset >= 1 && offset <= last) chosen[offset] = 1'b1;
            end
        end
        for (offset = every; offset <= last; offset += every) chosen[offset] = 1'b1;
        offsets.delete();
        for (int index = 1; index <= last; index++) if (chosen[index]) offsets.push_back(index);
        $write("boundaries =");
        foreach (boundaries[index]) $write(" %0d", boundaries[index]);
        $write("\n");
    endtask

    task automatic point_miss(input string what);
        missed_points++;
        if (missed_points <= 6) missed_notes = {missed_notes, " [", what, "]"};
    endtask

    // a sequence that must end in lock at ratio with the expected band and code,
    // no cal_fail from flag_mark on and the monitor quiet from quiet_mark on
    task automatic settled(input string tag, input int fail_mark, input int quiet_mark);
        logic [7:0] low, high;
        int gain_read;
        string problems;
        problems = "";
        lock_time = -1.0;
        wait_lock(20000.0);
        if (!lock) problems = {problems, " no lock"};
        if (band_expected >= 0 && band != 4'(band_expected)) problems = {problems, $sformatf(" band %0d", band)};
        if (code_min >= 0 && (icp < 4'(code_min) || icp > 4'(code_max))) problems = {problems, $sformatf(" code %0d", icp)};
        if (3 * p + s != ratio) problems = {problems, " ratio"};
        if (expected_gain >= 0) begin
            read_register(4'h9, low);
            read_register(4'hA, high);
            gain_read = {high[3:0], low};
            if (gain_read < expected_gain - 2 || gain_read > expected_gain + 2)
                problems = {problems, $sformatf(" D %0d", gain_read)};
        end
        repeat (hold) @(posedge ref_clk);
        if (!lock) problems = {problems, " lock lost"};
        if (cal_fail || cal_fail_rises != fail_mark) problems = {problems, " cal_fail"};
        if (mon_flag_rises != quiet_mark) problems = {problems, " mon_flag"};
        if (problems != "") point_miss({tag, ":", problems});
    endtask

    // CONTROL cleared for hold_cycles and set again; the sequencer must sit in
    // the bias wait with the loop parked, and start a whole bias wait at the rise
    task automatic toggle_enable(input string tag, input int hold_cycles);
        int cycles, fail_mark, quiet_mark;
        string problems;
        problems = "";
        quiet_mark = mon_flag_rises;
        write_register(4'h1, 8'h00);
        repeat (2) @(posedge ref_clk);
        for (int cycle = 0; cycle < hold_cycles; cycle++) begin
            @(posedge ref_clk);
            #0.5;
            if (dut.state != STATE_BIAS || en || pfd_en || !cal || !pre_mid || pre_lo || pre_hi || lock
                || dut.search.busy || dut.trim.phase != 3'd0) begin
                if (problems == "") problems = $sformatf(" state %0d while disabled", dut.state);
            end
        end
        write_register(4'h1, 8'h01);
        fail_mark = cal_fail_rises;
        cycles = 0;
        while (dut.state != STATE_LOAD && cycles < 20000) begin
            @(posedge ref_clk);
            #0.5;
            cycles++;
        end
        if (cycles < BIAS_CYCLES) problems = {problems, $sformatf(" load %0d cycles after the rise", cycles)};
        if (problems != "") point_miss({tag, ":", problems});
        settled(tag, fail_mark, quiet_mark);
    endtask

    string name;
    logic [7:0] refused_ratios [5] = '{8'd8, 8'd0, 8'd32, 8'd41, 8'd255};
    int offset_count;
    real phase, percent;

    initial begin
        logic [7:0] low, high, value;
        if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
        if (!$value$plusargs("ratio=%d", ratio)) ratio = 10;
        if (!$value$plusargs("gain=%d", expected_gain)) expected_gain = -1;
        if (!$value$plusargs("step=%f", percent)) percent = 0.5;
        if (!$value$plusargs("first=%d", first_ratio)) first_ratio = ratio;
        if (!$value$plusargs("band=%d", band_expected)) band_expected = -1;
        if (!$value$plusargs("code_min=%d", code_min)) code_min = -1;
        if (!$value$plusargs("code_max=%d", code_max)) code_max = code_min;
        if (!$value$plusargs("near=%d", near)) near = 3;
        if (!$value$plusargs("every=%d", every)) every = 64;
        if (!$value$plusargs("hold=%d", hold)) hold = 256;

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


            // N written again k cycles into the search or trim that a write of
            // first_ratio started, for every k of a sweep; with +manual the band
            // is manual and the sweep runs over the trim alone
            else if (name == "rewrite_sweep") begin
                logic [3:0] entry;
                int fail_mark, quiet_mark;
                entry = $test$plusargs("manual") ? STATE_TRIM : STATE_SEARCH;
                start(ratio);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                if ($test$plusargs("manual")) begin
                    write_register(4'h2, 8'(band_expected));
                    write_register(4'h1, 8'h03);
                    repeat (3) @(posedge ref_clk);
                    lock_time = -1.0;
                    wait_lock(20000.0);
                    expect_true(lock, "no lock on the manual band");
                end
                write_register(4'h0, 8'(first_ratio));
                probe(entry);
                lock_time = -1.0;
                wait_lock(20000.0);
                choose_offsets();
                foreach (offsets[index]) begin
                    quiet_mark = mon_flag_rises;
                    write_register(4'h0, 8'(first_ratio));
                    wait_state(entry);
                    repeat (offsets[index] - 1) @(posedge ref_clk);
                    write_register(4'h0, 8'(ratio));
                    repeat (3) @(posedge ref_clk);
                    fail_mark = cal_fail_rises;
                    settled($sformatf("%0d", offsets[index]), fail_mark, quiet_mark);
                    points++;
                end
                $display("sweep_points = %0d", points);
                $display("missed_points = %0d", missed_points);
                expect_true(missed_points == 0, {"missed at", missed_notes});
                finish(name);
            end

            // the enable cleared in lock, and k cycles into a search or trim
            else if (name == "enable_sweep") begin
                start(ratio);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                toggle_enable("lock", hold);
                points++;
                write_register(4'h0, 8'(ratio));
                probe(STATE_SEARCH);
                wait_lock(20000.0);
                choose_offsets();
                foreach (offsets[index]) begin
                    write_register(4'h0, 8'(ratio));
                    wait_state(STATE_SEARCH);
                    repeat (offsets[index] - 1) @(posedge ref_clk);
                    toggle_enable($sformatf("%0d", offsets[index]), hold);
                    points++;
                end
                $display("sweep_points = %0d", points);
                $display("missed_points = %0d", missed_points);
                expect_true(missed_points == 0, {"missed at", missed_notes});
                finish(name);
            end

            // lock at from, then N written k cycles into the search that a
            // write of first_ratio started
            else if (name == "rewrite_at") begin
                int fail_mark, quiet_mark, from_ratio;
                if (!$value$plusargs("from=%d", from_ratio)) from_ratio = ratio;
                start(from_ratio);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                quiet_mark = mon_flag_rises;
                write_register(4'h0, 8'(first_ratio));
                wait_state(STATE_SEARCH);
                repeat (every - 1) @(posedge ref_clk);
                write_register(4'h0, 8'(ratio));
                repeat (3) @(posedge ref_clk);
                fail_mark = cal_fail_rises;
                phase = $realtime;
                settled($sformatf("%0d", every), fail_mark, quiet_mark);
                $display("relock_us = %.3f", us(lock_time - phase));
                $display("band = %0d code = %0d", band, icp);
                expect_true(missed_points == 0, {"missed", missed_notes});
                finish(name);
            end

            // CONTROL cleared in lock, and set again hold cycles later
            else if (name == "enable_in_lock") begin
                start(ratio);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                phase = $realtime;
                toggle_enable("lock", hold);
                $display("relock_us = %.3f", us(lock_time - phase));
                $display("band = %0d code = %0d", band, icp);
                expect_true(missed_points == 0, {"missed", missed_notes});
                finish(name);
            end

            // manual band and trim, then back to the search
            else if (name == "manual_settings") begin
                int fail_mark;
                start(ratio);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                write_register(4'h2, 8'(band_expected));
                write_register(4'h3, 8'd12);
                fail_mark = cal_fail_rises;
                write_register(4'h1, 8'h07);
                repeat (3) @(posedge ref_clk);
                lock_time = -1.0;
                wait_lock(20000.0);
                expect_true(lock && band == 4'(band_expected) && icp == 4'd12, "manual band and code");
                expect_true(cal_fail_rises == fail_mark, "cal_fail on the manual settings");
                write_register(4'h1, 8'h01);
                repeat (3) @(posedge ref_clk);
                settled("search", cal_fail_rises, mon_flag_rises);
                expect_true(missed_points == 0, {"back to the search:", missed_notes});
                finish(name);
            end

            // no lock after release: back to calibration, cal_fail held
            else if (name == "run_without_lock") begin
                int cycles, runs;
                start(ratio);
                runs = 0;
                cycles = 0;
                while (runs < 2 && cycles < 12000) begin
                    wait_state(STATE_RUN);
                    cycles = 0;
                    while (dut.state == STATE_RUN && cycles < LOCK_TIMEOUT_CYCLES + 100) begin
                        @(posedge ref_clk);
                        #0.5;
                        cycles++;
                    end
                    runs++;
                    $display("run_cycles = %0d", cycles);
                    expect_true(dut.state == STATE_LOAD, "RUN not left without lock");
                    expect_true(cal_fail, "no cal_fail");
                end
                expect_true(cal_fail_rises == 1, "cal_fail dropped between retries");
                expect_true(!lock, "lock");
                finish(name);
            end

            // loss of lock after a reference step: the monitor stays quiet from
            // the moment RUN is left until two windows after the new lock
            else if (name == "monitor_relock") begin
                int quiet_mark, cycles;
                start(ratio);
                wait_lock(20000.0);
                expect_true(lock, "no first lock");
                #2000;
                ref_half = REF_HALF / (1.0 + percent / 100.0);
                wait_state(STATE_LOAD);
                repeat (2) @(posedge ref_clk);
                quiet_mark = mon_flag_rises;
                expect_true(!mon_flag, "flag after RUN is left");
                phase = $realtime;
                lock_time = -1.0;
                wait_lock(20000.0);
                $display("relock_us = %.3f", us(lock_time - phase));
                expect_true(lock, "no lock after the step");
                repeat (hold) @(posedge ref_clk);
                expect_true(lock, "lock lost again");
                // the error may raise the flag once, held through the recalibration
                expect_true(mon_flag_rises - quiet_mark <= 1, "monitor flag toggled during the recalibration");
                expect_true(!mon_flag, "monitor flag still high in the new lock");
                finish(name);
            end

            else $fatal(1, "unknown case %s", name);
    end

endmodule

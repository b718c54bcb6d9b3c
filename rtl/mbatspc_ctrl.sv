`timescale 1ns/1ps

// Control logic of mbatspc on ref_clk, with the monitor's edge counter and the
// watchdog on div_out. Reset release raises en at once, so the ring and divider
// run with no reference, and a lost reference parks pfd_en and the presets
// through their flops' asynchronous inputs rather than through the sequencer,
// whose clock has stopped. Every analog control leaves a flop with no gate after
// it, apart from en and div_rst_n, which carry rst_n itself.
module mbatspc_ctrl (
    input  logic       ref_clk,
    input  logic       div_out,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic [7:0] rdata,
    output logic       en,
    output logic       div_rst_n,
    output logic       pfd_en,
    output logic       cal,
    output logic       calb,
    output logic       pre_lo,
    output logic       pre_mid,
    output logic       pre_hi,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic [3:0] p,
    output logic [1:0] s,
    output logic       lock,
    output logic       cal_fail,
    output logic       ref_lost,
    output logic       mon_flag
);

    localparam int WIDTH = 12;
    localparam int RATIO_RESET = 10;

    // resets
    logic ref_rst_n, div_count_rst_n;

    reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    reset_sync div_reset (.clk(div_out), .rst_n(rst_n), .rst_n_sync(div_count_rst_n));

    // registers
    logic [4:0] ratio_active;
    logic [15:0] fraction_active;
    logic fractional_active;
    logic ratio_written, restart, enable, band_manual, trim_manual;
    logic [3:0] band_value, code_value, state, search_band, trim_code;
    logic [8:0] mon_count;
    logic signed [11:0] gain;
    logic lock_flag, ref_lost_sync, div_stopped;
    logic load_ratio, divider_hold;

    // The registers leave reset with rst_n itself, so that a write in the first
    // reference cycle after release is kept. Their flops hold their value unless
    // write is high, so a release close to a reference edge cannot upset them.
    regs registers (
        .clk(ref_clk), .rst_n(rst_n),
        .addr(addr), .wdata(wdata), .write(write), .rdata(rdata),
        .load_ratio(load_ratio), .ratio_active(ratio_active), .ratio_written(ratio_written),
        .fraction_active(fraction_active), .fractional_active(fractional_active),
        .restart(restart), .enable(enable), .band_manual(band_manual), .trim_manual(trim_manual),
        .band_value(band_value), .code_value(code_value),
        .lock(lock), .cal_fail(cal_fail), .ref_lost(ref_lost_sync), .mon_flag(mon_flag),
        .div_stopped(div_stopped), .state(state), .band(band), .code(icp),
        .mon_count(mon_count), .gain(gain)
    );

    // divided-edge count and monitor
    logic [WIDTH-1:0] edges;
    logic arm, watch;

    monitor #(.WIDTH(WIDTH)) frequency_monitor (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .div_out(div_out), .div_rst_n(div_count_rst_n),
        .arm(arm), .watch(watch), .edges(edges), .count(mon_count), .flag(mon_flag), .stopped(div_stopped)
    );

    // watchdog
    watchdog reference_watchdog (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .div_out(div_out), .rst_n(rst_n),
        .div_stopped(div_stopped), .ref_lost(ref_lost)
    );

    synchronizer #(.WIDTH(1)) lost_crossing (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_sync)
    );

    // calibration
    logic search_run, search_done, trim_run, trim_done, trim_fail, trim_low, trim_high;

    band_search #(.WIDTH(WIDTH)) search (
        .clk(ref_clk), .rst_n(ref_rst_n), .run(search_run), .edges(edges),
        .band(search_band), .done(search_done)
    );

    pump_trim #(.WIDTH(WIDTH)) trim (
        .clk(ref_clk), .rst_n(ref_rst_n), .run(trim_run), .edges(edges),
        .tap_low(trim_low), .tap_high(trim_high), .code(trim_code), .gain(gain),
        .fail(trim_fail), .done(trim_done)
    );

    // lock detector
    logic release_pulse, released, lock_lost;

    lock_detect #(.WIDTH(WIDTH)) lock_detector (
        .clk(ref_clk), .rst_n(ref_rst_n), .start(release_pulse), .enable(released),
        .edges(edges), .lock(lock_flag), .lost(lock_lost)
    );

    // sequencer and the analog controls' flops
    logic park_n;

    assign park_n = ref_rst_n && !ref_lost;

    sequencer sequence_control (
        .clk(ref_clk), .rst_n(ref_rst_n), .park_n(park_n), .enable(enable),
        .ratio_written(ratio_written), .restart(restart), .ref_lost(ref_lost_sync),
        .band_manual(band_manual), .trim_manual(trim_manual),
        .band_value(band_value), .code_value(code_value),
        .search_band(search_band), .search_done(search_done),
        .trim_code(trim_code), .trim_done(trim_done), .trim_fail(trim_fail),
        .trim_low(trim_low), .trim_high(trim_high),
        .lock(lock_flag), .lock_lost(lock_lost),
        .state(state), .load_ratio(load_ratio), .divider_hold(divider_hold),
        .search_run(search_run), .trim_run(trim_run),
        .release_pulse(release_pulse), .released(released),
        .cal(cal), .calb(calb), .pre_low(pre_lo), .pre_mid(pre_mid), .pre_high(pre_hi),
        .pfd_enable(pfd_en), .band(band), .icp(icp), .cal_fail(cal_fail), .arm(arm), .watch(watch)
    );

    assign en = rst_n && enable;
    assign div_rst_n = rst_n && !divider_hold;
    assign lock = lock_flag && !ref_lost;

    // fractional ratio
    logic signed [3:0] step;
    logic [4:0] ratio_now;

    mash #(.WIDTH(16)) modulator (
        .clk(ref_clk), .rst_n(ref_rst_n), .enable(fractional_active && released),
        .fraction(fraction_active), .out(step)
    );

    // Calibration counts at N rounded to the nearest integer, and the modulator
    // runs only once the loop is released.
    assign ratio_now = !fractional_active ? ratio_active
                     : released ? 5'(ratio_active + 5'(step))
                     : ratio_active + {4'b0000, fraction_active[15]};

    // P and S change on the reference fall. In lock the counters load them at
    // the divided rise, which sits within a few tens of ps of the reference
    // rise, so a change half a reference period away never falls in the load.
    // Only during the pull-in after release can the divided edge sit anywhere;
    // a change that meets a load there gives one cycle of the old or new count,
    // which the loop absorbs. A new N reaches P and S half a cycle into LOAD,
    // while the divider is still held in reset.
    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            p <= 4'(RATIO_RESET / 3);
            s <= 2'(RATIO_RESET % 3);
        end else begin
            p <= 4'(ratio_now / 5'd3);
            s <= 2'(ratio_now % 5'd3);
        end
    end

endmodule

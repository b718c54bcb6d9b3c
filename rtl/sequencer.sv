`timescale 1ns/1ps

// Start-up sequencer. From the bias wait it loads N with the divider held, runs
// the band search and the gain measurement, returns vctrl to vmid and releases
// the loop. Every restart (a write of N or CONTROL, a loss of lock, a lock that
// never comes, a lost reference) drops the run level of the search or trim in
// progress, and a done is taken only while our own run level is still high, so
// a search or trim from an earlier start can never end the present one. Every
// control that reaches the analog blocks is a flop loaded from the next state.
module sequencer #(
    parameter int BIAS_WAIT = 375,
    parameter int LOAD_CYCLES = 2,
    parameter int CENTER_CYCLES = 8,
    parameter int LOCK_TIMEOUT = 2000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       park_n,
    input  logic       enable,
    input  logic       ratio_written,
    input  logic       restart,
    input  logic       ref_lost,
    input  logic       band_manual,
    input  logic       trim_manual,
    input  logic [3:0] band_value,
    input  logic [3:0] code_value,
    input  logic [3:0] search_band,
    input  logic       search_done,
    input  logic [3:0] trim_code,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic       trim_low,
    input  logic       trim_high,
    input  logic       lock,
    input  logic       lock_lost,
    output logic [3:0] state,
    output logic       load_ratio,
    output logic       divider_hold,
    output logic       search_run,
    output logic       trim_run,
    output logic       release_pulse,
    output logic       released,
    output logic       cal,
    output logic       calb,
    output logic       pre_low,
    output logic       pre_mid,
    output logic       pre_high,
    output logic       pfd_enable,
    output logic [3:0] band,
    output logic [3:0] icp,
    output logic       cal_fail,
    output logic       arm,
    output logic       watch
);

    localparam logic [3:0] BIAS = 4'd0;
    localparam logic [3:0] LOAD = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] TRIM = 4'd3;
    localparam logic [3:0] CENTER = 4'd4;
    localparam logic [3:0] RUN = 4'd5;
    localparam logic [3:0] WAIT_REFERENCE = 4'd6;

    localparam int TIMER_BITS = 12;
    localparam logic [3:0] NOMINAL_CODE = 4'd5;
    localparam logic [3:0] FIRST_BAND = 4'd8;

    logic [3:0] next_state;
    logic [TIMER_BITS-1:0] timer, next_timer;
    logic bias_done, resequence, search_taken, trim_taken, timed_out, next_tap;

    // a write during the bias wait only changes what LOAD will take
    assign resequence = (ratio_written || restart) && state != BIAS;
    assign search_taken = state == SEARCH && search_run && search_done;
    assign trim_taken = state == TRIM && trim_run && trim_done;
    assign timed_out = state == RUN && !lock && timer == TIMER_BITS'(LOCK_TIMEOUT - 1);

    // next state
    always_comb begin
        next_state = state;
        next_timer = timer + 1'b1;

        // a low enable holds the bias wait, so its rise starts a whole one
        if (!enable) begin
            next_state = BIAS;
            next_timer = '0;
        end else if (ref_lost) begin
            next_state = WAIT_REFERENCE;
            next_timer = '0;
        end else if (resequence) begin
            next_state = LOAD;
            next_timer = '0;
        end else begin
            case (state)
                BIAS: begin
                    if (timer == TIMER_BITS'(BIAS_WAIT - 1)) begin
                        next_state = LOAD;
                        next_timer = '0;
                    end
                end
                LOAD: begin
                    if (timer == TIMER_BITS'(LOAD_CYCLES - 1)) next_state = band_manual ? TRIM : SEARCH;
                end
                SEARCH: begin
                    if (search_taken) next_state = TRIM;
                end
                TRIM: begin
                    if (trim_taken) begin
                        next_state = CENTER;
                        next_timer = '0;
                    end
                end
                CENTER: begin
                    if (timer == TIMER_BITS'(CENTER_CYCLES - 1)) begin
                        next_state = RUN;
                        next_timer = '0;
                    end
                end
                RUN: begin
                    // the timeout counts cycles without lock, so RUN never sits unlocked
                    if (lock) next_timer = '0;
                    if (lock_lost || timed_out) begin
                        next_state = LOAD;
                        next_timer = '0;
                    end
                end
                WAIT_REFERENCE: begin
                    next_state = bias_done ? LOAD : BIAS;
                    next_timer = '0;
                end
                default: begin
                    next_state = BIAS;
                    next_timer = '0;
                end
            endcase
        end
    end

    assign next_tap = next_state == TRIM && (trim_low || trim_high);

    // state, handshakes and flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= '0;
            bias_done <= 1'b0;
            load_ratio <= 1'b0;
            divider_hold <= 1'b0;
            search_run <= 1'b0;
            trim_run <= 1'b0;
            release_pulse <= 1'b0;
            released <= 1'b0;
            cal <= 1'b1;
            calb <= 1'b0;
            band <= FIRST_BAND;
            icp <= NOMINAL_CODE;
            cal_fail <= 1'b0;
            arm <= 1'b0;
            watch <= 1'b0;
        end else begin
            state <= next_state;
            timer <= next_timer;

            load_ratio <= next_state == LOAD;
            divider_hold <= next_state == LOAD;
            search_run <= next_state == SEARCH;
            trim_run <= next_state == TRIM;
            release_pulse <= next_state == RUN && state != RUN;
            released <= next_state == RUN;
            cal <= next_state != RUN;
            calb <= next_state == RUN;

            if (!enable) bias_done <= 1'b0;
            else if (state == BIAS && next_state == LOAD) bias_done <= 1'b1;

            // band: manual at the end of LOAD, else the search's trial and choice
            if (state == LOAD && next_state == TRIM) band <= band_value;
            else if (state == SEARCH) band <= search_band;

            // the trim code changes once, when the trim is taken
            if (trim_taken) icp <= trim_manual ? code_value : trim_code;

            // cleared by software's restarts and a new bias wait, kept through our own retries
            if (resequence || (state == BIAS && next_state == LOAD)) cal_fail <= 1'b0;
            else if (trim_taken && trim_fail) cal_fail <= 1'b1;
            else if (timed_out && next_state == LOAD) cal_fail <= 1'b1;

            // monitor armed from the first lock in RUN, disarmed on leaving it
            if (next_state != RUN) arm <= 1'b0;
            else if (lock) arm <= 1'b1;

            // A loss of lock must still be reported as a frequency error, so after
            // one the monitor keeps judging, with a raised flag held, until the next
            // lock arms it again. Software's restarts and the enable end the watch.
            if (!enable || resequence || ref_lost || (next_state == RUN && lock)) watch <= 1'b0;
            else if (arm && next_state != RUN) watch <= 1'b1;
        end
    end

    // Detector and presets, parked at once by a lost reference (park_n low),
    // because the reference clock that would move the state has stopped. The
    // state is parked too by the time park_n rises again, so its release lands
    // on a flop whose input already equals its parked value.
    always_ff @(posedge clk or negedge park_n) begin
        if (!park_n) begin
            pfd_enable <= 1'b0;
            pre_low <= 1'b0;
            pre_mid <= 1'b1;
            pre_high <= 1'b0;
        end else begin
            pfd_enable <= next_state == RUN;
            pre_low <= next_state == TRIM && trim_low;
            pre_high <= next_state == TRIM && trim_high;
            pre_mid <= next_state != RUN && !next_tap;
        end
    end

endmodule

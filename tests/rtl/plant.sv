`timescale 1ns/1ps

// Behavioural loop for the Icarus logic bench: tristate PFD, pump, R-C1-C2
// filter, ring with a band plan read from a file (four cubic coefficients a
// band, as the model's oscillator takes them), and the N = 3P + S divider.
// It advances in fixed 10 ps steps, and divided edges are placed at their
// interpolated times, so a count never depends on the step.
module plant #(
    parameter real STEP = 0.01
) (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       div_rst_n,
    input  logic       pfd_en,
    input  logic       cal,
    input  logic       pre_lo,
    input  logic       pre_mid,
    input  logic       pre_hi,
    input  logic [3:0] band,
    input  logic [3:0] icp,
    input  logic [3:0] p,
    input  logic [1:0] s,
    output logic       div_out
);

    localparam real R = 8.7e3;
    localparam real C1 = 70e-12;
    localparam real C2 = 2.3e-12;
    localparam real TAP_RESISTANCE = 500.0;
    localparam real VDD = 0.7;

    `include "band_curves.svh"

    real vctrl = 0.35;
    real v1 = 0.35;
    real phase = 0.0;
    real offset = 0.0;
    real up_since, down_since, up_done, down_done, step_start;
    logic up = 1'b0;
    logic down = 1'b0;
    int ratio = 10;
    int high_cycles = 5;
    logic half = 1'b0;

    initial begin
        read_bands("plant");
        if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
        div_out = 1'b0;
        up_since = 0.0;
        down_since = 0.0;
        up_done = 0.0;
        down_done = 0.0;
        step_start = 0.0;
    end

    // the band's curve at vctrl, in the units the plant counts in
    function automatic real frequency(input int code, input real voltage);
        return band_frequency(code, voltage) * (1.0 + offset);
    endfunction

    // detector, reset at once
    always @(posedge ref_clk) if (pfd_en && !up) begin
        up = 1'b1;
        up_since = $realtime;
    end

    always @(posedge div_out) if (pfd_en && !down) begin
        down = 1'b1;
        down_since = $realtime;
    end

    always @(posedge up or posedge down) begin
        if (up && down) begin
            up_done = up_done + $realtime - ((up_since > step_start) ? up_since : step_start);
            down_done = down_done + $realtime - ((down_since > step_start) ? down_since : step_start);
            up = 1'b0;
            down = 1'b0;
        end
    end

    always @(negedge pfd_en) begin
        up = 1'b0;
        down = 1'b0;
    end

    // filter, pump and ring
    always begin
        real now, up_time, down_time, current, tap, f, remaining;
        #(STEP);
        now = $realtime;
        up_time = up_done + (up ? now - ((up_since > step_start) ? up_since : step_start) : 0.0);
        down_time = down_done + (down ? now - ((down_since > step_start) ? down_since : step_start) : 0.0);
        up_done = 0.0;
        down_done = 0.0;
        step_start = now;

        // pump compliance: no up current above 0.50 V, no down current below 0.20 V
        if (vctrl > 0.5) up_time = 0.0;
        if (vctrl < 0.2) down_time = 0.0;
        current = (10.0 + icp) * 1e-6 * (up_time - down_time) / STEP;
        if (pre_lo) tap = 0.25 / 0.7 * VDD;
        else if (pre_hi) tap = 0.45 / 0.7 * VDD;
        else tap = 0.35 / 0.7 * VDD;
        if (pre_lo || pre_mid || pre_hi) current = current + (tap - vctrl) / TAP_RESISTANCE;
        if (cal) begin
            v1 = 0.35 / 0.7 * VDD;
        end else begin
            current = current - (vctrl - v1) / R;
            v1 = v1 + (vctrl - v1) / R * STEP * 1e-9 / C1;
        end
        vctrl = vctrl + current * STEP * 1e-9 / C2;
        if (vctrl < 0.0) vctrl = 0.0;
        if (vctrl > VDD) vctrl = VDD;

        // divided edges at their interpolated times
        f = en ? frequency(band, vctrl) : 0.0;
        if (!div_rst_n) begin
            phase = 0.0;
            div_out = 1'b0;
            ratio = 3 * p + s;
            high_cycles = ratio / 2;
        end else if (f > 0.0) begin
            remaining = (half ? ratio : high_cycles) - phase;
            phase = phase + f * STEP * 1e-9;
            if (phase >= (half ? ratio : high_cycles)) begin
                if (half) begin
                    div_out <= #(remaining / f * 1e9) 1'b1;
                    phase = phase - ratio;
                    ratio = 3 * p + s;
                    high_cycles = ratio / 2;
                    half = 1'b0;
                end else begin
                    div_out <= #(remaining / f * 1e9) 1'b0;
                    half = 1'b1;
                end
            end
        end
    end

endmodule

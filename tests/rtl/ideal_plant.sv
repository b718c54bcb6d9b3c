`timescale 1ns/1ps

// Ideal loop for the logic bench's sequencing sweeps. vctrl is the preset's
// voltage, and once the detector is enabled the loop is taken as locked at
// once wherever the band reaches N times the reference within 0.20 to 0.50 V,
// with the divided rise 10 ps after the reference rise. Outside that reach the
// ring runs free at the window's end. The band plan file is the plant's.
module ideal_plant #(
    parameter real STEP = 0.5
) (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       div_rst_n,
    input  logic       pfd_en,
    input  logic       pre_lo,
    input  logic       pre_mid,
    input  logic       pre_hi,
    input  logic [3:0] band,
    input  logic [3:0] p,
    input  logic [1:0] s,
    output logic       div_out
);

    localparam real LOCKED_DELAY = 0.01;

    `include "band_curves.svh"

    real vctrl = 0.35;
    real phase = 0.0;
    real last_ref = 0.0;
    real ref_period = 4.0;
    logic locked = 1'b0;
    logic half = 1'b0;
    int ratio = 10;
    int settled_ratio = 0;
    logic [3:0] settled_band = 4'd0;
    real settled_period = 0.0;
    real settled_voltage = 0.35;
    logic settled_reach = 1'b0;

    initial begin
        read_bands("ideal_plant");
        div_out = 1'b0;
    end

    // the band's curve at vctrl, in the units the plant counts in
    function automatic real frequency(input int code, input real voltage);
        return band_frequency(code, voltage) * 1e-9;
    endfunction

    // reference period from its rises
    always @(posedge ref_clk) begin
        if ($realtime - last_ref < 100.0) ref_period = $realtime - last_ref;
        last_ref = $realtime;
    end

    // locked: a divided rise on every reference rise
    always @(posedge ref_clk) begin
        if (locked) begin
            div_out <= #(LOCKED_DELAY) 1'b1;
            div_out <= #(LOCKED_DELAY + ref_period / 2.0) 1'b0;
        end
    end

    // released loop: the lock point in the window, or the window end it rails at
    task automatic settle(output real voltage, output logic reached);
        real target;
        target = (3 * p + s) / ref_period;
        if (frequency(band, 0.20) > target) begin
            voltage = 0.20;
            reached = 1'b0;
        end else if (frequency(band, 0.50) < target) begin
            voltage = 0.50;
            reached = 1'b0;
        end else begin
            real low, high;
            low = 0.20;
            high = 0.50;
            repeat (30) begin
                voltage = (low + high) / 2.0;
                if (frequency(band, voltage) < target) low = voltage;
                else high = voltage;
            end
            reached = 1'b1;
        end
    endtask

    // free-running ring and divider, edges placed at their interpolated times
    always begin
        real f, remaining;
        logic reached;
        #(STEP);
        reached = 1'b0;
        if (pre_lo) vctrl = 0.25;
        else if (pre_hi) vctrl = 0.45;
        else if (pre_mid) vctrl = 0.35;
        else if (pfd_en) begin
            // the lock point moves only with the band, the ratio or the reference
            if (band != settled_band || 3 * p + s != settled_ratio || ref_period != settled_period) begin
                settle(settled_voltage, settled_reach);
                settled_band = band;
                settled_ratio = 3 * p + s;
                settled_period = ref_period;
            end
            vctrl = settled_voltage;
            reached = settled_reach;
        end
        locked = reached && en && div_rst_n && pfd_en;

        f = en ? frequency(band, vctrl) : 0.0;
        if (!div_rst_n) begin
            phase = 0.0;
            div_out = 1'b0;
            ratio = 3 * p + s;
            half = 1'b0;
        end else if (locked) begin
            phase = 0.0;
            half = 1'b0;
            ratio = 3 * p + s;
        end else if (f > 0.0) begin
            remaining = (half ? ratio : ratio / 2) - phase;
            phase = phase + f * STEP;
            if (phase >= (half ? ratio : ratio / 2)) begin
                if (half) begin
                    div_out <= #(remaining / f) 1'b1;
                    phase = phase - ratio;
                    ratio = 3 * p + s;
                    half = 1'b0;
                end else begin
                    div_out <= #(remaining / f) 1'b0;
                    half = 1'b1;
                end
            end
        end
    end

endmodule

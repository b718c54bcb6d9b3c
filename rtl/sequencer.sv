`timescale 1ns/1ps

// Start-up sequencer. Reset release alone enables bias, ring and divider; the
// sequencer then holds vctrl and C1 at vmid through the bias wait, loads N into
// the divider while it is held in reset, runs the band search and the gain
// measurement, returns vctrl to vmid and releases the loop. A write of N, a
// restart or a loss of lock goes back to the band search, and a lost reference
// parks everything at vmid until the reference is back.
module sequencer #(
    parameter int BIAS_WAIT = 375,
    parameter int LOAD_CYCLES = 2,
    parameter int CENTER_CYCLES = 8,
    parameter int LOCK_TIMEOUT = 2000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ratio_written,
    input  logic       restart,
    input  logic       ref_lost,
    input  logic       band_manual,
    input  logic       search_done,
    input  logic       trim_done,
    input  logic       trim_fail,
    input  logic       trim_low,
    input  logic       trim_high,
    input  logic       lock,
    input  logic       lock_lost,
    output logic [3:0] state,
    output logic       load_ratio,
    output logic       divider_hold,
    output logic       search_start,
    output logic       trim_start,
    output logic       release_pulse,
    output logic       released,
    output logic       cal,
    output logic       pre_low,
    output logic       pre_mid,
    output logic       pre_high,
    output logic       pfd_enable,
    output logic       cal_fail,
    output logic       arm
);

    localparam logic [3:0] BIAS = 4'd0;
    localparam logic [3:0] LOAD = 4'd1;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] TRIM = 4'd3;
    localparam logic [3:0] CENTER = 4'd4;
    localparam logic [3:0] RUN = 4'd5;
    localparam logic [3:0] WAIT_REFERENCE = 4'd6;

    localparam int TIMER_BITS = 12;

    logic [TIMER_BITS-1:0] timer;
    logic bias_done, lock_seen, resequence;

    // a write of N during the bias wait only changes the N that LOAD will take
    assign resequence = (ratio_written || restart) && bias_done;

    // outputs by state
    assign load_ratio = state == LOAD;
    assign divider_hold = state == LOAD;
    assign released = state == RUN;
    assign cal = state != RUN;
    assign pfd_enable = state == RUN;
    assign pre_low = state == TRIM && trim_low;
    assign pre_high = state == TRIM && trim_high;
    assign pre_mid = state != RUN && !pre_low && !pre_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= '0;
            bias_done <= 1'b0;
            lock_seen <= 1'b0;
            search_start <= 1'b0;
            trim_start <= 1'b0;
            release_pulse <= 1'b0;
            cal_fail <= 1'b0;
            arm <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start <= 1'b0;
            release_pulse <= 1'b0;
            timer <= timer + 1'b1;

            // monitor armed from the first lock of a sequence
            if (lock) arm <= 1'b1;

            if (ref_lost) begin
                state <= WAIT_REFERENCE;
                arm <= 1'b0;
            end else if (resequence) begin
                state <= LOAD;
                timer <= '0;
                arm <= 1'b0;
            end else begin
                case (state)
                    BIAS: begin
                        if (timer == TIMER_BITS'(BIAS_WAIT - 1)) begin
                            bias_done <= 1'b1;
                            state <= LOAD;
                            timer <= '0;
                        end
                    end
                    LOAD: begin
                        cal_fail <= 1'b0;
                        lock_seen <= 1'b0;
                        if (timer == TIMER_BITS'(LOAD_CYCLES - 1)) begin
                            if (band_manual) begin
                                state <= TRIM;
                                trim_start <= 1'b1;
                            end else begin
                                state <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                    end
                    SEARCH: begin
                        if (search_done) begin
                            state <= TRIM;
                            trim_start <= 1'b1;
                        end
                    end
                    TRIM: begin
                        if (trim_done) begin
                            cal_fail <= trim_fail;
                            state <= CENTER;
                            timer <= '0;
                        end
                    end
                    CENTER: begin
                        if (timer == TIMER_BITS'(CENTER_CYCLES - 1)) begin
                            state <= RUN;
                            timer <= '0;
                            release_pulse <= 1'b1;
                        end
                    end
                    RUN: begin
                        if (lock) lock_seen <= 1'b1;
                        if (!lock_seen && !lock && timer == TIMER_BITS'(LOCK_TIMEOUT - 1)) cal_fail <= 1'b1;
                        if (lock_lost) begin
                            state <= LOAD;
                            timer <= '0;
                        end
                    end
                    WAIT_REFERENCE: begin
                        timer <= '0;
                        state <= bias_done ? LOAD : BIAS;
                    end
                    default: state <= BIAS;
                endcase
            end
        end
    end

endmodule

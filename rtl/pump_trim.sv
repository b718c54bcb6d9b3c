`timescale 1ns/1ps

// Gain measurement and pump trim. With vctrl preset to vlo and then to vhi,
// divided edges are counted over 512 reference cycles each (8 cycles settling
// first) on an 11-bit count, because the count passes 512 near the top of a
// band. D is the difference, and the code (0 to 15) is the one that brings
// (10 + code) D nearest TRIM_TARGET. The same two counts, extrapolated by D/4
// to 0.20 and 0.50 V, say whether the target of 512 lies within the band. The
// sequencer holds run high for the whole trim and drops it to abort; done
// stays high with run, and a low run clears the trim.
module pump_trim #(
    parameter int WIDTH = 12,
    parameter int SETTLE = 8,
    parameter int COUNT = 512
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic [WIDTH-1:0] edges,
    output logic             tap_low,
    output logic             tap_high,
    output logic [3:0]       code,
    output logic signed [11:0] gain,
    output logic             fail,
    output logic             done
);

    localparam int TRIM_TARGET = 1044;
    localparam int NOMINAL_CODE = 5;
    localparam int TIMER_BITS = $clog2(SETTLE + COUNT + 1);
    localparam logic signed [17:0] REACH_TARGET = 18'(4 * COUNT);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] LOW_SETTLE = 3'd1;
    localparam logic [2:0] LOW_COUNT = 3'd2;
    localparam logic [2:0] HIGH_SETTLE = 3'd3;
    localparam logic [2:0] HIGH_COUNT = 3'd4;
    localparam logic [2:0] CHOOSE = 3'd5;

    logic [2:0]            phase;
    logic [TIMER_BITS-1:0] timer;
    logic [WIDTH-1:0]      mark, measured;
    logic [10:0]           count_low, count_high, saturated;
    logic signed [17:0]    product, best_error, error;
    logic [4:0]            trial;
    logic signed [17:0]    low_reach, high_reach, gain_wide;

    assign measured = edges - mark;
    assign saturated = (measured > WIDTH'(2047)) ? 11'd2047 : measured[10:0];
    assign error = (product >= 18'sd1044) ? product - 18'(TRIM_TARGET) : 18'(TRIM_TARGET) - product;
    assign gain_wide = 18'(signed'({1'b0, count_high})) - 18'(signed'({1'b0, count_low}));

    // reach at 0.20 and 0.50 V, times 4
    assign low_reach = 18'(signed'({1'b0, count_low, 2'b00})) - gain_wide;
    assign high_reach = 18'(signed'({1'b0, count_high, 2'b00})) + gain_wide;

    assign tap_low = phase == LOW_SETTLE || phase == LOW_COUNT;
    assign tap_high = phase == HIGH_SETTLE || phase == HIGH_COUNT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            timer <= '0;
            mark <= '0;
            count_low <= '0;
            count_high <= '0;
            product <= '0;
            best_error <= '0;
            trial <= '0;
            code <= 4'(NOMINAL_CODE);
            gain <= '0;
            fail <= 1'b0;
            done <= 1'b0;
        end else begin
            timer <= timer + 1'b1;

            if (!run) begin
                phase <= IDLE;
                done <= 1'b0;
            end else begin
                case (phase)
                    IDLE: begin
                        if (!done) begin
                            phase <= LOW_SETTLE;
                            timer <= '0;
                            fail <= 1'b0;
                        end
                    end
                    LOW_SETTLE, HIGH_SETTLE: begin
                        if (timer == TIMER_BITS'(SETTLE - 1)) begin
                            timer <= '0;
                            mark <= edges;
                            phase <= phase + 1'b1;
                        end
                    end
                    LOW_COUNT: begin
                        if (timer == TIMER_BITS'(COUNT - 1)) begin
                            timer <= '0;
                            count_low <= saturated;
                            phase <= HIGH_SETTLE;
                        end
                    end
                    HIGH_COUNT: begin
                        if (timer == TIMER_BITS'(COUNT - 1)) begin
                            count_high <= saturated;
                            phase <= CHOOSE;
                            trial <= '0;
                        end
                    end
                    CHOOSE: begin
                        // codes 0 to 15 in turn, product = (10 + code) D; ties keep the lower code
                        if (trial == 5'd0) begin
                            gain <= gain_wide[11:0];
                            product <= 18'sd10 * gain_wide;
                            best_error <= 18'sh1FFFF;
                            trial <= 5'd1;
                        end else begin
                            if (error < best_error) begin
                                best_error <= error;
                                code <= 4'(trial - 5'd1);
                            end
                            product <= product + gain_wide;
                            trial <= trial + 1'b1;
                            if (trial == 5'd16) begin
                                phase <= IDLE;
                                done <= 1'b1;
                                if (gain_wide <= 0) begin
                                    fail <= 1'b1;
                                    code <= 4'(NOMINAL_CODE);
                                end else if (low_reach > REACH_TARGET || high_reach < REACH_TARGET) begin
                                    fail <= 1'b1;
                                end
                            end
                        end
                    end
                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule

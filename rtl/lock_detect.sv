`timescale 1ns/1ps

// Lock detector. Windows of 256 reference cycles start at release, and each
// reads the divided edges counted in it. Lock is declared after five
// consecutive windows within 1 of 256 whose errors also sum to within 1. In
// lock, a window 2 or more off, or a running sum of the errors reaching 2 in
// magnitude, drops lock. The sum is cleared only when lock is declared, so a
// loop that slips one cycle in a few hundred is caught although every window
// reads 255 or 256.
module lock_detect #(
    parameter int WIDTH = 12,
    parameter int WINDOW = 256,
    parameter int WINDOWS = 5
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             enable,
    input  logic [WIDTH-1:0] edges,
    output logic             lock,
    output logic             lost
);

    localparam int TIMER_BITS = $clog2(WINDOW);

    logic [TIMER_BITS-1:0] timer;
    logic [WIDTH-1:0]      mark, measured;
    logic signed [WIDTH:0] error, sum, next_sum;
    logic [2:0]            clean;
    logic                  small_error, small_sum;

    assign measured = edges - mark;
    assign error = signed'({1'b0, measured}) - (WIDTH+1)'(WINDOW);
    assign next_sum = sum + error;
    assign small_error = error >= -1 && error <= 1;
    assign small_sum = next_sum >= -1 && next_sum <= 1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer <= '0;
            mark <= '0;
            sum <= '0;
            clean <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else begin
            lost <= 1'b0;
            timer <= timer + 1'b1;

            if (start || !enable) begin
                timer <= '0;
                mark <= edges;
                sum <= '0;
                clean <= '0;
                lock <= 1'b0;
            end else if (&timer) begin
                mark <= edges;
                if (!lock) begin
                    if (small_error && small_sum) begin
                        if (clean == 3'(WINDOWS - 1)) begin
                            lock <= 1'b1;
                            clean <= '0;
                            sum <= '0;
                        end else begin
                            clean <= clean + 1'b1;
                            sum <= next_sum;
                        end
                    end else begin
                        clean <= '0;
                        sum <= '0;
                    end
                end else if (!small_error || !small_sum) begin
                    lock <= 1'b0;
                    lost <= 1'b1;
                    sum <= '0;
                end else begin
                    sum <= next_sum;
                end
            end
        end
    end

endmodule

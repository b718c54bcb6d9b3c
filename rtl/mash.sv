`timescale 1ns/1ps

// Third-order MASH 1-1-1 delta-sigma modulator for the fractional ratio. Three
// first-order accumulators are cascaded, each taking the previous one's new sum
// (its quantisation error), and their carries are recombined through the
// differentiator so that the error of the last stage alone reaches the output,
// shaped by (1 - z^-1)^3. The mean of out is fraction / 2^WIDTH and each value
// lies in -3 to +4. While enable is low the state is cleared and out is 0.
module mash #(
    parameter int WIDTH = 16
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    enable,
    input  logic [WIDTH-1:0]        fraction,
    output logic signed [3:0]       out
);

    logic [WIDTH-1:0] sum1, sum2, sum3;
    logic [WIDTH-1:0] next1, next2, next3;
    logic carry1, carry2, carry3;
    logic carry2_last, carry3_last, carry3_before;
    logic signed [3:0] combined;

    // accumulators
    assign {carry1, next1} = {1'b0, sum1} + {1'b0, fraction};
    assign {carry2, next2} = {1'b0, sum2} + {1'b0, next1};
    assign {carry3, next3} = {1'b0, sum3} + {1'b0, next2};

    // noise-cancelling differentiator, c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
    assign combined = $signed({3'b000, carry1})
                    + $signed({3'b000, carry2}) - $signed({3'b000, carry2_last})
                    + $signed({3'b000, carry3}) - $signed({2'b00, carry3_last, 1'b0})
                    + $signed({3'b000, carry3_before});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {sum1, sum2, sum3, carry2_last, carry3_last, carry3_before, out} <= '0;
        end else if (!enable) begin
            {sum1, sum2, sum3, carry2_last, carry3_last, carry3_before, out} <= '0;
        end else begin
            sum1 <= next1;
            sum2 <= next2;
            sum3 <= next3;
            carry2_last <= carry2;
            carry3_last <= carry3;
            carry3_before <= carry3_last;
            out <= combined;
        end
    end

endmodule

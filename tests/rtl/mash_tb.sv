`timescale 1ns/1ps

// Self-checking test of the MASH modulator: over 2^16 cycles the sum of its
// output must equal the fraction within 1, and every value must lie in -3 to +4.
module mash_tb;

    localparam int CYCLES = 1 << 16;
    localparam int CASES = 7;
    logic [15:0] fractions [CASES] = '{16'h0000, 16'h0001, 16'h4000, 16'h8000,
                                       16'hA5C3, 16'hFFFF, 16'h1235};

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic [15:0] fraction = '0;
    logic signed [3:0] out;

    always #2.0 clk = !clk;

    mash #(.WIDTH(16)) dut (.clk(clk), .rst_n(rst_n), .enable(enable), .fraction(fraction), .out(out));

    initial begin
        int failures, total, low, high;
        failures = 0;
        #5 rst_n = 1'b1;
        for (int index = 0; index < CASES; index++) begin
            @(negedge clk);
            enable = 1'b0;
            fraction = fractions[index];
            @(negedge clk);
            enable = 1'b1;
            total = 0;
            low = 0;
            high = 0;

            // out is registered, so the first value shows one edge after enable
            @(negedge clk);
            for (int cycle = 0; cycle < CYCLES; cycle++) begin
                if ($isunknown(out)) begin
                    low = -99;
                end else begin
                    total += int'(out);
                    if (int'(out) < low) low = int'(out);
                    if (int'(out) > high) high = int'(out);
                end
                @(negedge clk);
            end
            $display("fraction 0x%04h: sum %0d over %0d cycles, range %0d to %0d",
                     fraction, total, CYCLES, low, high);
            if (total - int'(fraction) > 1 || int'(fraction) - total > 1 || low < -3 || high > 4) begin
                $display("FAIL fraction 0x%04h", fraction);
                failures++;
            end
        end
        $display("mash_failures = %0d", failures);
        $finish;
    end

endmodule

`timescale 1ns/1ps

// Band search by successive approximation at vmid. Each of the four steps sets
// the next bit, waits 8 reference cycles and counts divided edges over 64; a
// count at or below 64 keeps the bit. The last kept trial and the last cleared
// trial are the two bands either side of the target, and the one whose count
// lies nearer 64 is chosen. Band 0 is measured in a fifth step when every bit
// was cleared, since the search never tries it otherwise. The sequencer holds
// run high for the whole search and drops it to abort. done and the choice
// stay with run, and a low run clears the search back to its first trial, so
// neither a done nor a band is left over for the next start.
module band_search #(
    parameter int WIDTH = 12,
    parameter int SETTLE = 8,
    parameter int COUNT = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic [WIDTH-1:0] edges,
    output logic [3:0]       band,
    output logic             done
);

    localparam logic [WIDTH-1:0] TARGET = WIDTH'(COUNT);
    localparam int TIMER_BITS = $clog2(SETTLE + COUNT + 1);

    logic             busy, counting, final_step;
    logic [TIMER_BITS-1:0] timer;
    logic [3:0]       trial, kept, step_bit;
    logic [WIDTH-1:0] mark, measured;
    logic             below_valid, above_valid;
    logic [3:0]       below_band, above_band;
    logic [WIDTH-1:0] below_error, above_error;
    logic [3:0]       next_kept;
    logic             keep;

    assign measured = edges - mark;
    assign keep = measured <= TARGET;
    assign next_kept = keep ? trial : kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            counting <= 1'b0;
            final_step <= 1'b0;
            timer <= '0;
            trial <= 4'd8;
            kept <= '0;
            step_bit <= 4'd8;
            mark <= '0;
            below_valid <= 1'b0;
            above_valid <= 1'b0;
            below_band <= '0;
            above_band <= '0;
            below_error <= '0;
            above_error <= '0;
            band <= 4'd8;
            done <= 1'b0;
        end else begin
            if (!run) begin
                busy <= 1'b0;
                counting <= 1'b0;
                done <= 1'b0;
                band <= 4'd8;
            end else if (!busy && !done) begin
                busy <= 1'b1;
                counting <= 1'b0;
                final_step <= 1'b0;
                timer <= '0;
                trial <= 4'd8;
                kept <= '0;
                step_bit <= 4'd8;
                below_valid <= 1'b0;
                above_valid <= 1'b0;
                band <= 4'd8;
            end else if (busy && !counting) begin
                // settling
                timer <= timer + 1'b1;
                if (timer == TIMER_BITS'(SETTLE - 1)) begin
                    timer <= '0;
                    counting <= 1'b1;
                    mark <= edges;
                end
            end else if (busy) begin
                timer <= timer + 1'b1;
                if (timer == TIMER_BITS'(COUNT - 1)) begin
                    timer <= '0;
                    counting <= 1'b0;

                    // record the trial on its side of the target
                    if (keep) begin
                        below_valid <= 1'b1;
                        below_band <= trial;
                        below_error <= TARGET - measured;
                    end else begin
                        above_valid <= 1'b1;
                        above_band <= trial;
                        above_error <= measured - TARGET;
                    end
                    kept <= next_kept;

                    // next trial, band 0, or the choice
                    if (step_bit != 4'd1 && !final_step) begin
                        step_bit <= step_bit >> 1;
                        trial <= next_kept | (step_bit >> 1);
                        band <= next_kept | (step_bit >> 1);
                    end else if (!final_step && !below_valid && !keep) begin
                        final_step <= 1'b1;
                        trial <= 4'd0;
                        band <= 4'd0;
                    end else begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        if (keep) begin
                            // this trial is the band below the target
                            if (!above_valid || TARGET - measured < above_error) band <= trial;
                            else band <= above_band;
                        end else begin
                            if (!below_valid || measured - TARGET <= below_error) band <= trial;
                            else band <= below_band;
                        end
                    end
                end
            end
        end
    end

endmodule

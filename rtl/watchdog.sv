`timescale 1ns/1ps

// Reference watchdog. A 3-bit Gray count of reference edges is synchronised
// into div_out, and 32 divided cycles without a change raise ref_lost. A single
// reference toggle would be blind here, because a div_out locked to the
// reference samples it at the same phase every cycle. The flag clears after
// four changes are seen again, which holds it long enough for the reference
// domain to see it. The reference domain clears the whole watchdog when the
// divided clock itself stops, since a stopped div_out would freeze the flag.
module watchdog #(
    parameter int LIMIT = 32,
    parameter int RESUME = 4
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_out,
    input  logic rst_n,
    input  logic div_stopped,
    output logic ref_lost
);

    // reference edge count
    logic [2:0] ref_binary, ref_gray, ref_next;

    assign ref_next = ref_binary + 1'b1;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_binary <= '0;
            ref_gray <= '0;
        end else begin
            ref_binary <= ref_next;
            ref_gray <= ref_next ^ (ref_next >> 1);
        end
    end

    // div_out domain reset, also taken while div_out is stopped
    logic div_rst_n;

    reset_sync div_reset (
        .clk(div_out), .rst_n(rst_n && !div_stopped), .rst_n_sync(div_rst_n)
    );

    logic [2:0] gray_sync, gray_last;

    synchronizer #(.WIDTH(3)) gray_crossing (
        .clk(div_out), .rst_n(div_rst_n), .d(ref_gray), .q(gray_sync)
    );

    // quiet and resume counts
    logic [$clog2(LIMIT+1)-1:0] quiet;
    logic [$clog2(RESUME+1)-1:0] resumed;
    logic changed;

    assign changed = gray_sync != gray_last;

    always_ff @(posedge div_out or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gray_last <= '0;
            quiet <= '0;
            resumed <= '0;
            ref_lost <= 1'b0;
        end else begin
            gray_last <= gray_sync;
            if (changed) begin
                quiet <= '0;
                if (ref_lost) begin
                    if (resumed == ($clog2(RESUME+1))'(RESUME - 1)) begin
                        ref_lost <= 1'b0;
                        resumed <= '0;
                    end else begin
                        resumed <= resumed + 1'b1;
                    end
                end
            end else if (quiet == ($clog2(LIMIT+1))'(LIMIT - 1)) begin
                quiet <= '0;
                resumed <= '0;
                ref_lost <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule

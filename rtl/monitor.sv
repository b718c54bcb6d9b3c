`timescale 1ns/1ps

// Frequency monitor. A Gray-coded counter of divided edges runs on div_out and
// is carried into the reference domain by a two-flop synchroniser, where it is
// decoded back to binary (edges). Every 256 reference cycles the difference of
// two samples is published, and once armed a deviation of 4 or more from 256
// raises the flag. After a loss of lock the sequencer's watch keeps the windows
// judged with a raised flag held, so the error is reported once and the flag
// cannot toggle through the recalibration. The band search, the trim and the
// lock detector take their own differences of the same decoded count.
module monitor #(
    parameter int WIDTH = 12,
    parameter int WINDOW = 256,
    parameter int TOLERANCE = 4,
    parameter int STOP_LIMIT = 64
) (
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    input  logic             div_out,
    input  logic             div_rst_n,
    input  logic             arm,
    input  logic             watch,
    output logic [WIDTH-1:0] edges,
    output logic [8:0]       count,
    output logic             flag,
    output logic             stopped
);

    localparam logic [WIDTH-1:0] LOW = WIDTH'(WINDOW - TOLERANCE);
    localparam logic [WIDTH-1:0] HIGH = WIDTH'(WINDOW + TOLERANCE);

    // divided-edge counter, div_out domain
    logic [WIDTH-1:0] div_binary, div_gray, div_next;

    assign div_next = div_binary + 1'b1;

    always_ff @(posedge div_out or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_binary <= '0;
            div_gray <= '0;
        end else begin
            div_binary <= div_next;
            div_gray <= div_next ^ (div_next >> 1);
        end
    end

    // crossing and decode
    logic [WIDTH-1:0] gray_sync;
    wire  [WIDTH-1:0] decoded;

    synchronizer #(.WIDTH(WIDTH)) gray_crossing (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(div_gray), .q(gray_sync)
    );

    for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : decode
        assign decoded[bit_index] = ^(gray_sync >> bit_index);
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) edges <= '0;
        else edges <= decoded;
    end

    // published window count
    logic [$clog2(WINDOW)-1:0] window_timer;
    logic [WIDTH-1:0] window_start, window_edges;

    assign window_edges = edges - window_start;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            window_timer <= '0;
            window_start <= '0;
            count <= '0;
            flag <= 1'b0;
        end else begin
            window_timer <= window_timer + 1'b1;
            if (&window_timer) begin
                window_start <= edges;
                count <= (window_edges > WIDTH'(511)) ? 9'd511 : window_edges[8:0];
                if (watch) flag <= flag || window_edges <= LOW || window_edges >= HIGH;
                else flag <= arm && (window_edges <= LOW || window_edges >= HIGH);
            end else if (!arm && !watch) begin
                flag <= 1'b0;
            end
        end
    end

    // divided clock stopped
    logic [WIDTH-1:0] last_edges;
    logic [$clog2(STOP_LIMIT+1)-1:0] idle;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            last_edges <= '0;
            idle <= '0;
            stopped <= 1'b0;
        end else begin
            last_edges <= edges;
            if (edges != last_edges) begin
                idle <= '0;
                stopped <= 1'b0;
            end else if (idle == ($clog2(STOP_LIMIT+1))'(STOP_LIMIT)) begin
                stopped <= 1'b1;
            end else begin
                idle <= idle + 1'b1;
            end
        end
    end

endmodule

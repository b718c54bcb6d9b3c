`timescale 1ns/1ps

// Register block on the reference clock. Writes take effect on the edge that
// samples write, and rdata is registered, so a read returns the addressed
// register one cycle after addr is set. N is double-buffered: a write lands in
// the pending ratio, and the sequencer copies it into the active ratio (p, s)
// only while the divider is held in reset. Addressing the monitor's low byte
// latches all nine bits once, on the first cycle, and both bytes are served
// from that latch until another address is selected. RATIO bit 7 selects the
// fractional mode. The fraction is staged by the accepted RATIO write that
// follows it, so the mode, N and the fraction are copied together at the load.
// Every write of CONTROL restarts the sequence.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        write,
    output logic [7:0]  rdata,

    input  logic        load_ratio,
    output logic [4:0]  ratio_active,
    output logic [15:0] fraction_active,
    output logic        fractional_active,
    output logic        ratio_written,
    output logic        restart,
    output logic        enable,
    output logic        band_manual,
    output logic        trim_manual,
    output logic [3:0]  band_value,
    output logic [3:0]  code_value,

    input  logic        lock,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic        mon_flag,
    input  logic        div_stopped,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [3:0]  code,
    input  logic [8:0]  mon_count,
    input  logic [11:0] gain
);

    localparam logic [3:0] RATIO = 4'h0;
    localparam logic [3:0] CONTROL = 4'h1;
    localparam logic [3:0] BAND_MANUAL = 4'h2;
    localparam logic [3:0] CODE_MANUAL = 4'h3;
    localparam logic [3:0] STATUS = 4'h4;
    localparam logic [3:0] STATE = 4'h5;
    localparam logic [3:0] SETTING = 4'h6;
    localparam logic [3:0] COUNT_LOW = 4'h7;
    localparam logic [3:0] COUNT_HIGH = 4'h8;
    localparam logic [3:0] GAIN_LOW = 4'h9;
    localparam logic [3:0] GAIN_HIGH = 4'hA;
    localparam logic [3:0] RATIO_ACTIVE = 4'hB;
    localparam logic [3:0] FRACTION_LOW = 4'hC;
    localparam logic [3:0] FRACTION_HIGH = 4'hD;

    localparam logic [4:0] RATIO_RESET = 5'd10;
    localparam logic [4:0] RATIO_MIN = 5'd9;
    localparam logic [4:0] INTEGER_MIN = 5'd12;
    localparam logic [4:0] INTEGER_MAX = 5'd27;

    logic [4:0] ratio_pending;
    logic       refused;
    logic [8:0] count_latch;
    logic [3:0] addr_last;
    logic       count_sample;
    logic       ratio_ok;
    logic [15:0] fraction_pending, fraction_staged;
    logic       fractional_pending;
    logic       integer_ok;

    // 9 to 31; wdata[6:5] must be zero, so that 41 does not alias to 9
    // fractional mode (bit 7) adds -3 to +4 to N, so it takes 12 to 27 only
    assign integer_ok = wdata[4:0] >= INTEGER_MIN && wdata[4:0] <= INTEGER_MAX;
    assign ratio_ok = wdata[6:5] == 2'b00 && wdata[4:0] >= RATIO_MIN && (!wdata[7] || integer_ok);

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_pending <= RATIO_RESET;
            refused <= 1'b0;
            ratio_written <= 1'b0;
            restart <= 1'b0;
            enable <= 1'b1;
            band_manual <= 1'b0;
            trim_manual <= 1'b0;
            band_value <= 4'd8;
            code_value <= 4'd5;
            fraction_pending <= '0;
            fraction_staged <= '0;
            fractional_pending <= 1'b0;
        end else begin
            ratio_written <= 1'b0;
            restart <= 1'b0;
            if (write) begin
                case (addr)
                    RATIO: begin
                        if (ratio_ok) begin
                            ratio_pending <= wdata[4:0];
                            fractional_pending <= wdata[7];
                            fraction_staged <= fraction_pending;
                            ratio_written <= 1'b1;
                            refused <= 1'b0;
                        end else begin
                            refused <= 1'b1;
                        end
                    end
                    CONTROL: begin
                        enable <= wdata[0];
                        band_manual <= wdata[1];
                        trim_manual <= wdata[2];
                        restart <= 1'b1;
                    end
                    BAND_MANUAL: band_value <= wdata[3:0];
                    CODE_MANUAL: code_value <= wdata[3:0];
                    FRACTION_LOW: fraction_pending[7:0] <= wdata;
                    FRACTION_HIGH: fraction_pending[15:8] <= wdata;
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_active <= RATIO_RESET;
            fraction_active <= '0;
            fractional_active <= 1'b0;
        end else if (load_ratio) begin
            ratio_active <= ratio_pending;
            fraction_active <= fraction_staged;
            fractional_active <= fractional_pending;
        end
    end

    // reads; a count read takes its sample when addr moves to COUNT_LOW
    assign count_sample = addr == COUNT_LOW && addr_last != COUNT_LOW;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
            count_latch <= '0;
            addr_last <= '0;
        end else begin
            addr_last <= addr;
            if (count_sample) count_latch <= mon_count;
            case (addr)
                RATIO: rdata <= {fractional_pending, 2'b00, ratio_pending};
                CONTROL: rdata <= {5'b00000, trim_manual, band_manual, enable};
                BAND_MANUAL: rdata <= {4'h0, band_value};
                CODE_MANUAL: rdata <= {4'h0, code_value};
                STATUS: rdata <= {2'b00, div_stopped, refused, mon_flag, ref_lost, cal_fail, lock};
                STATE: rdata <= {4'h0, state};
                SETTING: rdata <= {code, band};
                COUNT_LOW: rdata <= count_sample ? mon_count[7:0] : count_latch[7:0];
                COUNT_HIGH: rdata <= {7'b0000000, count_latch[8]};
                GAIN_LOW: rdata <= gain[7:0];
                GAIN_HIGH: rdata <= {{4{gain[11]}}, gain[11:8]};
                RATIO_ACTIVE: rdata <= {fractional_active, 2'b00, ratio_active};
                FRACTION_LOW: rdata <= fraction_pending[7:0];
                FRACTION_HIGH: rdata <= fraction_pending[15:8];
                default: rdata <= '0;
            endcase
        end
    end

endmodule

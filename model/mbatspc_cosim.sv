`timescale 1ns/1ps

// mbatspc_ctrl on one input vector and two output vectors for ngspice's d_cosim.
// d_cosim with Icarus hangs at the first step on a port wider than 32 bits, so the
// two flags that do not fit go on a port of their own.
module mbatspc_cosim (
    input  wire [15:0] in,
    output wire [31:0] out,
    output wire [1:0]  more
);

    mbatspc_ctrl ctrl (
        .ref_clk(in[0]),
        .div_out(in[1]),
        .rst_n(in[2]),
        .addr(in[6:3]),
        .wdata(in[14:7]),
        .write(in[15]),
        .rdata(out[7:0]),
        .en(out[8]),
        .div_rst_n(out[9]),
        .pfd_en(out[10]),
        .cal(out[11]),
        .calb(out[12]),
        .pre_lo(out[13]),
        .pre_mid(out[14]),
        .pre_hi(out[15]),
        .band(out[19:16]),
        .icp(out[23:20]),
        .p(out[27:24]),
        .s(out[29:28]),
        .lock(out[30]),
        .cal_fail(out[31]),
        .ref_lost(more[0]),
        .mon_flag(more[1])
    );

endmodule

`timescale 1ps / 1ps

// Ports of rawtide_ctrl with nothing behind them: until the RTL lands, the logic bench drives the
// outputs from a second copy of the model's control reference, so that the bench itself runs.
module rawtide_ctrl_standin (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        bb_early,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    output logic [31:0] reg_rdata,
    output logic [3:0]  p,
    output logic [6:0]  code,
    output logic [1:0]  coarse,
    output logic [6:0]  bbtrim,
    output logic [3:0]  band,
    output logic        pump_enable,
    output logic        hold,
    output logic        lock
);
endmodule

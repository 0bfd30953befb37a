`timescale 1ps / 1fs

// The loop bench's logic with a stand-in for the ring and divider together, for the settling run.
// grid comes from an XSPICE oscillator at the ring's fitted frequency over N + F, so nothing in the
// run toggles at the ring's rate. Each grid edge is passed on as a divider edge delayed by (1 - a)
// ring periods, a being the accumulator that the modulator holds for it, which is where the real
// divider's edge falls up to a constant one period. ngspice runs one Icarus image a deck, so the
// stand-in shares the logic's image.
module loop_logic_beh #(
    parameter logic [3:0]  BAND = 4'd8,
    parameter logic [1:0]  COARSE = 2'd2,
    parameter logic [15:0] GAIN = 16'h5F00,
    parameter logic [6:0]  BBTRIM = 7'd64,
    parameter real         RING_PERIOD_PS = 1095.89
) (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       bb_early,
    input  logic       grid,
    output logic [3:0] p,
    output logic [6:0] code,
    output logic [1:0] coarse,
    output logic [6:0] bbtrim,
    output logic [3:0] band,
    output logic       pump_enable,
    output logic       hold,
    output logic       ring_bypass,
    output logic       lock,
    output logic       divided
);

    loop_logic #(.BAND(BAND), .COARSE(COARSE), .GAIN(GAIN), .BBTRIM(BBTRIM)) logic_core (.*);

    real delay;

    initial divided = 1'b0;

    always @(posedge grid) begin
        delay = (1.0 - logic_core.ctrl.accumulator / 1048576.0) * RING_PERIOD_PS;
        divided <= #(delay) 1'b1;
        divided <= #(delay + 8.0 * RING_PERIOD_PS) 1'b0;
    end

endmodule

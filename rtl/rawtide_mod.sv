`timescale 1ps / 1ps

// First-order modulator and DTC code. Every div_clk edge adds F to the accumulator, and a carry
// asks the divider for N + 1 in the period that this edge begins, since the divider takes a new
// ratio with no latency. That divider edge then comes a periods early (a being the accumulator),
// so the DTC delays the matching reference edge by G (1 - a) codes, G being Q8.8.
module rawtide_mod (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [4:0]  ratio_integer,
    input  logic [19:0] ratio_fraction,
    input  logic [15:0] gain,
    output logic [3:0]  p,
    output logic [6:0]  code,
    output logic [19:0] accumulator
);

    logic        carry;
    logic [20:0] remainder;
    logic [36:0] product;
    logic [8:0]  rounded;

    // accumulator, held at zero for an integer word
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            {carry, accumulator} <= '0;
        end else if (ratio_fraction == '0) begin
            {carry, accumulator} <= '0;
        end else begin
            {carry, accumulator} <= {1'b0, accumulator} + {1'b0, ratio_fraction};
        end
    end

    // p and code are decoded from registers, so that they show the F = 0 values during reset
    // and the first divider period after reset has the right length.
    assign p = 4'(ratio_integer - 5'd16 + {4'd0, carry});

    // code, G (1 - a) rounded to nearest
    assign remainder = 21'h10_0000 - {1'b0, accumulator};
    assign product   = gain * remainder;
    assign rounded   = 9'((product + 37'h800_0000) >> 28);
    assign code      = (rounded > 9'd127) ? 7'd127 : rounded[6:0];

endmodule

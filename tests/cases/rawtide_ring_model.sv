`timescale 1ps / 1ps

// Ring and divider stand-in for the logic's directed tests
module rawtide_ring_model #(
    parameter real BAND_ZERO_HZ = 600.0e6,
    parameter real BAND_STEP = 1.059,
    parameter real BAND_SPAN = 0.04,
    parameter real LOCK_DELAY_PS = 10000.0,
    parameter real HIGH_PS = 5000.0
) (
    input  logic        ref_clk,
    input  logic [3:0]  band,
    input  logic        pump_enable,
    input  logic [3:0]  p,
    input  logic [4:0]  ratio_integer,
    input  logic [19:0] ratio_fraction,
    input  logic        drop,
    input  logic        extra,
    output logic        div_clk
);

    real next_edge = 20000.0;
    bit  pump_previous = 1'b0;

    // band b runs at BAND_ZERO_HZ * BAND_STEP^b with the pump off, and at the target with it on,
    // as far as the band reaches (+-BAND_SPAN)
    function automatic real ring_hz();
        real center;
        real target;
        center = BAND_ZERO_HZ * (BAND_STEP ** band);
        target = 50.0e6 * (ratio_integer + ratio_fraction / 1048576.0);
        if (!pump_enable) return center;
        if (target < center * (1.0 - BAND_SPAN)) return center * (1.0 - BAND_SPAN);
        if (target > center * (1.0 + BAND_SPAN)) return center * (1.0 + BAND_SPAN);
        return target;
    endfunction

    // An ideal acquisition: the first divider edge after the loop closes comes LOCK_DELAY_PS after
    // a reference edge.
    always @(posedge ref_clk) begin
        if (pump_enable && !pump_previous) next_edge = $realtime + LOCK_DELAY_PS;
        pump_previous = pump_enable;
    end

    // divider edges, (16 + p) ring periods apart
    initial begin
        div_clk = 1'b0;
        forever begin
            while (next_edge - $realtime >= 0.5) begin
                if (next_edge - $realtime > 1000.0) #1000;
                else #(next_edge - $realtime);
            end
            if (!drop) begin
                div_clk = 1'b1;
                #1 next_edge = next_edge + (16 + p) * 1.0e12 / ring_hz();
                #(HIGH_PS - 1.0) div_clk = 1'b0;
            end else begin
                #1 next_edge = next_edge + (16 + p) * 1.0e12 / ring_hz();
            end
        end
    end

    // an extra divider edge, 2 ns wide, where a case asks for one
    always @(posedge extra) begin
        div_clk = 1'b1;
        #2000 div_clk = 1'b0;
    end

endmodule

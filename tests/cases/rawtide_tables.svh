// Test tables of the control reference, not a characterisation
// COARSE_TABLE: coarse 3 for the slow bands, 2 for the bands that reach 0.8 to 1.0 GHz at tt, then 1 and 0
// GAIN_TABLE: one output period at N + 1/2 (20.0 for N = 20) over the tt code step of each coarse setting
// (934, 1171, 1468 and 1841 ps over 127 codes), rounded and capped at 127

localparam logic [0:159] COARSE_TABLE = {
    2'd3, 2'd3, 2'd3, 2'd3, 2'd3,
    2'd3, 2'd3, 2'd3, 2'd3, 2'd3,
    2'd3, 2'd3, 2'd3, 2'd3, 2'd3,
    2'd3, 2'd3, 2'd3, 2'd3, 2'd3,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd1, 2'd1, 2'd1, 2'd1, 2'd1,
    2'd1, 2'd1, 2'd1, 2'd1, 2'd1,
    2'd1, 2'd1, 2'd1, 2'd1, 2'd1,
    2'd0, 2'd0, 2'd0, 2'd0, 2'd0,
    2'd0, 2'd0, 2'd0, 2'd0, 2'd0
};

localparam logic [0:159] GAIN_TABLE = {
    8'd127, 8'd127, 8'd127, 8'd127, 8'd127,
    8'd127, 8'd124, 8'd117, 8'd111, 8'd108,
    8'd105, 8'd99, 8'd94, 8'd89, 8'd87,
    8'd84, 8'd79, 8'd75, 8'd71, 8'd69
};

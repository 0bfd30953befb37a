// Tables of the directed RTL tests, typed in by hand from the tt figures of the first DTC (coarse 2 spans 1468 ps, a factor of about 1.2 a coarse step, G = T_out / (span / 127) at N + 0.5).
// Bands 0 and 1 take coarse 3, so that the band retries of the directed tests change the presets.
// Element [row][column] of a table is NAME[(row * 5 + column) * WIDTH +: WIDTH], column being N - 16.

// coarse setting by band (rows 0 to 15) and N - 16
localparam logic [0:159] COARSE_TABLE = {
    2'd3, 2'd3, 2'd3, 2'd3, 2'd3,
    2'd3, 2'd3, 2'd3, 2'd3, 2'd3,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2,
    2'd2, 2'd2, 2'd2, 2'd2, 2'd2
};

// integer G by coarse setting (rows 0 to 3) and N - 16
localparam logic [0:159] GAIN_TABLE = {
    8'd151, 8'd142, 8'd135, 8'd128, 8'd122,
    8'd126, 8'd119, 8'd112, 8'd106, 8'd101,
    8'd105, 8'd99, 8'd94, 8'd89, 8'd84,
    8'd87, 8'd82, 8'd78, 8'd74, 8'd70
};

`timescale 1ps / 1ps

// Free-running count of div_clk edges, passed to ref_clk in Gray code
module rawtide_edge_count (
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic       ref_clk,
    input  logic       ref_rst_n,
    output logic [9:0] count
);

    logic [9:0] binary;
    logic [9:0] binary_next;
    logic [9:0] gray;
    logic [9:0] gray_synced;

    // div_clk side
    assign binary_next = binary + 10'd1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ref_clk side
    rawtide_sync #(.WIDTH(10)) gray_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(gray), .q(gray_synced));

    assign count = gray_synced ^ (gray_synced >> 1) ^ (gray_synced >> 2) ^ (gray_synced >> 3)
                 ^ (gray_synced >> 4) ^ (gray_synced >> 5) ^ (gray_synced >> 6) ^ (gray_synced >> 7)
                 ^ (gray_synced >> 8) ^ (gray_synced >> 9);

endmodule

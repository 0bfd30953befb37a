`timescale 1ps / 1ps

// bbpd offset loop on bbtrim. It moves the bbpd's own decision point until bb_early is balanced:
// one step for every net count of 8 in the same direction, and one step every update for the 64
// updates of its fast phase, which the calibration schedule starts once G is near. bb_early = 1
// moves bbtrim down.
module rawtide_trim (
    input  logic       div_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       fast_start,
    input  logic       update,
    input  logic       bb_early,
    input  logic       override,
    input  logic [6:0] override_value,
    output logic [6:0] bbtrim,
    output logic       fast
);

    localparam logic [6:0] BBTRIM_PRESET = 7'd64;
    localparam logic [6:0] FAST_TRIM_UPDATES = 7'd64;
    localparam logic signed [4:0] TRIM_COUNT_LIMIT = 5'sd8;

    logic [6:0]        fast_updates;
    logic signed [4:0] count;
    logic signed [4:0] count_next;
    logic [6:0]        bbtrim_down;
    logic [6:0]        bbtrim_up;

    assign fast        = !override && (fast_updates != FAST_TRIM_UPDATES);
    assign count_next  = bb_early ? count + 5'sd1 : count - 5'sd1;
    assign bbtrim_down = (bbtrim == 7'd0) ? bbtrim : bbtrim - 7'd1;
    assign bbtrim_up   = (bbtrim == 7'd127) ? bbtrim : bbtrim + 7'd1;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            bbtrim       <= BBTRIM_PRESET;
            fast_updates <= '0;
            count        <= '0;
        end else if (start) begin
            bbtrim       <= override ? override_value : BBTRIM_PRESET;
            fast_updates <= FAST_TRIM_UPDATES;
            count        <= '0;
        end else if (override) begin
            bbtrim <= override_value;
        end else if (update) begin
            if (fast_updates != FAST_TRIM_UPDATES) begin
                // fast phase
                fast_updates <= fast_updates + 7'd1;
                bbtrim       <= bb_early ? bbtrim_down : bbtrim_up;
            end else if (count_next == TRIM_COUNT_LIMIT) begin
                // slow phase
                bbtrim <= bbtrim_down;
                count  <= '0;
            end else if (count_next == -TRIM_COUNT_LIMIT) begin
                bbtrim <= bbtrim_up;
                count  <= '0;
            end else begin
                count <= count_next;
            end
            if (fast_start) begin
                fast_updates <= '0;
            end
        end
    end

endmodule

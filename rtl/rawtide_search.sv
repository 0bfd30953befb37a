`timescale 1ps / 1ps

// Band register and band search. The search is binary over the four band bits from the top, each
// step counting div_clk over 64 ref_clk cycles after a 4-cycle wait and keeping the bit when the
// count is 64 or less. The two bands that bracket the target are then counted over 256 cycles and
// the one nearer 256 is kept, unless the search ends at band 15, which has no faster neighbour.
// The sequencer's SEARCH and COMPARE states say which phase runs.
module rawtide_search (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       searching,
    input  logic       comparing,
    input  logic       start,
    input  logic       load,
    input  logic [3:0] load_value,
    input  logic       step_up,
    input  logic       step_down,
    input  logic [9:0] count,
    output logic [3:0] band,
    output logic       search_done,
    output logic       search_top,
    output logic       compare_done
);

    localparam logic [3:0] BAND_RESET = 4'd8;
    localparam logic [8:0] SEARCH_SETTLE = 9'd4;
    localparam logic [8:0] SEARCH_CYCLES = 9'd64;
    localparam logic [8:0] COMPARE_CYCLES = 9'd256;

    logic [8:0] timer;
    logic [1:0] bit_index;
    logic [3:0] result;
    logic       upper;
    logic [9:0] window_start;
    logic [9:0] window;
    logic [9:0] lower_count;
    logic       step_end;
    logic       keep;
    logic [3:0] result_next;
    logic [9:0] lower_error;
    logic [9:0] upper_error;

    assign window = count - window_start;

    // binary steps
    assign step_end    = searching && (timer == SEARCH_SETTLE + SEARCH_CYCLES - 9'd1);
    assign keep        = (window <= 10'(SEARCH_CYCLES));
    assign result_next = keep ? band : result;
    assign search_done = step_end && (bit_index == 2'd0);
    assign search_top  = search_done && (result_next == 4'd15);

    // final comparison, ties to the slower band
    assign lower_error  = (lower_count >= 10'd256) ? lower_count - 10'd256 : 10'd256 - lower_count;
    assign upper_error  = (window >= 10'd256) ? window - 10'd256 : 10'd256 - window;
    assign compare_done = comparing && (timer == SEARCH_SETTLE + COMPARE_CYCLES - 9'd1) && upper;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            band         <= BAND_RESET;
            timer        <= '0;
            bit_index    <= '0;
            result       <= '0;
            upper        <= 1'b0;
            window_start <= '0;
            lower_count  <= '0;
        end else if (start) begin
            band      <= 4'b1000;
            result    <= '0;
            bit_index <= 2'd3;
            timer     <= '0;
        end else if (load) begin
            band <= load_value;
        end else if (step_up) begin
            band <= (band == 4'd15) ? band : band + 4'd1;
        end else if (step_down) begin
            band <= (band == 4'd0) ? band : band - 4'd1;
        end else if (searching || comparing) begin
            timer <= timer + 9'd1;
            if (timer == SEARCH_SETTLE - 9'd1) begin
                window_start <= count;
            end

            if (step_end) begin
                timer  <= '0;
                result <= result_next;
                if (bit_index == 2'd0) begin
                    band  <= result_next;
                    upper <= 1'b0;
                end else begin
                    band      <= result_next | (4'b0001 << (bit_index - 2'd1));
                    bit_index <= bit_index - 2'd1;
                end
            end

            if (comparing && timer == SEARCH_SETTLE + COMPARE_CYCLES - 9'd1) begin
                timer <= '0;
                if (!upper) begin
                    lower_count <= window;
                    upper       <= 1'b1;
                    band        <= result + 4'd1;
                end else if (upper) begin
                    band <= (upper_error < lower_error) ? result + 4'd1 : result;
                end
            end
        end
    end

endmodule

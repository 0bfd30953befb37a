`timescale 1ps / 1ps

// Edge counter D and the lock detector. D counts ref_clk edges minus synchronized div_clk edges
// from the cycle the loop closes, so it stays constant in lock. Lock needs a 256-cycle window with
// D within 1 of its value at the window's start. In lock, a move of 2 from D_lock or any
// difference that lasts 8 cycles is a loss. Before lock, D beyond +-4 is a drift.
module rawtide_lock (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [9:0] count,
    input  logic       close,
    input  logic       counting,
    input  logic       window_begin,
    input  logic       waiting,
    input  logic       checking,
    output logic       drift,
    output logic       drift_up,
    output logic       drift_down,
    output logic       window_pass,
    output logic       loss
);

    localparam logic signed [9:0] ACQUIRE_LIMIT = 10'sd4;
    localparam logic signed [9:0] LOCK_TOLERANCE = 10'sd1;
    localparam logic signed [9:0] LOSS_LIMIT = 10'sd2;
    localparam logic [7:0] LOCK_WINDOW = 8'd255;
    localparam logic [2:0] SLIP_CYCLES = 3'd7;

    logic [9:0]        count_previous;
    logic [9:0]        edges;
    logic signed [9:0] difference;
    logic signed [9:0] window_reference;
    logic [7:0]        window_count;
    logic signed [9:0] window_offset;
    logic              window_broken;
    logic signed [9:0] d_lock;
    logic signed [9:0] lock_offset;
    logic [2:0]        slip_count;

    // edges seen since the previous cycle
    assign edges = count - count_previous;

    // acquisition
    assign drift      = (difference > ACQUIRE_LIMIT) || (difference < -ACQUIRE_LIMIT);
    assign drift_up   = (difference > 10'sd0);
    assign drift_down = (difference < 10'sd0);

    // lock window, in 10-bit two's complement
    assign window_offset = difference - window_reference;
    assign window_broken = (window_offset > LOCK_TOLERANCE) || (window_offset < -LOCK_TOLERANCE);
    assign window_pass   = waiting && !window_broken && (window_count == LOCK_WINDOW);

    // loss
    assign lock_offset = difference - d_lock;
    assign loss = checking && ((lock_offset >= LOSS_LIMIT) || (lock_offset <= -LOSS_LIMIT)
                               || (lock_offset != 10'sd0 && slip_count == SLIP_CYCLES));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count_previous   <= '0;
            difference       <= '0;
            window_reference <= '0;
            window_count     <= '0;
            d_lock           <= '0;
            slip_count       <= '0;
        end else begin
            count_previous <= count;

            if (close) begin
                difference <= '0;
            end else if (counting) begin
                difference <= difference + 10'sd1 - $signed(edges);
            end

            if (window_begin) begin
                window_reference <= difference;
                window_count     <= '0;
            end else if (waiting) begin
                if (window_broken) begin
                    window_reference <= difference;
                    window_count     <= '0;
                end else if (window_count == LOCK_WINDOW) begin
                    d_lock     <= difference;
                    slip_count <= '0;
                end else begin
                    window_count <= window_count + 8'd1;
                end
            end

            if (checking) begin
                slip_count <= (lock_offset != 10'sd0) ? slip_count + 3'd1 : 3'd0;
            end
        end
    end

endmodule

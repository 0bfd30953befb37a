`timescale 1ps / 1ps

// Modulator, LMS and offset loop on div_clk alone, with the mode levels driven directly
module rawtide_cal_tb;

    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        calibrate = 1'b0;
    logic        track = 1'b0;
    logic        cal_enable = 1'b1;
    logic [1:0]  lms_step = 2'd2;
    logic        near_integer = 1'b0;
    logic [4:0]  ratio_integer = 5'd18;
    logic [19:0] ratio_fraction = 20'h4_0000;
    logic [3:0]  band = 4'd8;
    logic        coarse_override = 1'b0;
    logic [1:0]  coarse_value = 2'd0;
    logic [7:0]  gain_preset = 8'd0;
    logic        preset = 1'b0;
    logic        moving = 1'b0;
    logic        bb_early = 1'b0;
    logic [3:0]  p;
    logic [6:0]  code;
    logic [19:0] accumulator;
    logic [15:0] gain;
    logic [1:0]  coarse;
    logic        start;
    logic        update;
    logic        schedule_done;
    logic        cal_done;
    logic        cal_error;
    logic [6:0]  bbtrim;
    logic        trim_fast;
    logic        fast_start;

    int          value;
    int          true_gain = 'h5A4D;
    int          drift = 0;
    int          track_edges = 0;
    int          preset_edges = 2;
    int          move_edges = 0;
    int          move_integer = 18;
    int          move_fraction = 0;
    int          edge_count = 0;
    int          updates = 0;
    string       pattern = "model";
    logic [19:0] judged_history [3];
    logic [15:0] gain_history [3];
    logic [15:0] lfsr = 16'hACE1;

    rawtide_mod modulator (.div_clk, .rst_n, .ratio_integer, .ratio_fraction, .gain, .p, .code, .accumulator);

    rawtide_cal calibration (
        .div_clk, .rst_n, .calibrate, .track, .cal_enable, .lms_step, .near_integer,
        .ratio_integer, .ratio_fraction, .band, .coarse_override, .coarse_value, .gain_preset, .preset,
        .moving, .clear_flags(1'b0), .accumulator, .bb_early, .trim_fast,
        .gain, .coarse, .start, .fast_start, .update, .schedule_done, .cal_done, .cal_error
    );

    rawtide_trim offset_loop (
        .div_clk, .rst_n, .start, .fast_start, .update, .bb_early, .override(1'b0), .override_value(7'd0), .bbtrim,
        .fast(trim_fast)
    );

    // bbpd model: G above the DTC's true value makes edges with a >= 1/2 late (bb_early = 0)
    function automatic logic verdict(input logic [19:0] judged, input logic [15:0] used);
        if (pattern == "trim") return updates < 10;
        if (used > true_gain) return !judged[19];
        if (used < true_gain) return judged[19];
        return lfsr[0];
    endfunction

    // Before edge j the bbpd holds its verdict on the reference edge whose code came from the
    // accumulator and G of edge j - 2.
    always @(negedge div_clk) begin
        lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bb_early <= verdict(judged_history[1], gain_history[1]);
    end

    always @(posedge div_clk) begin
        #1;
        judged_history[1] = judged_history[0];
        gain_history[1]   = gain_history[0];
        judged_history[0] = accumulator;
        gain_history[0]   = gain;
    end

    // one line per update
    always @(posedge div_clk) begin
        edge_count <= edge_count + 1;
        if (update || start) begin
            $display({"edge %0d start %0d update %0d enabled %0d judged %0d previous %0d bb_early %0d ",
                      "gain %0d coarse %0d bbtrim %0d done %0d cal_done %0d cal_error %0d ",
                      "second %0d gear_b %0d fast %0d tracking %0d"},
                     edge_count, start, update, calibration.enabled, calibration.judged,
                     calibration.judged_previous, bb_early, gain, coarse, bbtrim, schedule_done,
                     cal_done, cal_error, calibration.second_pass, calibration.gear_b, trim_fast,
                     calibration.tracking);
            if (update) begin
                updates   <= updates + 1;
                true_gain <= true_gain + drift;
            end
        end
    end

    initial begin
        if ($value$plusargs("ratio_integer=%d", value)) ratio_integer = value[4:0];
        if ($value$plusargs("ratio_fraction=%d", value)) ratio_fraction = value[19:0];
        if ($value$plusargs("gain_preset=%d", value)) gain_preset = value[7:0];
        if ($value$plusargs("coarse_value=%d", value)) begin
            coarse_override = 1'b1;
            coarse_value = value[1:0];
        end
        if ($value$plusargs("near_integer=%d", value)) near_integer = value[0];
        if ($value$plusargs("lms_step=%d", value)) lms_step = value[1:0];
        void'($value$plusargs("true_gain=%d", true_gain));
        void'($value$plusargs("drift=%d", drift));
        void'($value$plusargs("track_edges=%d", track_edges));
        void'($value$plusargs("preset_edges=%d", preset_edges));
        void'($value$plusargs("pattern=%s", pattern));
        void'($value$plusargs("move_edges=%d", move_edges));
        void'($value$plusargs("move_integer=%d", move_integer));
        void'($value$plusargs("move_fraction=%d", move_fraction));
        for (int index = 0; index < 3; index++) begin
            judged_history[index] = '0;
            gain_history[index] = '0;
        end

        #1000 rst_n = 1'b0;
        #1000 rst_n = 1'b1;

        fork
            forever begin
                #10000 div_clk = 1'b1;
                #10000 div_clk = 1'b0;
            end
        join_none

        // presets, calibration, then tracking
        repeat (5) @(negedge div_clk);
        preset = (preset_edges > 0);
        repeat (preset_edges) @(negedge div_clk);
        preset = 1'b0;
        repeat (3) @(negedge div_clk);
        calibrate = 1'b1;
        for (int index = 0; index < 8000 && !schedule_done; index++) @(negedge div_clk);
        calibrate = 1'b0;

        // the move to the requested word, one line an edge
        if (move_edges > 0) begin
            ratio_integer = move_integer[4:0];
            ratio_fraction = move_fraction[19:0];
            @(negedge div_clk);
            moving = 1'b1;
            for (int index = 0; index < move_edges; index++) begin
                @(negedge div_clk);
                $display("move %0d gain %0d", index, gain);
            end
            moving = 1'b0;
        end
        track = (track_edges > 0);
        repeat (track_edges) @(negedge div_clk);

        $display("final gain %0d coarse %0d bbtrim %0d cal_done %0d cal_error %0d", gain, coarse, bbtrim, cal_done, cal_error);
        $finish;
    end

endmodule

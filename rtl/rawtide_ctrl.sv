`timescale 1ps / 1ps

// The PLL's digital side. div_clk carries the modulator, the DTC code, the bbpd offset loop and
// the LMS on G, and ref_clk carries the registers, the sequencer, the band search and the lock
// detector. The domains meet only through two-flop synchronizers, the Gray-coded edge count and
// two toggle handshakes, which carry the active word and settings to div_clk and a STATUS
// snapshot to ref_clk.
module rawtide_ctrl (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        bb_early,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    output logic [31:0] reg_rdata,
    output logic [3:0]  p,
    output logic [6:0]  code,
    output logic [1:0]  coarse,
    output logic [6:0]  bbtrim,
    output logic [3:0]  band,
    output logic        pump_enable,
    output logic        hold,
    output logic        ring_bypass,
    output logic        lock
);

    localparam int SETTINGS_WIDTH = 55;
    localparam logic [SETTINGS_WIDTH-1:0] SETTINGS_RESET = {
        5'd18, 20'h4_0000, 1'b0, 4'd8, 1'b1, 2'd2, 1'b0, 2'd0, 8'd0, 1'b0, 7'd0, 1'b0, 1'b0, 1'b0
    };
    localparam int SNAPSHOT_WIDTH = 27;
    localparam logic [3:0] SEARCH = 4'd2;
    localparam logic [3:0] COMPARE = 4'd3;
    localparam logic [3:0] PRESET = 4'd4;
    localparam logic [3:0] ACQUIRE = 4'd5;
    localparam logic [3:0] CAL = 4'd6;
    localparam logic [3:0] MOVE = 4'd7;
    localparam logic [3:0] LOCKWAIT = 4'd8;
    localparam logic [3:0] LOCKED = 4'd9;
    localparam logic [SNAPSHOT_WIDTH-1:0] SNAPSHOT_RESET = {16'h5F00, 2'd2, 7'd64, 1'b0, 1'b0};

    // resets
    logic ref_rst_n;
    logic div_rst_n;

    rawtide_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    rawtide_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_sync_n(div_rst_n));

    // ref_clk domain
    logic [31:0] status;
    logic [4:0]  ratio_integer;
    logic [19:0] ratio_fraction;
    logic [27:0] ctrl;
    logic        freq_write;
    logic        near_integer;
    logic [4:0]  calibration_integer;
    logic [19:0] calibration_fraction;
    logic [3:0]  state;
    logic [1:0]  retries;
    logic        ref_lock;
    logic        loss_of_lock;
    logic        search_fail;
    logic        calibrate;
    logic        track;
    logic        freq_written;
    logic        search_start;
    logic        band_load;
    logic        band_step_up;
    logic        band_step_down;
    logic        close;
    logic        window_begin;
    logic        search_done;
    logic        search_top;
    logic        compare_done;
    logic        drift;
    logic        drift_up;
    logic        drift_down;
    logic        window_pass;
    logic        loss;
    logic [9:0]  edge_count;
    logic        schedule_done_synced;
    logic        ref_lost_synced;
    logic        lost_event;
    logic        use_calibration_word;
    logic [SETTINGS_WIDTH-1:0]  settings;
    logic [SETTINGS_WIDTH-1:0]  settings_held;
    logic                       word_sent;
    logic                       settings_idle;
    logic                       settings_delivered;
    logic [SNAPSHOT_WIDTH-1:0]  snapshot_received;

    // div_clk domain
    logic [SETTINGS_WIDTH-1:0]  settings_received;
    logic [SNAPSHOT_WIDTH-1:0]  snapshot;
    logic [4:0]  active_integer;
    logic [19:0] active_fraction;
    logic        active_near_integer;
    logic [3:0]  active_band;
    logic        cal_enable;
    logic [1:0]  lms_step;
    logic        coarse_override;
    logic [1:0]  coarse_value;
    logic [7:0]  gain_preset;
    logic        bbtrim_override;
    logic [6:0]  bbtrim_value;
    logic        clear_flags;
    logic        moving;
    logic        preset;
    logic        calibrate_synced;
    logic        track_synced;
    logic [19:0] accumulator;
    logic [15:0] gain;
    logic        trim_start;
    logic        trim_fast_start;
    logic        trim_update;
    logic        trim_fast;
    logic        schedule_done;
    logic        cal_done;
    logic        cal_error;
    logic        ref_lost;

    rawtide_regs registers (
        .ref_clk, .rst_n(ref_rst_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .status, .gain(snapshot_received[26:11]),
        .ratio_integer, .ratio_fraction, .ctrl, .freq_write,
        .near_integer, .calibration_integer, .calibration_fraction
    );

    rawtide_sequencer sequencer (
        .ref_clk, .rst_n(ref_rst_n),
        .enable(ctrl[0]), .band_override(ctrl[4]), .freq_write, .near_integer,
        .search_done, .search_top, .compare_done, .drift, .drift_up, .drift_down, .window_pass, .loss,
        .schedule_done(schedule_done_synced), .word_sent, .settings_delivered, .ref_lost_event(lost_event),
        .state, .retries, .lock(ref_lock), .loss_of_lock, .search_fail,
        .hold, .pump_enable, .ring_bypass, .calibrate, .track, .freq_written,
        .search_start, .band_load, .band_step_up, .band_step_down, .close, .window_begin
    );

    rawtide_search search (
        .ref_clk, .rst_n(ref_rst_n),
        .searching(state == SEARCH), .comparing(state == COMPARE),
        .start(search_start), .load(band_load), .load_value(ctrl[8:5]),
        .step_up(band_step_up), .step_down(band_step_down), .count(edge_count),
        .band, .search_done, .search_top, .compare_done
    );

    rawtide_lock lock_detector (
        .ref_clk, .rst_n(ref_rst_n), .count(edge_count), .close,
        .counting(state >= ACQUIRE), .window_begin, .waiting(state == LOCKWAIT),
        .checking(state == LOCKED && ref_lock),
        .drift, .drift_up, .drift_down, .window_pass, .loss
    );

    rawtide_edge_count edges (
        .div_clk, .div_rst_n, .ref_clk, .ref_rst_n, .count(edge_count)
    );

    rawtide_watchdog watchdog (
        .ref_clk, .ref_rst_n, .div_clk, .div_rst_n,
        .ref_lost, .ref_lost_synced, .lost_event
    );

    // settings to div_clk: the active word, near-integer flag, band, CTRL's calibration fields and
    // the move and preset flags
    assign use_calibration_word = (state == PRESET) || (state == ACQUIRE) || (state == CAL);
    assign settings = {
        use_calibration_word ? calibration_integer : ratio_integer,
        use_calibration_word ? calibration_fraction : ratio_fraction,
        near_integer, band, ctrl[1], ctrl[3:2], ctrl[9], ctrl[11:10], ctrl[19:12],
        ctrl[20], ctrl[27:21], freq_written, state == MOVE, state == PRESET
    };
    assign word_sent = (settings_held[SETTINGS_WIDTH-1 -: 25] == {ratio_integer, ratio_fraction});
    assign settings_delivered = settings_idle && (settings == settings_held);

    rawtide_handshake #(.WIDTH(SETTINGS_WIDTH), .RESET_VALUE(SETTINGS_RESET)) settings_crossing (
        .send_clk(ref_clk), .send_rst_n(ref_rst_n),
        .launch(settings != settings_held), .data_in(settings),
        .idle(settings_idle), .held(settings_held),
        .receive_clk(div_clk), .receive_rst_n(div_rst_n), .data_out(settings_received)
    );

    assign {active_integer, active_fraction, active_near_integer, active_band, cal_enable, lms_step,
            coarse_override, coarse_value, gain_preset, bbtrim_override, bbtrim_value,
            clear_flags, moving, preset} = settings_received;

    // levels to div_clk
    rawtide_sync calibrate_sync (.clk(div_clk), .rst_n(div_rst_n), .d(calibrate), .q(calibrate_synced));
    rawtide_sync track_sync (.clk(div_clk), .rst_n(div_rst_n), .d(track), .q(track_synced));

    // div_clk domain
    rawtide_mod modulator (
        .div_clk, .rst_n(div_rst_n),
        .ratio_integer(active_integer), .ratio_fraction(active_fraction), .gain,
        .p, .code, .accumulator
    );

    rawtide_cal calibration (
        .div_clk, .rst_n(div_rst_n),
        .calibrate(calibrate_synced), .track(track_synced), .cal_enable, .lms_step,
        .near_integer(active_near_integer), .ratio_integer(active_integer),
        .ratio_fraction(active_fraction), .band(active_band),
        .coarse_override, .coarse_value, .gain_preset, .preset, .moving, .clear_flags,
        .accumulator, .bb_early, .trim_fast,
        .gain, .coarse, .start(trim_start), .fast_start(trim_fast_start), .update(trim_update),
        .schedule_done, .cal_done, .cal_error
    );

    rawtide_trim offset_loop (
        .div_clk, .rst_n(div_rst_n), .start(trim_start), .fast_start(trim_fast_start), .update(trim_update), .bb_early,
        .override(bbtrim_override), .override_value(bbtrim_value), .bbtrim, .fast(trim_fast)
    );

    // STATUS snapshot and the end of the schedule to ref_clk
    assign snapshot = {gain, coarse, bbtrim, cal_done, cal_error};

    rawtide_handshake #(.WIDTH(SNAPSHOT_WIDTH), .RESET_VALUE(SNAPSHOT_RESET)) snapshot_crossing (
        .send_clk(div_clk), .send_rst_n(div_rst_n),
        .launch(1'b1), .data_in(snapshot),
        .idle(), .held(),
        .receive_clk(ref_clk), .receive_rst_n(ref_rst_n), .data_out(snapshot_received)
    );

    rawtide_sync schedule_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(schedule_done), .q(schedule_done_synced));

    // STATUS. cal_done and cal_error are masked from a FREQ write to the next calibration, because
    // the snapshot shows the write's clear only some cycles later.
    assign status = {
        retries, state, snapshot_received[26:19], snapshot_received[8:2], snapshot_received[10:9],
        band, search_fail, snapshot_received[0] && !freq_written, snapshot_received[1] && !freq_written,
        loss_of_lock, ref_lock && !ref_lost_synced
    };

    // The lock pin drops at once when the reference stops, because the ref_clk domain freezes.
    assign lock = ref_lock && !ref_lost;

`ifndef SYNTHESIS
    initial $display("rawtide_ctrl: Icarus image running");
`endif

endmodule

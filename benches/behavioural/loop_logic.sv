`timescale 1ps / 1fs

// rawtide_ctrl for the loop bench, started in its tracking state with the model's calibrated codes.
// A sequence from power-up would take some 30 us of simulated time, so we force the registers of a
// calibrated, locked loop through the reset pulse and release them at its end, and the logic runs
// on from there as the product does.
module loop_logic #(
    parameter logic [3:0]  BAND = 4'd8,
    parameter logic [1:0]  COARSE = 2'd2,
    parameter logic [15:0] GAIN = 16'h5F00,
    parameter logic [6:0]  BBTRIM = 7'd64
) (
    input  logic       rst_n,
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       bb_early,
    output logic [3:0] p,
    output logic [6:0] code,
    output logic [1:0] coarse,
    output logic [6:0] bbtrim,
    output logic [3:0] band,
    output logic       pump_enable,
    output logic       hold,
    output logic       ring_bypass,
    output logic       lock
);

    localparam logic [3:0] LOCKED = 4'd9;
    localparam logic [6:0] FAST_TRIM_UPDATES = 7'd64;
    localparam int SETTLE_EDGES = 8;

    rawtide_ctrl ctrl (
        .rst_n, .ref_clk, .div_clk, .bb_early,
        .reg_addr(3'd0), .reg_wdata(32'd0), .reg_write(1'b0), .reg_rdata(),
        .p, .code, .coarse, .bbtrim, .band, .pump_enable, .hold, .ring_bypass, .lock
    );

    // The outputs that reach the analog side take the preset values from time zero, so that the
    // filter's preset switch, the ring's gate-filter bypass and the pump stay off while the logic's
    // own reset asks for them. The bypass keeps its 0 once released, as after the start-up count.
    initial begin
        force ctrl.sequencer.hold = 1'b0;
        force ctrl.sequencer.ring_bypass = 1'b0;
        force ctrl.sequencer.pump_enable = 1'b0;
        force ctrl.search.band = BAND;
        force ctrl.calibration.coarse = COARSE;
        force ctrl.calibration.gain = GAIN;
        force ctrl.offset_loop.bbtrim = BBTRIM;

        // d_cosim starts every input at 0, so rst_n first rises at time zero; the reset pulse is
        // the second rise. The reset clears what is not forced, and then both domains leave it
        // at once, in the state below.
        @(negedge rst_n);
        @(posedge rst_n);

        force ctrl.ref_reset.meta = 1'b1;
        force ctrl.ref_reset.rst_sync_n = 1'b1;
        force ctrl.div_reset.meta = 1'b1;
        force ctrl.div_reset.rst_sync_n = 1'b1;

        // sequencer locked, loop closed. D starts at 0 and gains the edge count's synchronizer
        // latency, and the lead-in's single reference edge moves it once more, so D_lock follows D
        // until the reference runs steadily; a loss there would start the search again and open
        // the loop.
        force ctrl.lock_detector.d_lock = ctrl.lock_detector.difference;
        force ctrl.sequencer.state = LOCKED;
        force ctrl.sequencer.lock = 1'b1;
        force ctrl.sequencer.track = 1'b1;
        force ctrl.sequencer.calibrate = 1'b0;

        // G tracking, offset loop in its slow phase
        force ctrl.calibration.cal_done = 1'b1;
        force ctrl.calibration.low_age = 8'd0;
        force ctrl.calibration.high_age = 8'd0;
        force ctrl.track_sync.meta = 1'b1;
        force ctrl.track_sync.q = 1'b1;
        force ctrl.offset_loop.fast_updates = FAST_TRIM_UPDATES;

        #1;
        release ctrl.ref_reset.meta;
        release ctrl.ref_reset.rst_sync_n;
        release ctrl.div_reset.meta;
        release ctrl.div_reset.rst_sync_n;
        release ctrl.sequencer.state;
        release ctrl.sequencer.lock;
        release ctrl.sequencer.hold;
        release ctrl.sequencer.ring_bypass;
        release ctrl.sequencer.track;
        release ctrl.sequencer.calibrate;
        release ctrl.search.band;
        release ctrl.calibration.gain;
        release ctrl.calibration.coarse;
        release ctrl.calibration.cal_done;
        release ctrl.calibration.low_age;
        release ctrl.calibration.high_age;
        release ctrl.track_sync.meta;
        release ctrl.track_sync.q;
        release ctrl.offset_loop.bbtrim;
        release ctrl.offset_loop.fast_updates;

        // The bench gives one reference edge in its lead-in and then moves the reference, so the
        // divider's edges between them leave the detector's dn latched. The pump stays off until
        // the fall of the second ref_clk pulse, whose ref_dtc edge has reset the detector.
        repeat (2) begin
            @(posedge ref_clk);
            @(negedge ref_clk);
        end
        force ctrl.sequencer.pump_enable = 1'b1;
        #1;
        release ctrl.sequencer.pump_enable;

        repeat (SETTLE_EDGES) @(posedge ref_clk);
        #1;
        release ctrl.lock_detector.d_lock;
    end

endmodule

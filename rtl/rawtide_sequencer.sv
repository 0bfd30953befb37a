`timescale 1ps / 1ps

// Start-up sequencer on ref_clk. It brings the PLL from reset through bias start-up, band search
// with the loop held open, loop closing with band retries, calibration and lock, and restarts at
// the search on a FREQ write or a loss of lock. The loop closes only after the div_clk domain has
// taken the band and the word to calibrate at, so the DTC's presets are in place while hold is
// still on. Near-integer words are calibrated at a word 1/8 away, then moved to the requested word
// before the lock window starts. Every wait ends: a loop that drifts or never holds a lock window
// is retried on the next band, twice at most, and then left in FAIL with search_fail set.
module rawtide_sequencer (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       band_override,
    input  logic       freq_write,
    input  logic       near_integer,
    input  logic       search_done,
    input  logic       search_top,
    input  logic       compare_done,
    input  logic       drift,
    input  logic       drift_up,
    input  logic       drift_down,
    input  logic       window_pass,
    input  logic       loss,
    input  logic       schedule_done,
    input  logic       word_sent,
    input  logic       settings_delivered,
    input  logic       ref_lost_event,
    output logic [3:0] state,
    output logic [1:0] retries,
    output logic       lock,
    output logic       loss_of_lock,
    output logic       search_fail,
    output logic       hold,
    output logic       pump_enable,
    output logic       ring_bypass,
    output logic       calibrate,
    output logic       track,
    output logic       freq_written,
    output logic       search_start,
    output logic       band_load,
    output logic       band_step_up,
    output logic       band_step_down,
    output logic       close,
    output logic       window_begin
);

    localparam logic [3:0] OFF      = 4'd0;
    localparam logic [3:0] BIAS     = 4'd1;
    localparam logic [3:0] SEARCH   = 4'd2;
    localparam logic [3:0] COMPARE  = 4'd3;
    localparam logic [3:0] PRESET   = 4'd4;
    localparam logic [3:0] ACQUIRE  = 4'd5;
    localparam logic [3:0] CAL      = 4'd6;
    localparam logic [3:0] MOVE     = 4'd7;
    localparam logic [3:0] LOCKWAIT = 4'd8;
    localparam logic [3:0] LOCKED   = 4'd9;
    localparam logic [3:0] FAIL     = 4'd10;

    localparam logic [10:0] BIAS_CYCLES = 11'd100;
    localparam logic [10:0] RETRY_PRESET_CYCLES = 11'd128;
    localparam logic [10:0] PRESET_LIMIT_CYCLES = 11'd256;
    localparam logic [10:0] ACQUIRE_CYCLES = 11'd200;
    localparam logic [10:0] MOVE_CYCLES = 11'd120;
    localparam logic [10:0] LOCK_LIMIT_CYCLES = 11'd1024;
    localparam logic [1:0] MAX_RETRIES = 2'd2;
    localparam logic [7:0] BYPASS_RELEASE_CYCLES = 8'd164;

    logic [3:0] state_next;
    logic [10:0] timer;
    logic [10:0] timer_next;
    logic [1:0] retries_next;
    logic [7:0] bypass_timer;
    logic       restart;
    logic       lost;
    logic       closed;
    logic       retry;
    logic       lock_set;
    logic       lock_clear;
    logic       fail_set;

    // A FREQ write in OFF or BIAS only changes the word, since the bias is not up yet.
    assign restart = freq_write && (state != OFF) && (state != BIAS);

    // a loss in lock, from the edge counter or a stopped reference
    assign lost = (state == LOCKED) && lock && (loss || ref_lost_event);

    // From loop closing to lock, D leaving +-4 is a drift, and so is a LOCKWAIT that holds no window
    // for 1024 cycles.
    assign closed = (state == ACQUIRE) || (state == CAL) || (state == MOVE) || (state == LOCKWAIT);
    assign retry  = closed && (drift || (state == LOCKWAIT && !window_pass && timer >= LOCK_LIMIT_CYCLES - 11'd1));

    always_comb begin
        state_next     = state;
        timer_next     = timer + 11'd1;
        retries_next   = retries;
        search_start   = 1'b0;
        band_load      = 1'b0;
        band_step_up   = 1'b0;
        band_step_down = 1'b0;
        close          = 1'b0;
        window_begin   = 1'b0;
        lock_set       = 1'b0;
        lock_clear     = 1'b0;
        fail_set       = 1'b0;

        if (!enable) begin
            state_next = OFF;
            timer_next = '0;
        end else if (restart || lost || (state == BIAS && timer == BIAS_CYCLES - 11'd1)) begin
            // search start, or straight to the presets under band override
            lock_clear   = lost;
            timer_next   = '0;
            retries_next = '0;
            if (band_override) begin
                band_load  = 1'b1;
                state_next = PRESET;
            end else begin
                search_start = 1'b1;
                state_next   = SEARCH;
            end
        end else if (retry && retries == MAX_RETRIES) begin
            state_next = FAIL;
            fail_set   = 1'b1;
        end else if (retry) begin
            // the band steps in the drift's direction, and stays after a timeout with D at zero
            retries_next   = retries + 2'd1;
            band_step_up   = drift_up;
            band_step_down = !drift_up && drift_down;
            state_next     = PRESET;
            timer_next     = '0;
        end else begin
            case (state)
                OFF: begin
                    state_next = BIAS;
                    timer_next = '0;
                end

                SEARCH: begin
                    if (search_top) begin
                        state_next = PRESET;
                        timer_next = '0;
                    end else if (search_done) begin
                        state_next = COMPARE;
                    end
                end

                COMPARE: begin
                    if (compare_done) begin
                        state_next = PRESET;
                        timer_next = '0;
                    end
                end

                // After a band retry vctrl gets 128 cycles to return to vpreset. The loop then
                // closes once the settings that carry the presets' band and word have arrived, which
                // only a stopped div_clk can hold off past 256 cycles.
                PRESET: begin
                    if ((retries == 2'd0 || timer >= RETRY_PRESET_CYCLES - 11'd1) && settings_delivered) begin
                        state_next = ACQUIRE;
                        timer_next = '0;
                        close      = 1'b1;
                    end else if (timer == PRESET_LIMIT_CYCLES - 11'd1) begin
                        state_next = FAIL;
                        fail_set   = 1'b1;
                    end
                end

                ACQUIRE: begin
                    if (timer == ACQUIRE_CYCLES - 11'd1) begin
                        state_next = CAL;
                    end
                end

                CAL: begin
                    if (schedule_done) begin
                        state_next   = near_integer ? MOVE : LOCKWAIT;
                        timer_next   = '0;
                        window_begin = !near_integer;
                    end
                end

                // counts only once the requested word has been launched
                MOVE: begin
                    if (!word_sent) begin
                        timer_next = timer;
                    end else if (timer == MOVE_CYCLES - 11'd1) begin
                        state_next   = LOCKWAIT;
                        timer_next   = '0;
                        window_begin = 1'b1;
                    end
                end

                // A window that passes as the reference returns waits one more cycle, so that
                // LOCKED is never entered with lock low.
                LOCKWAIT: begin
                    if (window_pass && !ref_lost_event) begin
                        state_next = LOCKED;
                        lock_set   = 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            retries      <= '0;
            lock         <= 1'b0;
            loss_of_lock <= 1'b0;
            search_fail  <= 1'b0;
            hold         <= 1'b1;
            pump_enable  <= 1'b0;
            calibrate    <= 1'b0;
            track        <= 1'b0;
            freq_written <= 1'b0;
            ring_bypass  <= 1'b1;
            bypass_timer <= '0;
        end else begin
            state   <= state_next;
            timer   <= timer_next;
            retries <= retries_next;

            // outputs of the next state, registered because they cross or drive switches
            hold        <= (state_next <= PRESET);
            pump_enable <= (state_next >= ACQUIRE);
            calibrate   <= (state_next == CAL);
            track       <= (state_next == LOCKWAIT) || (state_next == LOCKED);

            if (!enable || restart || lock_clear || ref_lost_event) begin
                lock <= 1'b0;
            end else if (lock_set) begin
                lock <= 1'b1;
            end

            // The ring's gate filter is bypassed from reset for a fixed count, whatever the sequencer
            // does, so that the ring's fixed share has settled when the search counts.
            if (ring_bypass) begin
                bypass_timer <= bypass_timer + 8'd1;
                if (bypass_timer == BYPASS_RELEASE_CYCLES - 8'd1) begin
                    ring_bypass <= 1'b0;
                end
            end

            // Sticky bits. A FREQ write wins over a set in the same cycle. A reference loss counts
            // as a loss of lock only when lock was asserted, so a reference that starts after
            // div_clk at power-up sets nothing.
            if (freq_write) begin
                loss_of_lock <= 1'b0;
                search_fail  <= 1'b0;
            end else begin
                if (lost) begin
                    loss_of_lock <= 1'b1;
                end
                if (fail_set) begin
                    search_fail <= 1'b1;
                end
            end

            if (freq_write) begin
                freq_written <= 1'b1;
            end else if (state_next == CAL && state != CAL) begin
                freq_written <= 1'b0;
            end
        end
    end

endmodule

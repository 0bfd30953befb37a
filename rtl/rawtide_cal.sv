`timescale 1ps / 1ps

// DTC gain calibration on div_clk: sign-LMS on G, the step schedule, coarse moves and the
// calibration flags. coarse and G take their presets while the sequencer holds the loop open in
// PRESET, and calibration starts from them. Each update pairs bb_early with the accumulator value
// that set the judged reference edge's code, which is the one held one edge before the present
// register. Gear A runs until its recent updates go both ways, first at half a code, then again at
// a quarter after the offset loop's fast phase, and gear B runs for a fixed count. A gear B that
// leans one way restarts the schedule. G then tracks the DTC at a smaller step. A near-integer word's G is calibrated 1/8 away, so at the move
// to the requested word a short division rescales it to the requested word's period, and the
// first tracking updates after the move take a coarser step.
module rawtide_cal (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        calibrate,
    input  logic        track,
    input  logic        cal_enable,
    input  logic [1:0]  lms_step,
    input  logic        near_integer,
    input  logic [4:0]  ratio_integer,
    input  logic [19:0] ratio_fraction,
    input  logic [3:0]  band,
    input  logic        coarse_override,
    input  logic [1:0]  coarse_value,
    input  logic [7:0]  gain_preset,
    input  logic        preset,
    input  logic        moving,
    input  logic        clear_flags,
    input  logic [19:0] accumulator,
    input  logic        bb_early,
    input  logic        trim_fast,
    output logic [15:0] gain,
    output logic [1:0]  coarse,
    output logic        start,
    output logic        fast_start,
    output logic        update,
    output logic        schedule_done,
    output logic        cal_done,
    output logic        cal_error
);

`include "rawtide_tables.svh"

    localparam logic [15:0] GAIN_RESET  = 16'h5F00;
    localparam logic [1:0]  COARSE_RESET = 2'd2;
    localparam logic [15:0] G_MIN       = 16'h4000;
    localparam logic [15:0] G_MAX       = 16'h7FFF;
    localparam logic [15:0] WINDOW_LOW  = 16'h4800;
    localparam logic [15:0] WINDOW_HIGH = 16'h7800;
    localparam logic [15:0] GEAR_A_FIRST_STEP = 16'd192;
    localparam logic [8:0]  GEAR_A_FIRST_MIN_UPDATES = 9'd64;
    localparam logic [15:0] GEAR_A_STEP = 16'd64;
    localparam logic [8:0]  GEAR_A_MIN_UPDATES = 9'd32;
    localparam logic [8:0]  GEAR_A_MAX_UPDATES = 9'd320;
    localparam logic [5:0]  GEAR_A_WINDOW = 6'd32;
    localparam logic [5:0]  GEAR_A_SHARE = 6'd12;
    localparam logic [15:0] GEAR_B_STEP = 16'd16;
    localparam logic [8:0]  GEAR_B_UPDATES = 9'd128;
    localparam logic [7:0]  GEAR_B_SHARE = 8'd32;
    localparam logic [1:0]  MAX_COARSE_MOVES = 2'd3;
    localparam logic [1:0]  MAX_RESTARTS = 2'd3;
    localparam logic [10:0] CLAMP_ERROR_UPDATES = 11'd1024;
    localparam logic [10:0] CLAMP_MOVE_UPDATES = 11'd4;
    localparam logic [7:0]  AGE_LIMIT = 8'd255;
    localparam logic [25:0] WORD_TOP = {1'b0, 5'd20, 20'd0};
    localparam logic [25:0] EIGHTH = 26'h2_0000;
    localparam logic [3:0]  SCALE_STEPS = 4'd9;
    localparam logic [15:0] TRACK_COARSE_STEP = 16'd16;
    localparam logic [3:0]  TRACK_COARSE_UPDATES = 4'd8;

    // integer preset to Q8.8, inside the clamps
    function automatic logic [15:0] preset_gain(input logic [7:0] value);
        if (value < 8'd64) begin
            return G_MIN;
        end else if (value > 8'd127) begin
            return G_MAX;
        end else begin
            return {value, 8'd0};
        end
    endfunction

    logic        calibrate_previous;
    logic        calibrating;
    logic        tracking;
    logic [19:0] judged;
    logic [19:0] judged_previous;
    logic [7:0]  low_age;
    logic [7:0]  high_age;
    logic [7:0]  low_age_next;
    logic [7:0]  high_age_next;
    logic [1:0]  moves;
    logic [1:0]  restarts;
    logic        second_pass;
    logic        gear_b;
    logic [8:0]  gear_count;
    logic [31:0] directions;
    logic [5:0]  window_raises;
    logic [7:0]  gear_b_raises;
    logic [10:0] clamp_run;
    logic [10:0] clamp_run_next;
    logic        moving_previous;
    logic        scaling;
    logic [3:0]  scale_count;
    logic [24:0] scale_remainder;
    logic [7:0]  scale_quotient;
    logic [3:0]  coarse_updates;

    logic        sign;
    logic        jump;
    logic        both_signs;
    logic        fraction_zero;
    logic        enabled;
    logic        counted;
    logic [15:0] step;
    logic        rise;
    logic        gear_a_update;
    logic [31:0] directions_next;
    logic [5:0]  window_raises_next;
    logic [7:0]  gear_b_raises_next;
    logic [8:0]  count_next;
    logic        window_balanced;
    logic        gear_b_balanced;
    logic        gear_a;
    logic        gear_a_done;
    logic        gear_a_stuck;
    logic        gear_b_done;
    logic        converged;
    logic [16:0] raised;
    logic [16:0] lowered;
    logic [16:0] sum;
    logic        over;
    logic        under;
    logic [15:0] stepped;
    logic [15:0] gain_after;
    logic        clamp_move;
    logic        schedule_end;
    logic        window_high;
    logic        window_low;
    logic        window_move;
    logic        restart;
    logic        move;
    logic        move_up;
    logic [1:0]  coarse_moved;
    logic [15:0] gain_moved;
    logic [15:0] gain_next;
    logic [2:0]  column;
    logic [1:0]  coarse_preset;
    logic [7:0]  table_gain;
    logic [15:0] gain_loaded;
    logic [24:0] word;
    logic        scale_start;
    logic        scale_end;
    logic [25:0] doubled;
    logic        quotient_bit;
    logic [8:0]  quotient;
    logic [9:0]  delta;
    logic        scale_up;
    logic [16:0] rescaled_sum;
    logic [15:0] rescaled;

    // modes
    assign start       = calibrate && !calibrate_previous;
    assign calibrating = calibrate && calibrate_previous && !schedule_done;
    assign tracking    = track && !calibrate;
    assign update      = (calibrating || tracking) && cal_enable;

    // presets
    assign column        = (ratio_integer > 5'd20) ? 3'd4 : 3'(ratio_integer - 5'd16);
    assign coarse_preset = coarse_override ? coarse_value : COARSE_TABLE[(band * 5 + column) * 2 +: 2];
    assign table_gain    = GAIN_TABLE[(coarse_preset * 5 + column) * 8 +: 8];
    assign gain_loaded   = gain_preset != 8'd0 ? preset_gain(gain_preset) : preset_gain(table_gain);

    // judged value and its sign
    assign sign = judged[19];
    assign jump = (judged >= judged_previous) ? (judged - judged_previous >= 20'h8_0000)
                                              : (judged_previous - judged >= 20'h8_0000);

    // both-signs gate
    assign low_age_next  = !sign ? 8'd0 : (low_age == AGE_LIMIT) ? AGE_LIMIT : low_age + 8'd1;
    assign high_age_next = sign ? 8'd0 : (high_age == AGE_LIMIT) ? AGE_LIMIT : high_age + 8'd1;
    assign both_signs    = (low_age_next != AGE_LIMIT) && (high_age_next != AGE_LIMIT);

    assign fraction_zero = (ratio_fraction == '0);
    assign enabled = update && !trim_fast && !fraction_zero && ((tracking && near_integer) ? jump : both_signs);
    assign counted = calibrating && cal_enable && !trim_fast && (enabled || fraction_zero);

    // sign-LMS step and clamps
    assign step = !tracking ? (gear_b ? GEAR_B_STEP : second_pass ? GEAR_A_STEP : GEAR_A_FIRST_STEP)
                : (coarse_updates != 4'd0) ? TRACK_COARSE_STEP : (16'd1 << lms_step);

    assign rise    = (bb_early == sign);
    assign raised  = {1'b0, gain} + {1'b0, step};
    assign lowered = {1'b0, gain} - {1'b0, step};
    assign sum     = rise ? raised : lowered;
    assign over    = !sum[16] && (sum[15:0] > G_MAX);
    assign under   = sum[16] || (sum[15:0] < G_MIN);
    assign stepped = over ? G_MAX : under ? G_MIN : sum[15:0];
    assign gain_after = enabled ? stepped : gain;

    // directions in gear A's window and in gear B, this update included
    // The window is not cleared at a restart. Gear A is judged from its 64th update on, by which
    // time every entry is its own.
    assign gear_a_update      = calibrating && enabled && !gear_b;
    assign directions_next    = gear_a_update ? {directions[30:0], rise} : directions;
    assign window_raises_next = gear_a_update ? window_raises + {5'd0, rise} - {5'd0, directions[31]}
                                              : window_raises;
    assign gear_b_raises_next = gear_b_raises + {7'd0, calibrating && enabled && gear_b && rise};
    assign count_next         = gear_count + 9'd1;
    assign window_balanced    = (window_raises_next >= GEAR_A_SHARE)
                                && (window_raises_next <= GEAR_A_WINDOW - GEAR_A_SHARE);
    assign gear_b_balanced    = (gear_b_raises_next >= GEAR_B_SHARE)
                                && (gear_b_raises_next <= GEAR_B_UPDATES[7:0] - GEAR_B_SHARE);

    // gear ends, coarse moves and restarts
    // A clamp moves coarse only when G has also sat at a clamp through the three enabled updates
    // before it, so that one update that goes the wrong way from a preset at G_MIN moves nothing.
    assign clamp_move = calibrating && enabled && (moves != MAX_COARSE_MOVES)
                        && (clamp_run >= CLAMP_MOVE_UPDATES - 11'd1)
                        && ((over && coarse != 2'd3) || (under && coarse != 2'd0));

    assign gear_a       = counted && !clamp_move && !gear_b;
    assign gear_a_done  = gear_a && (count_next >= (second_pass ? GEAR_A_MIN_UPDATES : GEAR_A_FIRST_MIN_UPDATES))
                          && (fraction_zero || window_balanced);
    assign gear_a_stuck = gear_a && !gear_a_done && (count_next == GEAR_A_MAX_UPDATES);
    assign fast_start   = gear_a_done && !second_pass;
    assign gear_b_done  = counted && !clamp_move && gear_b && (count_next == GEAR_B_UPDATES);
    assign converged    = gear_b_done && (fraction_zero || gear_b_balanced);
    assign restart      = (gear_a_stuck || (gear_b_done && !converged)) && (restarts != MAX_RESTARTS);

    assign window_high  = gain_after > WINDOW_HIGH;
    assign window_low   = gain_after < WINDOW_LOW;
    assign window_move  = converged && !fraction_zero && (moves != MAX_COARSE_MOVES)
                          && ((window_high && coarse != 2'd3) || (window_low && coarse != 2'd0));
    assign schedule_end = (gear_a_stuck || gear_b_done) && !restart && !window_move;

    assign move         = clamp_move || window_move;
    assign move_up      = clamp_move ? over : window_high;
    assign coarse_moved = move_up ? coarse + 2'd1 : coarse - 2'd1;
    assign gain_moved   = preset_gain(GAIN_TABLE[(coarse_moved * 5 + column) * 8 +: 8]);
    assign gain_next    = move ? gain_moved : gain_after;

    // Rescaling at the move. The calibration word is 1/8 above the requested word W (below, when
    // that would pass 20), so G W_cal / W = G +- G 2^17 / W. Nine steps of a restoring division of
    // G 2^18 by W give its quotient, and half of one more than that is G 2^17 / W rounded.
    assign word         = {ratio_integer, ratio_fraction};
    assign scale_start  = moving && !moving_previous && cal_enable;
    assign scale_end    = scaling && moving && (scale_count == SCALE_STEPS - 4'd1);
    assign doubled      = {scale_remainder, 1'b0};
    assign quotient_bit = (doubled >= {1'b0, word});
    assign quotient     = {scale_quotient, quotient_bit};
    assign delta        = ({1'b0, quotient} + 10'd1) >> 1;
    assign scale_up     = ({1'b0, word} + EIGHTH <= WORD_TOP);
    assign rescaled_sum = scale_up ? {1'b0, gain} + {7'd0, delta} : {1'b0, gain} - {7'd0, delta};
    assign rescaled     = (scale_up && rescaled_sum > {1'b0, G_MAX}) ? G_MAX
                        : (!scale_up && rescaled_sum < {1'b0, G_MIN}) ? G_MIN : rescaled_sum[15:0];

    // clamp run for cal_error
    assign clamp_run_next = (gain_next == G_MIN || gain_next == G_MAX)
                            ? ((clamp_run == CLAMP_ERROR_UPDATES) ? clamp_run : clamp_run + 11'd1)
                            : 11'd0;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            calibrate_previous <= 1'b0;
            moving_previous    <= 1'b0;
            scaling            <= 1'b0;
            scale_count        <= '0;
            scale_remainder    <= '0;
            scale_quotient     <= '0;
            coarse_updates     <= '0;
            judged             <= '0;
            judged_previous    <= '0;
            gain               <= GAIN_RESET;
            coarse             <= COARSE_RESET;
            moves              <= '0;
            restarts           <= '0;
            second_pass        <= 1'b0;
            gear_b             <= 1'b0;
            gear_count         <= '0;
            directions         <= '0;
            window_raises      <= '0;
            gear_b_raises      <= '0;
            low_age            <= AGE_LIMIT;
            high_age           <= AGE_LIMIT;
            clamp_run          <= '0;
            schedule_done      <= 1'b0;
            cal_done           <= 1'b0;
            cal_error          <= 1'b0;
        end else begin
            calibrate_previous <= calibrate;
            moving_previous    <= moving;
            judged             <= accumulator;
            judged_previous    <= judged;

            if (start) begin
                moves          <= '0;
                restarts       <= '0;
                second_pass    <= 1'b0;
                gear_b         <= 1'b0;
                gear_count     <= '0;
                gear_b_raises  <= '0;
                low_age        <= AGE_LIMIT;
                high_age       <= AGE_LIMIT;
                clamp_run      <= '0;
                schedule_done  <= !cal_enable;
                cal_done       <= 1'b0;
                coarse_updates <= '0;
            end else begin
                if (!calibrate) begin
                    schedule_done <= 1'b0;
                end else if (calibrating && !cal_enable) begin
                    schedule_done <= 1'b1;
                end

                if (update) begin
                    low_age  <= low_age_next;
                    high_age <= high_age_next;
                end

                directions    <= directions_next;
                window_raises <= window_raises_next;
                if (move) begin
                    coarse <= coarse_moved;
                    moves  <= moves + 2'd1;
                end else if (restart) begin
                    restarts <= restarts + 2'd1;
                end
                if (move || restart) begin
                    second_pass   <= 1'b0;
                    gear_b        <= 1'b0;
                    gear_count    <= '0;
                    gear_b_raises <= '0;
                end else if (gear_a_done) begin
                    second_pass   <= 1'b1;
                    gear_b        <= second_pass;
                    gear_count    <= '0;
                    gear_b_raises <= '0;
                end else if (counted) begin
                    gear_count    <= count_next;
                    gear_b_raises <= gear_b_raises_next;
                end
                gain <= gain_next;

                if (schedule_end) begin
                    schedule_done <= 1'b1;
                    cal_done      <= fraction_zero || (converged && gain_after != G_MIN && gain_after != G_MAX);
                end

                if (enabled) begin
                    clamp_run <= clamp_run_next;
                    if (clamp_run_next == CLAMP_ERROR_UPDATES) begin
                        cal_error <= 1'b1;
                    end
                end

                if (enabled && tracking && coarse_updates != 4'd0) begin
                    coarse_updates <= coarse_updates - 4'd1;
                end
            end

            // rescaling, dropped when the sequencer leaves MOVE first
            if (scale_start) begin
                scaling         <= 1'b1;
                scale_count     <= '0;
                scale_remainder <= {gain, 9'd0};
                scale_quotient  <= '0;
            end else if (scaling && !moving) begin
                scaling <= 1'b0;
            end else if (scaling) begin
                scale_count     <= scale_count + 4'd1;
                scale_remainder <= quotient_bit ? 25'(doubled - {1'b0, word}) : doubled[24:0];
                scale_quotient  <= quotient[7:0];
                if (scale_end) begin
                    scaling        <= 1'b0;
                    gain           <= rescaled;
                    coarse_updates <= TRACK_COARSE_UPDATES;
                end
            end

            // presets, ahead of any update at the same edge
            if (preset) begin
                gain   <= gain_loaded;
                coarse <= coarse_preset;
            end

            // a FREQ write clears the flags until the next calibration starts
            if (clear_flags) begin
                cal_done  <= 1'b0;
                cal_error <= 1'b0;
                clamp_run <= '0;
            end
        end
    end

endmodule

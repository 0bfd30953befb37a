`timescale 1ps / 1ps

// Reference watchdog. A toggle on ref_clk is watched from div_clk, which sets ref_lost after 8
// cycles without a change and clears it after 8 changes. Each new loss flips lost_toggle, which
// the ref_clk domain sees once it runs again.
module rawtide_watchdog (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_clk,
    input  logic div_rst_n,
    output logic ref_lost,
    output logic ref_lost_synced,
    output logic lost_event
);

    localparam logic [3:0] REF_LOST_CYCLES = 4'd8;

    logic       ref_toggle;
    logic       toggle_synced;
    logic       toggle_previous;
    logic [3:0] quiet;
    logic [3:0] changes;
    logic       lost_toggle;
    logic       lost_synced;
    logic       lost_previous;

    // ref_clk side
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_toggle    <= 1'b0;
            lost_previous <= 1'b0;
        end else begin
            ref_toggle    <= ~ref_toggle;
            lost_previous <= lost_synced;
        end
    end

    rawtide_sync lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lost_toggle), .q(lost_synced));
    rawtide_sync level_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_synced));

    assign lost_event = (lost_synced != lost_previous);

    // div_clk side
    rawtide_sync toggle_sync (.clk(div_clk), .rst_n(div_rst_n), .d(ref_toggle), .q(toggle_synced));

    // ref_lost stays set for 8 changes after the reference returns, so that the ref_clk domain
    // has dropped its lock before the pin's AND lets it through.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_previous <= 1'b0;
            quiet           <= '0;
            changes         <= '0;
            ref_lost        <= 1'b0;
            lost_toggle     <= 1'b0;
        end else begin
            toggle_previous <= toggle_synced;
            if (toggle_synced != toggle_previous) begin
                quiet <= '0;
                if (ref_lost) begin
                    changes <= changes + 4'd1;
                    if (changes == REF_LOST_CYCLES - 4'd1) begin
                        ref_lost <= 1'b0;
                        changes  <= '0;
                    end
                end
            end else if (quiet != REF_LOST_CYCLES) begin
                quiet <= quiet + 4'd1;
                if (quiet == REF_LOST_CYCLES - 4'd1 && !ref_lost) begin
                    ref_lost    <= 1'b1;
                    lost_toggle <= ~lost_toggle;
                    changes     <= '0;
                end
            end
        end
    end

endmodule

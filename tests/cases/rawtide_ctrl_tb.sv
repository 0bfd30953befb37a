`timescale 1ps / 1ps

// rawtide_ctrl around the ring stand-in, one scenario a run (+scenario=NAME), printing its events
module rawtide_ctrl_tb;

    localparam int REF_PERIOD = 20000;

    logic        rst_n = 1'b1;
    logic        ref_clk = 1'b0;
    logic        div_clk;
    logic        bb_early = 1'b0;
    logic [2:0]  reg_addr = 3'd2;
    logic [31:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic [31:0] reg_rdata;
    logic [3:0]  p;
    logic [6:0]  code;
    logic [1:0]  coarse;
    logic [6:0]  bbtrim;
    logic [3:0]  band;
    logic        pump_enable;
    logic        hold;
    logic        ring_bypass;
    logic        lock;

    bit          ref_running = 1'b1;
    logic        drop = 1'b0;
    logic        extra = 1'b0;
    logic [15:0] lfsr = 16'hACE1;
    int          cycle = 0;
    logic [3:0]  state_seen = 4'd0;
    logic        lock_seen = 1'b0;
    logic [24:0] word_seen;
    logic [17:0] dtc_seen;
    logic        updating;
    string       scenario;

    rawtide_ctrl dut (.*);

    rawtide_ring_model ring (
        .ref_clk, .band, .pump_enable, .p,
        .ratio_integer(dut.active_integer), .ratio_fraction(dut.active_fraction),
        .drop, .extra, .div_clk
    );

    // reference, which the ref_lost scenario stops
    initial begin
        forever begin
            #(REF_PERIOD / 2);
            if (ref_running) ref_clk = 1'b1;
            #(REF_PERIOD / 2) ref_clk = 1'b0;
        end
    end

    // bbpd, pseudo-random so that the offset loop and the LMS dither
    always @(negedge ref_clk) begin
        lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bb_early <= lfsr[0];
    end

    // events
    always @(posedge ref_clk) begin
        cycle <= cycle + 1;
        #1;
        if (dut.state != state_seen) begin
            $display("cycle %0d state %0d band %0d", cycle, dut.state, band);
            state_seen = dut.state;
        end
    end

    always @(lock) begin
        $display("cycle %0d lock %0d", cycle, lock);
    end

    always @(dut.ref_lost) begin
        $display("cycle %0d ref_lost %0d", cycle, dut.ref_lost);
    end

    always @(ring_bypass) begin
        $display("cycle %0d ring_bypass %0d", cycle, ring_bypass);
    end

    always @(posedge dut.ref_rst_n) begin
        $display("cycle %0d released", cycle);
    end

    always @(posedge div_clk) begin
        #1;
        if ({dut.active_integer, dut.active_fraction} !== word_seen) begin
            word_seen = {dut.active_integer, dut.active_fraction};
            $display("cycle %0d word %0d %0d", cycle, dut.active_integer, dut.active_fraction);
        end
    end

    // coarse and G loaded outside the LMS updates
    always @(posedge div_clk) begin
        updating = dut.trim_update;
        #1;
        if ({coarse, dut.gain} !== dtc_seen) begin
            dtc_seen = {coarse, dut.gain};
            if (!updating) $display("cycle %0d dtc %0d %0d state %0d hold %0d", cycle, coarse, dut.gain, dut.state, hold);
        end
    end

    task automatic write(input logic [2:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(posedge ref_clk);
        $display("cycle %0d write %0d %h", cycle, address, data);
        #1 reg_write = 1'b0;
        reg_addr = 3'd2;
    endtask

    task automatic show_status();
        @(negedge ref_clk);
        reg_addr = 3'd2;
        #1 $display("cycle %0d status %h gain %h", cycle, reg_rdata, dut.snapshot_received[26:11]);
    endtask

    task automatic wait_lock(input int limit);
        int waited = 0;
        while (!lock && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit);
        int waited = 0;
        while (dut.state != wanted && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
    endtask

    // D two counts up between div_clk edges, then back, again and again: no lock window holds
    // while D stays within +-4 of its value at loop closing
    task automatic wobble();
        repeat (2) begin
            @(negedge div_clk) drop = 1'b1;
            #25000 drop = 1'b0;
        end
        wait_cycles(48);
        repeat (2) begin
            @(posedge ref_clk);
            #5000 extra = 1'b1;
            #3000 extra = 1'b0;
        end
        wait_cycles(48);
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "search";
        word_seen = 'x;
        dtc_seen = 'x;

        // div_clk runs for 2 us before the reference starts
        if (scenario == "late_reference") begin
            ref_running = 1'b0;
            fork
                #2000000 ref_running = 1'b1;
            join_none
        end

        #3000 rst_n = 1'b0;
        #(2 * REF_PERIOD) rst_n = 1'b1;
        wait_cycles(10);

        // power-up at the reset word
        if (scenario == "search") begin
            wait_lock(3000);
            show_status();

        // a word whose nearer band is the faster of the two
        end else if (scenario == "search_upper") begin
            write(3'd0, {7'd0, 5'd18, 20'h8_A3D7});
            wait_lock(3000);
            show_status();

        // slip, then FREQ writes while locked and during a search
        end else if (scenario == "restart") begin
            wait_lock(3000);
            wait_cycles(100);
            @(negedge div_clk) drop = 1'b1;
            #25000 drop = 1'b0;
            wait_cycles(100);
            show_status();
            write(3'd0, {7'd0, 5'd16, 20'h0_0000});
            show_status();
            wait_cycles(20);
            show_status();
            wait_lock(3000);
            show_status();
            write(3'd0, {7'd0, 5'd20, 20'h0_0000});
            wait_lock(3000);
            show_status();
            write(3'd0, {7'd0, 5'd18, 20'h4_0000});
            wait_cycles(300);
            write(3'd0, {7'd0, 5'd19, 20'h8_0000});
            wait_lock(3000);
            show_status();

        // near-integer words, the second calibrated below
        end else if (scenario == "near_integer") begin
            write(3'd0, {7'd0, 5'd18, 20'h0_0001});
            wait_lock(3000);
            show_status();
            write(3'd0, {7'd0, 5'd19, 20'hF_D70A});
            wait_lock(3000);
            show_status();

        // a band override that cannot reach the word
        end else if (scenario == "fail") begin
            write(3'd1, 32'h0000_001B);
            wait_cycles(1500);
            show_status();

        end else if (scenario == "late_reference") begin
            wait_lock(3000);
            show_status();

        // the ring's bypass, with FREQ writes before its release and after lock
        end else if (scenario == "bypass") begin
            wait_cycles(40);
            write(3'd0, {7'd0, 5'd19, 20'h0_0000});
            wait_lock(3000);
            write(3'd0, {7'd0, 5'd18, 20'h4_0000});
            wait_lock(3000);
            show_status();

        // a lock window that never holds, which times LOCKWAIT out into retries and FAIL
        end else if (scenario == "lock_timeout") begin
            for (int attempt = 0; attempt < 3; attempt++) begin
                wait_state(4'd8, 4000);
                while (dut.state == 4'd8) wobble();
            end
            wait_cycles(20);
            show_status();

        // divider edges lost during calibration, a drift after ACQUIRE
        end else if (scenario == "drift_in_cal") begin
            wait_state(4'd6, 3000);
            repeat (5) begin
                wait_cycles(20);
                @(negedge div_clk) drop = 1'b1;
                #25000 drop = 1'b0;
            end
            wait_lock(3000);
            show_status();

        // the reference stops for 1 us while locked
        end else if (scenario == "ref_lost") begin
            wait_lock(3000);
            wait_cycles(50);
            @(negedge ref_clk) ref_running = 1'b0;
            $display("reference stopped");
            #1000000 ref_running = 1'b1;
            $display("reference restarted");
            wait_cycles(20);
            show_status();

        end else begin
            $fatal(1, "unknown scenario %s", scenario);
        end
        $display("done");
        $finish;
    end

endmodule

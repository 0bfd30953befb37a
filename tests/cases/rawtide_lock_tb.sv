`timescale 1ps / 1ps

// Lock detector with an edge count that each scenario steers cycle by cycle
module rawtide_lock_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [9:0] count = '0;
    logic       close = 1'b0;
    logic       counting = 1'b0;
    logic       window_begin = 1'b0;
    logic       waiting = 1'b0;
    logic       checking = 1'b0;
    logic       drift;
    logic       drift_up;
    logic       drift_down;
    logic       window_pass;
    logic       loss;

    int    cycle = 0;
    int    begin_cycle = 20;
    int    lock_cycle = -1;
    string scenario = "steady";

    rawtide_lock dut (.ref_clk, .rst_n, .count, .close, .counting, .window_begin, .waiting, .checking,
                      .drift, .drift_up, .drift_down, .window_pass, .loss);

    // The count gains one edge a cycle, less those removed here (a negative count adds edges).
    function automatic int removed(input int at);
        int since_begin = at - begin_cycle;
        int since_lock = (lock_cycle < 0) ? -1 : at - lock_cycle;
        if (scenario == "wobble" && since_begin == 100) return 1;
        if (scenario == "wobble" && since_begin == 101) return -1;
        if (scenario == "break" && since_begin == 100) return 2;
        if (scenario == "slip" && since_lock == 50) return 1;
        if (scenario == "recover" && since_lock == 50) return 1;
        if (scenario == "recover" && since_lock == 50 + 7) return -1;
        if (scenario == "walk" && since_lock == 50) return 1;
        if (scenario == "walk" && since_lock == 50 + 8) return -1;
        if (scenario == "jump" && since_lock == 50) return 2;
        if (scenario == "drift" && at >= 10 && at < 15) return 1;
        if (scenario == "drift_down" && at >= 10 && at < 15) return -1;
        return 0;
    endfunction

    always #10000 ref_clk = ~ref_clk;

    // The sequencer acts at the edge on the values held before it.
    always @(posedge ref_clk) begin
        logic passed;
        logic lost;
        passed = window_pass;
        lost = loss;
        cycle++;
        if (drift) $display("cycle %0d drift %0d", cycle, drift_up);
        if (passed) $display("cycle %0d pass", cycle);
        if (lost) $display("cycle %0d loss", cycle);

        #1;
        close        = (cycle == 1);
        counting     = (cycle >= 1);
        window_begin = (cycle == begin_cycle);
        if (window_begin) waiting = (scenario != "drift" && scenario != "drift_down");
        if (passed) begin
            waiting    = 1'b0;
            checking   = 1'b1;
            lock_cycle = cycle;
        end
        if (lost) checking = 1'b0;

        count = count + 10'd1 - 10'(removed(cycle));
    end

    initial begin
        void'($value$plusargs("scenario=%s", scenario));
        #1000 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        repeat (900) @(posedge ref_clk);
        $display("done");
        $finish;
    end

endmodule

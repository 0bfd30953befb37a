`timescale 1ps / 1ps

// Icarus reset test of rawtide_ctrl: no output bit may be unknown after reset is applied
module rawtide_ctrl_reset_tb;

    localparam int REF_PERIOD = 20000;
    localparam int DIV_PERIOD = 20000;
    localparam int DIV_DELAY = 1300;
    localparam int REF_CYCLES = 2500;
    localparam int OTHER_BITS = 28;

    logic        rst_n = 1'b1;
    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        bb_early = 1'b0;
    logic [2:0]  reg_addr = '0;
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

    logic [31:0]           rdata_unknown [8];
    logic [OTHER_BITS-1:0] other_unknown;
    logic [15:0]           lfsr = 16'hACE1;
    bit                    armed = 1'b0;
    bit                    running = 1'b1;
    int                    unknown_outputs;

    rawtide_ctrl dut (.*);

    // clocks, the divided one locked 1.3 ns behind the reference
    initial begin
        #(REF_PERIOD / 2);
        while (running) begin
            ref_clk = 1'b1;
            #(REF_PERIOD / 2) ref_clk = 1'b0;
            #(REF_PERIOD / 2);
        end
    end

    initial begin
        #(REF_PERIOD / 2 + DIV_DELAY);
        while (running) begin
            div_clk = 1'b1;
            #(DIV_PERIOD / 2) div_clk = 1'b0;
            #(DIV_PERIOD / 2);
        end
    end

    // bbpd decision, pseudo-random, retimed on the falling edge of ref_clk
    always @(negedge ref_clk) begin
        lfsr     <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bb_early <= lfsr[0];
    end

    // every output bit, and reg_rdata at every address
    task automatic check();
        logic [OTHER_BITS-1:0] others;
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #1;
            for (int bit_index = 0; bit_index < 32; bit_index++) begin
                if ($isunknown(reg_rdata[bit_index])) rdata_unknown[address][bit_index] = 1'b1;
            end
        end
        others = {p, code, coarse, bbtrim, band, pump_enable, hold, ring_bypass, lock};
        for (int bit_index = 0; bit_index < OTHER_BITS; bit_index++) begin
            if ($isunknown(others[bit_index])) other_unknown[bit_index] = 1'b1;
        end
    endtask

    always @(posedge ref_clk or posedge div_clk) begin
        if (armed) begin
            check();
            #100 check();
        end
    end

    initial begin
        for (int address = 0; address < 8; address++) rdata_unknown[address] = '0;
        other_unknown = '0;

        // reset applied with both clocks running, checked from the next clock edge
        #(5 * REF_PERIOD + 3000) rst_n = 1'b0;
        @(posedge ref_clk or posedge div_clk);
        armed = 1'b1;
        #(5 * REF_PERIOD) rst_n = 1'b1;

        repeat (REF_CYCLES) @(posedge ref_clk);
        armed = 1'b0;
        running = 1'b0;

        unknown_outputs = 0;
        for (int address = 0; address < 8; address++) unknown_outputs += $countones(rdata_unknown[address]);
        unknown_outputs += $countones(other_unknown);
        reg_addr = 3'd2;
        #1 $display("final_state = %0d", reg_rdata[29:26]);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs != 0) begin
            $fatal(1, "outputs unknown after reset");
        end
        $finish;
    end

endmodule

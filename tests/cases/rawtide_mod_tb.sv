`timescale 1ps / 1ps

// Modulator driven from plusargs, one printed line per div_clk edge and per reset
module rawtide_mod_tb;

    logic        div_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  ratio_integer;
    logic [19:0] ratio_fraction;
    logic [15:0] gain;
    logic [3:0]  p;
    logic [6:0]  code;
    logic [19:0] accumulator;

    int edges;
    int reset_edge;
    int value;

    rawtide_mod dut (.*);

    task automatic show(input string tag, input int index);
        $display("%s %0d p %0d code %0d accumulator %0d", tag, index, p, code, accumulator);
    endtask

    // The reset is asynchronous, so the outputs are printed while it is held.
    task automatic pulse_reset(input int index);
        rst_n = 1'b0;
        #1 show("reset", index);
        #999 rst_n = 1'b1;
    endtask

    initial begin
        ratio_integer = 5'd18;
        ratio_fraction = 20'h4_0000;
        gain = 16'h6400;
        edges = 8;
        reset_edge = -1;

        if ($value$plusargs("ratio_integer=%d", value)) ratio_integer = value[4:0];
        if ($value$plusargs("ratio_fraction=%d", value)) ratio_fraction = value[19:0];
        if ($value$plusargs("gain=%d", value)) gain = value[15:0];
        void'($value$plusargs("edges=%d", edges));
        void'($value$plusargs("reset_edge=%d", reset_edge));

        // power-on reset
        #1000 pulse_reset(0);

        // edges, with a reset in the low half of one period
        #8000;
        for (int index = 1; index <= edges; index++) begin
            div_clk = 1'b1;
            #1000 show("edge", index);
            #9000 div_clk = 1'b0;
            if (index == reset_edge) begin
                #2000 pulse_reset(index);
                #7000;
            end else begin
                #10000;
            end
        end

        $finish;
    end

endmodule

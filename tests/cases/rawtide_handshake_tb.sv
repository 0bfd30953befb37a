`timescale 1ps / 1ps

// Toggle handshake between two unrelated clocks
module rawtide_handshake_tb;

    localparam int WIDTH = 32;

    logic             send_clk = 1'b0;
    logic             receive_clk = 1'b0;
    logic             rst_n = 1'b1;
    logic             launch = 1'b0;
    logic [WIDTH-1:0] data_in;
    logic             idle;
    logic [WIDTH-1:0] held;
    logic [WIDTH-1:0] data_out;

    logic [15:0] next = 16'd1;
    logic [15:0] expected = 16'd0;
    int          send_period = 20000;
    int          receive_period = 17310;
    int          words = 0;
    int          torn = 0;
    int          skipped = 0;
    int          unsteady = 0;
    logic [WIDTH-1:0] held_previous;

    rawtide_handshake #(.WIDTH(WIDTH), .RESET_VALUE({16'd0, 16'hFFFF})) dut (
        .send_clk, .send_rst_n(rst_n), .launch, .data_in, .idle, .held,
        .receive_clk, .receive_rst_n(rst_n), .data_out
    );

    // Every word is {k, ~k}, so a word copied while it changed shows a pair that does not match,
    // or a skipped k.
    assign data_in = {next, ~next};

    always #(send_period / 2) send_clk = ~send_clk;
    always #(receive_period / 2) receive_clk = ~receive_clk;

    // sender: a new word on every launch, and a held word that changes only on a launch
    always @(posedge send_clk) begin
        if (rst_n) begin
            if (launch && idle) next <= next + 16'd1;
            else if (held !== held_previous && held_previous !== 'x) unsteady++;
            launch <= ($urandom % 4) != 0;
        end
        #1 held_previous = held;
    end

    // receiver
    always @(data_out) begin
        if (rst_n && data_out !== {16'd0, 16'hFFFF}) begin
            words++;
            if (data_out[31:16] !== ~data_out[15:0]) torn++;
            if (data_out[31:16] !== expected + 16'd1) skipped++;
            expected = data_out[31:16];
        end
    end

    initial begin
        void'($value$plusargs("send_period=%d", send_period));
        void'($value$plusargs("receive_period=%d", receive_period));
        #3000 rst_n = 1'b0;
        #50000 rst_n = 1'b1;
        #20000000;
        $display("words %0d torn %0d skipped %0d unsteady %0d last %0d launched %0d",
                 words, torn, skipped, unsteady, expected, next - 16'd1);
        $finish;
    end

endmodule

`timescale 1ps / 1ps

// Toggle handshake that carries a word from one clock domain to the other. The sender holds the
// word and toggles req, and the receiver copies it when its synchronized req changes and toggles
// ack back. Nothing new is launched until the synchronized ack matches req, so the receiver never
// copies a word that is changing.
module rawtide_handshake #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             send_clk,
    input  logic             send_rst_n,
    input  logic             launch,
    input  logic [WIDTH-1:0] data_in,
    output logic             idle,
    output logic [WIDTH-1:0] held,

    input  logic             receive_clk,
    input  logic             receive_rst_n,
    output logic [WIDTH-1:0] data_out
);

    logic req;
    logic ack;
    logic req_synced;
    logic ack_synced;

    // sender
    rawtide_sync ack_sync (.clk(send_clk), .rst_n(send_rst_n), .d(ack), .q(ack_synced));

    assign idle = (ack_synced == req);

    always_ff @(posedge send_clk or negedge send_rst_n) begin
        if (!send_rst_n) begin
            req  <= 1'b0;
            held <= RESET_VALUE;
        end else if (launch && idle) begin
            req  <= ~req;
            held <= data_in;
        end
    end

    // receiver
    rawtide_sync req_sync (.clk(receive_clk), .rst_n(receive_rst_n), .d(req), .q(req_synced));

    always_ff @(posedge receive_clk or negedge receive_rst_n) begin
        if (!receive_rst_n) begin
            ack      <= 1'b0;
            data_out <= RESET_VALUE;
        end else if (req_synced != ack) begin
            ack      <= req_synced;
            data_out <= held;
        end
    end

endmodule

`timescale 1ps / 1ps

// Register port on ref_clk: FREQ and CTRL, with STATUS and GAIN read from their sources
module rawtide_regs (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    output logic [31:0] reg_rdata,
    input  logic [31:0] status,
    input  logic [15:0] gain,
    output logic [4:0]  ratio_integer,
    output logic [19:0] ratio_fraction,
    output logic [27:0] ctrl,
    output logic        freq_write,
    output logic        near_integer,
    output logic [4:0]  calibration_integer,
    output logic [19:0] calibration_fraction
);

    localparam logic [2:0]  FREQ_ADDRESS = 3'd0;
    localparam logic [2:0]  CTRL_ADDRESS = 3'd1;
    localparam logic [2:0]  STATUS_ADDRESS = 3'd2;
    localparam logic [2:0]  GAIN_ADDRESS = 3'd3;
    localparam logic [24:0] FREQ_RESET = {5'd18, 20'h4_0000};
    localparam logic [27:0] CTRL_RESET = 28'h000_000B;
    localparam logic [24:0] RATIO_LOW = {5'd16, 20'd0};
    localparam logic [24:0] RATIO_HIGH = {5'd20, 20'd0};
    localparam logic [24:0] EIGHTH = 25'h2_0000;
    localparam logic [19:0] NEAR_INTEGER_LOW = 20'h0_4000;
    localparam logic [19:0] NEAR_INTEGER_HIGH = 20'hF_C000;

    logic [24:0] written;
    logic [24:0] word;
    logic [24:0] word_up;
    logic [24:0] calibration_word;

    assign freq_write = reg_write && (reg_addr == FREQ_ADDRESS);
    assign word       = {ratio_integer, ratio_fraction};

    // saturate to 16.0 .. 20.0
    assign written = (reg_wdata[24:0] < RATIO_LOW)  ? RATIO_LOW
                   : (reg_wdata[24:0] > RATIO_HIGH) ? RATIO_HIGH
                   : reg_wdata[24:0];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            {ratio_integer, ratio_fraction} <= FREQ_RESET;
            ctrl <= CTRL_RESET;
        end else if (reg_write) begin
            if (reg_addr == FREQ_ADDRESS) begin
                {ratio_integer, ratio_fraction} <= written;
            end
            if (reg_addr == CTRL_ADDRESS) begin
                ctrl <= reg_wdata[27:0];
            end
        end
    end

    // near-integer words and their calibration word 1/8 away
    assign near_integer = (ratio_fraction != '0)
                          && (ratio_fraction < NEAR_INTEGER_LOW || ratio_fraction > NEAR_INTEGER_HIGH);
    assign word_up          = word + EIGHTH;
    assign calibration_word = !near_integer ? word : (word_up > RATIO_HIGH) ? word - EIGHTH : word_up;
    assign {calibration_integer, calibration_fraction} = calibration_word;

    // read port
    always_comb begin
        case (reg_addr)
            FREQ_ADDRESS:   reg_rdata = {7'd0, word};
            CTRL_ADDRESS:   reg_rdata = {4'd0, ctrl};
            STATUS_ADDRESS: reg_rdata = status;
            GAIN_ADDRESS:   reg_rdata = {16'd0, gain};
            default:        reg_rdata = '0;
        endcase
    end

endmodule

// Controller for the column's scan run

`timescale 1ns / 1ps

module col_scan_ctrl #(
    parameter int RECORD = 10000
) (
    input  logic        rst_n,
    output logic [8:0]  controls,
    output logic [31:0] selects_upper,
    output logic [31:0] selects_lower,
    output logic [31:0] enables_upper,
    output logic [31:0] enables_lower
);

    logic        clk = 1'b0;
    logic [63:0] sel;
    logic [63:0] en;
    logic        settle;
    logic        gate_reset;
    logic        busy;
    logic        valid;
    logic [5:0]  site;

    // run the 10 MHz clock
    always #50 clk = ~clk;

    // scan held high from the start, so the first visit begins where the start-up hold ends
    apus_ctrl #(.SITES(64), .RECORD(RECORD)) controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .go         (1'b0),
        .addr       (6'd0),
        .scan       (1'b1),
        .sel        (sel),
        .settle     (settle),
        .gate_reset (gate_reset),
        .busy       (busy),
        .valid      (valid),
        .site       (site),
        .en         (en)
    );

    // drive the pins, settle and gate_reset inverted as in the column's select run
    // Each port carries at most 32 bits, as in that run's wrapper.
    assign controls = {~settle, ~gate_reset, valid, site};
    assign selects_upper = sel[63:32];
    assign selects_lower = sel[31:0];
    assign enables_upper = en[63:32];
    assign enables_lower = en[31:0];

endmodule

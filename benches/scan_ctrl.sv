// Controller for the scan run

`timescale 1ns / 1ps

module scan_ctrl #(
    parameter int RECORD = 20000
) (
    input  logic        rst_n,
    output logic [13:0] pins
);

    logic       clk = 1'b0;
    logic [7:0] sel;
    logic       settle;
    logic       gate_reset;
    logic       busy;
    logic       valid;
    logic [2:0] site;

    // run the 10 MHz clock
    always #50 clk = ~clk;

    // scan held high from the start, so the first visit begins where the start-up hold ends
    apus_ctrl #(.RECORD(RECORD)) controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .go         (1'b0),
        .addr       (3'd0),
        .scan       (1'b1),
        .sel        (sel),
        .settle     (settle),
        .gate_reset (gate_reset),
        .busy       (busy),
        .valid      (valid),
        .site       (site),
        .en         ()
    );

    // drive the pins, settle and gate_reset inverted as in the channel run
    assign pins = {~settle, ~gate_reset, valid, site, sel};

endmodule

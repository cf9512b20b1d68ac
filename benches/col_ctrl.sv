// Controller for the column run

`timescale 1ns / 1ps

module col_ctrl #(
    parameter logic [5:0] FIRST_SITE = 6'd4,
    parameter logic [5:0] SECOND_SITE = 6'd5,
    parameter int SECOND_REQUEST_US = 1000
) (
    input  logic         rst_n,
    output logic [129:0] pins
);

    logic        clk = 1'b0;
    logic        go = 1'b0;
    logic [5:0]  addr = '0;
    logic [63:0] sel;
    logic [63:0] en;
    logic        settle;
    logic        gate_reset;
    logic        busy;

    // run the 10 MHz clock
    always #50 clk = ~clk;

    apus_ctrl #(.SITES(64)) controller (
        .clk        (clk),
        .rst_n      (rst_n),
        .go         (go),
        .addr       (addr),
        .scan       (1'b0),
        .sel        (sel),
        .settle     (settle),
        .gate_reset (gate_reset),
        .busy       (busy),
        .valid      (),
        .site       (),
        .en         (en)
    );

    // drive the pins, settle and gate_reset inverted as in the channel's wrapper
    assign pins = {~settle, ~gate_reset, sel, en};

    // pulse go for one cycle once the controller takes requests
    task automatic request(input logic [5:0] site);
        do @(negedge clk); while (busy);
        go = 1'b1;
        addr = site;
        @(negedge clk);
        go = 1'b0;
    endtask

    // request the first site after the start-up hold, then the second
    initial begin
        @(posedge rst_n);
        request(FIRST_SITE);
        #(SECOND_REQUEST_US * 1us - $realtime);
        request(SECOND_SITE);
    end

endmodule

// Controller for the column run

`timescale 1ns / 1ps

module col_ctrl #(
    parameter logic [5:0] FIRST_SITE = 6'd4,
    parameter logic [5:0] SECOND_SITE = 6'd5,
    parameter int SECOND_REQUEST_US = 1000
) (
    input  logic        rst_n,
    output logic [1:0]  controls,
    output logic [31:0] selects_upper,
    output logic [31:0] selects_lower,
    output logic [31:0] enables_upper,
    output logic [31:0] enables_lower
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
    // d_cosim's Icarus bridge carries at most 32 bits a port, and a wider port stalls the run, so the 130
    // pins leave on five ports. They reach the deck's vector in port order, each from its top bit.
    assign controls = {~settle, ~gate_reset};
    assign selects_upper = sel[63:32];
    assign selects_lower = sel[31:0];
    assign enables_upper = en[63:32];
    assign enables_lower = en[31:0];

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

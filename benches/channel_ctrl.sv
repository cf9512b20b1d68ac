// Controller for the channel run

`timescale 1ns / 1ps

module channel_ctrl #(
    parameter logic [2:0] FIRST_SITE = 3'd4,
    parameter logic [2:0] SECOND_SITE = 3'd5,
    parameter int SECOND_REQUEST_US = 1000
) (
    input  logic       rst_n,
    output logic [9:0] pins
);

    logic       clk = 1'b0;
    logic       go = 1'b0;
    logic [2:0] addr = '0;
    logic [7:0] sel;
    logic       settle;
    logic       gate_reset;
    logic       busy;

    // run the 10 MHz clock
    always #50 clk = ~clk;

    apus_ctrl controller (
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
        .en         ()
    );

    // drive the pins, settle and gate_reset inverted
    // d_cosim holds every output at 0 through the operating point. Settle and gate_reset are inverted here
    // and again at their bridges, so both pins start high as after reset.
    assign pins = {~settle, ~gate_reset, sel};

    // pulse go for one cycle once the controller takes requests
    task automatic request(input logic [2:0] site);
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

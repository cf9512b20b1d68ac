// Controller for the channel run

`timescale 1ns / 1ps

module channel_ctrl (
    input  logic       rst_n,
    output logic [8:0] pins
);

    localparam realtime SECOND_REQUEST = 1ms;

    logic       clk = 1'b0;
    logic       go = 1'b0;
    logic [2:0] addr = '0;
    logic [7:0] sel;
    logic       settle;
    logic       busy;

    // run the 10 MHz clock
    always #50 clk = ~clk;

    apus_ctrl controller (
        .clk    (clk),
        .rst_n  (rst_n),
        .go     (go),
        .addr   (addr),
        .sel    (sel),
        .settle (settle),
        .busy   (busy)
    );

    // drive the pins, settle inverted
    // d_cosim holds every output at 0 through the operating point. Settle is inverted here and again at
    // its bridge, so the pin starts high as after reset.
    assign pins = {~settle, sel};

    // pulse go for one cycle once the controller takes requests
    task automatic request(input logic [2:0] site);
        do @(negedge clk); while (busy);
        go = 1'b1;
        addr = site;
        @(negedge clk);
        go = 1'b0;
    endtask

    // request site 4 after the start-up hold, then site 5 at 1 ms
    initial begin
        @(posedge rst_n);
        request(3'd4);
        #(SECOND_REQUEST - $realtime);
        request(3'd5);
    end

endmodule

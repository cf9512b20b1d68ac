// apus_ctrl reference model

`timescale 1ns / 1ps

module apus_ctrl_ref #(
    parameter int HOLD = 1200,
    parameter int SETTLE = 100,
    parameter int RELEASE = 20
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,
    input  logic [2:0] addr,
    output logic [7:0] sel,
    output logic       settle,
    output logic       gate_reset,
    output logic       busy
);

    // Time is kept as the number of rising edges since reset was released. A change is
    // described by the edge of its make alone, from which break, make, gate reset and settle follow.
    longint edge_count;
    longint make_edge;
    logic [2:0] site;

    // count edges, take a request only when idle
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= 0;
            make_edge  <= -1;
            site       <= '0;
        end else begin
            edge_count <= edge_count + 1;
            if (go === 1'b1 && busy === 1'b0) begin
                make_edge <= edge_count + 2;
                site      <= addr;
            end
        end
    end

    // derive the outputs from the edge count
    always_comb begin
        busy = (edge_count < HOLD) || (make_edge >= 0 && edge_count < make_edge + SETTLE);

        if (make_edge < 0 || edge_count < make_edge)
            sel = '0;
        else
            sel = 8'(1) << site;

        settle = (make_edge < 0) || (edge_count < make_edge + SETTLE);

        // high from the break, where make_edge is set, to RELEASE edges before settle falls
        gate_reset = (edge_count < HOLD) || (make_edge >= 0 && edge_count < make_edge + SETTLE - RELEASE);
    end

endmodule

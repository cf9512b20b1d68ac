// apus-mux select controller

`timescale 1ns / 1ps

module apus_ctrl #(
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

    typedef enum logic [1:0] {
        STARTING = 2'd0,
        IDLE     = 2'd1,
        BREAKING = 2'd2,
        SETTLING = 2'd3
    } state_t;

    // Stop elaboration unless RELEASE is from 1 to SETTLE - 1, because the gate reset must fall after the
    // make and before settle. The check is a generate-if, not an initial block, so that synthesis sees it.
    if (RELEASE < 1 || RELEASE >= SETTLE) begin : release_check
        $error("RELEASE must be at least 1 and less than SETTLE");
    end

    localparam int LONGEST = (HOLD > SETTLE) ? HOLD : SETTLE;
    localparam int WIDTH = $clog2(LONGEST);

    state_t           state;
    logic [WIDTH-1:0] count;
    logic [2:0]       site;

    assign busy = (state != IDLE);

    // start-up hold, then break, make, gate reset and settle for each accepted request
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= STARTING;
            count      <= '0;
            site       <= '0;
            sel        <= '0;
            settle     <= 1'b1;
            gate_reset <= 1'b1;
        end else begin
            case (state)
                STARTING: begin
                    count <= count + 1'b1;
                    if (count == WIDTH'(HOLD - 1)) begin
                        gate_reset <= 1'b0;
                        state      <= IDLE;
                    end
                end

                IDLE: begin
                    if (go) begin
                        site       <= addr;
                        sel        <= '0;
                        settle     <= 1'b1;
                        gate_reset <= 1'b1;
                        state      <= BREAKING;
                    end
                end

                BREAKING: begin
                    sel   <= 8'b1 << site;
                    count <= '0;
                    state <= SETTLING;
                end

                SETTLING: begin
                    count <= count + 1'b1;
                    if (count == WIDTH'(SETTLE - RELEASE - 1))
                        gate_reset <= 1'b0;
                    if (count == WIDTH'(SETTLE - 1)) begin
                        settle <= 1'b0;
                        state  <= IDLE;
                    end
                end
            endcase
        end
    end

endmodule

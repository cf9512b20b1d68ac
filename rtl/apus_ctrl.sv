// apus-mux select controller

`timescale 1ns / 1ps

module apus_ctrl #(
    parameter int SITES = 8,
    parameter int HOLD = 1200,
    parameter int SETTLE = 100,
    parameter int RELEASE = 20,
    parameter int WAIT = 4000,
    parameter int RECORD = 10000,
    localparam int ADDR = (SITES > 1) ? $clog2(SITES) : 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             go,
    input  logic [ADDR-1:0]  addr,
    input  logic             scan,
    output logic [SITES-1:0] sel,
    output logic             settle,
    output logic             gate_reset,
    output logic             busy,
    output logic             valid,
    output logic [ADDR-1:0]  site,
    output logic [SITES-1:0] en
);

    typedef enum logic [2:0] {
        STARTING  = 3'd0,
        IDLE      = 3'd1,
        BREAKING  = 3'd2,
        SETTLING  = 3'd3,
        WAITING   = 3'd4,
        RECORDING = 3'd5
    } state_t;

    // Stop elaboration on parameters that the sequence cannot run with. The checks are generate-ifs, not
    // initial blocks, so that synthesis sees them.
    if (RELEASE < 1 || RELEASE >= SETTLE) begin : release_check
        $error("RELEASE must be at least 1 and less than SETTLE");
    end
    if (SITES < 2) begin : sites_check
        $error("SITES must be at least 2");
    end
    if (HOLD < 1 || WAIT < 1 || RECORD < 1) begin : length_check
        $error("HOLD, WAIT and RECORD must be at least 1");
    end

    localparam int LONGEST = (HOLD > SETTLE ? HOLD : SETTLE) > (WAIT > RECORD ? WAIT : RECORD)
                           ? (HOLD > SETTLE ? HOLD : SETTLE) : (WAIT > RECORD ? WAIT : RECORD);
    localparam int WIDTH = $clog2(LONGEST);
    localparam logic [ADDR-1:0] LAST = ADDR'(SITES - 1);
    localparam logic [SITES-1:0] FIRST_PAIR = SITES'(3);

    state_t           state;
    logic [WIDTH-1:0] count;
    logic             scanning;

    assign busy = (state != IDLE);
    assign valid = (state == RECORDING) && scan;

    // start-up hold, then break, make, gate reset and settle for each accepted request or scan visit;
    // a scan visit goes on to wait and record
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= STARTING;
            count      <= '0;
            scanning   <= 1'b0;
            site       <= '0;
            sel        <= '0;
            settle     <= 1'b1;
            gate_reset <= 1'b1;
            en         <= '0;
        end else begin
            case (state)
                STARTING: begin
                    count <= count + 1'b1;
                    if (count == WIDTH'(HOLD - 1)) begin
                        if (scan) begin
                            site     <= '0;
                            scanning <= 1'b1;
                            en       <= FIRST_PAIR;
                            state    <= BREAKING;
                        end else begin
                            gate_reset <= 1'b0;
                            state      <= IDLE;
                        end
                    end
                end

                IDLE: begin
                    if (scan || go) begin
                        site       <= scan ? '0 : addr;
                        scanning   <= scan;
                        en         <= scan ? FIRST_PAIR : SITES'(1) << addr;
                        sel        <= '0;
                        settle     <= 1'b1;
                        gate_reset <= 1'b1;
                        state      <= BREAKING;
                    end
                end

                BREAKING: begin
                    sel   <= SITES'(1) << site;
                    count <= '0;
                    state <= SETTLING;
                end

                SETTLING: begin
                    count <= count + 1'b1;
                    if (count == WIDTH'(SETTLE - RELEASE - 1))
                        gate_reset <= 1'b0;
                    if (count == WIDTH'(SETTLE - 1)) begin
                        count <= '0;

                        // a select change that ends with scan high runs straight into the first visit
                        if (scanning) begin
                            settle <= 1'b0;
                            state  <= WAITING;
                        end else if (scan) begin
                            site       <= '0;
                            scanning   <= 1'b1;
                            en         <= FIRST_PAIR;
                            sel        <= '0;
                            gate_reset <= 1'b1;
                            state      <= BREAKING;
                        end else begin
                            settle <= 1'b0;
                            state  <= IDLE;
                        end
                    end
                end

                WAITING: begin
                    count <= count + 1'b1;
                    if (count == WIDTH'(WAIT - 1)) begin
                        count <= '0;
                        state <= RECORDING;
                    end
                end

                RECORDING: begin
                    count <= count + 1'b1;
                    if (count == WIDTH'(RECORD - 1)) begin
                        count <= '0;

                        // next site, or stop on this one once scan has fallen
                        if (scan) begin
                            // Rotate the enabled pair instead of decoding it again, because here it always
                            // holds this site and the next.
                            site       <= (site == LAST) ? '0 : site + 1'b1;
                            en         <= {en[SITES-2:0], en[SITES-1]};
                            sel        <= '0;
                            settle     <= 1'b1;
                            gate_reset <= 1'b1;
                            state      <= BREAKING;
                        end else begin
                            scanning <= 1'b0;
                            en       <= sel;
                            state    <= IDLE;
                        end
                    end
                end

                default: state <= STARTING;
            endcase
        end
    end

endmodule

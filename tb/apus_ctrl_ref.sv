// apus_ctrl reference model

`timescale 1ns / 1ps

module apus_ctrl_ref #(
    parameter int SITES = 8,
    parameter int HOLD = 1200,
    parameter int SETTLE = 100,
    parameter int RELEASE = 20,
    parameter int WAIT = 3000,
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

    // Time is kept as the number of rising edges since reset was released. A select change or a scan visit
    // is described by the edge of its break alone, from which make, gate reset, settle, wait and record follow.
    longint edge_count;
    longint break_edge;
    bit     visit;

    // edge at which the change in progress ends, a break or the return to idle
    function automatic longint last_edge();
        return break_edge + 1 + SETTLE + (visit ? WAIT + RECORD : 0);
    endfunction

    function automatic logic [ADDR-1:0] next_site(input logic [ADDR-1:0] current);
        return (int'(current) == SITES - 1) ? '0 : current + 1'b1;
    endfunction

    // count edges and take the break that the sampled inputs call for
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count <= 0;
            break_edge <= -1;
            visit      <= 0;
            site       <= '0;
        end else begin
            edge_count <= edge_count + 1;
            if (edge_count + 1 == HOLD) begin
                if (scan === 1'b1) begin
                    break_edge <= edge_count + 1;
                    visit      <= 1;
                    site       <= '0;
                end
            end else if (busy === 1'b0) begin
                if (scan === 1'b1) begin
                    break_edge <= edge_count + 1;
                    visit      <= 1;
                    site       <= '0;
                end else if (go === 1'b1) begin
                    break_edge <= edge_count + 1;
                    visit      <= 0;
                    site       <= addr;
                end
            end else if (break_edge >= 0 && edge_count + 1 == last_edge() && scan === 1'b1) begin
                break_edge <= edge_count + 1;
                visit      <= 1;
                site       <= visit ? next_site(site) : '0;
            end
        end
    end

    // derive the outputs from the edge count
    always_comb begin
        if (break_edge < 0) begin
            busy       = (edge_count < HOLD);
            sel        = '0;
            en         = '0;
            settle     = 1'b1;
            gate_reset = (edge_count < HOLD);
            valid      = 1'b0;
        end else begin
            busy       = (edge_count < last_edge());
            sel        = (edge_count > break_edge) ? SITES'(1) << site : '0;
            settle     = (edge_count < break_edge + 1 + SETTLE);
            gate_reset = (edge_count < break_edge + 1 + SETTLE - RELEASE);

            // a visit enables its site and the next from its break to its last edge
            if (visit && busy)
                en = (SITES'(1) << site) | (SITES'(1) << next_site(site));
            else
                en = SITES'(1) << site;

            // the record window is open for RECORD cycles and gated by scan as it stands
            valid = visit && edge_count >= break_edge + 1 + SETTLE + WAIT
                    && edge_count < break_edge + 1 + SETTLE + WAIT + RECORD && scan === 1'b1;
        end
    end

endmodule

// apus_ctrl reset test

`timescale 1ns / 1ps

module apus_ctrl_reset_tb;

    localparam int HOLD = 1200;
    localparam int SETTLE = 100;
    localparam real PERIOD = 100.0;
    localparam real DRIVE = 10.0;
    localparam int UNKNOWN_INPUT_CYCLES = 100;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       go = 1'bx;
    logic [2:0] addr = 3'bxxx;

    logic [7:0] sel;
    logic       settle;
    logic       gate_reset;
    logic       busy;

    int unknowns = 0;
    int checks = 0;

    apus_ctrl #(.HOLD(HOLD), .SETTLE(SETTLE)) dut (
        .clk(clk), .rst_n(rst_n), .go(go), .addr(addr),
        .sel(sel), .settle(settle), .gate_reset(gate_reset), .busy(busy)
    );

    // start the clock from unknown
    initial begin
        #10;
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // count every unknown output bit
    task automatic check_known(input string where);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if ($isunknown(sel[bit_index]))
                count++;
        if ($isunknown(settle))
            count++;
        if ($isunknown(gate_reset))
            count++;
        if ($isunknown(busy))
            count++;
        checks++;
        if (count > 0) begin
            if (unknowns < 40)
                $display({"ctrl_reset_tb: %0d unknown output bits at %0t, %s: ",
                          "sel %b settle %b gate_reset %b busy %b"},
                         count, $time, where, sel, settle, gate_reset, busy);
            unknowns += count;
        end
    endtask

    // check mid-cycle for a number of cycles
    task automatic check_cycles(input int count, input string where);
        repeat (count) begin
            @(negedge clk);
            check_known(where);
        end
    endtask

    task automatic next_cycle(input int count = 1);
        repeat (count) begin
            @(posedge clk);
            #(DRIVE);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // assert reset with every input unknown, the clock too
        $display("ctrl_reset_tb: reset asserted at 3 ns, every input unknown before, the clock until 10 ns");
        #3;
        rst_n = 1'b0;
        #1;
        check_known("1 ns after reset asserted");
        check_cycles(3, "in reset, inputs unknown");

        // release with the inputs still unknown
        @(posedge clk);
        #(DRIVE);
        rst_n = 1'b1;
        check_cycles(UNKNOWN_INPUT_CYCLES, "after release, go and addr unknown");
        $display("ctrl_reset_tb: %0d cycles after release with go and addr unknown, %0d unknown bits",
                 UNKNOWN_INPUT_CYCLES, unknowns);

        // drive the inputs and run out the start-up hold
        @(posedge clk);
        #(DRIVE);
        go = 1'b0;
        addr = 3'd0;
        check_cycles(HOLD, "start-up hold, inputs driven");
        $display("ctrl_reset_tb: start-up hold done, busy %b, %0d unknown bits", busy, unknowns);

        // start a change and reset it between edges in the settle time
        @(posedge clk);
        #(DRIVE);
        go = 1'b1;
        addr = 3'd5;
        next_cycle();
        go = 1'b0;
        check_cycles(10, "change");
        #33;
        go = 1'bx;
        addr = 3'bxxx;
        rst_n = 1'b0;
        #1;
        check_known("1 ns after reset in a change");
        check_cycles(2, "in reset after a change, inputs unknown");
        @(posedge clk);
        #(DRIVE);
        rst_n = 1'b1;
        check_cycles(UNKNOWN_INPUT_CYCLES, "after release from a change, go and addr unknown");
        $display("ctrl_reset_tb: reset in a change and %0d cycles after it, %0d unknown bits",
                 UNKNOWN_INPUT_CYCLES, unknowns);

        // a reset pulse shorter than a cycle, the inputs still unknown
        @(posedge clk);
        #(DRIVE + 17.0);
        rst_n = 1'b0;
        #1;
        check_known("1 ns after a short reset");
        #40;
        rst_n = 1'b1;
        check_cycles(20, "after a short reset");

        $display("ctrl_reset_tb: %0d checks of 11 output bits", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

// apus_ctrl reset test

`timescale 1ns / 1ps

module apus_ctrl_reset_tb #(
    parameter int SITES = 8
);

    localparam int ADDR = (SITES > 1) ? $clog2(SITES) : 1;
    localparam int HOLD = 1200;
    localparam int SETTLE = 100;
    localparam int WAIT = 20;
    localparam int RECORD = 30;
    localparam int OUTPUT_BITS = 2 * SITES + ADDR + 4;
    localparam real PERIOD = 100.0;
    localparam real DRIVE = 10.0;
    localparam int UNKNOWN_INPUT_CYCLES = 100;

    logic            clk = 1'bx;
    logic            rst_n = 1'bx;
    logic            go = 1'bx;
    logic [ADDR-1:0] addr = 'x;
    logic            scan = 1'bx;

    logic [SITES-1:0] sel;
    logic             settle;
    logic             gate_reset;
    logic             busy;
    logic             valid;
    logic [ADDR-1:0]  site;
    logic [SITES-1:0] en;

    int unknowns = 0;
    int failures = 0;
    int checks = 0;
    int guard;

    apus_ctrl #(.SITES(SITES), .HOLD(HOLD), .SETTLE(SETTLE), .WAIT(WAIT), .RECORD(RECORD)) dut (
        .clk(clk), .rst_n(rst_n), .go(go), .addr(addr), .scan(scan),
        .sel(sel), .settle(settle), .gate_reset(gate_reset), .busy(busy), .valid(valid), .site(site), .en(en)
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
        for (int bit_index = 0; bit_index < SITES; bit_index++)
            if ($isunknown(sel[bit_index]))
                count++;
        for (int bit_index = 0; bit_index < SITES; bit_index++)
            if ($isunknown(en[bit_index]))
                count++;
        for (int bit_index = 0; bit_index < ADDR; bit_index++)
            if ($isunknown(site[bit_index]))
                count++;
        if ($isunknown(settle))
            count++;
        if ($isunknown(gate_reset))
            count++;
        if ($isunknown(busy))
            count++;
        if ($isunknown(valid))
            count++;
        checks++;
        if (count > 0) begin
            if (unknowns < 40)
                $display({"ctrl_reset_tb: %0d unknown output bits at %0t, %s: ",
                          "sel %b settle %b gate_reset %b busy %b valid %b site %b en %b"},
                         count, $time, where, sel, settle, gate_reset, busy, valid, site, en);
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
        $display("ctrl_reset_tb: SITES %0d, %0d output bits", SITES, OUTPUT_BITS);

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
        check_cycles(UNKNOWN_INPUT_CYCLES, "after release, go, addr and scan unknown");
        $display("ctrl_reset_tb: %0d cycles after release with go, addr and scan unknown, %0d unknown bits",
                 UNKNOWN_INPUT_CYCLES, unknowns);

        // drive the inputs and run out the start-up hold
        @(posedge clk);
        #(DRIVE);
        go = 1'b0;
        addr = '0;
        scan = 1'b0;
        check_cycles(HOLD, "start-up hold, inputs driven");
        $display("ctrl_reset_tb: start-up hold done, busy %b, %0d unknown bits", busy, unknowns);

        // start a change and reset it between edges in the settle time
        @(posedge clk);
        #(DRIVE);
        go = 1'b1;
        addr = ADDR'(5);
        next_cycle();
        go = 1'b0;
        check_cycles(10, "change");
        #33;
        go = 1'bx;
        addr = 'x;
        scan = 1'bx;
        rst_n = 1'b0;
        #1;
        check_known("1 ns after reset in a change");
        check_cycles(2, "in reset after a change, inputs unknown");
        @(posedge clk);
        #(DRIVE);
        rst_n = 1'b1;
        check_cycles(UNKNOWN_INPUT_CYCLES, "after release from a change, go, addr and scan unknown");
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

        // Run out the hold with scan high, so that site 0 is visited, and reset in its record with the inputs
        // going unknown. Scan is driven again before the next hold ends, because valid follows scan in the
        // record by design.
        @(posedge clk);
        #(DRIVE);
        go = 1'b0;
        addr = '0;
        scan = 1'b1;
        guard = 0;
        while (valid !== 1'b1 && guard < HOLD + 1 + SETTLE + WAIT + 10) begin
            check_cycles(1, "visit of site 0");
            guard++;
        end
        // a record that is never reached is a failed check, and the reset below goes ahead wherever the visit is
        checks++;
        if (valid !== 1'b1) begin
            failures++;
            $display("ctrl_reset_tb: FAIL at %0t: the record of site 0 was not reached within %0d cycles",
                     $time, guard);
        end
        check_cycles(RECORD / 2, "record of site 0");
        $display("ctrl_reset_tb: scan from the hold into the record of site 0, valid %b, %0d unknown bits",
                 valid, unknowns);
        #27;
        go = 1'bx;
        addr = 'x;
        scan = 1'bx;
        rst_n = 1'b0;
        #1;
        check_known("1 ns after reset in a record");
        check_cycles(2, "in reset after a record, inputs unknown");
        @(posedge clk);
        #(DRIVE);
        rst_n = 1'b1;
        check_cycles(UNKNOWN_INPUT_CYCLES, "after release from a record, go, addr and scan unknown");
        $display("ctrl_reset_tb: reset in a record and %0d cycles after it, %0d unknown bits",
                 UNKNOWN_INPUT_CYCLES, unknowns);

        $display("ctrl_reset_tb: %0d checks of %0d output bits", checks, OUTPUT_BITS);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

// apus_ctrl self-checking testbench

`timescale 1ns / 1ps

module apus_ctrl_tb;

    localparam int HOLD = 1200;
    localparam int SETTLE = 100;
    localparam int RELEASE = 20;
    localparam real PERIOD = 100.0;
    localparam real DRIVE = 10.0;
    localparam int RANDOM_CYCLES = 20000;
    localparam int SHOWN_FAILURES = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       go = 1'b0;
    logic [2:0] addr = 3'd0;

    logic [7:0] sel, sel_ref;
    logic       settle, settle_ref;
    logic       gate_reset, gate_reset_ref;
    logic       busy, busy_ref;

    int failures = 0;
    int checks = 0;
    int accepted = 0;
    int ignored = 0;
    int resets = 0;
    int released = 0;

    apus_ctrl #(.HOLD(HOLD), .SETTLE(SETTLE), .RELEASE(RELEASE)) dut (
        .clk(clk), .rst_n(rst_n), .go(go), .addr(addr),
        .sel(sel), .settle(settle), .gate_reset(gate_reset), .busy(busy)
    );

    apus_ctrl_ref #(.HOLD(HOLD), .SETTLE(SETTLE), .RELEASE(RELEASE)) model (
        .clk(clk), .rst_n(rst_n), .go(go), .addr(addr),
        .sel(sel_ref), .settle(settle_ref), .gate_reset(gate_reset_ref), .busy(busy_ref)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("ctrl_tb: FAIL at %0t: %s", $time, what);
        if (failures == SHOWN_FAILURES)
            $display("ctrl_tb: further failures are counted, not shown");
    endtask

    task automatic expect_outputs(input string where, input logic [7:0] want_sel, input logic want_settle,
                                  input logic want_gate_reset, input logic want_busy);
        checks++;
        if (sel !== want_sel || settle !== want_settle || gate_reset !== want_gate_reset
                || busy !== want_busy)
            fail($sformatf({"%s: sel %b settle %b gate_reset %b busy %b, ",
                            "expected sel %b settle %b gate_reset %b busy %b"},
                           where, sel, settle, gate_reset, busy,
                           want_sel, want_settle, want_gate_reset, want_busy));
    endtask

    task automatic compare_with_model(input string where);
        checks++;
        if (sel !== sel_ref || settle !== settle_ref || gate_reset !== gate_reset_ref || busy !== busy_ref)
            fail($sformatf({"%s: RTL sel %b settle %b gate_reset %b busy %b, ",
                            "model sel %b settle %b gate_reset %b busy %b"},
                           where, sel, settle, gate_reset, busy,
                           sel_ref, settle_ref, gate_reset_ref, busy_ref));
    endtask

    // Rule checker. It samples in the middle of each cycle, where the inputs held are the ones that the
    // next rising edge will take, and keeps its own count of edges since release and of the change age
    // (edges since the accepting edge: 0 is the break, 1 the make, SETTLE - RELEASE + 1 the fall of the gate
    // reset and SETTLE + 1 the fall of settle).
    int          since_release = 0;
    int          age = -1;
    bit          served = 0;
    bit          disturbed = 1;
    bit          valid_before = 0;
    logic        go_before, busy_expected_before;
    logic [2:0]  addr_before;
    logic [2:0]  target;
    logic [7:0]  sel_before;
    logic        busy_before;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            since_release <= 0;
        else
            since_release <= since_release + 1;

    always @(negedge rst_n) disturbed = 1;

    always @(negedge clk) begin : rule_checker
        logic       busy_expected;

        compare_with_model("cycle");

        checks++;
        if ($isunknown(sel) || $countones(sel) > 1)
            fail($sformatf("sel %b is neither one-hot nor zero", sel));

        // a go that the controller ignores must have found busy high
        checks++;
        if (rst_n === 1'b1 && !disturbed && valid_before && go_before === 1'b1 && busy_before !== 1'b1
                && !(sel === 8'h00 && settle === 1'b1 && gate_reset === 1'b1 && busy === 1'b1))
            fail("go was ignored while busy was low");

        if (rst_n !== 1'b1 || disturbed) begin
            age = -1;
            served = 0;
        end else if (valid_before) begin
            if (age >= 0)
                age++;
            if (age > SETTLE + 1)
                age = -1;
            if (go_before === 1'b1) begin
                if (busy_expected_before === 1'b0) begin
                    age = 0;
                    target = addr_before;
                    served = 1;
                    accepted++;
                end else begin
                    ignored++;
                end
            end
        end

        busy_expected = 1'b1;
        if (rst_n !== 1'b1) begin
            expect_outputs("in reset", 8'h00, 1'b1, 1'b1, 1'b1);
        end else if (since_release < HOLD) begin
            expect_outputs($sformatf("start-up hold, edge %0d", since_release), 8'h00, 1'b1, 1'b1, 1'b1);
        end else if (age == 0) begin
            expect_outputs("break", 8'h00, 1'b1, 1'b1, 1'b1);
        end else if (age >= 1 && age <= SETTLE - RELEASE) begin
            expect_outputs($sformatf("settle %0d of %0d after the make, gate reset", age, SETTLE),
                           8'b1 << target, 1'b1, 1'b1, 1'b1);
        end else if (age > SETTLE - RELEASE && age <= SETTLE) begin
            if (age == SETTLE - RELEASE + 1)
                released++;
            expect_outputs($sformatf("settle %0d of %0d after the make, gate reset released", age, SETTLE),
                           8'b1 << target, 1'b1, 1'b0, 1'b1);
        end else if (age == SETTLE + 1) begin
            busy_expected = 1'b0;
            expect_outputs("end of settle", 8'b1 << target, 1'b0, 1'b0, 1'b0);
        end else if (!served) begin
            busy_expected = 1'b0;
            expect_outputs("idle before the first request", 8'h00, 1'b1, 1'b0, 1'b0);
        end else begin
            busy_expected = 1'b0;
            expect_outputs("idle", sel_before, 1'b0, 1'b0, 1'b0);
        end

        go_before = go;
        addr_before = addr;
        busy_expected_before = busy_expected;
        sel_before = sel;
        busy_before = busy;
        valid_before = (rst_n === 1'b1);
        disturbed = 0;
    end

    // Stimulus. Inputs change DRIVE ns after a rising edge, as from an upstream flop.
    task automatic next_cycle(input int count = 1);
        repeat (count) begin
            @(posedge clk);
            #(DRIVE);
        end
    endtask

    task automatic pulse(input logic [2:0] site);
        go = 1'b1;
        addr = site;
        next_cycle();
        go = 1'b0;
    endtask

    // drive so that the next rising edge is number edge after release
    task automatic reach_edge(input int edge_number);
        while (since_release < edge_number - 1)
            next_cycle();
    endtask

    // Called at DRIVE ns after a rising edge. Asserts reset offset ns after that edge and checks the outputs
    // 1 ns later, before any clock edge. A reset held for some edges is released DRIVE ns after the last of
    // them, and a reset held for none is released release_offset ns after the same edge.
    task automatic reset_at(input real offset, input int edges_held, input real release_offset = 0.0);
        #(offset - DRIVE);
        rst_n = 1'b0;
        resets++;
        #1;
        expect_outputs($sformatf("1 ns after reset, %0.0f ns after an edge", offset),
                       8'h00, 1'b1, 1'b1, 1'b1);
        compare_with_model("1 ns after reset");
        if (edges_held == 0) begin
            #(release_offset - offset - 1.0);
            rst_n = 1'b1;
            next_cycle();
        end else begin
            repeat (edges_held) @(posedge clk);
            #(DRIVE);
            rst_n = 1'b1;
        end
    endtask

    task automatic report_case(input string name);
        $display("ctrl_tb: %-40s done, %0d accepted, %0d ignored, %0d checks, failures %0d",
                 name, accepted, ignored, checks, failures);
    endtask

    // Wait until the change in progress is over and the controller takes requests again.
    task automatic wait_idle();
        int guard = 0;
        while (busy !== 1'b0 && guard < HOLD + SETTLE + 10) begin
            next_cycle();
            guard++;
        end
        if (busy !== 1'b0)
            fail("busy never fell");
    endtask

    // Called DRIVE ns after the edge that took a request. Checks the break, the last cycle of the gate reset,
    // the first cycle without it and the fall of settle, and returns DRIVE ns after that fall.
    task automatic follow_change(input string name, input logic [2:0] site);
        int taken;
        taken = since_release;
        expect_outputs($sformatf("%s, break", name), 8'h00, 1'b1, 1'b1, 1'b1);
        reach_edge(taken + SETTLE - RELEASE + 1);
        expect_outputs($sformatf("%s, last cycle of the gate reset", name), 8'b1 << site, 1'b1, 1'b1, 1'b1);
        next_cycle();
        expect_outputs($sformatf("%s, gate reset released", name), 8'b1 << site, 1'b1, 1'b0, 1'b1);
        reach_edge(taken + SETTLE + 2);
        expect_outputs($sformatf("%s, end of settle", name), 8'b1 << site, 1'b0, 1'b0, 1'b0);
    endtask

    integer seed = 1729;
    int next_reset;
    real offset;
    int accepted_at_start;
    int first_edge;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("ctrl_tb: HOLD %0d, SETTLE %0d, RELEASE %0d, clock %0.0f ns", HOLD, SETTLE, RELEASE, PERIOD);

        // start-up hold: requests at edges 1, 2, 600, 1199 and 1200 are ignored, 1201 is taken
        $display("ctrl_tb: case start-up hold");
        next_cycle(3);
        rst_n = 1'b1;
        pulse(3'd1);
        pulse(3'd2);
        reach_edge(600);
        pulse(3'd4);
        reach_edge(1199);
        pulse(3'd5);
        expect_outputs("edge 1199, last cycle of the hold", 8'h00, 1'b1, 1'b1, 1'b1);
        pulse(3'd6);
        checks++;
        if (accepted != 0 || busy !== 1'b0 || settle !== 1'b1 || gate_reset !== 1'b0 || sel !== 8'h00)
            fail({"requests in the start-up hold were not ignored, ",
                  "or busy and the gate reset did not fall at edge 1200"});
        pulse(3'd3);
        expect_outputs("first request, break", 8'h00, 1'b1, 1'b1, 1'b1);
        next_cycle();
        checks++;
        if (accepted != 1 || sel !== 8'b0000_1000)
            fail("the first request after the hold was not served");
        report_case("start-up hold");

        // requests during a change: at the make, just after it, mid-settle, at the fall of the gate reset and
        // at the fall of settle
        $display("ctrl_tb: case go during a change");
        wait_idle();
        first_edge = since_release + 1;
        accepted_at_start = accepted;
        pulse(3'd5);
        expect_outputs("request taken, break", 8'h00, 1'b1, 1'b1, 1'b1);
        pulse(3'd0);
        pulse(3'd1);
        reach_edge(first_edge + 30);
        pulse(3'd2);
        reach_edge(first_edge + SETTLE - RELEASE + 1);
        pulse(3'd6);
        expect_outputs("go at the fall of the gate reset", 8'b0010_0000, 1'b1, 1'b0, 1'b1);
        reach_edge(first_edge + SETTLE + 1);
        pulse(3'd7);
        checks++;
        if (accepted != accepted_at_start + 1 || sel !== 8'b0010_0000 || busy !== 1'b0)
            fail("a request during a change was taken");
        report_case("go during a change");

        // back-to-back: each request at the first edge with busy low, then a go held for two cycles
        $display("ctrl_tb: case back-to-back requests");
        accepted_at_start = accepted;
        pulse(3'd6);
        follow_change("back-to-back, site 6", 3'd6);
        pulse(3'd7);
        follow_change("back-to-back, site 7", 3'd7);
        pulse(3'd0);
        follow_change("back-to-back, site 0", 3'd0);
        go = 1'b1;
        addr = 3'd4;
        next_cycle(2);
        go = 1'b0;
        expect_outputs("go held into the make", 8'b0001_0000, 1'b1, 1'b1, 1'b1);
        wait_idle();
        checks++;
        if (accepted != accepted_at_start + 4 || sel !== 8'b0001_0000)
            fail("back-to-back requests were not served one by one");
        report_case("back-to-back requests");

        // the same site twice: break, make, gate reset and settle again
        $display("ctrl_tb: case same site twice");
        accepted_at_start = accepted;
        pulse(3'd2);
        follow_change("same site, first request", 3'd2);
        pulse(3'd2);
        checks++;
        if (sel !== 8'h00 || settle !== 1'b1 || gate_reset !== 1'b1 || busy !== 1'b1)
            fail("a request for the selected site did not break or raise the gate reset");
        follow_change("same site, second request", 3'd2);
        checks++;
        if (accepted != accepted_at_start + 2 || sel !== 8'b0000_0100)
            fail("the same site twice was not served twice");
        report_case("same site twice");

        // reset during settle with the gate reset high, as from a flop
        $display("ctrl_tb: case reset in the middle of a change");
        pulse(3'd1);
        next_cycle(20);
        expect_outputs("20 cycles after the make, before reset", 8'b0000_0010, 1'b1, 1'b1, 1'b1);
        reset_at(DRIVE, 2);
        pulse(3'd3);
        reach_edge(HOLD + 1);
        checks++;
        if (sel !== 8'h00 || settle !== 1'b1 || gate_reset !== 1'b0 || busy !== 1'b0)
            fail("after a reset during settle the controller did not return to its start-up state");

        // reset between edges during the break, held for three edges
        pulse(3'd6);
        expect_outputs("break, before reset", 8'h00, 1'b1, 1'b1, 1'b1);
        reset_at(37.0, 3);
        reach_edge(HOLD + 1);

        // short reset between two edges of the make cycle
        pulse(3'd4);
        next_cycle();
        expect_outputs("make, before reset", 8'b0001_0000, 1'b1, 1'b1, 1'b1);
        reset_at(23.0, 0, 71.0);
        reach_edge(HOLD + 1);

        // reset during settle with the gate reset released, just after the clock's falling edge
        pulse(3'd2);
        next_cycle(SETTLE - RELEASE / 2);
        expect_outputs("gate reset released, before reset", 8'b0000_0100, 1'b1, 1'b0, 1'b1);
        reset_at(52.0, 2);
        reach_edge(HOLD / 2);
        expect_outputs("middle of the hold after a reset", 8'h00, 1'b1, 1'b1, 1'b1);
        reach_edge(HOLD + 1);

        // reset at the last settle cycles, then a request while the new hold runs
        pulse(3'd7);
        next_cycle(SETTLE - 1);
        expect_outputs("last settle cycles, before reset", 8'b1000_0000, 1'b1, 1'b0, 1'b1);
        reset_at(61.0, 1);
        reach_edge(HOLD / 2);
        pulse(3'd7);
        reach_edge(HOLD + 1);
        pulse(3'd7);
        follow_change("first request after the resets", 3'd7);
        checks++;
        if (sel !== 8'b1000_0000)
            fail("no request served after the resets");
        report_case("reset in the middle of a change");

        // random requests and resets, fixed seed
        $display("ctrl_tb: case random sequence, %0d cycles, seed %0d", RANDOM_CYCLES, seed);
        next_reset = 1500 + $unsigned($random(seed)) % 2500;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            if (cycle == next_reset) begin
                go = 1'b0;
                offset = DRIVE + $unsigned($random(seed)) % 60;
                reset_at(offset, $unsigned($random(seed)) % 3, offset + 5 + $unsigned($random(seed)) % 20);
                next_reset = cycle + 1500 + $unsigned($random(seed)) % 2500;
            end else begin
                go = ($unsigned($random(seed)) % 4 == 0);
                addr = $random(seed);
                next_cycle();
            end
            if (cycle % 5000 == 4999)
                report_case($sformatf("random, %0d cycles", cycle + 1));
        end
        go = 1'b0;
        next_cycle(2);

        // the sequence must have exercised both outcomes, the release of the gate reset and several resets
        checks++;
        if (accepted < 100 || ignored < 100 || released < 100 || resets < 8)
            fail($sformatf({"the random sequence is too thin: %0d accepted, %0d ignored, ",
                            "%0d released, %0d resets"},
                           accepted, ignored, released, resets));
        report_case("random sequence");

        $display("ctrl_tb: %0d checks, %0d requests accepted, %0d ignored, %0d resets",
                 checks, accepted, ignored, resets);
        $display("ctrl_tb: the gate reset was released in %0d changes", released);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

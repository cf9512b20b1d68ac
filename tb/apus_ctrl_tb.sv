// apus_ctrl self-checking testbench

`timescale 1ns / 1ps

module apus_ctrl_tb #(
    parameter int SITES = 8,
    parameter int PRODUCT_WAIT = 4000,
    parameter int PRODUCT_RECORD = 10000
);

    localparam int ADDR = (SITES > 1) ? $clog2(SITES) : 1;
    localparam int HOLD = 1200;
    localparam int SETTLE = 100;
    localparam int RELEASE = 20;
    localparam int WAIT = 30;
    localparam int RECORD = 50;
    localparam int VISIT = 1 + SETTLE + WAIT + RECORD;
    localparam real PERIOD = 100.0;
    localparam real DRIVE = 10.0;
    localparam int RANDOM_CYCLES = 20000;
    localparam int RANDOM_SCAN_CYCLES = 30000;
    localparam int SHOWN_FAILURES = 40;

    logic            clk = 1'b0;
    logic            rst_n = 1'b0;
    logic            go = 1'b0;
    logic [ADDR-1:0] addr = '0;
    logic            scan = 1'b0;
    logic            product_scan = 1'b0;

    logic [SITES-1:0] sel, sel_ref, product_sel, product_sel_ref;
    logic             settle, settle_ref, product_settle, product_settle_ref;
    logic             gate_reset, gate_reset_ref, product_gate_reset, product_gate_reset_ref;
    logic             busy, busy_ref, product_busy, product_busy_ref;
    logic             valid, valid_ref, product_valid, product_valid_ref;
    logic [ADDR-1:0]  site, site_ref, product_site, product_site_ref;
    logic [SITES-1:0] en, en_ref, product_en, product_en_ref;

    int failures = 0;
    int checks = 0;
    int accepted = 0;
    int ignored = 0;
    int resets = 0;
    int released = 0;
    int visits = 0;
    int joined = 0;
    int wraps = 0;
    int visits_idled = 0;
    int scan_won = 0;
    int recorded = 0;
    int record_gaps = 0;
    int pairs_seen = 0;

    // short wait and record
    apus_ctrl #(
        .SITES(SITES), .HOLD(HOLD), .SETTLE(SETTLE), .RELEASE(RELEASE), .WAIT(WAIT), .RECORD(RECORD)
    ) dut (
        .clk(clk), .rst_n(rst_n), .go(go), .addr(addr), .scan(scan),
        .sel(sel), .settle(settle), .gate_reset(gate_reset), .busy(busy), .valid(valid), .site(site), .en(en)
    );

    apus_ctrl_ref #(
        .SITES(SITES), .HOLD(HOLD), .SETTLE(SETTLE), .RELEASE(RELEASE), .WAIT(WAIT), .RECORD(RECORD)
    ) model (
        .clk(clk), .rst_n(rst_n), .go(go), .addr(addr), .scan(scan),
        .sel(sel_ref), .settle(settle_ref), .gate_reset(gate_reset_ref), .busy(busy_ref),
        .valid(valid_ref), .site(site_ref), .en(en_ref)
    );

    // The product pair keeps the RTL's own defaults, so only SITES is passed to it, and its model is given
    // PRODUCT_WAIT and PRODUCT_RECORD, which must equal them. It shares go, addr and reset with the pair above
    // and has a scan input of its own.
    apus_ctrl #(.SITES(SITES)) product (
        .clk(clk), .rst_n(rst_n), .go(go), .addr(addr), .scan(product_scan),
        .sel(product_sel), .settle(product_settle), .gate_reset(product_gate_reset), .busy(product_busy),
        .valid(product_valid), .site(product_site), .en(product_en)
    );

    apus_ctrl_ref #(
        .SITES(SITES), .HOLD(HOLD), .SETTLE(SETTLE), .RELEASE(RELEASE), .WAIT(PRODUCT_WAIT),
        .RECORD(PRODUCT_RECORD)
    ) product_model (
        .clk(clk), .rst_n(rst_n), .go(go), .addr(addr), .scan(product_scan),
        .sel(product_sel_ref), .settle(product_settle_ref), .gate_reset(product_gate_reset_ref),
        .busy(product_busy_ref), .valid(product_valid_ref), .site(product_site_ref), .en(product_en_ref)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [SITES-1:0] one_hot(input int index);
        return SITES'(1) << index;
    endfunction

    // a scan visit's site and the next one, which wraps to site 0
    function automatic logic [SITES-1:0] pair(input int index);
        return one_hot(index) | one_hot((index + 1) % SITES);
    endfunction

    function automatic string shown(input logic [SITES-1:0] sel_value, input logic settle_value,
                                    input logic gate_reset_value, input logic busy_value,
                                    input logic valid_value, input logic [ADDR-1:0] site_value);
        return $sformatf("sel %b settle %b gate_reset %b busy %b valid %b site %0d", sel_value, settle_value,
                         gate_reset_value, busy_value, valid_value, site_value);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("ctrl_tb: FAIL at %0t: %s", $time, what);
        if (failures == SHOWN_FAILURES)
            $display("ctrl_tb: further failures are counted, not shown");
    endtask

    task automatic expect_outputs(input string where, input logic [SITES-1:0] want_sel, input logic want_settle,
                                  input logic want_gate_reset, input logic want_busy, input logic want_valid,
                                  input int want_site);
        checks++;
        if (sel !== want_sel || settle !== want_settle || gate_reset !== want_gate_reset || busy !== want_busy
                || valid !== want_valid || site !== ADDR'(want_site))
            fail($sformatf("%s: %s, expected %s", where, shown(sel, settle, gate_reset, busy, valid, site),
                           shown(want_sel, want_settle, want_gate_reset, want_busy, want_valid, ADDR'(want_site))));
    endtask

    task automatic expect_product(input string where, input logic [SITES-1:0] want_sel, input logic want_settle,
                                  input logic want_gate_reset, input logic want_busy, input logic want_valid,
                                  input int want_site);
        checks++;
        if (product_sel !== want_sel || product_settle !== want_settle || product_gate_reset !== want_gate_reset
                || product_busy !== want_busy || product_valid !== want_valid || product_site !== ADDR'(want_site))
            fail($sformatf("product, %s: %s, expected %s", where,
                           shown(product_sel, product_settle, product_gate_reset, product_busy, product_valid,
                                 product_site),
                           shown(want_sel, want_settle, want_gate_reset, want_busy, want_valid, ADDR'(want_site))));
    endtask

    task automatic expect_enables(input string where, input logic [SITES-1:0] want, input bit on_product = 0);
        logic [SITES-1:0] seen;
        seen = on_product ? product_en : en;
        checks++;
        if (seen !== want)
            fail($sformatf("%s%s: en %b, expected %b", on_product ? "product, " : "", where, seen, want));
    endtask

    task automatic compare_with_model(input string where);
        checks++;
        if (sel !== sel_ref || settle !== settle_ref || gate_reset !== gate_reset_ref || busy !== busy_ref
                || valid !== valid_ref || site !== site_ref)
            fail($sformatf("%s: RTL %s, model %s", where, shown(sel, settle, gate_reset, busy, valid, site),
                           shown(sel_ref, settle_ref, gate_reset_ref, busy_ref, valid_ref, site_ref)));
        checks++;
        if (en !== en_ref)
            fail($sformatf("%s: RTL en %b, model en %b", where, en, en_ref));
    endtask

    task automatic compare_product(input string where);
        checks++;
        if (product_sel !== product_sel_ref || product_settle !== product_settle_ref
                || product_gate_reset !== product_gate_reset_ref || product_busy !== product_busy_ref
                || product_valid !== product_valid_ref || product_site !== product_site_ref)
            fail($sformatf("product, %s: RTL %s, model %s", where,
                           shown(product_sel, product_settle, product_gate_reset, product_busy, product_valid,
                                 product_site),
                           shown(product_sel_ref, product_settle_ref, product_gate_reset_ref, product_busy_ref,
                                 product_valid_ref, product_site_ref)));
        checks++;
        if (product_en !== product_en_ref)
            fail($sformatf("product, %s: RTL en %b, model en %b", where, product_en, product_en_ref));
    endtask

    // Rule checker. It samples in the middle of each cycle, where the inputs held are the ones that the
    // next rising edge will take, and keeps its own count of edges since release and of the change age
    // (edges since the break: 1 is the make, SETTLE - RELEASE + 1 the fall of the gate reset and SETTLE + 1
    // the fall of settle, which ends a select change). A scan visit goes on with WAIT cycles of wait and
    // RECORD cycles of record, and ends at age VISIT.
    int              since_release = 0;
    int              age = -1;
    bit              visiting = 0;
    bit              served = 0;
    bit              disturbed = 1;
    bit              valid_before = 0;
    logic            go_before, scan_before, busy_expected_before;
    logic [ADDR-1:0] addr_before;
    int              target = 0;
    logic [SITES-1:0] sel_before;
    logic            busy_before;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            since_release <= 0;
        else
            since_release <= since_release + 1;

    always @(negedge rst_n) disturbed = 1;

    always @(negedge clk) begin : rule_checker
        logic             busy_expected;
        logic [SITES-1:0] en_expected;
        int               last_age;

        compare_with_model("cycle");
        compare_product("cycle");

        checks++;
        if ($isunknown(sel) || $countones(sel) > 1)
            fail($sformatf("sel %b is neither one-hot nor zero", sel));
        checks++;
        if ($isunknown(product_sel) || $countones(product_sel) > 1)
            fail($sformatf("product sel %b is neither one-hot nor zero", product_sel));

        // a selected site must be enabled
        checks++;
        if ((sel & ~en) !== '0)
            fail($sformatf("sel %b has a site that en %b leaves disabled", sel, en));
        checks++;
        if ((product_sel & ~product_en) !== '0)
            fail($sformatf("product sel %b has a site that en %b leaves disabled", product_sel, product_en));

        // a go that the controller ignores must have found busy high
        checks++;
        if (rst_n === 1'b1 && !disturbed && valid_before && go_before === 1'b1 && busy_before !== 1'b1
                && !(sel === '0 && settle === 1'b1 && gate_reset === 1'b1 && busy === 1'b1))
            fail("go was ignored while busy was low");

        // advance the change, then find the break that the last edge made, if any
        if (rst_n !== 1'b1 || disturbed) begin
            age = -1;
            visiting = 0;
            served = 0;
            target = 0;
        end else if (valid_before) begin
            last_age = visiting ? VISIT : SETTLE + 1;
            if (age >= 0)
                age++;
            if (age > last_age)
                age = -1;
            if (since_release == HOLD) begin
                if (scan_before === 1'b1) begin
                    age = 0;
                    visiting = 1;
                    target = 0;
                    served = 1;
                    visits++;
                end
                if (go_before === 1'b1)
                    ignored++;
            end else if (age == last_age) begin
                if (scan_before === 1'b1) begin
                    if (visiting && target == SITES - 1)
                        wraps++;
                    if (!visiting)
                        joined++;
                    target = visiting ? (target + 1) % SITES : 0;
                    age = 0;
                    visiting = 1;
                    visits++;
                end else if (visiting) begin
                    visits_idled++;
                end
                if (go_before === 1'b1)
                    ignored++;
            end else if (busy_expected_before === 1'b0) begin
                if (scan_before === 1'b1) begin
                    age = 0;
                    visiting = 1;
                    target = 0;
                    served = 1;
                    visits++;
                    if (go_before === 1'b1)
                        scan_won++;
                end else if (go_before === 1'b1) begin
                    age = 0;
                    visiting = 0;
                    target = addr_before;
                    served = 1;
                    accepted++;
                end
            end else if (go_before === 1'b1) begin
                ignored++;
            end
        end

        busy_expected = 1'b1;
        if (rst_n !== 1'b1) begin
            expect_outputs("in reset", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        end else if (since_release < HOLD) begin
            expect_outputs($sformatf("start-up hold, edge %0d", since_release), '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        end else if (age == 0) begin
            expect_outputs(visiting ? "visit break" : "break", '0, 1'b1, 1'b1, 1'b1, 1'b0, target);
        end else if (age >= 1 && age <= SETTLE - RELEASE) begin
            expect_outputs($sformatf("settle %0d of %0d after the make, gate reset", age, SETTLE),
                           one_hot(target), 1'b1, 1'b1, 1'b1, 1'b0, target);
        end else if (age > SETTLE - RELEASE && age <= SETTLE) begin
            if (age == SETTLE - RELEASE + 1)
                released++;
            expect_outputs($sformatf("settle %0d of %0d after the make, gate reset released", age, SETTLE),
                           one_hot(target), 1'b1, 1'b0, 1'b1, 1'b0, target);
        end else if (!visiting && age == SETTLE + 1) begin
            busy_expected = 1'b0;
            expect_outputs("end of settle", one_hot(target), 1'b0, 1'b0, 1'b0, 1'b0, target);
        end else if (visiting && age > SETTLE && age <= SETTLE + WAIT) begin
            expect_outputs($sformatf("wait %0d of %0d", age - SETTLE, WAIT), one_hot(target), 1'b0, 1'b0, 1'b1,
                           1'b0, target);
        end else if (visiting && age > SETTLE + WAIT && age < VISIT) begin
            if (scan === 1'b1)
                recorded++;
            else
                record_gaps++;
            expect_outputs($sformatf("record %0d of %0d, scan %b", age - SETTLE - WAIT, RECORD, scan),
                           one_hot(target), 1'b0, 1'b0, 1'b1, scan === 1'b1, target);
        end else if (visiting && age == VISIT) begin
            busy_expected = 1'b0;
            expect_outputs("end of a visit", one_hot(target), 1'b0, 1'b0, 1'b0, 1'b0, target);
        end else if (!served) begin
            busy_expected = 1'b0;
            expect_outputs("idle before the first request", '0, 1'b1, 1'b0, 1'b0, 1'b0, 0);
        end else begin
            busy_expected = 1'b0;
            expect_outputs("idle", sel_before, 1'b0, 1'b0, 1'b0, 1'b0, target);
        end

        // A visit enables its site and the next one from its break to its last cycle. A select change, and
        // the idle time after a change or a visit, enable the selected site alone.
        if (rst_n !== 1'b1 || since_release < HOLD || !served) begin
            en_expected = '0;
        end else if (visiting && age >= 0 && age < VISIT) begin
            en_expected = pair(target);
            if (age == 0)
                pairs_seen++;
        end else begin
            en_expected = one_hot(target);
        end
        expect_enables($sformatf("age %0d, %s site %0d", age, visiting ? "visit of" : "change to", target),
                       en_expected);

        go_before = go;
        scan_before = scan;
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

    task automatic pulse(input int index);
        go = 1'b1;
        addr = ADDR'(index);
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
        // Move a reset that would fall on the falling clock edge 1 ns later, because the rule checker samples
        // there and would race the reset.
        if (offset == PERIOD / 2) begin
            offset += 1.0;
            release_offset += 1.0;
        end
        #(offset - DRIVE);
        rst_n = 1'b0;
        resets++;
        #1;
        expect_outputs($sformatf("1 ns after reset, %0.0f ns after an edge", offset), '0, 1'b1, 1'b1, 1'b1,
                       1'b0, 0);
        expect_product("1 ns after reset", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        expect_enables("1 ns after reset", '0);
        expect_enables("1 ns after reset", '0, 1);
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
        $display("ctrl_tb: %-40s done, %0d accepted, %0d ignored, %0d visits, %0d checks, failures %0d",
                 name, accepted, ignored, visits, checks, failures);
    endtask

    // Wait until the change or visit in progress is over and the controller takes requests again.
    task automatic wait_idle();
        int guard = 0;
        while (busy !== 1'b0 && guard < HOLD + VISIT + 10) begin
            next_cycle();
            guard++;
        end
        if (busy !== 1'b0)
            fail("busy never fell");
    endtask

    // Called DRIVE ns after the edge that took a request. Checks the break, the last cycle of the gate reset,
    // the first cycle without it and the fall of settle, and returns DRIVE ns after that fall.
    task automatic follow_change(input string name, input int index);
        int taken;
        taken = since_release;
        expect_outputs($sformatf("%s, break", name), '0, 1'b1, 1'b1, 1'b1, 1'b0, index);
        expect_enables($sformatf("%s, break", name), one_hot(index));
        reach_edge(taken + SETTLE - RELEASE + 1);
        expect_outputs($sformatf("%s, last cycle of the gate reset", name), one_hot(index), 1'b1, 1'b1, 1'b1,
                       1'b0, index);
        next_cycle();
        expect_outputs($sformatf("%s, gate reset released", name), one_hot(index), 1'b1, 1'b0, 1'b1, 1'b0,
                       index);
        reach_edge(taken + SETTLE + 2);
        expect_outputs($sformatf("%s, end of settle", name), one_hot(index), 1'b0, 1'b0, 1'b0, 1'b0, index);
        expect_enables($sformatf("%s, end of settle", name), one_hot(index));
    endtask

    task automatic expect_unit(input bit on_product, input string where, input logic [SITES-1:0] want_sel,
                               input logic want_settle, input logic want_gate_reset, input logic want_busy,
                               input logic want_valid, input int want_site);
        if (on_product)
            expect_product(where, want_sel, want_settle, want_gate_reset, want_busy, want_valid, want_site);
        else
            expect_outputs(where, want_sel, want_settle, want_gate_reset, want_busy, want_valid, want_site);
    endtask

    // Called DRIVE ns after the break of a visit. Checks the break, the make, both sides of the gate reset's
    // fall, both ends of the wait and of the record, and returns DRIVE ns after the edge before the last one
    // of the visit. The scan input is left to the caller.
    task automatic follow_visit(input string name, input int index, input bit on_product = 0);
        int   taken, wait_cycles, record_cycles;
        logic scanning;
        taken = since_release;
        wait_cycles = on_product ? PRODUCT_WAIT : WAIT;
        record_cycles = on_product ? PRODUCT_RECORD : RECORD;
        expect_unit(on_product, $sformatf("%s, break", name), '0, 1'b1, 1'b1, 1'b1, 1'b0, index);
        expect_enables($sformatf("%s, break", name), pair(index), on_product);
        reach_edge(taken + 2);
        expect_unit(on_product, $sformatf("%s, make", name), one_hot(index), 1'b1, 1'b1, 1'b1, 1'b0, index);
        reach_edge(taken + SETTLE - RELEASE + 1);
        expect_unit(on_product, $sformatf("%s, last cycle of the gate reset", name), one_hot(index), 1'b1, 1'b1,
                    1'b1, 1'b0, index);
        next_cycle();
        expect_unit(on_product, $sformatf("%s, gate reset released", name), one_hot(index), 1'b1, 1'b0, 1'b1,
                    1'b0, index);
        reach_edge(taken + SETTLE + 2);
        expect_unit(on_product, $sformatf("%s, first cycle of the wait", name), one_hot(index), 1'b0, 1'b0, 1'b1,
                    1'b0, index);
        expect_enables($sformatf("%s, first cycle of the wait", name), pair(index), on_product);
        reach_edge(taken + SETTLE + wait_cycles + 1);
        expect_unit(on_product, $sformatf("%s, last cycle of the wait", name), one_hot(index), 1'b0, 1'b0, 1'b1,
                    1'b0, index);
        next_cycle();
        scanning = on_product ? product_scan : scan;
        expect_unit(on_product, $sformatf("%s, first cycle of the record", name), one_hot(index), 1'b0, 1'b0,
                    1'b1, scanning === 1'b1, index);
        reach_edge(taken + SETTLE + wait_cycles + record_cycles + 1);
        scanning = on_product ? product_scan : scan;
        expect_unit(on_product, $sformatf("%s, last cycle of the record", name), one_hot(index), 1'b0, 1'b0,
                    1'b1, scanning === 1'b1, index);
        expect_enables($sformatf("%s, last cycle of the record", name), pair(index), on_product);
    endtask

    task automatic wait_product_idle();
        int guard = 0;
        while (product_busy !== 1'b0 && guard < HOLD + 1 + SETTLE + PRODUCT_WAIT + PRODUCT_RECORD + 10) begin
            next_cycle();
            guard++;
        end
        if (product_busy !== 1'b0)
            fail("product busy never fell");
    endtask

    integer seed = 1729;
    integer scan_seed = 2718;
    int next_reset;
    real offset;
    int accepted_at_start;
    int ignored_at_start;
    int visits_at_start;
    int joined_at_start;
    int idled_at_start;
    int gaps_at_start;
    int first_edge;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("ctrl_tb: SITES %0d, HOLD %0d, SETTLE %0d, RELEASE %0d, WAIT %0d, RECORD %0d, clock %0.0f ns",
                 SITES, HOLD, SETTLE, RELEASE, WAIT, RECORD, PERIOD);

        // the product model's lengths against the RTL's defaults
        checks++;
        if (product.HOLD != HOLD || product.SETTLE != SETTLE || product.RELEASE != RELEASE
                || product.WAIT != PRODUCT_WAIT || product.RECORD != PRODUCT_RECORD)
            fail($sformatf({"the RTL's defaults are HOLD %0d, SETTLE %0d, RELEASE %0d, WAIT %0d, RECORD %0d, ",
                            "the product model has %0d, %0d, %0d, %0d, %0d"},
                           product.HOLD, product.SETTLE, product.RELEASE, product.WAIT, product.RECORD,
                           HOLD, SETTLE, RELEASE, PRODUCT_WAIT, PRODUCT_RECORD));

        // start-up hold: requests at edges 1, 2, 600, 1199 and 1200 are ignored, 1201 is taken
        $display("ctrl_tb: case start-up hold");
        next_cycle(3);
        rst_n = 1'b1;
        pulse(1);
        pulse(2);
        reach_edge(600);
        pulse(4);
        reach_edge(1199);
        pulse(5);
        expect_outputs("edge 1199, last cycle of the hold", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        expect_enables("edge 1199, last cycle of the hold", '0);
        pulse(6);
        checks++;
        if (accepted != 0 || busy !== 1'b0 || settle !== 1'b1 || gate_reset !== 1'b0 || sel !== '0)
            fail({"requests in the start-up hold were not ignored, ",
                  "or busy and the gate reset did not fall at edge 1200"});
        pulse(3);
        expect_outputs("first request, break", '0, 1'b1, 1'b1, 1'b1, 1'b0, 3);
        expect_enables("first request, break", one_hot(3));
        next_cycle();
        checks++;
        if (accepted != 1 || sel !== one_hot(3))
            fail("the first request after the hold was not served");
        report_case("start-up hold");

        // requests during a change: at the make, just after it, mid-settle, at the fall of the gate reset and
        // at the fall of settle
        $display("ctrl_tb: case go during a change");
        wait_idle();
        first_edge = since_release + 1;
        accepted_at_start = accepted;
        pulse(5);
        expect_outputs("request taken, break", '0, 1'b1, 1'b1, 1'b1, 1'b0, 5);
        pulse(0);
        pulse(1);
        reach_edge(first_edge + 30);
        pulse(2);
        reach_edge(first_edge + SETTLE - RELEASE + 1);
        pulse(6);
        expect_outputs("go at the fall of the gate reset", one_hot(5), 1'b1, 1'b0, 1'b1, 1'b0, 5);
        reach_edge(first_edge + SETTLE + 1);
        pulse(7);
        checks++;
        if (accepted != accepted_at_start + 1 || sel !== one_hot(5) || busy !== 1'b0)
            fail("a request during a change was taken");
        report_case("go during a change");

        // back-to-back: each request at the first edge with busy low, then a go held for two cycles
        $display("ctrl_tb: case back-to-back requests");
        accepted_at_start = accepted;
        pulse(6);
        follow_change("back-to-back, site 6", 6);
        pulse(7);
        expect_enables("back-to-back, site 6 dropped at the break of site 7", one_hot(7));
        follow_change("back-to-back, site 7", 7);
        pulse(0);
        follow_change("back-to-back, site 0", 0);
        go = 1'b1;
        addr = ADDR'(4);
        next_cycle(2);
        go = 1'b0;
        expect_outputs("go held into the make", one_hot(4), 1'b1, 1'b1, 1'b1, 1'b0, 4);
        wait_idle();
        checks++;
        if (accepted != accepted_at_start + 4 || sel !== one_hot(4))
            fail("back-to-back requests were not served one by one");
        report_case("back-to-back requests");

        // the same site twice: break, make, gate reset and settle again
        $display("ctrl_tb: case same site twice");
        accepted_at_start = accepted;
        pulse(2);
        follow_change("same site, first request", 2);
        pulse(2);
        checks++;
        if (sel !== '0 || settle !== 1'b1 || gate_reset !== 1'b1 || busy !== 1'b1)
            fail("a request for the selected site did not break or raise the gate reset");
        follow_change("same site, second request", 2);
        checks++;
        if (accepted != accepted_at_start + 2 || sel !== one_hot(2))
            fail("the same site twice was not served twice");
        report_case("same site twice");

        // reset during settle with the gate reset high, as from a flop
        $display("ctrl_tb: case reset in the middle of a change");
        pulse(1);
        next_cycle(20);
        expect_outputs("20 cycles after the make, before reset", one_hot(1), 1'b1, 1'b1, 1'b1, 1'b0, 1);
        reset_at(DRIVE, 2);
        pulse(3);
        reach_edge(HOLD + 1);
        checks++;
        if (sel !== '0 || settle !== 1'b1 || gate_reset !== 1'b0 || busy !== 1'b0)
            fail("after a reset during settle the controller did not return to its start-up state");

        // reset between edges during the break, held for three edges
        pulse(6);
        expect_outputs("break, before reset", '0, 1'b1, 1'b1, 1'b1, 1'b0, 6);
        reset_at(37.0, 3);
        reach_edge(HOLD + 1);

        // short reset between two edges of the make cycle
        pulse(4);
        next_cycle();
        expect_outputs("make, before reset", one_hot(4), 1'b1, 1'b1, 1'b1, 1'b0, 4);
        reset_at(23.0, 0, 71.0);
        reach_edge(HOLD + 1);

        // reset during settle with the gate reset released, just after the clock's falling edge
        pulse(2);
        next_cycle(SETTLE - RELEASE / 2);
        expect_outputs("gate reset released, before reset", one_hot(2), 1'b1, 1'b0, 1'b1, 1'b0, 2);
        reset_at(52.0, 2);
        reach_edge(HOLD / 2);
        expect_outputs("middle of the hold after a reset", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        reach_edge(HOLD + 1);

        // reset at the last settle cycles, then a request while the new hold runs
        pulse(7);
        next_cycle(SETTLE - 1);
        expect_outputs("last settle cycles, before reset", one_hot(7), 1'b1, 1'b0, 1'b1, 1'b0, 7);
        reset_at(61.0, 1);
        reach_edge(HOLD / 2);
        pulse(7);
        reach_edge(HOLD + 1);
        pulse(7);
        follow_change("first request after the resets", 7);
        checks++;
        if (sel !== one_hot(7))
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

        // scan high through part of the hold is ignored, and scan at edge HOLD starts site 0 there
        $display("ctrl_tb: case scan during the start-up hold");
        visits_at_start = visits;
        reset_at(DRIVE, 2);
        reach_edge(300);
        scan = 1'b1;
        reach_edge(400);
        scan = 1'b0;
        reach_edge(HOLD);
        expect_outputs("last cycle of the hold, scan high before", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        scan = 1'b1;
        go = 1'b1;
        addr = ADDR'(5);
        next_cycle();
        go = 1'b0;
        follow_visit("visit from the hold", 0);
        next_cycle();
        expect_outputs("scan held, break of site 1", '0, 1'b1, 1'b1, 1'b1, 1'b0, 1);
        next_cycle(50);
        scan = 1'b0;
        wait_idle();
        expect_outputs("scan fell in settle, idle on site 1", one_hot(1), 1'b0, 1'b0, 1'b0, 1'b0, 1);

        // scan high at edge HOLD - 1 only
        reset_at(DRIVE, 1);
        reach_edge(HOLD - 1);
        scan = 1'b1;
        next_cycle();
        scan = 1'b0;
        next_cycle();
        expect_outputs("scan low at edge HOLD", '0, 1'b1, 1'b0, 1'b0, 1'b0, 0);
        checks++;
        if (visits != visits_at_start + 2)
            fail($sformatf("%0d visits from the hold, expected 2", visits - visits_at_start));
        report_case("scan during the start-up hold");

        // scan rising mid-settle, at the last edge of a change, and for a while that ends before it
        $display("ctrl_tb: case scan rising during a select change");
        visits_at_start = visits;
        pulse(3);
        first_edge = since_release;
        reach_edge(first_edge + 40);
        scan = 1'b1;
        reach_edge(first_edge + SETTLE + 1);
        expect_outputs("scan high, last cycle of settle", one_hot(3), 1'b1, 1'b0, 1'b1, 1'b0, 3);
        next_cycle();
        follow_visit("visit after a select change", 0);
        scan = 1'b0;
        next_cycle();
        expect_outputs("scan low at the end of the visit, idle", one_hot(0), 1'b0, 1'b0, 1'b0, 1'b0, 0);

        pulse(6);
        first_edge = since_release;
        reach_edge(first_edge + SETTLE + 1);
        scan = 1'b1;
        go = 1'b1;
        addr = ADDR'(7);
        next_cycle();
        scan = 1'b0;
        go = 1'b0;
        expect_outputs("scan at the last edge of a change, break", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        reach_edge(first_edge + SETTLE + 1 + VISIT);
        expect_outputs("scan sampled once, last cycle of the record", one_hot(0), 1'b0, 1'b0, 1'b1, 1'b0, 0);
        next_cycle();
        expect_outputs("scan sampled once, idle", one_hot(0), 1'b0, 1'b0, 1'b0, 1'b0, 0);

        pulse(2);
        first_edge = since_release;
        reach_edge(first_edge + 30);
        scan = 1'b1;
        reach_edge(first_edge + SETTLE + 1);
        scan = 1'b0;
        next_cycle();
        expect_outputs("scan fell before the last edge, end of settle", one_hot(2), 1'b0, 1'b0, 1'b0, 1'b0, 2);
        checks++;
        if (visits != visits_at_start + 2)
            fail($sformatf("%0d visits after select changes, expected 2", visits - visits_at_start));
        report_case("scan rising during a select change");

        // scan falling in the wait of site 1 and in the record of site 2
        $display("ctrl_tb: case scan falling mid-visit");
        wait_idle();
        scan = 1'b1;
        next_cycle();
        follow_visit("scan from idle", 0);
        next_cycle();
        first_edge = since_release;
        expect_outputs("second visit, break", '0, 1'b1, 1'b1, 1'b1, 1'b0, 1);
        reach_edge(first_edge + SETTLE + 1 + WAIT / 2);
        scan = 1'b0;
        reach_edge(first_edge + SETTLE + WAIT + 2);
        expect_outputs("scan fell in the wait, first cycle of the record", one_hot(1), 1'b0, 1'b0, 1'b1, 1'b0, 1);
        expect_enables("scan fell in the wait, first cycle of the record", one_hot(1) | one_hot(2));
        reach_edge(first_edge + VISIT);
        expect_outputs("scan fell in the wait, last cycle of the record", one_hot(1), 1'b0, 1'b0, 1'b1, 1'b0, 1);
        expect_enables("scan fell in the wait, last cycle of the record", one_hot(1) | one_hot(2));
        next_cycle();
        expect_outputs("scan fell in the wait, idle", one_hot(1), 1'b0, 1'b0, 1'b0, 1'b0, 1);
        expect_enables("scan fell in the wait, idle", one_hot(1));

        scan = 1'b1;
        next_cycle();
        follow_visit("scan again, site 0", 0);
        next_cycle();
        follow_visit("scan again, site 1", 1);
        next_cycle();
        first_edge = since_release;
        expect_outputs("third visit, break", '0, 1'b1, 1'b1, 1'b1, 1'b0, 2);
        reach_edge(first_edge + SETTLE + WAIT + 2 + RECORD / 2);
        expect_outputs("middle of the record", one_hot(2), 1'b0, 1'b0, 1'b1, 1'b1, 2);
        scan = 1'b0;
        #1;
        expect_outputs("1 ns after scan fell in the record", one_hot(2), 1'b0, 1'b0, 1'b1, 1'b0, 2);
        compare_with_model("1 ns after scan fell in the record");
        reach_edge(first_edge + VISIT);
        expect_outputs("scan fell in the record, last cycle of it", one_hot(2), 1'b0, 1'b0, 1'b1, 1'b0, 2);
        expect_enables("scan fell in the record, last cycle of it", one_hot(2) | one_hot(3));
        next_cycle();
        expect_outputs("scan fell in the record, idle", one_hot(2), 1'b0, 1'b0, 1'b0, 1'b0, 2);
        expect_enables("scan fell in the record, idle", one_hot(2));

        // scan low for five record cycles, then high again to the end
        scan = 1'b1;
        next_cycle();
        first_edge = since_release;
        reach_edge(first_edge + SETTLE + WAIT + 12);
        scan = 1'b0;
        next_cycle(5);
        scan = 1'b1;
        #1;
        expect_outputs("1 ns after scan rose in the record", one_hot(0), 1'b0, 1'b0, 1'b1, 1'b1, 0);
        compare_with_model("1 ns after scan rose in the record");
        reach_edge(first_edge + VISIT + 1);
        expect_outputs("scan back in the record, next break", '0, 1'b1, 1'b1, 1'b1, 1'b0, 1);
        scan = 1'b0;
        wait_idle();
        expect_outputs("scan sampled at the break only, idle", one_hot(1), 1'b0, 1'b0, 1'b0, 1'b0, 1);
        report_case("scan falling mid-visit");

        // the pair moves on at each break: site 0 with 1, then site 1 with 2 and site 0 dropped
        $display("ctrl_tb: case enables one visit ahead");
        wait_idle();
        scan = 1'b1;
        next_cycle();
        expect_enables("scan from idle, break of site 0", one_hot(0) | one_hot(1));
        checks++;
        if (sel !== '0)
            fail($sformatf("scan from idle, break of site 0: sel %b, expected zero", sel));
        first_edge = since_release;
        reach_edge(first_edge + 2);
        expect_enables("site 0, make", one_hot(0) | one_hot(1));
        reach_edge(first_edge + VISIT);
        expect_enables("site 0, last cycle of the record", one_hot(0) | one_hot(1));
        next_cycle();
        expect_outputs("break of site 1", '0, 1'b1, 1'b1, 1'b1, 1'b0, 1);
        expect_enables("break of site 1", one_hot(1) | one_hot(2));
        next_cycle();
        expect_enables("make of site 1", one_hot(1) | one_hot(2));
        scan = 1'b0;
        wait_idle();
        expect_enables("scan fell, idle on site 1", one_hot(1));
        report_case("enables one visit ahead");

        // A go for the enabled neighbour, or for another site, in a visit is ignored and leaves the pair. Once
        // the scan has stopped, a request for the former neighbour enables it alone.
        $display("ctrl_tb: case request while a neighbour is enabled");
        ignored_at_start = ignored;
        accepted_at_start = accepted;
        scan = 1'b1;
        next_cycle();
        first_edge = since_release;
        reach_edge(first_edge + SETTLE + 5);
        pulse(1);
        expect_outputs("go for the neighbour in the wait of site 0", one_hot(0), 1'b0, 1'b0, 1'b1, 1'b0, 0);
        expect_enables("go for the neighbour in the wait of site 0", one_hot(0) | one_hot(1));
        reach_edge(first_edge + SETTLE + WAIT + 10);
        pulse(5);
        expect_enables("go for site 5 in the record of site 0", one_hot(0) | one_hot(1));
        reach_edge(first_edge + VISIT + 1);
        first_edge = since_release;
        expect_enables("break of site 1", one_hot(1) | one_hot(2));
        reach_edge(first_edge + SETTLE + WAIT + 10);
        scan = 1'b0;
        reach_edge(first_edge + VISIT);
        go = 1'b1;
        addr = ADDR'(2);
        next_cycle();
        go = 1'b0;
        expect_outputs("go for the neighbour at the last edge, idle", one_hot(1), 1'b0, 1'b0, 1'b0, 1'b0, 1);
        expect_enables("go for the neighbour at the last edge, idle", one_hot(1));
        pulse(2);
        expect_enables("request for the former neighbour, break", one_hot(2));
        follow_change("request for the former neighbour", 2);
        pulse(1);
        follow_change("request for the site before", 1);
        checks++;
        if (ignored != ignored_at_start + 3 || accepted != accepted_at_start + 2)
            fail($sformatf("request while a neighbour is enabled: %0d ignored and %0d accepted, expected 3 and 2",
                           ignored - ignored_at_start, accepted - accepted_at_start));
        report_case("request while a neighbour is enabled");

        // go at the make, in settle, wait and record, and at the last edge with scan high and with it low
        $display("ctrl_tb: case go while scanning");
        ignored_at_start = ignored;
        accepted_at_start = accepted;
        scan = 1'b1;
        next_cycle();
        first_edge = since_release;
        pulse(5);
        reach_edge(first_edge + 10);
        pulse(4);
        reach_edge(first_edge + SETTLE + 5);
        pulse(3);
        reach_edge(first_edge + SETTLE + WAIT + 5);
        pulse(2);
        reach_edge(first_edge + VISIT);
        pulse(6);
        expect_outputs("go at the last edge, scan high, break of site 1", '0, 1'b1, 1'b1, 1'b1, 1'b0, 1);
        first_edge = since_release;
        reach_edge(first_edge + SETTLE + WAIT + 10);
        scan = 1'b0;
        reach_edge(first_edge + VISIT);
        go = 1'b1;
        addr = ADDR'(6);
        next_cycle();
        expect_outputs("go at the last edge, scan low, idle", one_hot(1), 1'b0, 1'b0, 1'b0, 1'b0, 1);
        next_cycle();
        go = 1'b0;
        follow_change("go held past the end of a visit", 6);
        checks++;
        if (ignored != ignored_at_start + 6 || accepted != accepted_at_start + 1)
            fail($sformatf("go while scanning: %0d ignored and %0d accepted, expected 6 and 1",
                           ignored - ignored_at_start, accepted - accepted_at_start));
        report_case("go while scanning");

        // scan and go in one idle cycle: scan wins and the address is dropped
        $display("ctrl_tb: case scan and go in one cycle");
        wait_idle();
        scan = 1'b1;
        go = 1'b1;
        addr = ADDR'(5);
        next_cycle();
        scan = 1'b0;
        go = 1'b0;
        expect_outputs("scan and go, break", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        next_cycle();
        expect_outputs("scan and go, make", one_hot(0), 1'b1, 1'b1, 1'b1, 1'b0, 0);
        wait_idle();
        expect_outputs("scan and go, idle", one_hot(0), 1'b0, 1'b0, 1'b0, 1'b0, 0);
        checks++;
        if (scan_won < 1)
            fail("scan and go in one cycle: go was not counted as dropped");
        report_case("scan and go in one cycle");

        // reset in the record of site 1 with scan held, which starts site 0 again at the end of the new hold
        $display("ctrl_tb: case reset mid-visit");
        scan = 1'b1;
        next_cycle();
        follow_visit("before reset, site 0", 0);
        next_cycle();
        first_edge = since_release;
        reach_edge(first_edge + SETTLE + WAIT + 22);
        expect_outputs("record of site 1, before reset", one_hot(1), 1'b0, 1'b0, 1'b1, 1'b1, 1);
        expect_enables("record of site 1, before reset", one_hot(1) | one_hot(2));
        reset_at(37.0, 2);
        reach_edge(HOLD);
        expect_outputs("scan held through reset, last cycle of the hold", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        expect_enables("scan held through reset, last cycle of the hold", '0);
        next_cycle();
        expect_outputs("scan held through reset, break at edge HOLD", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        expect_enables("scan held through reset, break at edge HOLD", one_hot(0) | one_hot(1));

        // short reset in the break, then reset in the wait with scan dropped
        reset_at(23.0, 0, 71.0);
        reach_edge(HOLD + 1);
        expect_outputs("short reset in the break, break at edge HOLD", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        first_edge = since_release;
        reach_edge(first_edge + SETTLE + 10);
        expect_outputs("wait, before reset", one_hot(0), 1'b0, 1'b0, 1'b1, 1'b0, 0);
        expect_enables("wait, before reset", one_hot(0) | one_hot(1));
        reset_at(61.0, 1);
        scan = 1'b0;
        reach_edge(HOLD + 1);
        expect_outputs("reset in the wait, idle after the hold", '0, 1'b1, 1'b0, 1'b0, 1'b0, 0);
        expect_enables("reset in the wait, idle after the hold", '0);
        report_case("reset mid-visit");

        // every site in turn and back to site 0
        $display("ctrl_tb: case wrap from site %0d to 0", SITES - 1);
        visits_at_start = visits;
        scan = 1'b1;
        next_cycle();
        for (int index = 0; index < SITES; index++) begin
            follow_visit($sformatf("wrap, site %0d", index), index);
            if (index == SITES - 1)
                expect_enables($sformatf("wrap, last cycle of site %0d", index), one_hot(SITES - 1) | one_hot(0));
            next_cycle();
        end
        expect_outputs("after the last site, break of site 0", '0, 1'b1, 1'b1, 1'b1, 1'b0, 0);
        expect_enables("after the last site, break of site 0", one_hot(0) | one_hot(1));
        scan = 1'b0;
        wait_idle();
        checks++;
        if (visits != visits_at_start + SITES + 1 || wraps < 1)
            fail($sformatf("wrap: %0d visits and %0d wraps, expected %0d and at least 1",
                           visits - visits_at_start, wraps, SITES + 1));
        report_case("wrap");

        // random requests, scan and resets, fixed seed
        $display("ctrl_tb: case random sequence with scan, %0d cycles, seed %0d", RANDOM_SCAN_CYCLES, scan_seed);
        visits_at_start = visits;
        joined_at_start = joined;
        idled_at_start = visits_idled;
        gaps_at_start = record_gaps;
        next_reset = 3000 + $unsigned($random(scan_seed)) % 4000;
        for (int cycle = 0; cycle < RANDOM_SCAN_CYCLES; cycle++) begin
            if (cycle == next_reset) begin
                go = 1'b0;
                offset = DRIVE + $unsigned($random(scan_seed)) % 60;
                reset_at(offset, $unsigned($random(scan_seed)) % 3,
                         offset + 5 + $unsigned($random(scan_seed)) % 20);
                next_reset = cycle + 3000 + $unsigned($random(scan_seed)) % 4000;
            end else begin
                if (scan)
                    scan = ($unsigned($random(scan_seed)) % 600 != 0);
                else
                    scan = ($unsigned($random(scan_seed)) % 400 == 0);
                go = ($unsigned($random(scan_seed)) % 4 == 0);
                addr = $random(scan_seed);
                next_cycle();
            end
            if (cycle % 10000 == 9999)
                report_case($sformatf("random with scan, %0d cycles", cycle + 1));
        end
        go = 1'b0;
        scan = 1'b0;
        next_cycle(2);

        // the sequence must have run visits into each other, from select changes, into idle and with gaps
        checks++;
        if (visits - visits_at_start < 40 || joined - joined_at_start < 5 || visits_idled - idled_at_start < 10
                || record_gaps - gaps_at_start < 100)
            fail($sformatf({"the random sequence with scan is too thin: %0d visits, %0d from select changes, ",
                            "%0d ended idle, %0d record cycles with scan low"},
                           visits - visits_at_start, joined - joined_at_start, visits_idled - idled_at_start,
                           record_gaps - gaps_at_start));
        report_case("random sequence with scan");

        // product WAIT and RECORD: site 0 whole, then scan falls in the record of site 1
        $display("ctrl_tb: case scan at the product's WAIT %0d and RECORD %0d", PRODUCT_WAIT, PRODUCT_RECORD);
        wait_idle();
        wait_product_idle();
        product_scan = 1'b1;
        next_cycle();
        follow_visit("product, site 0", 0, 1);
        next_cycle();
        first_edge = since_release;
        expect_product("site 1, break", '0, 1'b1, 1'b1, 1'b1, 1'b0, 1);
        reach_edge(first_edge + SETTLE + PRODUCT_WAIT + 2 + PRODUCT_RECORD / 2);
        expect_product("site 1, middle of the record", one_hot(1), 1'b0, 1'b0, 1'b1, 1'b1, 1);
        expect_enables("site 1, middle of the record", one_hot(1) | one_hot(2), 1);
        product_scan = 1'b0;
        #1;
        expect_product("site 1, 1 ns after scan fell", one_hot(1), 1'b0, 1'b0, 1'b1, 1'b0, 1);
        compare_product("1 ns after scan fell");
        reach_edge(first_edge + 1 + SETTLE + PRODUCT_WAIT + PRODUCT_RECORD);
        expect_product("site 1, last cycle of the record", one_hot(1), 1'b0, 1'b0, 1'b1, 1'b0, 1);
        expect_enables("site 1, last cycle of the record", one_hot(1) | one_hot(2), 1);
        next_cycle();
        expect_product("site 1, idle", one_hot(1), 1'b0, 1'b0, 1'b0, 1'b0, 1);
        expect_enables("site 1, idle", one_hot(1), 1);
        report_case("scan at the product's WAIT and RECORD");

        $display("ctrl_tb: %0d checks, %0d requests accepted, %0d ignored, %0d resets",
                 checks, accepted, ignored, resets);
        $display({"ctrl_tb: %0d visits, %0d from select changes, %0d wraps, %0d ended idle, ",
                  "%0d go dropped for scan, %0d record cycles with scan high and %0d with it low"},
                 visits, joined, wraps, visits_idled, scan_won, recorded, record_gaps);
        $display("ctrl_tb: the gate reset was released in %0d changes", released);
        $display("ctrl_tb: %0d visits began with their site and the next one enabled", pairs_seen);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

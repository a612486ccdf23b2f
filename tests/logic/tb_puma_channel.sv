// Self-checking testbench of puma_logic inside the channel model

`timescale 1ns / 1fs

module tb_puma_channel;

    localparam real PERIOD = 9.625;
    localparam real LSB = 0.55 / 1024;
    localparam int CASES_MAX = 64;
    localparam int OUTPUTS = 12;

    // Channel pins
    real  in = 0.0;
    real  vpre = 0.3;
    real  vtest = 0.0;
    real  vrefp = 0.80;
    real  vrefn = 0.25;
    real  vcm = 0.55;
    real  ibias = 10e-6;
    real  vdda = 1.2;
    real  vddd = 1.2;
    real  vss = 0.0;
    logic clk = 1'b0;
    logic rst_n;
    logic sync = 1'b0;
    logic test = 1'b0;
    logic [9:0] code;
    logic valid;

    puma_channel_model dut (.*);

    // CSA as the parameter file sets it
    real vbase;
    real cf;
    real cinj;

    // Clock
    // A request for rst_n or sync (0 or 1) is applied in the time step of the
    // next rising edge, before clk rises, so the flops see it at that edge.
    int edge_rst_n = -1;
    int edge_sync = -1;

    initial begin
        #2;
        forever begin
            if (edge_rst_n >= 0)
                rst_n = edge_rst_n[0];
            if (edge_sync >= 0)
                sync = edge_sync[0];
            edge_rst_n = -1;
            edge_sync = -1;
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Cases and results
    string case_names [CASES_MAX];
    int    case_checks [CASES_MAX];
    int    case_misses [CASES_MAX];
    int    cases = 0;
    int    current = 0;
    int    failures = 0;
    int    unknown_outputs = 0;
    logic  checking = 1'b0;

    task automatic start_case(input string name);
        case_names[cases] = name;
        case_checks[cases] = 0;
        case_misses[cases] = 0;
        current = cases;
        cases++;
    endtask

    task automatic miss(input string what);
        failures++;
        case_misses[current]++;
        if (case_misses[current] <= 10)
            $display("miss %s at %0.3f ns: %s", case_names[current], $realtime, what);
    endtask

    task automatic check(input logic ok, input string what);
        case_checks[current]++;
        if (ok !== 1'b1)
            miss(what);
    endtask

    // Reference of the tick table
    `include "tick_reference.svh"

    // Level that the DAC is expected to hold, and the CSA's level for the next sample
    real  held_level;
    logic held_known = 1'b0;
    real  pending_level;
    logic pending_known = 1'b0;
    logic pending_done = 1'b0;
    real  charge_plan = 0.0;
    logic code_due = 1'b0;
    logic code_checked = 1'b0;

    // Every code of the sweep, counted when it comes out valid and right
    logic sweeping = 1'b0;
    int   code_seen [1024];

    task automatic reset_all();
        reference_reset();
        pending_known = 1'b0;
    endtask

    initial reset_all();

    always @(negedge rst_n)
        reset_all();

    // Code that the search finds for a held level: the highest trial level
    // below it. Levels within 0.05 LSB of a trial level are not judged.
    function automatic int code_of(input real level);
        real position;
        position = (level - vrefn) / LSB;
        if (position <= 1.0)
            return 0;
        if (position > 1023.0)
            return 1023;
        return int'($ceil(position)) - 1;
    endfunction

    function automatic logic judged(input real level);
        real position;
        real fraction;
        position = (level - vrefn) / LSB;
        fraction = position - $floor(position);
        return position < 0.0 || position > 1024.0 || (fraction > 0.05 && fraction < 0.95);
    endfunction

    task automatic charge_pulse(input real charge);
        #4 in = charge * 1e-12 / 10e-9;
        #10 in = 0.0;
        pending_done = 1'b1;
    endtask

    // The reference takes the inputs as the flops see them at the edge.
    always @(posedge clk) begin : rising_edge
        logic sync_now;
        logic test_now;
        logic cmp_now;
        logic top_before;
        logic reset_before;
        real  plate;

        sync_now = sync;
        test_now = test;
        cmp_now = dut.logic_core.cmp;
        if (rst_n === 1'b1) begin
            top_before = ref_dac_top;
            reset_before = ref_csa_rst;
            reference_rise(sync_now, test_now, cmp_now);
            if (ref_tick == 11)
                code_due = 1'b1;

            // the top plate opens: the sample is the CSA's level now
            if (top_before && !ref_dac_top) begin
                held_known = reset_before || (pending_known && pending_done);
                held_level = reset_before ? vbase : pending_level;
                pending_known = 1'b0;
            end

            // the CSA leaves reset with the injector plate at vss or vtest
            if (reset_before && !ref_csa_rst) begin
                plate = ref_inj_test ? vtest : 0.0;
                pending_level = vbase - cinj * (vpre - plate) / cf + charge_plan * 1e-12 / cf;
                pending_known = 1'b1;
                pending_done = 1'b0;
                fork
                    charge_pulse(charge_plan);
                join_none
            end
        end

        #1 compare("1 ns after the rising edge");
        if (code_due)
            check_code();
        #(PERIOD / 2 - 1.3) compare("before the falling edge");
    end

    always @(negedge clk) begin : falling_edge
        if (rst_n === 1'b1 && ref_running)
            reference_fall();
        #1 compare("1 ns after the falling edge");
        #(PERIOD / 2 - 1.3) compare("before the rising edge");
    end

    // Comparison with the reference at logic_core
    string control_names [10] = '{"valid", "code", "dac_bit", "cmp_strobe", "dac_park",
                                  "dac_top", "dac_trk", "inj_test", "inj_pre", "csa_rst"};
    int    control_low [10] = '{0, 1, 11, 21, 22, 23, 24, 25, 26, 27};
    int    control_width [10] = '{1, 10, 10, 1, 1, 1, 1, 1, 1, 1};

    string output_names [OUTPUTS] = '{"csa_rst", "inj_pre", "inj_test", "dac_trk", "dac_top",
                                      "dac_park", "cmp_strobe", "dac_bit", "code", "valid",
                                      "channel code", "channel valid"};
    logic  output_unknown [OUTPUTS];

    initial
        for (int i = 0; i < OUTPUTS; i++)
            output_unknown[i] = 1'b0;

    task automatic compare(input string moment);
        logic [27:0] actual;
        logic [27:0] expected;
        logic [27:0] field;
        logic [9:0]  seen;
        logic [9:0]  wanted;
        logic [OUTPUTS - 1:0] unknown;

        if (!checking)
            return;
        actual = {dut.logic_core.csa_rst, dut.logic_core.inj_pre, dut.logic_core.inj_test,
                  dut.logic_core.dac_trk, dut.logic_core.dac_top, dut.logic_core.dac_park,
                  dut.logic_core.cmp_strobe, dut.logic_core.dac_bit, dut.logic_core.code,
                  dut.logic_core.valid};
        expected = {ref_csa_rst, ref_inj_pre, ref_inj_test, ref_dac_trk, ref_dac_top,
                    ref_dac_park, ref_strobe, ref_bits, ref_code, ref_valid};
        case_checks[current] += 10;
        if (actual !== expected) begin
            for (int i = 0; i < 10; i++) begin
                field = ((28'd1 << control_width[i]) - 1) << control_low[i];
                if ((actual & field) !== (expected & field)) begin
                    seen = 10'((actual & field) >> control_low[i]);
                    wanted = 10'((expected & field) >> control_low[i]);
                    if (control_width[i] == 1)
                        miss($sformatf("%s %b, expected %b in tick %0d, %s", control_names[i],
                            seen[0], wanted[0], ref_tick, moment));
                    else
                        miss($sformatf("%s %b, expected %b in tick %0d, %s", control_names[i],
                            seen, wanted, ref_tick, moment));
                end
            end
        end

        unknown = {$isunknown(dut.logic_core.csa_rst), $isunknown(dut.logic_core.inj_pre),
                   $isunknown(dut.logic_core.inj_test), $isunknown(dut.logic_core.dac_trk),
                   $isunknown(dut.logic_core.dac_top), $isunknown(dut.logic_core.dac_park),
                   $isunknown(dut.logic_core.cmp_strobe), $isunknown(dut.logic_core.dac_bit),
                   $isunknown(dut.logic_core.code), $isunknown(dut.logic_core.valid),
                   $isunknown(code), $isunknown(valid)};
        for (int i = 0; i < OUTPUTS; i++)
            if (unknown[OUTPUTS - 1 - i] && !output_unknown[i]) begin
                output_unknown[i] = 1'b1;
                unknown_outputs++;
                $display("unknown %s at %0.3f ns, in %s", output_names[i], $realtime,
                    case_names[current]);
            end
    endtask

    // The code of the held level, checked with the valid that comes with it
    task automatic check_code();
        int expected;
        code_due = 1'b0;
        code_checked = 1'b0;
        if (!held_known || !judged(held_level))
            return;
        expected = code_of(held_level);
        code_checked = 1'b1;
        check(code === expected[9:0], $sformatf("code %0d of %0.6f V held, expected %0d",
            code, held_level, expected));
        if (sweeping && valid === 1'b1 && code === expected[9:0])
            code_seen[expected]++;
    endtask

    // Stimulus helpers
    function automatic real charge_for(input int target);
        return (target - 32) * LSB * cf * 1e12;
    endfunction

    function automatic real vtest_for(input int target);
        return (target - 32) * LSB * cf / cinj;
    endfunction

    // Returns 0.5 ns after the rising edge that starts the tick.
    task automatic wait_tick(input int tick);
        int edges;
        edges = 0;
        do begin
            @(posedge clk);
            #0.5;
            edges++;
        end while (!(ref_running && ref_tick == tick) && edges < 100);
        if (edges >= 100)
            miss($sformatf("tick %0d never came", tick));
    endtask

    // Drives sync for the rising edge that ends the tick.
    task automatic sync_after(input int tick);
        wait_tick(tick);
        #2 sync = 1'b1;
        @(posedge clk);
        #3 sync = 1'b0;
    endtask

    task automatic next_code(input string what, input logic expected_valid);
        wait_tick(11);
        #1;
        check(valid === expected_valid, $sformatf("%s: valid %b, expected %b", what, valid,
            expected_valid));
        check(code_checked, $sformatf("%s: code %0d not judged", what, code));
    endtask

    task automatic first_codes(input string what);
        next_code({what, ", first code"}, 1'b0);
        next_code({what, ", second code"}, 1'b1);
    endtask

    // Timing of a change near a rising edge E. On the edge, the change comes
    // either ahead of the flops in E's time step or after them, as from a flop
    // on the same clock.
    localparam int BEFORE = 0;
    localparam int ON_EDGE_FIRST = 1;
    localparam int ON_EDGE_LAST = 2;
    localparam int AFTER = 3;
    localparam int FALLING = 4;

    string timing_names [5] = '{"0.1 ns before the edge", "on the edge, ahead of the flops",
                                "on the edge, after the flops", "0.1 ns after the edge",
                                "on the falling edge before it"};

    // Starts in tick 20, asserts rst_n and releases it near a rising edge E,
    // timed as asked; early says that E starts tick 0.
    task automatic release_near_edge(input int timing, input logic early);
        realtime edge_time;
        start_case({"rst_n released ", timing_names[timing]});
        wait_tick(20);
        rst_n = 1'b0;
        #0.5 compare("0.5 ns after rst_n fell");
        repeat (2) @(posedge clk);
        edge_time = $realtime + PERIOD;
        case (timing)
            BEFORE: #(PERIOD - 0.1) rst_n = 1'b1;
            ON_EDGE_FIRST: edge_rst_n = 1;
            ON_EDGE_LAST: @(posedge clk) rst_n <= 1'b1;
            AFTER: begin
                @(posedge clk);
                #0.1 rst_n = 1'b1;
            end
            FALLING: @(negedge clk) rst_n = 1'b1;
            default: miss("no such timing");
        endcase
        #(edge_time + 1.0 - $realtime);
        check(dut.logic_core.dac_top === !early, $sformatf("dac_top %b 1 ns after E",
            dut.logic_core.dac_top));
        check(ref_running === early, "reference started at E as intended");
        #(PERIOD);
        check(dut.logic_core.dac_top === 1'b0, "dac_top open 1 ns after E + 1 period");
        first_codes("after the release");
    endtask

    // Sync for the rising edge E that ends tick 20 or the one after, timed as
    // asked; early says that E takes it.
    task automatic sync_near_edge(input int timing, input logic early);
        realtime edge_time;
        start_case({"sync ", timing_names[timing]});
        next_code("before the sync", 1'b1);
        wait_tick(20);
        edge_time = $realtime - 0.5 + PERIOD;
        case (timing)
            BEFORE: #(edge_time - 0.1 - $realtime) sync = 1'b1;
            ON_EDGE_FIRST: edge_sync = 1;
            ON_EDGE_LAST: @(posedge clk) sync <= 1'b1;
            AFTER: begin
                @(posedge clk);
                #0.1 sync = 1'b1;
            end
            default: miss("no such timing");
        endcase
        #(edge_time + 1.0 - $realtime);
        check(dut.logic_core.dac_top === !early, $sformatf("dac_top %b 1 ns after E",
            dut.logic_core.dac_top));
        check(ref_tick == (early ? 0 : 21), "reference took the sync at E as intended");

        // sync falls one period after it rose
        case (timing)
            BEFORE: #(PERIOD - 1.1) sync = 1'b0;
            ON_EDGE_FIRST: edge_sync = 0;
            ON_EDGE_LAST: @(posedge clk) sync <= 1'b0;
            AFTER: begin
                @(posedge clk);
                #0.1 sync = 1'b0;
            end
            default: miss("no such timing");
        endcase
        #(edge_time + PERIOD + 1.0 - $realtime);
        check(dut.logic_core.dac_top === 1'b0, "dac_top open 1 ns after E + 1 period");
        check(ref_tick == (early ? 1 : 0), "reference took the sync once");
        first_codes("after the sync");
    endtask

    // Time-out
    initial begin
        #1ms;
        miss("time-out: the stimulus did not finish");
        finish();
    end

    task automatic finish();
        for (int i = 0; i < cases; i++)
            if (case_misses[i] == 0)
                $display("case %s: %0d checks passed", case_names[i], case_checks[i]);
            else
                $display("miss %s: %0d of %0d checks failed", case_names[i], case_misses[i],
                    case_checks[i]);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    endtask

    // Stimulus
    int sync_ticks [6] = '{0, 5, 10, 11, 14, 20};

    initial begin
        for (int i = 0; i < 1024; i++)
            code_seen[i] = 0;

        // model parameters are read at time 0
        #0.5;
        vbase = dut.csa.vbase;
        cf = dut.csa.cf;
        cinj = dut.csa.cinj;
        vpre = (vbase - (vrefn + 32.5 * LSB)) * cf / cinj;

        // Reset with the clock stopped, from power-up
        start_case("reset at power-up");
        rst_n = 1'b0;
        checking = 1'b1;
        #1;
        compare("1 ns after rst_n fell, clock stopped");
        charge_plan = charge_for(100);
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        first_codes("after power-up");

        // Every code once. The comparator's decisions are the bits of the code,
        // so this covers every decision sequence of the search. The order flips
        // many bits from one code to the next.
        start_case("every code once");
        for (int n = 0; n < 1024; n++) begin
            wait_tick(12);
            charge_plan = charge_for((n * 397 + 123) % 1024);
            sweeping = 1'b1;
        end
        wait_tick(11);
        #1.5 sweeping = 1'b0;
        for (int i = 0; i < 1024; i++)
            check(code_seen[i] == 1, $sformatf("code %0d came out valid %0d times, expected once",
                i, code_seen[i]));

        start_case("over range");
        wait_tick(12);
        charge_plan = charge_for(1023) + 4 * LSB * cf * 1e12;
        next_code("4 LSB above code 1023", 1'b1);
        check(code === 10'd1023, "4 LSB above code 1023 gives 1023");
        wait_tick(12);
        charge_plan = 6.0;
        next_code("6 pC", 1'b1);
        check(code === 10'd1023, "6 pC clips at 1023");

        start_case("under range");
        wait_tick(12);
        charge_plan = charge_for(0) - 4 * LSB * cf * 1e12;
        next_code("4 LSB below code 0", 1'b1);
        check(code === 10'd0, "4 LSB below code 0 gives 0");

        // Syncs
        for (int i = 0; i < 6; i++) begin
            start_case($sformatf("sync in tick %0d", sync_ticks[i]));
            wait_tick(12);
            charge_plan = charge_for(200 + 97 * i);
            next_code("before the sync", 1'b1);
            sync_after(sync_ticks[i]);
            #1;
            check(dut.logic_core.dac_top === 1'b0 && dut.logic_core.dac_bit === 10'd0,
                "tick 0 after the sync");
            next_code("after the sync", sync_ticks[i] >= 1 && sync_ticks[i] <= 10);
            next_code("cycle after the sync", 1'b1);
        end

        start_case("sync in tick 31, six cycles running");
        wait_tick(12);
        charge_plan = charge_for(77);
        repeat (6) begin
            sync_after(31);
            #1 check(dut.logic_core.dac_top === 1'b0, "tick 0 after the sync");
            next_code("after the sync", 1'b1);
        end

        start_case("sync held for three ticks");
        wait_tick(20);
        #2 sync = 1'b1;
        repeat (3) @(posedge clk);
        #3 sync = 1'b0;
        first_codes("after the sync");

        // Test mode
        start_case("test mode entered and left mid-run");
        wait_tick(20);
        test = 1'b1;
        vtest = vtest_for(600);
        charge_plan = 0.0;
        wait_tick(31);
        check(dut.logic_core.inj_test === 1'b0, "inj_test before tick 0");
        wait_tick(0);
        check(dut.logic_core.inj_test === 1'b1, "inj_test taken at tick 0");
        wait_tick(5);
        test = 1'b0;
        wait_tick(31);
        check(dut.logic_core.inj_test === 1'b1, "inj_test held through the cycle");
        wait_tick(0);
        check(dut.logic_core.inj_test === 1'b0, "inj_test left at tick 0");
        next_code("test cycle", 1'b1);
        check(code === 10'd600, $sformatf("code %0d of the test cycle, expected 600", code));
        next_code("after the test cycle", 1'b1);
        check(code === 10'd32, $sformatf("code %0d after the test cycle, expected 32", code));

        start_case("test mode between two tick 0s");
        wait_tick(3);
        test = 1'b1;
        wait_tick(25);
        test = 1'b0;
        wait_tick(0);
        check(dut.logic_core.inj_test === 1'b0, "inj_test stays low");
        next_code("cycle with the short test pulse", 1'b1);
        check(code === 10'd32, $sformatf("code %0d, expected 32", code));

        start_case("test mode taken at a sync in tick 7");
        wait_tick(3);
        test = 1'b1;
        vtest = vtest_for(450);
        sync_after(7);
        #1 check(dut.logic_core.inj_test === 1'b1, "inj_test taken at the restart");
        next_code("restarted conversion", 1'b1);
        check(code === 10'd32, $sformatf("code %0d of the restarted conversion, expected 32", code));
        wait_tick(20);
        test = 1'b0;
        next_code("test cycle", 1'b1);
        check(code === 10'd450, $sformatf("code %0d of the test cycle, expected 450", code));
        vtest = 0.0;

        // Reset during a conversion
        start_case("rst_n in tick 6, clk high");
        wait_tick(12);
        charge_plan = charge_for(900);
        wait_tick(6);
        #1 rst_n = 1'b0;
        #0.5 compare("0.5 ns after rst_n fell");
        repeat (4) @(posedge clk);
        #3 rst_n = 1'b1;
        first_codes("after the release");

        start_case("rst_n in tick 3, clk low and strobe high");
        wait_tick(3);
        #(PERIOD / 2 + 1);
        check(dut.logic_core.cmp_strobe === 1'b1, "strobe high before rst_n falls");
        rst_n = 1'b0;
        #0.2 compare("0.2 ns after rst_n fell");
        check(dut.logic_core.cmp_strobe === 1'b0, "strobe ends with rst_n");
        repeat (4) @(posedge clk);
        #3 rst_n = 1'b1;
        first_codes("after the release");

        // rst_n and sync near a clock edge
        release_near_edge(BEFORE, 1'b1);
        release_near_edge(ON_EDGE_FIRST, 1'b1);
        release_near_edge(ON_EDGE_LAST, 1'b0);
        release_near_edge(AFTER, 1'b0);
        release_near_edge(FALLING, 1'b1);
        sync_near_edge(BEFORE, 1'b1);
        sync_near_edge(ON_EDGE_FIRST, 1'b1);
        sync_near_edge(ON_EDGE_LAST, 1'b0);
        sync_near_edge(AFTER, 1'b0);

        repeat (3) @(posedge clk);
        #2;
        finish();
    end

endmodule

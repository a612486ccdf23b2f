// Self-checking testbench of puma_logic

`timescale 1ns / 1ps

module tb_puma_logic;

    localparam real PERIOD = 9.625;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sync = 1'b0;
    logic       test = 1'b0;
    logic       cmp = 1'b0;
    logic       csa_rst;
    logic       inj_pre;
    logic       inj_test;
    logic       dac_trk;
    logic       dac_top;
    logic       dac_park;
    logic       cmp_strobe;
    logic [9:0] dac_bit;
    logic [9:0] code;
    logic       valid;

    puma_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Comparator
    // The input is held as a code, and cmp keeps the bit under trial when the
    // DAC does not exceed it. A fixed pattern can replace it, bit 9 first.
    integer target = 0;
    logic        use_pattern = 1'b0;
    logic [9:0]  pattern = 10'd0;
    integer      trial_index = 0;

    always @(posedge cmp_strobe) begin
        #3;
        if (use_pattern)
            cmp = pattern[9 - trial_index];
        else
            cmp = dac_bit <= target;
        trial_index = trial_index + 1;
    end

    // Results
    integer passed = 0;
    integer failed = 0;
    integer unknown_outputs = 0;

    task automatic check(input string what, input logic ok);
        if (ok === 1'b1) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            if (failed <= 40)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic logic [27:0] outputs();
        return {csa_rst, inj_pre, inj_test, dac_trk, dac_top, dac_park, cmp_strobe, dac_bit, code, valid};
    endfunction

    // Reference sequence
    // The checks below compare every output with it in each half period.
    `include "tick_reference.svh"

    initial reference_reset();

    task automatic compare(input string edge_name);
        string where;
        where = $sformatf("tick %0d after %s edge", ref_tick, edge_name);
        check({where, ": csa_rst"}, csa_rst === ref_csa_rst);
        check({where, ": inj_pre"}, inj_pre === ref_inj_pre);
        check({where, ": inj_test"}, inj_test === ref_inj_test);
        check({where, ": dac_trk"}, dac_trk === ref_dac_trk);
        check({where, ": dac_top"}, dac_top === ref_dac_top);
        check({where, ": dac_park"}, dac_park === ref_dac_park);
        check({where, ": cmp_strobe"}, cmp_strobe === ref_strobe);
        check($sformatf("%s: dac_bit %b, expected %b", where, dac_bit, ref_bits), dac_bit === ref_bits);
        check($sformatf("%s: code %0d, expected %0d", where, code, ref_code), code === ref_code);
        check({where, ": valid"}, valid === ref_valid);
    endtask

    // The reference takes the inputs as they were at the edge.
    always @(posedge clk) begin
        logic sync_now, test_now, cmp_now;
        sync_now = sync;
        test_now = test;
        cmp_now = cmp;
        if (rst_n) begin
            reference_rise(sync_now, test_now, cmp_now);
            if (ref_tick == 1)
                trial_index = 0;
            #2 compare("rising");
        end
    end

    always @(negedge clk) begin
        if (rst_n && ref_running) begin
            reference_fall();
            #2 compare("falling");
        end
    end

    // Unknown outputs
    always @(clk) begin
        if (^outputs() === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            check("no unknown output", 1'b0);
        end
    end

    // Stimulus helpers
    // Returns 1 ns after the edge that starts the given tick.
    task automatic wait_tick(input integer tick);
        do begin
            @(posedge clk);
            #1;
        end while (!(ref_running && ref_tick == tick));
    endtask

    // Drives sync for the edge that ends the given tick.
    task automatic sync_at(input integer tick);
        wait_tick(tick);
        #2 sync = 1'b1;
        @(posedge clk);
        #3 sync = 1'b0;
    endtask

    // Waits for the next code and checks it and its valid.
    task automatic expect_code(input string what, input integer value, input logic expect_valid);
        wait_tick(11);
        check($sformatf("%s: code %0d, expected %0d", what, code, value), code === value[9:0]);
        check($sformatf("%s: valid %b, expected %b", what, valid, expect_valid), valid === expect_valid);
    endtask

    // Every valid lasts exactly one tick, in tick 11.
    always @(posedge valid) begin
        #1 check("valid rises in tick 11", ref_tick == 11);
        @(posedge clk);
        #1 check("valid lasts one tick", valid === 1'b0);
    end

    // rst_n starts unknown, so that its first assertion is an edge.
    initial begin
        // Reset and release
        #0.5 rst_n = 1'b0;
        #1;
        check("reset: csa_rst", csa_rst === 1'b1);
        check("reset: dac_trk", dac_trk === 1'b1);
        check("reset: dac_top", dac_top === 1'b1);
        check("reset: dac_park", dac_park === 1'b0);
        check("reset: inj_pre", inj_pre === 1'b0);
        check("reset: code", code === 10'd0);
        check("reset: valid", valid === 1'b0);
        check("reset: no unknown output", ^outputs() !== 1'bx);
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        @(posedge clk);
        #1 check("first edge after release starts tick 0", ref_tick == 0 && dac_top === 1'b0);

        // Normal conversion, first code not valid
        target = 718;
        expect_code("first code after release", 718, 1'b0);
        expect_code("normal conversion", 718, 1'b1);

        // Fixed comparator pattern
        wait_tick(20);
        use_pattern = 1'b1;
        pattern = 10'b0110010111;
        expect_code("fixed cmp pattern", 10'b0110010111, 1'b1);
        wait_tick(20);
        use_pattern = 1'b0;

        // Over-range and zero inputs
        target = 1500;
        expect_code("over-range", 1023, 1'b1);
        target = 0;
        expect_code("zero input", 0, 1'b1);

        // Test mode taken at tick 0
        target = 300;
        wait_tick(20);
        test = 1'b1;
        wait_tick(0);
        check("test mode taken at tick 0", inj_test === 1'b1);
        wait_tick(5);
        test = 1'b0;
        wait_tick(31);
        check("test mode held for the cycle", inj_test === 1'b1);
        wait_tick(0);
        check("test mode left at tick 0", inj_test === 1'b0);

        // Sync in ticks 1 to 10 converts the held sample
        target = 512;
        expect_code("before sync", 512, 1'b1);
        target = 401;
        sync_at(5);
        #1 check("sync at tick 5 restarts at tick 0", ref_tick == 0 && dac_bit === 10'd0);
        expect_code("after sync at tick 5", 401, 1'b1);
        expect_code("cycle after sync at tick 5", 401, 1'b1);

        // Sync outside ticks 1 to 10 drops the next valid
        sync_at(11);
        expect_code("after sync at tick 11", 401, 1'b0);
        expect_code("cycle after sync at tick 11", 401, 1'b1);
        sync_at(14);
        expect_code("after sync at tick 14", 401, 1'b0);
        expect_code("cycle after sync at tick 14", 401, 1'b1);
        sync_at(20);
        expect_code("after sync at tick 20", 401, 1'b0);
        expect_code("cycle after sync at tick 20", 401, 1'b1);
        sync_at(0);
        expect_code("after sync at tick 0", 401, 1'b0);
        expect_code("cycle after sync at tick 0", 401, 1'b1);
        sync_at(10);
        expect_code("after sync at tick 10", 401, 1'b1);

        // Sync at tick 31 every cycle
        target = 77;
        repeat (6) begin
            sync_at(31);
            #1 check("sync at tick 31 keeps the cycle", ref_tick == 0);
            expect_code("sync at tick 31", 77, 1'b1);
        end

        // Reset in the middle of a conversion
        wait_tick(6);
        #2 rst_n = 1'b0;
        reference_reset();
        #1;
        check("reset mid-cycle: csa_rst", csa_rst === 1'b1);
        check("reset mid-cycle: dac_trk", dac_trk === 1'b1);
        check("reset mid-cycle: dac_top", dac_top === 1'b1);
        check("reset mid-cycle: dac_bit", dac_bit === 10'd0);
        check("reset mid-cycle: code", code === 10'd0);
        check("reset mid-cycle: cmp_strobe", cmp_strobe === 1'b0);
        repeat (5) @(posedge clk);
        #7 rst_n = 1'b1;
        target = 900;
        expect_code("first code after second release", 900, 1'b0);
        expect_code("second code after second release", 900, 1'b1);
        repeat (3) @(posedge clk);

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "puma_logic testbench failed");
        $finish(0);
    end

endmodule

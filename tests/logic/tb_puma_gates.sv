// Routed puma_logic with its SDF against the tick table, with glitch counts

`timescale 1ns / 1ps

module tb_puma_gates;

    localparam real PERIOD = 9.625;
    localparam real COMPARE_AT = 2.0;
    localparam real PULSE_MIN = 1.0;
    localparam real CMP_AT = 7.8;
    localparam int OUTPUTS = 28;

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

    // Bit order of outputs(), most significant first
    function automatic string output_name(input int index);
        if (index < 7) begin
            case (index)
                0: return "csa_rst";
                1: return "inj_pre";
                2: return "inj_test";
                3: return "dac_trk";
                4: return "dac_top";
                5: return "dac_park";
                default: return "cmp_strobe";
            endcase
        end
        if (index < 17)
            return $sformatf("dac_bit[%0d]", 16 - index);
        if (index < 27)
            return $sformatf("code[%0d]", 26 - index);
        return "valid";
    endfunction

    function automatic logic [OUTPUTS-1:0] outputs();
        return {csa_rst, inj_pre, inj_test, dac_trk, dac_top, dac_park, cmp_strobe, dac_bit, code, valid};
    endfunction

    `include "tick_reference.svh"

    function automatic logic [OUTPUTS-1:0] reference();
        return {ref_csa_rst, ref_inj_pre, ref_inj_test, ref_dac_trk, ref_dac_top, ref_dac_park, ref_strobe,
                ref_bits, ref_code, ref_valid};
    endfunction

    // Counts
    integer glitches = 0;
    integer mismatches = 0;
    integer compares = 0;
    logic   counting = 1'b0;
    integer changes [OUTPUTS];
    integer expected [OUTPUTS];
    real    last_change [OUTPUTS];
    real    last_edge = 0.0;
    real    latest [OUTPUTS];

    initial begin
        for (int i = 0; i < OUTPUTS; i++) begin
            changes[i] = 0;
            expected[i] = 0;
            last_change[i] = -100.0;
            latest[i] = 0.0;
        end
    end

    task automatic glitch(input string what);
        glitches = glitches + 1;
        if (glitches <= 40)
            $display("GLITCH at %0.3f ns: %s", $realtime, what);
    endtask

    // Every output transition, with short pulses on the gated controls
    wire [OUTPUTS-1:0] output_bits = {csa_rst, inj_pre, inj_test, dac_trk, dac_top, dac_park, cmp_strobe,
                                      dac_bit, code, valid};

    for (genvar i = 0; i < OUTPUTS; i++) begin : watch
        wire bit_now = output_bits[OUTPUTS-1-i];
        always @(bit_now) begin
            if (counting) begin
                changes[i] = changes[i] + 1;
                if (i == 0 || i == 3 || i == 6) begin
                    if ($realtime - last_change[i] < PULSE_MIN)
                        glitch($sformatf("%s pulse of %0.3f ns", output_name(i), $realtime - last_change[i]));
                end
                if (bit_now !== 1'b0 && bit_now !== 1'b1)
                    glitch($sformatf("%s unknown", output_name(i)));
                if (rst_n === 1'b1 && $realtime - last_edge > latest[i])
                    latest[i] = $realtime - last_edge;
            end
            last_change[i] = $realtime;
        end
    end

    // An output that changes more often in a half period than the table is a glitch.
    task automatic close_window();
        for (int i = 0; i < OUTPUTS; i++) begin
            if (counting && changes[i] > expected[i])
                glitch($sformatf("%s changed %0d times, table %0d", output_name(i), changes[i], expected[i]));
            changes[i] = 0;
            expected[i] = 0;
        end
    endtask

    task automatic note_reference(input logic [OUTPUTS-1:0] previous);
        logic [OUTPUTS-1:0] current;
        current = reference();
        for (int i = 0; i < OUTPUTS; i++)
            if (previous[OUTPUTS-1-i] !== current[OUTPUTS-1-i])
                expected[i] = expected[i] + 1;
    endtask

    task automatic compare(input string edge_name);
        logic [OUTPUTS-1:0] seen, table_now;
        seen = outputs();
        table_now = reference();
        compares = compares + 1;
        for (int i = 0; i < OUTPUTS; i++) begin
            if (seen[OUTPUTS-1-i] !== table_now[OUTPUTS-1-i]) begin
                mismatches = mismatches + 1;
                if (mismatches <= 40)
                    $display("MISMATCH at %0.3f ns, tick %0d after %s edge: %s is %b, table %b",
                             $realtime, ref_tick, edge_name, output_name(i), seen[OUTPUTS-1-i], table_now[OUTPUTS-1-i]);
            end
        end
    endtask

    // Clock and reference
    // The table moves with the inputs as they are at the edge, before clk
    // itself, so that the RTL's changes at zero delay fall after the edge.
    task automatic clock_edge();
        logic [OUTPUTS-1:0] previous;
        close_window();
        counting = 1'b1;
        last_edge = $realtime;
        previous = reference();
        if (!clk && rst_n === 1'b1)
            reference_rise(sync, test, cmp);
        else if (clk && rst_n === 1'b1 && ref_running)
            reference_fall();
        note_reference(previous);
        clk = ~clk;
    endtask

    initial begin
        #(PERIOD / 2);
        forever begin
            clock_edge();
            #(COMPARE_AT) compare(clk ? "rising" : "falling");
            #(PERIOD / 2 - COMPARE_AT);
        end
    end

    // Comparator
    // The decision is taken from the DAC while the strobe is high and
    // reaches cmp 7.8 ns after the rising edge at the pin, the SDC's input delay.
    integer target = 0;
    logic   use_pattern = 1'b0;
    logic [9:0] pattern = 10'd0;

    always @(negedge clk) begin
        #(CMP_AT - PERIOD / 2);
        if (cmp_strobe === 1'b1 && ref_tick >= 1 && ref_tick <= 10) begin
            if (use_pattern)
                cmp = pattern[10 - ref_tick];
            else
                cmp = dac_bit <= target;
        end
    end

`ifdef GATE_LEVEL
    // Gates that pass clk to the controls
    // The probes evaluate each gate on its own input pins at zero delay. A
    // data input must change after the clock input of the same gate, and the
    // smallest such margin is reported against the STA's glitch checks.
    `include "probes.svh"

    real gate_last_clock [GATES];
    real gate_last_ideal [GATES];
    real gate_margin [GATES];

    initial begin
        for (int i = 0; i < GATES; i++) begin
            gate_last_clock[i] = -100.0;
            gate_last_ideal[i] = -100.0;
            gate_margin[i] = 100.0;
        end
    end

    task automatic gate_clock_change(input int index);
        gate_last_clock[index] = $realtime;
    endtask

    task automatic gate_data_change(input int index);
        if (counting && rst_n === 1'b1 && $realtime - gate_last_clock[index] < gate_margin[index])
            gate_margin[index] = $realtime - gate_last_clock[index];
    endtask

    task automatic gate_ideal_change(input int index, input logic value);
        if (counting) begin
            if ($realtime - gate_last_ideal[index] < PULSE_MIN)
                glitch($sformatf("%s: inputs make a pulse of %0.3f ns", gate_name(index),
                                 $realtime - gate_last_ideal[index]));
            if (value !== 1'b0 && value !== 1'b1)
                glitch($sformatf("%s: inputs make an unknown", gate_name(index)));
        end
        gate_last_ideal[index] = $realtime;
    endtask

    string sdf_file;
    integer sdf_handle;

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "no +sdf= given");
        sdf_handle = $fopen(sdf_file, "r");
        if (sdf_handle == 0)
            $fatal(1, "SDF %s not found", sdf_file);
        $fclose(sdf_handle);
        $sdf_annotate(sdf_file, dut);
    end
`endif

    // Codes put out with valid
    string codes = "";

    always @(posedge valid)
        #(COMPARE_AT) codes = {codes, $sformatf(" %0d", code)};

    // Stimulus
    // Returns at the rising edge that starts the given tick.
    task automatic wait_tick(input integer tick);
        do @(posedge clk);
        while (!(ref_running && ref_tick == tick));
    endtask

    task automatic wait_code(input integer value);
        target = value;
        wait_tick(12);
    endtask

    // rst_n, sync and test move this long after the rising edge at the pin:
    // next to it, at the SDC's quarter period, at tb_puma_logic's 3 ns, on
    // the falling edge and 7 ns after.
    localparam int OFFSETS = 5;

    function automatic real offset(input int run);
        case (run)
            0: return 1.0;
            1: return PERIOD / 4;
            2: return 3.0;
            3: return PERIOD / 2;
            default: return 7.0;
        endcase
    endfunction

    task automatic sync_at(input integer tick, input real offset);
        wait_tick(tick);
        #(offset) sync = 1'b1;
        @(posedge clk);
        #(offset) sync = 1'b0;
    endtask

    initial begin
        reference_reset();
        #0.5 rst_n = 1'b0;
        for (int run = 0; run < OFFSETS; run++) begin
            repeat (3) @(posedge clk);
            #(offset(run)) rst_n = 1'b1;

            // Two conversions, a fixed pattern, then test mode and syncs
            wait_code(718);
            wait_code(301);
            wait_tick(20);
            use_pattern = 1'b1;
            pattern = 10'b0110010111;
            wait_tick(12);
            use_pattern = 1'b0;
            wait_tick(0);
            #(offset(run)) test = 1'b1;
            wait_code(1500);
            wait_tick(0);
            #(offset(run)) test = 1'b0;
            target = 512;
            sync_at(31, offset(run));
            sync_at(5, offset(run));
            wait_code(0);
            sync_at(14, offset(run));
            wait_code(900);

            // Reset in the middle of a conversion
            wait_tick(6);
            #3;
            begin
                logic [OUTPUTS-1:0] previous;
                previous = reference();
                rst_n = 1'b0;
                reference_reset();
                note_reference(previous);
            end
        end
        repeat (3) @(posedge clk);
        #1;

        for (int i = 0; i < OUTPUTS; i++)
            if (i < 7 || i == OUTPUTS - 1 || i == 7 || i == 17)
                $display("latest_change_ns %s = %0.3f", output_name(i), latest[i]);
`ifdef GATE_LEVEL
        for (int i = 0; i < GATES; i++)
            $display("gate_margin_ns %s = %0.3f", gate_name(i), gate_margin[i]);
`endif
        $display("codes =%s", codes);
        $display("compares = %0d", compares);
        $display("glitches = %0d", glitches);
        $display("mismatches = %0d", mismatches);
        if (compares < 1000)
            $fatal(1, "too few compares");
`ifdef GATE_LEVEL
        if (latest[0] < 0.1)
            $fatal(1, "the SDF delays were not applied");
`endif
        if (glitches != 0 || mismatches != 0)
            $fatal(1, "gate-level check failed");
        $finish(0);
    end

endmodule

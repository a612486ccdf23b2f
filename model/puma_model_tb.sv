// Plays a list of cycles into the channel model and writes each code. Cycle 0
// converts 0 pC for the pedestal trim, as the transistor benches do, and the
// list starts at cycle 1.

`timescale 1ns / 100fs

module puma_model_tb;

    localparam real PERIOD = 9.625;
    localparam real FIRST_TICK = 11.625;
    localparam real CYCLE = 32 * PERIOD;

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
    logic rst_n = 1'b0;
    logic sync = 1'b0;
    logic test = 1'b0;
    logic [9:0] code;
    logic valid;

    puma_channel_model dut (.*);

    initial begin
        #2;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #8 rst_n = 1'b1;

    // cycle list: charge (pC), vtest (V), test mode (0 or 1)
    localparam int CYCLES_MAX = 100000;
    real charges [CYCLES_MAX];
    real vtests [CYCLES_MAX];
    int  tests [CYCLES_MAX];
    int  cycles;
    int  codes [CYCLES_MAX];
    int  out_fd;
    real vpre_guess;

    initial begin : read_cycles
        string path;
        int fd;
        real charge;
        real level;
        int mode;

        if (!$value$plusargs("cycles=%s", path)) begin
            $display("Error: no +cycles=FILE");
            $finish(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("Error: can't open %s", path);
            $finish(1);
        end
        charges[0] = 0.0;
        vtests[0] = 0.0;
        tests[0] = 0;
        cycles = 1;
        while ($fscanf(fd, "%f %f %d", charge, level, mode) == 3) begin
            charges[cycles] = charge;
            vtests[cycles] = level;
            tests[cycles] = mode;
            cycles++;
        end
        $fclose(fd);
        if (cycles < 2) begin
            $display("Error: no cycles in %s", path);
            $finish(1);
        end
        if (!$value$plusargs("out=%s", path)) begin
            $display("Error: no +out=FILE");
            $finish(1);
        end
        out_fd = $fopen(path, "w");
    end

    // first guess from the reset level, as the transistor benches make it
    initial begin
        #1;
        vpre_guess = (dut.csa.vbase - 0.2671875) * 9.0 / 4.0;
        vpre = vpre_guess;
    end

    // cycle n: test mode and vtest before its tick 0, the charge 4 ns after its tick 16
    initial begin
        #(FIRST_TICK - 5);
        for (int n = 0; n < cycles; n++) begin
            test = tests[n] != 0;
            vtest = vtests[n];
            #(16 * PERIOD + 9);
            in = charges[n] * 1e-12 / 10e-9;
            #10 in = 0.0;
            #(16 * PERIOD - 19);
        end
        #(CYCLE);
        $fclose(out_fd);
        $finish;
    end

    // codes; the code of cycle n is out at tick 11 of cycle n + 1
    int cycle_index = 0;
    always @(posedge clk) begin
        #1;
        if (valid) begin
            codes[cycle_index] = code;
            if (cycle_index == 0) begin
                vpre = vpre_guess + (int'(code) - 32) * 0.55 / 1024 * 9.0 / 4.0;
                $fdisplay(out_fd, "trim %0d %0.6f", code, vpre);
            end else begin
                $fdisplay(out_fd, "%0d %0.9f %0.4f %0d %0d", cycle_index, charges[cycle_index],
                    vtests[cycle_index], tests[cycle_index], code);
            end
            cycle_index++;
        end
    end

endmodule

// This is the sequencer and SAR register of one puma-charge channel. A tick
// counter runs through the 32 ticks of a cycle and decodes the CSA reset,
// injector, sampling gate and DAC controls from it, some of them on the falling
// edge of clk. Ticks 1 to 10 convert the held sample, bit 9 first, and tick 11
// puts out the code with a one-tick valid when the sample came from a complete
// cycle.

`timescale 1ns / 1ps

module puma_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sync,
    input  logic       test,
    input  logic       cmp,
    output logic       csa_rst,
    output logic       inj_pre,
    output logic       inj_test,
    output logic       dac_trk,
    output logic       dac_top,
    output logic       dac_park,
    output logic       cmp_strobe,
    output logic [9:0] dac_bit,
    output logic [9:0] code,
    output logic       valid
);

    logic [4:0] tick;
    logic [4:0] tick_next;
    logic       running;
    logic       sample_good;
    logic [9:0] decided;

    logic       reset_rise;
    logic       reset_fall;
    logic       track_rise;
    logic       track_fall;
    logic       precharge_fall;
    logic       strobe_window;

    // Tick counter
    always_comb begin
        if (!running || sync)
            tick_next = 5'd0;
        else
            tick_next = tick + 5'd1;
    end

    // rst_n has no synchroniser here, because the first rising edge after its
    // release starts tick 0 in every channel. It must therefore be released
    // clear of the rising edge of clk. Falling-edge flops see their reset
    // value at D until running is set, so they are safe either way.
    //
    // A sample is only worth a valid code when the CSA went through a whole
    // reset and amplification before it. A sync in ticks 1 to 10 restarts the
    // conversion of the same held sample, so it leaves the flag alone.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            tick        <= 5'd0;
            sample_good <= 1'b0;
        end else begin
            running <= 1'b1;
            tick    <= tick_next;
            if (running && tick == 5'd31)
                sample_good <= 1'b1;
            else if (sync && !(tick >= 5'd1 && tick <= 5'd10))
                sample_good <= 1'b0;
        end
    end

    // Rising-edge controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_rise    <= 1'b1;
            track_rise    <= 1'b1;
            dac_top       <= 1'b1;
            dac_park      <= 1'b0;
            strobe_window <= 1'b0;
            inj_test      <= 1'b0;
        end else begin
            reset_rise    <= tick_next <= 5'd15;
            track_rise    <= tick_next >= 5'd12;
            dac_top       <= tick_next >= 5'd11;
            dac_park      <= tick_next == 5'd11;
            strobe_window <= tick_next >= 5'd1 && tick_next <= 5'd10;
            if (tick_next == 5'd0)
                inj_test <= test;
        end
    end

    // Falling-edge controls
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_fall     <= 1'b1;
            track_fall     <= 1'b1;
            precharge_fall <= 1'b0;
        end else begin
            reset_fall     <= !running || tick <= 5'd15;
            track_fall     <= !running || tick >= 5'd12;
            precharge_fall <= running && tick >= 5'd16;
        end
    end

    // Both flops of a pair never change in the same half period. The falling
    // edge changes csa_rst and dac_trk through clk itself, because a falling-
    // edge flop behind its clock inverter is too late for the outputs' budget,
    // and the falling-edge flop holds the new level before clk turns back. The
    // strobe is gated by clk as well. The gates stay free of glitches as long
    // as the rising-edge flops change after clk has reached them, which
    // flow/corner_sta.tcl checks.
    assign csa_rst    = reset_rise & (reset_fall | ~clk);
    assign dac_trk    = track_rise | (track_fall & clk);
    assign inj_pre    = precharge_fall;
    assign cmp_strobe = strobe_window & ~clk;

    // Successive approximation
    always_comb begin
        decided = dac_bit;
        if (tick >= 5'd1 && tick <= 5'd10)
            decided[5'd10 - tick] = cmp;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dac_bit <= 10'd0;
            code    <= 10'd0;
            valid   <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (tick_next >= 5'd1 && tick_next <= 5'd10) begin
                dac_bit <= decided | (10'd1 << (5'd10 - tick_next));
            end else begin
                dac_bit <= 10'd0;
            end
            if (tick_next == 5'd11) begin
                code  <= decided;
                valid <= sample_good;
            end
        end
    end

endmodule

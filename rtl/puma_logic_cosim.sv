// Single-vector wrapper of puma_logic for ngspice d_cosim

`timescale 1ps / 1ps

module puma_logic_cosim (
    input  wire [0:4]  in,
    output wire [0:27] out
);

    wire csa_rst;
    wire dac_trk;
    wire dac_top;

    // The first node of each vector in the SPICE instance is bit 0 here.
    puma_logic core (
        .clk        (in[0]),
        .rst_n      (in[1]),
        .sync       (in[2]),
        .test       (in[3]),
        .cmp        (in[4]),
        .csa_rst    (csa_rst),
        .inj_pre    (out[1]),
        .inj_test   (out[2]),
        .dac_trk    (dac_trk),
        .dac_top    (dac_top),
        .dac_park   (out[5]),
        .cmp_strobe (out[6]),
        .dac_bit    (out[7:16]),
        .code       (out[17:26]),
        .valid      (out[27])
    );

    // d_cosim holds every output at 0 until Icarus runs, which it never does
    // at an operating point. The three controls that are high in reset leave
    // inverted, and the SPICE instance inverts them back, so the operating
    // point already shows the reset state.
    assign out[0] = ~csa_rst;
    assign out[3] = ~dac_trk;
    assign out[4] = ~dac_top;

    // progress in ngspice's log, a line for every code the next edge puts out
    // Nothing here waits on a delay, since a pending Icarus event could become a
    // time point of the analog run.
    always @(posedge in[0]) begin
        if (in[1] && core.tick_next == 5'd11) begin
            $display("logic: code %0d valid %0d at %0.1f ns", core.decided, core.sample_good, $realtime / 1000.0);
            $fflush;
        end
    end

endmodule

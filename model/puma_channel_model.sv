// puma_channel as a real-number model with the channel's pins. The analog
// pins carry volts, except in, which carries the current drawn from the CSA
// input (A), and ibias, which carries the bias current (A). The SAR logic is
// the product's own RTL.

`timescale 1ns / 1ps

module puma_channel_model (
    input  real        in,
    input  real        vpre,
    input  real        vtest,
    input  real        vrefp,
    input  real        vrefn,
    input  real        vcm,
    input  real        ibias,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sync,
    input  logic       test,
    output logic [9:0] code,
    output logic       valid,
    input  real        vdda,
    input  real        vddd,
    input  real        vss
);

    logic       csa_rst;
    logic       inj_pre;
    logic       inj_test;
    logic       dac_trk;
    logic       dac_top;
    logic       dac_park;
    logic       cmp_strobe;
    logic       cmp;
    logic [9:0] dac_bit;
    real        out;

    puma_csa_model csa (
        .in       (in),
        .vpre     (vpre),
        .vtest    (vtest),
        .csa_rst  (csa_rst),
        .inj_pre  (inj_pre),
        .inj_test (inj_test),
        .out      (out)
    );

    puma_adc_model adc (
        .in         (out),
        .vrefp      (vrefp),
        .vrefn      (vrefn),
        .dac_top    (dac_top),
        .cmp_strobe (cmp_strobe),
        .dac_bit    (dac_bit),
        .cmp        (cmp)
    );

    puma_logic logic_core (
        .clk        (clk),
        .rst_n      (rst_n),
        .sync       (sync),
        .test       (test),
        .cmp        (cmp),
        .csa_rst    (csa_rst),
        .inj_pre    (inj_pre),
        .inj_test   (inj_test),
        .dac_trk    (dac_trk),
        .dac_top    (dac_top),
        .dac_park   (dac_park),
        .cmp_strobe (cmp_strobe),
        .dac_bit    (dac_bit),
        .code       (code),
        .valid      (valid)
    );

endmodule

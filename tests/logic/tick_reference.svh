// Reference sequence of puma_logic, included into its testbenches. It follows
// the tick table edge by edge from the inputs as the flops see them.

logic       ref_running;
int         ref_tick;
logic       ref_good;
logic [9:0] ref_bits;
logic [9:0] ref_code;
logic       ref_valid;
logic       ref_csa_rst;
logic       ref_inj_pre;
logic       ref_inj_test;
logic       ref_dac_trk;
logic       ref_dac_top;
logic       ref_dac_park;
logic       ref_strobe;

task automatic reference_reset();
    ref_running = 1'b0;
    ref_tick = 0;
    ref_good = 1'b0;
    ref_bits = 10'd0;
    ref_code = 10'd0;
    ref_valid = 1'b0;
    ref_csa_rst = 1'b1;
    ref_inj_pre = 1'b0;
    ref_inj_test = 1'b0;
    ref_dac_trk = 1'b1;
    ref_dac_top = 1'b1;
    ref_dac_park = 1'b0;
    ref_strobe = 1'b0;
endtask

task automatic reference_rise(input logic sync_now, input logic test_now, input logic cmp_now);
    if (!ref_running) begin
        ref_running = 1'b1;
        ref_tick = 0;
    end else begin
        if (ref_tick >= 1 && ref_tick <= 10)
            ref_bits[10 - ref_tick] = cmp_now;
        if (ref_tick == 31)
            ref_good = 1'b1;
        else if (sync_now && !(ref_tick >= 1 && ref_tick <= 10))
            ref_good = 1'b0;
        ref_tick = sync_now ? 0 : (ref_tick + 1) % 32;
    end

    ref_valid = 1'b0;
    if (ref_tick == 11) begin
        ref_code = ref_bits;
        ref_valid = ref_good;
    end
    if (ref_tick >= 1 && ref_tick <= 10)
        ref_bits[10 - ref_tick] = 1'b1;
    else
        ref_bits = 10'd0;

    if (ref_tick == 0)
        ref_inj_test = test_now;
    ref_dac_top = ref_tick >= 11;
    ref_dac_park = ref_tick == 11;
    if (ref_tick == 12)
        ref_dac_trk = 1'b1;
    if (ref_tick == 16)
        ref_csa_rst = 1'b0;
    ref_strobe = 1'b0;
endtask

task automatic reference_fall();
    if (ref_tick == 0) begin
        ref_csa_rst = 1'b1;
        ref_inj_pre = 1'b0;
        ref_dac_trk = 1'b0;
    end
    if (ref_tick == 16)
        ref_inj_pre = 1'b1;
    ref_strobe = ref_tick >= 1 && ref_tick <= 10;
endtask

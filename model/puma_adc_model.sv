// Sampler, binary DAC and comparator of the channel as a real-number model.
// The sample is taken when the top plate opens, and each strobe compares it
// with the DAC level of the bits under trial, through the measured bit
// weights, the comparator's offset referred to the sample, a code-dependent
// error and the comparator's input noise.

`timescale 1ns / 1ps

module puma_adc_model (
    input  real        in,
    input  real        vrefp,
    input  real        vrefn,
    input  logic       dac_top,
    input  logic       cmp_strobe,
    input  logic [9:0] dac_bit,
    output logic       cmp
);

    localparam int ERROR_MAX = 64;

    // parameters from the block simulations
    real weight [10];       // bit capacitances, in units of the mean unit
    real weight_rest;       // dummy unit and the rest of the array
    real offset;            // comparator trip point at the sample (V)
    real noise;             // comparator input noise at the sample (V rms)
    real error_level [ERROR_MAX];
    real error_value [ERROR_MAX];
    int  error_points;
    int  seed;

    real sample;
    real level;

    initial begin : read_parameters
        string path;
        string name;
        int fd;
        int bit_index;
        real value;
        real at;

        offset = 0.0;
        noise = 0.0;
        seed = 1;
        error_points = 0;
        weight_rest = -1.0;
        for (int i = 0; i < 10; i++)
            weight[i] = -1.0;
        void'($value$plusargs("seed=%d", seed));
        if (!$value$plusargs("params=%s", path)) begin
            $display("Error: no +params=FILE for the channel model");
            $finish(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("Error: can't open model parameters %s", path);
            $finish(1);
        end
        while ($fscanf(fd, "%s", name) == 1) begin
            if (name == "curve") begin
                void'($fscanf(fd, "%f %f", at, value));
            end else if (name == "adc_error") begin
                void'($fscanf(fd, "%f %f", at, value));
                error_level[error_points] = at;
                error_value[error_points] = value;
                error_points++;
            end else if (name == "dac_weight") begin
                void'($fscanf(fd, "%d %f", bit_index, value));
                weight[bit_index] = value;
            end else begin
                void'($fscanf(fd, "%f", value));
                if (name == "dac_weight_rest")
                    weight_rest = value;
                else if (name == "cmp_offset")
                    offset = value;
                else if (name == "cmp_noise")
                    noise = value;
            end
        end
        $fclose(fd);
        if (weight_rest < 0) begin
            $display("Error: model parameters lack the DAC's weights");
            $finish(1);
        end
        for (int i = 0; i < 10; i++)
            if (weight[i] <= 0) begin
                $display("Error: model parameters lack the weight of bit %0d", i);
                $finish(1);
            end
    end

    // Error at a DAC level, linear between the measured levels
    function automatic real converter_error(real at);
        if (error_points == 0)
            return 0.0;
        if (at <= error_level[0])
            return error_value[0];
        for (int i = 1; i < error_points; i++)
            if (at <= error_level[i])
                return error_value[i - 1] + (error_value[i] - error_value[i - 1])
                    * (at - error_level[i - 1]) / (error_level[i] - error_level[i - 1]);
        return error_value[error_points - 1];
    endfunction

    // Bottom-plate sampling: the trial level is the weights' share of the references
    function automatic real dac_level(logic [9:0] bits);
        real on;
        real total;
        on = 0.0;
        total = weight_rest;
        for (int i = 0; i < 10; i++) begin
            total = total + weight[i];
            if (bits[i])
                on = on + weight[i];
        end
        return vrefn + (vrefp - vrefn) * on / total;
    endfunction

    initial cmp = 1'b0;

    always @(negedge dac_top)
        sample = in;

    // cmp high keeps the bit under trial
    always @(posedge cmp_strobe) begin
        level = dac_level(dac_bit);
        cmp <= sample + noise * $dist_normal(seed, 0, 1000) / 1000.0
            > level + offset + converter_error(level);
    end

endmodule

// Charge-sensitive amplifier with its precharger, as a static real-number
// model. The output follows the charge on the input node through CF, less the
// error of the amplifier's open-loop curve (the input level it needs for each
// output level), which grows where the folded cascode runs out of gain. The
// injector plate steps from vss (or vtest in test mode) to vpre and moves the
// output by Cinj / CF times that step. Settling is not modelled.

`timescale 1ns / 1ps

module puma_csa_model (
    input  real  in,        // current drawn out of the input (A)
    input  real  vpre,
    input  real  vtest,
    input  logic csa_rst,
    input  logic inj_pre,
    input  logic inj_test,
    output real  out
);

    localparam int CURVE_MAX = 4096;

    // parameters from the block simulations
    real vbase;             // output and input level in reset
    real cf;                // feedback capacitance
    real cin;               // input capacitance beside CF: gate and injector
    real cinj;              // injection capacitance
    real cpad;              // detector pad
    real curve_out [CURVE_MAX];
    real curve_in [CURVE_MAX];
    int  curve_points;

    real charge;            // charge drawn out since reset release (C)
    real current;
    realtime last_time;
    real plate;
    real plate_at_release;

    // Parameters
    initial begin : read_parameters
        string path;
        string name;
        int fd;
        real value;
        real level;

        cpad = 40e-12;
        curve_points = 0;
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
                void'($fscanf(fd, "%f %f", level, value));
                curve_out[curve_points] = level;
                curve_in[curve_points] = value;
                curve_points++;
            end else begin
                void'($fscanf(fd, "%f", value));
                if (name == "csa_vbase")
                    vbase = value;
                else if (name == "csa_cf")
                    cf = value;
                else if (name == "csa_cin")
                    cin = value;
                else if (name == "csa_cinj")
                    cinj = value;
                else if (name == "csa_cpad")
                    cpad = value;
            end
        end
        $fclose(fd);
        if (curve_points < 2 || cf <= 0) begin
            $display("Error: model parameters lack the CSA's curve or CF");
            $finish(1);
        end
        table_charge();
    end

    // Output for the net charge: u = Q / CF + e(u) (CF + Cin + Cpad) / CF, where e is
    // the input's move from the baseline. Along the curve the charge that holds
    // each output level is tabled once, and is linear between the points, so a
    // search of the table and one interpolation solve it.
    real held [CURVE_MAX];

    task automatic table_charge();
        real base_input;
        base_input = curve_in[0];
        for (int i = 1; i < curve_points; i++)
            if (curve_out[i] <= vbase)
                base_input = curve_in[i] + (curve_in[i] - curve_in[i - 1])
                    * (vbase - curve_out[i]) / (curve_out[i] - curve_out[i - 1]);
        for (int i = 0; i < curve_points; i++)
            held[i] = cf * (curve_out[i] - vbase)
                - (curve_in[i] - base_input) * (cf + cin + cpad);
        for (int i = 1; i < curve_points; i++)
            if (held[i] <= held[i - 1]) begin
                $display("Error: the CSA's curve does not rise at %f V", curve_out[i]);
                $finish(1);
            end
    endtask

    function automatic real settle(real net_charge);
        int low;
        int high;
        int middle;
        if (net_charge <= held[0])
            return curve_out[0];
        if (net_charge >= held[curve_points - 1])
            return curve_out[curve_points - 1];
        low = 0;
        high = curve_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (held[middle] <= net_charge)
                low = middle;
            else
                high = middle;
        end
        return curve_out[low] + (curve_out[high] - curve_out[low])
            * (net_charge - held[low]) / (held[high] - held[low]);
    endfunction

    task automatic update();
        charge = charge + current * ($realtime - last_time) * 1e-9;
        last_time = $realtime;
        current = in;
        plate = inj_pre ? vpre : (inj_test ? vtest : 0.0);
        if (csa_rst === 1'b1) begin
            charge = 0.0;
            plate_at_release = plate;
            out = vbase;
        end else begin
            out = settle(charge - cinj * (plate - plate_at_release));
        end
    endtask

    initial begin
        charge = 0.0;
        current = 0.0;
        last_time = 0.0;
        plate_at_release = 0.0;
        #0 update();
    end

    always @(in or vpre or vtest or csa_rst or inj_pre or inj_test)
        update();

endmodule

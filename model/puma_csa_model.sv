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
    end

    // Input level for an output level, from the curve (ascending in vout)
    function automatic real input_level(real level);
        int low;
        int high;
        int middle;
        if (level <= curve_out[0])
            return curve_in[0];
        if (level >= curve_out[curve_points - 1])
            return curve_in[curve_points - 1];
        low = 0;
        high = curve_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (curve_out[middle] <= level)
                low = middle;
            else
                high = middle;
        end
        return curve_in[low] + (curve_in[high] - curve_in[low])
            * (level - curve_out[low]) / (curve_out[high] - curve_out[low]);
    endfunction

    // Output for the net charge: u = Q / CF + e(u) (CF + Cin + Cpad) / CF, where e is
    // the input's move from the baseline. e falls as u rises, so bisection finds u.
    function automatic real settle(real net_charge);
        real low;
        real high;
        real middle;
        real error;
        low = curve_out[0];
        high = curve_out[curve_points - 1];
        repeat (60) begin
            middle = (low + high) / 2;
            error = (middle - vbase) - net_charge / cf
                - (input_level(middle) - input_level(vbase)) * (cf + cin + cpad) / cf;
            if (error > 0)
                high = middle;
            else
                low = middle;
        end
        return (low + high) / 2;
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

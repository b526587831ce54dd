// Real-number model of nitro_ref. While en is low vref is clamped to vss, and while boost is high it
// approaches the precharge level with the replica's time constant. At the release of boost vref takes a
// charge step and the loop a decaying current excess, and after that the loop drives vref with the
// smaller of its drive current at that level and its output conductance times the error. Each corner's
// parameters come from short nitro_ref runs at that corner (tb/model_bench.py).

`timescale 1ns / 1ps

module nitro_ref_model #(
    parameter real STEP_NS = 10.0
) (
    input  real  vdda,
    input  real  vss,
    input  logic en,
    input  logic boost,
    output real  vref,
    output real  idda
);

    localparam int DRIVE_POINTS = 4;

    // Corner parameters, read from the file named by +nitro_params=
    real temp_c;
    real temp_ref_c;
    real vset_ref;
    real vset_slope;
    real vset_curve;
    real v_pre;
    real tau_pre_ns;
    real tau_loop_ns;
    real c_out;
    real drive_v[DRIVE_POINTS];
    real drive_i[DRIVE_POINTS];
    real q_release;
    real x_release;
    real tau_x_ns;
    real i_on;
    real i_boost;
    real i_off;

    real v_set;
    real g_out;
    real excess;
    logic boosting;

    task automatic read_params;
        string path;
        string name;
        string line;
        real value;
        int file;
        int count;
        if (!$value$plusargs("nitro_params=%s", path)) $fatal(1, "nitro_ref_model: no +nitro_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "nitro_ref_model: can't open %s", path);
        count = 0;
        while (!$feof(file)) begin
            if ($fgets(line, file) == 0) break;
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "nitro_ref_model: %s: expected 'name value', read '%s'", path, line);
            count++;
            if (name == "temp_c") temp_c = value;
            else if (name == "temp_ref_c") temp_ref_c = value;
            else if (name == "vset_ref") vset_ref = value;
            else if (name == "vset_slope") vset_slope = value;
            else if (name == "vset_curve") vset_curve = value;
            else if (name == "v_pre") v_pre = value;
            else if (name == "tau_pre_ns") tau_pre_ns = value;
            else if (name == "tau_loop_ns") tau_loop_ns = value;
            else if (name == "c_out") c_out = value;
            else if (name == "drive_v0") drive_v[0] = value;
            else if (name == "drive_v1") drive_v[1] = value;
            else if (name == "drive_v2") drive_v[2] = value;
            else if (name == "drive_v3") drive_v[3] = value;
            else if (name == "drive_i0") drive_i[0] = value;
            else if (name == "drive_i1") drive_i[1] = value;
            else if (name == "drive_i2") drive_i[2] = value;
            else if (name == "drive_i3") drive_i[3] = value;
            else if (name == "q_release") q_release = value;
            else if (name == "x_release") x_release = value;
            else if (name == "tau_x_ns") tau_x_ns = value;
            else if (name == "i_on") i_on = value;
            else if (name == "i_boost") i_boost = value;
            else if (name == "i_off") i_off = value;
            else $fatal(1, "nitro_ref_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (count != 23) $fatal(1, "nitro_ref_model: %s holds %0d of the 23 parameters", path, count);
        if (tau_pre_ns <= 0 || tau_loop_ns <= 0 || tau_x_ns <= 0 || c_out <= 0)
            $fatal(1, "nitro_ref_model: %s: time constants and capacitance must be positive", path);
        for (int k = 1; k < DRIVE_POINTS; k++)
            if (drive_v[k] <= drive_v[k-1]) $fatal(1, "nitro_ref_model: %s: drive_v must rise", path);
    endtask

    // Settled output at a temperature
    function automatic real settled(input real temperature);
        real dt;
        dt = temperature - temp_ref_c;
        return vset_ref + vset_slope * dt + vset_curve * dt * dt;
    endfunction

    // Output drive current at a vref level, linear between the measured points and held beyond them
    function automatic real drive(input real v);
        if (v <= drive_v[0]) return drive_i[0];
        for (int k = 1; k < DRIVE_POINTS; k++)
            if (v <= drive_v[k])
                return drive_i[k-1] + (drive_i[k] - drive_i[k-1]) * (v - drive_v[k-1]) / (drive_v[k] - drive_v[k-1]);
        return drive_i[DRIVE_POINTS-1];
    endfunction

    // Loop current into vref once it has settled at a held level
    function automatic real loop_current(input real v);
        real linear;
        linear = g_out * (v_set - v);
        if (v < v_set && drive(v) < linear) return drive(v);
        return linear;
    endfunction

    initial begin
        read_params();
        void'($value$plusargs("nitro_temp=%f", temp_c));
        g_out = c_out / (tau_loop_ns * 1e-9);
        vref = 0.0;
        excess = 0.0;
        boosting = 1'b0;
        idda = i_off;
    end

    // One integration step: exact exponential approach while boosting, forward Euler on the loop after,
    // with steps far shorter than either time constant
    always #(STEP_NS) begin
        v_set = settled(temp_c);
        if (en !== 1'b1) begin
            vref = vss;
            boosting = 1'b0;
            idda = i_off;
        end else if (boost === 1'b1) begin
            vref = vref + (v_pre - vref) * (1.0 - $exp(-STEP_NS / tau_pre_ns));
            boosting = 1'b1;
            idda = i_boost;
        end else begin
            if (boosting) begin
                vref = vref + q_release / c_out;
                excess = x_release;
                boosting = 1'b0;
            end
            vref = vref + (loop_current(vref) + excess) / c_out * STEP_NS * 1e-9;
            excess = excess * $exp(-STEP_NS / tau_x_ns);
            idda = i_on;
        end
    end

    // Supply range of the parameters
    always @(vdda or vss) begin
        if (en === 1'b1 && (vdda - vss < 1.0 || vdda - vss > 1.4))
            $display("nitro_ref_model: warning, vdda of %0.3f V is outside the range the parameters hold for", vdda - vss);
    end

endmodule

// Real-number model of nitro_ref. While en is low vref is clamped to vss, and while boost is high it
// approaches the precharge level in two parts, a fast rise on the boost path and the replica's slow tail. After the release of boost the model has
// two states, as the transistors do: vref on the output capacitance, pulled toward a target that the bias
// loop moves, and the bias loop's own state, which follows vref with the loop's slow time constant. The
// release leaves a charge step on vref, the bias state where the replicas left it and a decaying current
// excess. Far from its settled value the output current is limited by the drive that I_7 allows. Each
// corner's parameters come from short nitro_ref runs at that corner (tb/model_bench.py).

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
    localparam int PARAMETER_COUNT = 28;

    // Corner parameters, read from the file named by +nitro_params=
    real temp_c;
    real temp_ref_c;
    real vset_ref;
    real vset_slope;
    real vset_curve;
    real v_pre;
    real tau_pre_ns;
    real pre_tail;
    real tau_tail_ns;
    real c_out;
    real g_out;
    real kappa;
    real tau_bias_ns;
    real q_release;
    real b_release;
    real e_release;
    real tau_e_ns;
    real drive_v[DRIVE_POINTS];
    real drive_i[DRIVE_POINTS];
    real i_on;
    real i_boost;
    real i_off;

    // States: the precharge's two parts, the distance of the loop's target from the settled value, and
    // the release excess
    real v_set;
    real pre_fast;
    real pre_slow;
    real bias;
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
            else if (name == "pre_tail") pre_tail = value;
            else if (name == "tau_tail_ns") tau_tail_ns = value;
            else if (name == "c_out") c_out = value;
            else if (name == "g_out") g_out = value;
            else if (name == "kappa") kappa = value;
            else if (name == "tau_bias_ns") tau_bias_ns = value;
            else if (name == "q_release") q_release = value;
            else if (name == "b_release") b_release = value;
            else if (name == "e_release") e_release = value;
            else if (name == "tau_e_ns") tau_e_ns = value;
            else if (name == "drive_v0") drive_v[0] = value;
            else if (name == "drive_v1") drive_v[1] = value;
            else if (name == "drive_v2") drive_v[2] = value;
            else if (name == "drive_v3") drive_v[3] = value;
            else if (name == "drive_i0") drive_i[0] = value;
            else if (name == "drive_i1") drive_i[1] = value;
            else if (name == "drive_i2") drive_i[2] = value;
            else if (name == "drive_i3") drive_i[3] = value;
            else if (name == "i_on") i_on = value;
            else if (name == "i_boost") i_boost = value;
            else if (name == "i_off") i_off = value;
            else $fatal(1, "nitro_ref_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (count != PARAMETER_COUNT)
            $fatal(1, "nitro_ref_model: %s holds %0d of the %0d parameters", path, count, PARAMETER_COUNT);
        if (tau_pre_ns <= 0 || tau_tail_ns <= 0 || tau_bias_ns <= 0 || tau_e_ns <= 0 || c_out <= 0 || g_out <= 0)
            $fatal(1, "nitro_ref_model: %s: time constants, capacitance and conductance must be positive", path);
        // Euler steps must stay well inside every time constant
        if (c_out / g_out * 1e9 < 10 * STEP_NS || tau_bias_ns < 10 * STEP_NS || tau_e_ns < 10 * STEP_NS)
            $fatal(1, "nitro_ref_model: %s: a time constant under ten steps of %0.1f ns", path, STEP_NS);
        if (kappa <= -1.0 || kappa >= 1.0)
            $fatal(1, "nitro_ref_model: %s: bias-loop gain kappa must lie between -1 and 1", path);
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

    // Current into vref: the output conductance toward the loop's target plus the excess, never more
    // than the drive while vref is below its settled value
    function automatic real output_current(input real v);
        real linear;
        linear = g_out * (v_set + bias - v) + excess;
        if (v < v_set && linear > drive(v)) return drive(v);
        return linear;
    endfunction

    initial begin
        read_params();
        void'($value$plusargs("nitro_temp=%f", temp_c));
        v_set = settled(temp_c);
        vref = 0.0;
        pre_fast = 0.0;
        pre_slow = 0.0;
        bias = 0.0;
        excess = 0.0;
        boosting = 1'b0;
        idda = i_off;
    end

    // One integration step: exact exponential approach while boosting, forward Euler on both states after
    always #(STEP_NS) begin
        real current;
        v_set = settled(temp_c);
        if (en !== 1'b1) begin
            vref = vss;
            bias = 0.0;
            excess = 0.0;
            boosting = 1'b0;
            idda = i_off;
        end else if (boost === 1'b1) begin
            if (!boosting) begin
                pre_slow = pre_tail;
                pre_fast = v_pre - pre_tail - vref;
            end
            pre_fast = pre_fast * $exp(-STEP_NS / tau_pre_ns);
            pre_slow = pre_slow * $exp(-STEP_NS / tau_tail_ns);
            vref = v_pre - pre_slow - pre_fast;
            boosting = 1'b1;
            idda = i_boost;
        end else begin
            if (boosting) begin
                vref = vref + q_release / c_out;
                bias = b_release;
                excess = e_release;
                boosting = 1'b0;
            end
            current = output_current(vref);
            bias = bias + (kappa * (vref - v_set) - bias) * STEP_NS / tau_bias_ns;
            vref = vref + current / c_out * STEP_NS * 1e-9;
            excess = excess * $exp(-STEP_NS / tau_e_ns);
            idda = i_on;
        end
    end

    // Supply range of the parameters
    always @(vdda or vss) begin
        if (en === 1'b1 && (vdda - vss < 1.0 || vdda - vss > 1.4))
            $display("nitro_ref_model: warning, vdda of %0.3f V is outside the range the parameters hold for", vdda - vss);
    end

endmodule

// Self-checking testbench of nitro_seq driving the real-number model of nitro_ref

`timescale 1ns / 1ps

module seq_tb;

    // Wake-up budget on the 1 MHz clock
    localparam int PERIOD_NS = 1000;
    localparam int EDGE_PHASE_NS = PERIOD_NS / 2;
    localparam int BOOST_FALL_EARLY_NS = 7000;
    localparam int BOOST_FALL_LATE_NS = 8000;
    localparam int READY_RISE_EARLY_NS = 41000;
    localparam int READY_RISE_LATE_NS = 42000;

    // Boost is high for the first 8 rising edges after en, and ready is high from the 42nd on.
    // These counts are typed here and never taken from the design's parameters.
    localparam int BOOST_EDGES = BOOST_FALL_LATE_NS / PERIOD_NS;
    localparam int READY_EDGE = READY_RISE_LATE_NS / PERIOD_NS;

    // A start this close to a rising edge may count that edge or not, so both outcomes pass there
    localparam int NEAR_NS = 3;

    localparam int DEFAULT_EVENTS = 200;
    localparam real BAND = 0.005;
    localparam int SHOWN_FAILURES = 10;

    // Phase sweep
    localparam int SWEEP_NEAR_NS = 5;
    localparam int SWEEP_STRIDE_NS = 7;

    logic clk = 1'b0;
    logic clock_run = 1'b1;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic boost;
    logic ready;
    real  vdda = 1.2;
    real  vss = 0.0;
    real  vref;
    real  idda;

    nitro_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .boost(boost),
        .ready(ready)
    );

    nitro_ref_model ref_model (
        .vdda(vdda),
        .vss(vss),
        .en(en),
        .boost(boost),
        .vref(vref),
        .idda(idda)
    );

    int seed;
    int events = DEFAULT_EVENTS;
    int failures = 0;
    int checks = 0;
    logic armed = 1'b0;

    // Scoreboard state
    // A count starts when en and rst_n are both high. edges_sure holds the rising edges more than
    // NEAR_NS after that start, edges_maybe those from NEAR_NS before it.
    logic   counting = 1'b0;
    longint start_ns = 0;
    longint last_edge_ns = -PERIOD_NS;
    longint last_input_ns = 0;
    int     edges_sure = 0;
    int     edges_maybe = 0;
    logic   clock_was_stopped = 1'b0;
    int     near_starts = 0;

    task automatic update_count;
        if (en === 1'b1 && rst_n === 1'b1) begin
            if (!counting) begin
                counting = 1'b1;
                start_ns = $time;
                edges_sure = 0;
                edges_maybe = (last_edge_ns >= $time - NEAR_NS) ? 1 : 0;
                near_starts += edges_maybe;
                clock_was_stopped = !clock_run;
            end
        end else begin
            counting = 1'b0;
            edges_sure = 0;
            edges_maybe = 0;
        end
    endtask

    // Bench clock
    // Rising edges come only at 500 ns into each period, so a stopped clock resumes in phase. The
    // count is kept here, ahead of the edge, so that it never races the design's flops.
    always begin
        #(EDGE_PHASE_NS);
        if (clock_run) begin
            last_edge_ns = $time;
            if (counting) begin
                edges_maybe++;
                if ($time > start_ns + NEAR_NS) edges_sure++;
                else near_starts++;
            end
            clk = 1'b1;
        end
        #(PERIOD_NS - EDGE_PHASE_NS) clk = 1'b0;
    end

    // Checks
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN_FAILURES) $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic real settled_vref;
        return ref_model.settled(ref_model.temp_c);
    endfunction

    function automatic bit in_band;
        return vref >= settled_vref() * (1.0 - BAND) && vref <= settled_vref() * (1.0 + BAND);
    endfunction

    function automatic bit outputs_match(input int edges);
        return boost === (en === 1'b1 && edges < BOOST_EDGES) && ready === (en === 1'b1 && edges >= READY_EDGE);
    endfunction

    task automatic check_outputs;
        check(!$isunknown(boost) && !$isunknown(ready), $sformatf("boost %b ready %b", boost, ready));
        if (edges_maybe == edges_sure)
            check(outputs_match(edges_sure), $sformatf("boost %b ready %b after %0d edges (en %b rst_n %b)",
                                                       boost, ready, edges_sure, en, rst_n));
        else
            check(outputs_match(edges_sure) || outputs_match(edges_maybe),
                  $sformatf("boost %b ready %b after %0d or %0d edges (en %b rst_n %b)",
                            boost, ready, edges_sure, edges_maybe, en, rst_n));
    endtask

    // A time since the start, widened by NEAR_NS where the first edge is in doubt
    function automatic bit in_window(input longint elapsed, input int early, input int late);
        int slack;
        slack = (edges_maybe != edges_sure) ? NEAR_NS : 0;
        return elapsed >= early - slack && elapsed <= late + slack;
    endfunction

    // Samples half a nanosecond after every edge, every input change and, for a stopped clock,
    // mid-period. Stimulus and edges fall on whole nanoseconds, so a sample never meets them.
    always @(posedge clk)
        if (armed) begin
            #0.5;
            check_outputs();
        end

    initial begin
        #0.5;
        forever begin
            if (armed) check_outputs();
            #(PERIOD_NS);
        end
    end

    always @(en or rst_n)
        if (armed) begin
            #0.5;
            check_outputs();
            if (en !== 1'b1)
                check(boost === 1'b0 && ready === 1'b0, $sformatf("boost %b ready %b with en low", boost, ready));
        end

    // The outputs move only at a rising edge or with en and rst_n
    always @(boost or ready)
        if (armed) begin
            check(!$isunknown(boost) && !$isunknown(ready), $sformatf("boost %b ready %b", boost, ready));
            check($time == last_edge_ns || $time == last_input_ns,
                  $sformatf("boost %b ready %b changed with no clock edge and no input change", boost, ready));
        end

    always @(negedge boost)
        if (armed && en === 1'b1 && rst_n === 1'b1 && !clock_was_stopped)
            check(in_window($time - start_ns, BOOST_FALL_EARLY_NS, BOOST_FALL_LATE_NS),
                  $sformatf("boost fell %0d ns after the start", $time - start_ns));

    real rise_error_pct;
    real worst_error_pct = 0.0;

    always @(posedge ready)
        if (armed) begin
            check($time == last_edge_ns, "ready rose away from a rising clock edge");
            if (en === 1'b1 && rst_n === 1'b1 && !clock_was_stopped)
                check(in_window($time - start_ns, READY_RISE_EARLY_NS, READY_RISE_LATE_NS),
                      $sformatf("ready rose %0d ns after the start", $time - start_ns));
            rise_error_pct = 100.0 * (vref - settled_vref()) / settled_vref();
            if (rise_error_pct < 0.0) rise_error_pct = -rise_error_pct;
            if (rise_error_pct > worst_error_pct) worst_error_pct = rise_error_pct;
            check(in_band(), $sformatf("ready rose with vref at %0.5f V, settled value %0.5f V",
                                       vref, settled_vref()));
        end

    always @(vref)
        if (armed && ready === 1'b1 && en === 1'b1)
            check(in_band(), $sformatf("vref at %0.5f V outside the band while ready was high", vref));

    // Stimulus helpers
    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic wait_ns(input int delay);
        #(delay);
    endtask

    // To a phase (ns after the period's start) a number of periods on, never now or earlier
    task automatic wait_phase(input int periods, input int phase);
        longint target;
        target = ($time / PERIOD_NS + periods) * PERIOD_NS + phase;
        while (target <= $time) target += PERIOD_NS;
        #(target - $time);
    endtask

    task automatic set_en(input logic value);
        last_input_ns = $time;
        en = value;
        update_count();
    endtask

    task automatic set_rst_n(input logic value);
        last_input_ns = $time;
        rst_n = value;
        update_count();
    endtask

    task automatic pulse_reset(input int low_ns);
        set_rst_n(1'b0);
        wait_ns(low_ns);
        set_rst_n(1'b1);
    endtask

    task automatic stop_clock;
        clock_run = 1'b0;
        if (counting) clock_was_stopped = 1'b1;
    endtask

    // Phases of en's edges
    // Every fourth edge lands within SWEEP_NEAR_NS of a rising clock edge, one nanosecond further each
    // time, and the others step across the whole period by SWEEP_STRIDE_NS from a seed-dependent start.
    int phase_offset;
    int rise_steps = 0;
    int fall_steps = 0;

    function automatic int sweep_phase(input int step, input int offset);
        if (step % 4 == 3)
            return EDGE_PHASE_NS - SWEEP_NEAR_NS + (step / 4) % (2 * SWEEP_NEAR_NS + 1);
        return (offset + (step - step / 4) * SWEEP_STRIDE_NS) % PERIOD_NS;
    endfunction

    task automatic next_rise(output int phase);
        phase = sweep_phase(rise_steps, phase_offset);
        rise_steps++;
    endtask

    task automatic next_fall(output int phase);
        phase = sweep_phase(fall_steps, (phase_offset + PERIOD_NS / 3) % PERIOD_NS);
        fall_steps++;
    endtask

    // Stimulus
    localparam int SHORT_PULSE = 0;
    localparam int ABORTED_BOOST = 1;
    localparam int ABORTED_WAKEUP = 2;
    localparam int FULL_WAKEUP = 3;
    localparam int RESET_IN_WAKEUP = 4;
    localparam int STOP_IN_BOOST = 5;
    localparam int STOP_IN_SETTLING = 6;
    localparam int STOPPED_AT_EN = 7;
    localparam int KINDS = 8;

    int kind_count[KINDS];

    function automatic int pick_kind;
        int draw;
        draw = pick(0, 15);
        if (draw < 2) return SHORT_PULSE;
        if (draw < 4) return ABORTED_BOOST;
        if (draw < 7) return ABORTED_WAKEUP;
        if (draw < 10) return FULL_WAKEUP;
        if (draw < 12) return RESET_IN_WAKEUP;
        if (draw < 13) return STOP_IN_BOOST;
        if (draw < 15) return STOP_IN_SETTLING;
        return STOPPED_AT_EN;
    endfunction

    int kind;
    int rise_phase;
    int fall_phase;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "seq_tb: no +seed=N");
        void'($value$plusargs("events=%d", events));
        phase_offset = int'($unsigned(seed) % PERIOD_NS);
        foreach (kind_count[k]) kind_count[k] = 0;

        set_rst_n(1'b0);
        #1 armed = 1'b1;
        check_outputs();
        wait_ns(2 * PERIOD_NS);
        set_rst_n(1'b1);

        for (int event_index = 0; event_index < events; event_index++) begin
            kind = pick_kind();
            kind_count[kind]++;
            next_rise(rise_phase);
            next_fall(fall_phase);

            // Off gap, shorter than a period half the time, sometimes with a reset
            if (pick(0, 9) == 0) begin
                wait_ns(pick(1, 2 * PERIOD_NS));
                pulse_reset(pick(3, 3 * PERIOD_NS));
            end
            if (kind == STOPPED_AT_EN) begin
                wait_ns(pick(1, 2 * PERIOD_NS));
                stop_clock();
            end
            wait_phase(pick(0, 1) ? 0 : pick(1, 30), rise_phase);
            set_en(1'b1);

            case (kind)
                SHORT_PULSE: wait_phase(0, fall_phase);
                ABORTED_BOOST: wait_phase(pick(1, BOOST_EDGES - 2), fall_phase);
                ABORTED_WAKEUP: wait_phase(pick(BOOST_EDGES, READY_EDGE - 3), fall_phase);
                FULL_WAKEUP: wait_phase(pick(READY_EDGE, READY_EDGE + 15), fall_phase);
                RESET_IN_WAKEUP: begin
                    wait_ns(pick(3, (READY_EDGE - 2) * PERIOD_NS));
                    pulse_reset(pick(3, 4 * PERIOD_NS));
                    wait_phase(pick(READY_EDGE, READY_EDGE + 10), fall_phase);
                end
                STOP_IN_BOOST, STOP_IN_SETTLING: begin
                    if (kind == STOP_IN_BOOST) wait_ns(pick(3, (BOOST_EDGES - 2) * PERIOD_NS));
                    else wait_ns(pick((BOOST_EDGES + 1) * PERIOD_NS, (READY_EDGE - 2) * PERIOD_NS));
                    stop_clock();
                    wait_ns(pick(2 * PERIOD_NS, 30 * PERIOD_NS));
                    clock_run = 1'b1;
                    wait_phase(pick(READY_EDGE, READY_EDGE + 10), fall_phase);
                end
                STOPPED_AT_EN: begin
                    wait_ns(pick(2 * PERIOD_NS, 20 * PERIOD_NS));
                    clock_run = 1'b1;
                    wait_phase(pick(READY_EDGE, READY_EDGE + 10), fall_phase);
                end
            endcase
            set_en(1'b0);
        end

        wait_ns(5 * PERIOD_NS);
        $display("events: %0d short pulses, %0d aborted boosts, %0d aborted wake-ups, %0d full, %0d with a reset, %0d with the clock stopped in boost, %0d in settling, %0d at en",
                 kind_count[SHORT_PULSE], kind_count[ABORTED_BOOST], kind_count[ABORTED_WAKEUP],
                 kind_count[FULL_WAKEUP], kind_count[RESET_IN_WAKEUP], kind_count[STOP_IN_BOOST],
                 kind_count[STOP_IN_SETTLING], kind_count[STOPPED_AT_EN]);
        $display("starts within %0d ns of a rising edge: %0d", NEAR_NS, near_starts);
        $display("settled vref %0.5f V at %0.1f C, band %0.1f%%, largest error at a ready rise %0.3f%%",
                 settled_vref(), ref_model.temp_c, 100.0 * BAND, worst_error_pct);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

// Self-checking testbench of nitro_seq driving the real-number model of nitro_ref

`timescale 1ns / 1ps

module seq_tb;

    localparam int PERIOD_NS = 1000;
    localparam int EVENTS = 400;
    localparam int SEED = 5113;
    localparam real BAND = 0.005;
    localparam int SHOWN_FAILURES = 10;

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

    // Edges from en to the fall of boost and the rise of ready, two of them in the synchroniser
    int boost_edge = dut.N_BOOST + 2;
    int ready_edge = dut.N_READY + 2;

    int seed = SEED;
    int failures = 0;
    int checks = 0;
    logic armed = 1'b0;

    // Bench clock
    // Rising edges come only at 500 ns into each period, so a stopped clock resumes in phase
    // and the stimulus can keep clear of every edge.
    always begin
        #(PERIOD_NS / 2) clk = clock_run;
        #(PERIOD_NS / 2) clk = 1'b0;
    end

    // Scoreboard
    int edges = 0;

    always @(posedge clk)
        if (en === 1'b1 && rst_n === 1'b1 && edges < ready_edge) edges++;

    always @(en or rst_n)
        if (!(en === 1'b1 && rst_n === 1'b1)) edges = 0;

    // Checks
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN_FAILURES) $display("FAIL at %0d ns: %s", $time, what);
        end
    endtask

    function automatic real settled_vref;
        return ref_model.settled(ref_model.temp_c);
    endfunction

    function automatic bit in_band;
        return vref >= settled_vref() * (1.0 - BAND) && vref <= settled_vref() * (1.0 + BAND);
    endfunction

    task automatic check_outputs;
        logic boost_expected;
        logic ready_expected;
        boost_expected = en && edges < boost_edge;
        ready_expected = en && edges >= ready_edge;
        check(!$isunknown(boost) && !$isunknown(ready),
              $sformatf("boost %b ready %b after the first reset", boost, ready));
        check(boost === boost_expected,
              $sformatf("boost %b, expected %b after %0d edges (en %b)", boost, boost_expected, edges, en));
        check(ready === ready_expected,
              $sformatf("ready %b, expected %b after %0d edges (en %b)", ready, ready_expected, edges, en));
    endtask

    // One sample a period, 1 ns after the rising edge, whether the clock runs or not
    initial begin
        #(PERIOD_NS / 2 + 1);
        forever begin
            if (armed) check_outputs();
            #(PERIOD_NS);
        end
    end

    real rise_error_pct;
    real worst_error_pct = 0.0;

    always @(posedge ready)
        if (armed) begin
            rise_error_pct = 100.0 * (vref - settled_vref()) / settled_vref();
            if (rise_error_pct < 0.0) rise_error_pct = -rise_error_pct;
            if (rise_error_pct > worst_error_pct) worst_error_pct = rise_error_pct;
            check(in_band(), $sformatf("ready rose with vref at %0.5f V, settled value %0.5f V",
                                       vref, settled_vref()));
        end

    always @(vref)
        if (armed && ready === 1'b1 && en === 1'b1)
            check(in_band(), $sformatf("vref at %0.5f V outside the band while ready was high", vref));

    always @(boost or ready)
        if (armed)
            check(!$isunknown(boost) && !$isunknown(ready),
                  $sformatf("boost %b ready %b after the first reset", boost, ready));

    // Stimulus helpers
    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Every stimulus change is moved 30 ns clear of a rising clock edge and off the model's
    // 10 ns steps. At an edge the synchroniser's release would race the bench's own count, and
    // on a step the model could clamp vref before ready has fallen with en.
    task automatic wait_ns(input int delay);
        longint target;
        target = $time + delay;
        if (target % PERIOD_NS > PERIOD_NS / 2 - 30 && target % PERIOD_NS < PERIOD_NS / 2 + 30)
            target += 60;
        if (target % 10 == 0) target += 3;
        #(target - $time);
    endtask

    task automatic set_en(input logic value);
        en = value;
        #1 check_outputs();
        if (!value) check(boost === 1'b0 && ready === 1'b0,
                          $sformatf("boost %b ready %b just after en fell", boost, ready));
    endtask

    task automatic off_gap;
        if (pick(0, 1)) wait_ns(pick(3, PERIOD_NS - 10));
        else wait_ns(pick(PERIOD_NS, 30 * PERIOD_NS));
    endtask

    task automatic pulse_reset(input int low_ns);
        rst_n = 1'b0;
        #1 check_outputs();
        wait_ns(low_ns);
        rst_n = 1'b1;
        #1 check_outputs();
    endtask

    task automatic stop_clock(input int stopped_ns);
        clock_run = 1'b0;
        wait_ns(stopped_ns);
        clock_run = 1'b1;
    endtask

    // Stimulus
    int kind;
    int aborted_boosts = 0;
    int aborted_wakeups = 0;
    int full_wakeups = 0;
    int resets = 0;
    int clock_stops = 0;

    initial begin
        rst_n = 1'b0;
        #1 armed = 1'b1;
        check_outputs();
        $display("settled vref: %0.5f V at %0.1f C, band %0.1f%%", settled_vref(), ref_model.temp_c, 100.0 * BAND);
        wait_ns(2 * PERIOD_NS);
        rst_n = 1'b1;

        for (int event_index = 0; event_index < EVENTS; event_index++) begin
            off_gap();
            if (pick(0, 9) == 0) begin
                pulse_reset(pick(20, 3 * PERIOD_NS));
                off_gap();
            end

            set_en(1'b1);
            kind = pick(0, 9);
            if (kind < 2) begin
                aborted_boosts++;
                wait_ns(pick(20, (boost_edge - 1) * PERIOD_NS));
            end else if (kind < 4) begin
                aborted_wakeups++;
                wait_ns(pick((boost_edge + 1) * PERIOD_NS, (ready_edge - 1) * PERIOD_NS));
            end else if (kind < 6) begin
                resets++;
                wait_ns(pick(20, (ready_edge - 1) * PERIOD_NS));
                pulse_reset(pick(3, 4 * PERIOD_NS));
                wait_ns(pick(ready_edge * PERIOD_NS, (ready_edge + 20) * PERIOD_NS));
            end else if (kind < 7) begin
                clock_stops++;
                wait_ns(pick(20, boost_edge * PERIOD_NS));
                stop_clock(pick(2 * PERIOD_NS, 30 * PERIOD_NS));
                wait_ns(pick(ready_edge * PERIOD_NS, (ready_edge + 20) * PERIOD_NS));
            end else begin
                full_wakeups++;
                wait_ns(pick(ready_edge * PERIOD_NS, (ready_edge + 30) * PERIOD_NS));
            end
            set_en(1'b0);
        end

        wait_ns(5 * PERIOD_NS);
        $display("events: %0d aborted boosts, %0d aborted wake-ups, %0d full, %0d with reset, %0d with the clock stopped",
                 aborted_boosts, aborted_wakeups, full_wakeups, resets, clock_stops);
        $display("largest vref error at a ready rise: %0.3f%%", worst_error_pct);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule

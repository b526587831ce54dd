// Reset and ready test of nitro_seq, compiled once for each view (RTL, mapped and routed netlists)

`timescale 1ns / 1ps

module seq_reset;

    localparam int PERIOD_NS = 1000;
    localparam int SAMPLE_NS = 100;

    // Ready rises at the 42nd rising clock edge once en and rst_n are both high, so 41.0 to 42.0 us
    // after the later of the two at the 1 MHz clock. These come from the wake-up budget, not from the
    // design's own parameters.
    localparam int READY_EDGE = 42;
    localparam int READY_MIN_NS = 41000;
    localparam int READY_MAX_NS = 42000;

    // en starts high, because a 0 at time zero would already clear every flop of the netlist
    // through its clear gate and hide the unknown start.
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b1;
    wire  boost;
    wire  ready;

    nitro_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .boost(boost),
        .ready(ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // Samples of both outputs, 37 ns off the clock edges
    logic armed = 1'b0;
    int   instants = 0;
    int   unknown = 0;
    int   unknown_unreset = 0;
    int   ready_rises = 0;

    initial begin
        #37;
        forever begin
            if (armed) begin
                instants++;
                if ($isunknown(boost)) unknown++;
                if ($isunknown(ready)) unknown++;
            end else begin
                unknown_unreset += $isunknown(boost) + $isunknown(ready);
            end
            #(SAMPLE_NS);
        end
    end

    // Ready against the clock edges counted since en and rst_n were last both high
    int  edges = 0;
    int  window_rises = 0;
    int  ready_failures = 0;
    int  ready_expected = 0;
    real window_start_ns = 0.0;
    wire active = en & rst_n;

    task automatic close_window;
        if (armed) begin
            if (edges >= READY_EDGE) ready_expected++;
            if (edges >= READY_EDGE && window_rises == 0) begin
                ready_failures++;
                $display("FAIL at %0.1f ns: no ready rise in %0d edges after %0.1f ns",
                         $realtime, edges, window_start_ns);
            end
        end
    endtask

    always @(posedge clk) if (active) edges++;

    always @(active) begin
        if (active === 1'b1) begin
            edges = 0;
            window_rises = 0;
            window_start_ns = $realtime;
        end else begin
            close_window();
            edges = 0;
        end
    end

    // The check waits 1 ns, so that an edge at the very instant of the rise is counted.
    always @(posedge ready) begin
        real rise_ns;
        rise_ns = $realtime;
        #1;
        if (armed && ready === 1'b1) begin
            ready_rises++;
            window_rises++;
            if (active !== 1'b1 || edges != READY_EDGE || window_rises > 1
                || rise_ns - window_start_ns < READY_MIN_NS || rise_ns - window_start_ns > READY_MAX_NS) begin
                ready_failures++;
                $display("FAIL at %0.1f ns: ready rose at edge %0d, %0.1f ns after en and rst_n (rise %0d)",
                         rise_ns, edges, rise_ns - window_start_ns, window_rises);
            end
        end
    end

    task automatic run_periods(input int periods);
        #(periods * PERIOD_NS);
    endtask

    // Waits until OFFSET_NS after the next rising clock edge
    task automatic after_edge(input int offset_ns);
        @(posedge clk);
        #(offset_ns);
    endtask

    task automatic wake(input int on_periods, input int off_ns);
        en = 1'b1;
        run_periods(on_periods);
        en = 1'b0;
        #(off_ns);
    endtask

    initial begin
        // Start without reset, every flop unknown
        run_periods(3);

        // Reset with en high, then with en low
        rst_n = 1'b0;
        armed = 1'b1;
        run_periods(3);
        rst_n = 1'b1;
        run_periods(50);
        en = 1'b0;
        run_periods(2);
        rst_n = 1'b0;
        run_periods(3);
        rst_n = 1'b1;
        run_periods(2);

        // Enable sequences
        wake(50, 3 * PERIOD_NS);
        wake(4, 250);
        wake(20, 30);
        wake(45, 2 * PERIOD_NS);

        // en just after and just before a clock edge, the ends of the 41.0 to 42.0 us window
        after_edge(1);
        wake(44, 0);
        after_edge(PERIOD_NS - 1);
        wake(44, 0);
        after_edge(PERIOD_NS / 2);
        wake(41, 0);

        // Reset in the middle of a wake-up
        en = 1'b1;
        run_periods(10);
        rst_n = 1'b0;
        run_periods(2);
        rst_n = 1'b1;
        run_periods(45);
        en = 1'b0;
        run_periods(3);

        close_window();
        $display("before the first reset: %0d unknown samples", unknown_unreset);
        $display("unknown samples: %0d of %0d (%0d instants, two outputs each), ready rose %0d times",
                 unknown, 2 * instants, instants, ready_rises);
        $display("ready failures: %0d, in %0d windows of %0d edges or more", ready_failures, ready_expected,
                 READY_EDGE);
        $finish;
    end

endmodule

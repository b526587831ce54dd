// Reset test of nitro_seq, compiled once on the RTL and once on the mapped netlist

`timescale 1ns / 1ps

module seq_reset;

    localparam int PERIOD_NS = 1000;
    localparam int SAMPLE_NS = 100;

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

    always @(posedge ready) if (armed) ready_rises++;

    task automatic run_periods(input int periods);
        #(periods * PERIOD_NS);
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

        // Reset in the middle of a wake-up
        en = 1'b1;
        run_periods(10);
        rst_n = 1'b0;
        run_periods(2);
        rst_n = 1'b1;
        run_periods(45);
        en = 1'b0;
        run_periods(3);

        $display("before the first reset: %0d unknown samples", unknown_unreset);
        $display("unknown samples: %0d of %0d (%0d instants, two outputs each), ready rose %0d times",
                 unknown, 2 * instants, instants, ready_rises);
        $finish;
    end

endmodule

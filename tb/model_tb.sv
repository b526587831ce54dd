// NITRO model bench: nitro_seq and the real-number model of nitro_ref, one wake-up at the 1 MHz clock and
// the power-down after it

`timescale 1ns / 1ps

module model_tb;

    localparam real T_EN_NS = 1000.0;
    localparam real T_OFF_NS = 150000.0;
    localparam real T_END_NS = 190000.0;
    localparam real SAMPLE_NS = 50.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic boost;
    logic ready;
    real  vdda = 1.2;
    real  vss = 0.0;
    real  vref;
    real  idda;
    int   trace;
    string trace_path;

    nitro_seq sequencer (.clk(clk), .rst_n(rst_n), .en(en), .boost(boost), .ready(ready));
    nitro_ref_model ref_model (.vdda(vdda), .vss(vss), .en(en), .boost(boost), .vref(vref), .idda(idda));

    // Rising edges at 0.5 us and every microsecond after, as in the transistor benches
    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "model_tb: no +trace=FILE");
        void'($value$plusargs("vdda=%f", vdda));
        trace = $fopen(trace_path, "w");
        if (trace == 0) $fatal(1, "model_tb: can't write %s", trace_path);
        $fdisplay(trace, "time en boost ready vref idda");

        #300 rst_n = 1'b1;
        #(T_EN_NS - 300) en = 1'b1;
        #(T_OFF_NS - T_EN_NS) en = 1'b0;
    end

    always #(SAMPLE_NS) begin
        $fdisplay(trace, "%.9e %0d %0d %0d %.9e %.9e", $realtime * 1e-9, en, boost, ready, vref, idda);
        if ($realtime >= T_END_NS) begin
            $fclose(trace);
            $display("model_vset %.9e", ref_model.v_set);
            $display("model_temp %.6g", ref_model.temp_c);
            // temperature points of the model bench's settled runs
            for (int k = 0; k <= 4; k++)
                $display("model_vset_at %.6g %.9e", 17.5 * k, ref_model.settled(17.5 * k));
            $finish;
        end
    end

endmodule

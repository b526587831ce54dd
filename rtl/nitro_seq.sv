// Wake-up sequencer of the NITRO reference. While en is high, boost holds
// the analog precharge on for N_BOOST clock periods and ready is raised after
// N_READY periods. Both counts start once en has passed a two-flop
// synchroniser, and every flop is cleared asynchronously while en or rst_n is
// low. A re-enable after any gap therefore starts from the first count, and
// without a clock boost stays high and ready stays low.

module nitro_seq #(
    parameter int N_BOOST = 6,
    parameter int N_READY = 40
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic boost,
    output logic ready
);

    localparam int WIDTH = $clog2(N_READY + 1);

    if (N_BOOST < 1 || N_READY <= N_BOOST) begin : g_bad_counts
        $error("nitro_seq needs 1 <= N_BOOST < N_READY");
    end

    logic             clear_n;
    logic             en_meta;
    logic             en_sync;
    logic [WIDTH-1:0] count;
    logic             boost_done;
    logic             ready_done;

    assign clear_n = rst_n & en;

    // Enable synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // The done flags are flops rather than decodes of count, because a
    // decode could glitch boost or ready while several count bits toggle.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count      <= '0;
            boost_done <= 1'b0;
            ready_done <= 1'b0;
        end else if (en_sync) begin
            if (count != WIDTH'(N_READY)) count <= count + 1'b1;
            if (count == WIDTH'(N_BOOST - 1)) boost_done <= 1'b1;
            if (count == WIDTH'(N_READY - 1)) ready_done <= 1'b1;
        end
    end

    // Outputs
    assign boost = en & ~boost_done;
    assign ready = en & ready_done;

endmodule

// Start-up sequencer for the regulator. bias_ok low resets everything
// asynchronously, and its release passes a two-flop synchroniser before the
// counter runs. boost stays high until 12 clock periods after the release and
// READY rises after 24, after which a latch-based gate stops the counter's clock.
module aurel_ctrl (
    input  logic CLK,
    input  logic bias_ok,
    output logic boost,
    output logic READY
);

    localparam int unsigned BOOST_PERIODS = 12;
    localparam int unsigned READY_PERIODS = 24;

    logic [1:0] sync;
    logic       run;
    logic [4:0] count;
    logic       boost_q;
    logic       ready_q;
    logic       enable;
    logic       enable_latched;
    logic       gated_clk;

    // reset synchroniser
    always_ff @(posedge CLK or negedge bias_ok) begin
        if (!bias_ok) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end
    assign run = sync[1];

    // clock gate, transparent while CLK is low
    // The gate enable only ever falls while the logic runs, so the AND never sees the
    // latch open on a slow falling CLK edge with its output rising. run is applied as a
    // synchronous enable on the counter instead.
    assign enable = ~ready_q;
    always_latch begin
        if (!CLK) enable_latched = enable;
    end
    assign gated_clk = CLK & enable_latched;

    // period counter
    always_ff @(posedge gated_clk or negedge bias_ok) begin
        if (!bias_ok) begin
            count   <= '0;
            boost_q <= 1'b1;
            ready_q <= 1'b0;
        end else if (run) begin
            count <= count + 5'd1;
            if (count == 5'(BOOST_PERIODS - 1)) boost_q <= 1'b0;
            if (count == 5'(READY_PERIODS - 1)) ready_q <= 1'b1;
        end
    end

    assign boost = boost_q;
    assign READY = ready_q;

endmodule

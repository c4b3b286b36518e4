// Reference model of aurel_ctrl for the Icarus testbench
module ctrl_model #(
    parameter int unsigned SYNC_STAGES   = 2,
    parameter int unsigned BOOST_PERIODS = 12,
    parameter int unsigned READY_PERIODS = 24
) (
    input  logic        CLK,
    input  logic        bias_ok,
    output logic        boost,
    output logic        READY,
    output logic [4:0]  count,
    output logic        clock_gated
);

    // CLK rising edges since bias_ok rose, held one past READY
    int unsigned edges = 0;

    always @(posedge CLK or negedge bias_ok) begin
        if (!bias_ok)                                  edges <= 0;
        else if (edges <= SYNC_STAGES + READY_PERIODS) edges <= edges + 1;
    end

    assign boost = edges < SYNC_STAGES + BOOST_PERIODS;
    assign READY = edges >= SYNC_STAGES + READY_PERIODS;
    assign count = edges <= SYNC_STAGES                 ? 5'd0 :
                   edges >= SYNC_STAGES + READY_PERIODS ? 5'(READY_PERIODS) :
                                                          5'(edges - SYNC_STAGES);

    // no gated edge may reach the counter from the first CLK edge after READY
    assign clock_gated = edges > SYNC_STAGES + READY_PERIODS;

endmodule

// --------------------------------------------------------------------------
// channel_model.sv
// Behavioural receiver channel for the logic testbench
// --------------------------------------------------------------------------
`timescale 1ns/1ps

module channel_model #(
    parameter real LATENCY_NS = 3.0,
    parameter real CLEAR_NS   = 1.0
) (
    input  logic rearm,
    input  logic echo,
    output logic tout
);

    // The latch powers up set, as the analog one may, and only rearm clears it.
    initial tout = 1'b1;

    // clear while rearm is high
    always @(rearm) begin
        if (rearm !== 1'b0)
            tout <= #(CLEAR_NS) 1'b0;
    end

    // An echo that arrives while rearm is high is lost, because the clear
    // dominates in the analog latches.
    always @(posedge echo) begin
        if (rearm === 1'b0 && tout === 1'b0)
            tout <= #(LATENCY_NS) 1'b1;
    end

endmodule

// --------------------------------------------------------------------------
// rearm_ctrl_cosim.sv
// Vector wrapper of rearm_ctrl for d_cosim
// --------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps one input and one output vector, most significant bit first.
module rearm_ctrl_cosim (
    input  logic [3:0] din,
    output logic [3:0] dout
);

    localparam logic [3:0] HOLDOFF = 4'd10;
    // 1 us of window covers the last echo of the function bench, 450 ns after
    // start, with its holdoff and rearm.
    localparam logic [7:0] WINDOW  = 8'd200;

    logic rearm;

    // rearm leaves inverted because d_cosim outputs start at 0 before Icarus
    // runs, and the bench inverts it back, so rearm is high from time zero.
    assign dout[3] = ~rearm;

    rearm_ctrl control (
        .clk     (din[3]),
        .rst_n   (din[2]),
        .start   (din[1]),
        .hit     (din[0]),
        .holdoff (HOLDOFF),
        .window  (WINDOW),
        .rearm   (rearm),
        .nhits   (dout[2:0])
    );

endmodule

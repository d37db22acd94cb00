// --------------------------------------------------------------------------
// rearm_ctrl_reset_tb.sv
// Reset test of rearm_ctrl for unknown outputs
// --------------------------------------------------------------------------
`timescale 1ns/1ps

module rearm_ctrl_reset_tb;

    localparam real PERIOD_NS = 5.0;

    logic       clk     = 1'bx;
    logic       rst_n   = 1'bx;
    logic       start   = 1'bx;
    logic       hit     = 1'bx;
    logic [3:0] holdoff = 4'bx;
    logic [7:0] window  = 8'bx;
    logic       rearm;
    logic [2:0] nhits;
    logic       clock_on = 1'b0;

    rearm_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .hit     (hit),
        .holdoff (holdoff),
        .window  (window),
        .rearm   (rearm),
        .nhits   (nhits)
    );

    always begin
        wait (clock_on);
        #(PERIOD_NS / 2) clk = 1'b0;
        #(PERIOD_NS / 2) clk = 1'b1;
    end

    // --------------------------------------------------------------------------
    // Sampling
    // --------------------------------------------------------------------------

    logic [3:0] unknown = 4'b0;

    task automatic sample();
        logic [3:0] outputs;
        outputs = {rearm, nhits};
        for (int i = 0; i < 4; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
    endtask

    task automatic sample_cycles(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            sample();
        end
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    int seed = 7;

    initial begin
        // reset with every input unknown and no clock
        #0.5 rst_n = 1'b0;
        #0.5 sample();

        // clock running, inputs still unknown
        clock_on = 1'b1;
        sample_cycles(10);

        // inputs toggling in reset
        repeat (40) begin
            @(posedge clk);
            #1.3;
            start   = $random(seed);
            hit     = $random(seed);
            holdoff = $random(seed);
            window  = $random(seed);
            @(negedge clk);
            sample();
        end

        // release with the controls known and the settings unknown
        @(negedge clk);
        start   = 1'b0;
        hit     = 1'b0;
        holdoff = 4'bx;
        window  = 8'bx;
        #1.1 rst_n = 1'b1;
        sample_cycles(20);

        // one shot with known settings
        holdoff = 4'd10;
        window  = 8'd200;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        #42.1 hit = 1'b1;
        sample_cycles(8);

        // reset again in the holdoff, inputs unknown
        #0.7 rst_n = 1'b0;
        start   = 1'bx;
        hit     = 1'bx;
        holdoff = 4'bx;
        window  = 8'bx;
        #0.5 sample();
        sample_cycles(20);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

// --------------------------------------------------------------------------
// rearm_ctrl.sv
// Rearm timing and hit counter
// --------------------------------------------------------------------------
`timescale 1ns/1ps

module rearm_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       hit,
    input  logic [3:0] holdoff,
    input  logic [7:0] window,
    output logic       rearm,
    output logic [2:0] nhits
);

    logic       hit_meta;
    logic       hit_sync;
    logic       hit_last;
    logic       start_last;
    logic       holding;
    logic [3:0] holdoff_count;
    logic       rearm_extend;
    logic [7:0] window_count;

    logic start_rise;
    logic hit_rise;
    logic holdoff_done;
    logic window_open;
    logic hit_accept;

    // hit synchroniser
    // hit comes straight from tout, so it is asynchronous to clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_meta <= 1'b0;
            hit_sync <= 1'b0;
        end else begin
            hit_meta <= hit;
            hit_sync <= hit_meta;
        end
    end

    // edge detection
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_last   <= 1'b0;
            start_last <= 1'b0;
        end else begin
            hit_last   <= hit_sync;
            start_last <= start;
        end
    end

    assign start_rise   = start && !start_last;
    assign hit_rise     = hit_sync && !hit_last;
    assign holdoff_done = holding && (holdoff_count <= 4'd1);
    assign window_open  = (window_count != 8'd0);
    assign hit_accept   = hit_rise && window_open;

    // listening window
    // The window stays shut after reset and with window = 0, so hits are then
    // neither counted nor followed by a rearm until the next start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= 8'd0;
        end else if (start_rise) begin
            window_count <= window;
        end else if (window_open) begin
            window_count <= window_count - 8'd1;
        end
    end

    // holdoff counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holding       <= 1'b0;
            holdoff_count <= 4'd0;
        end else if (start_rise) begin
            holding       <= 1'b0;
            holdoff_count <= 4'd0;
        end else if (hit_accept && !holding) begin
            holding       <= 1'b1;
            holdoff_count <= holdoff;
        end else if (holdoff_done) begin
            holding       <= 1'b0;
            holdoff_count <= 4'd0;
        end else if (holding) begin
            holdoff_count <= holdoff_count - 4'd1;
        end
    end

    // two-cycle rearm pulse
    // rearm is taken straight from a flop because it clears the analog latches.
    // A holdoff that ends after the window has closed gives no pulse, so the
    // latches keep their last echo until the next start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rearm        <= 1'b1;
            rearm_extend <= 1'b1;
        end else if (start_rise || (holdoff_done && window_open)) begin
            rearm        <= 1'b1;
            rearm_extend <= 1'b1;
        end else begin
            rearm        <= rearm_extend;
            rearm_extend <= 1'b0;
        end
    end

    // hit count since start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nhits <= 3'd0;
        end else if (start_rise) begin
            nhits <= 3'd0;
        end else if (hit_accept && nhits != 3'd7) begin
            nhits <= nhits + 3'd1;
        end
    end

endmodule

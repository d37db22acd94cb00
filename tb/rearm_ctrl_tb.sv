// --------------------------------------------------------------------------
// rearm_ctrl_tb.sv
// Self-checking testbench of rearm_ctrl with a channel model
// --------------------------------------------------------------------------
`timescale 1ns/1ps

module rearm_ctrl_tb;

    // --------------------------------------------------------------------------
    // Settings
    // --------------------------------------------------------------------------

    localparam real PERIOD_NS    = 5.0;
    localparam real LATENCY_NS   = 3.0;
    localparam real SETTLE_NS    = 200.0;
    localparam real ARMED_MIN    = 71.0;
    localparam real ARMED_MAX    = 81.0;
    localparam int  SATURATION   = 7;
    localparam int  RANDOM_SHOTS = 300;

    // --------------------------------------------------------------------------
    // Controller and channel
    // --------------------------------------------------------------------------

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       start   = 1'b0;
    logic       echo    = 1'b0;
    logic [3:0] holdoff = 4'd10;
    logic [7:0] window  = 8'd200;
    logic       hit;
    logic       rearm;
    logic [2:0] nhits;

    always #(PERIOD_NS / 2) clk = ~clk;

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

    channel_model #(.LATENCY_NS(LATENCY_NS)) channel (
        .rearm (rearm),
        .echo  (echo),
        .tout  (hit)
    );

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    // Messages carry no equals sign, because signoff reads every "name = number"
    // line of the log as a figure.
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    string group_name     = "";
    int    group_checks   = 0;
    int    group_failures = 0;

    task automatic begin_group(input string name);
        group_name     = name;
        group_checks   = checks;
        group_failures = failures;
    endtask

    task automatic end_group();
        $display("%-24s %5d checks %5d failed", group_name, checks - group_checks,
                 failures - group_failures);
    endtask

    // --------------------------------------------------------------------------
    // Monitors
    // --------------------------------------------------------------------------

    // times relative to the clock edge that takes start
    realtime origin = 0.0;
    real     rearm_rises[$];
    real     rearm_falls[$];
    real     hit_rises[$];

    always @(posedge rearm) rearm_rises.push_back($realtime - origin);
    always @(negedge rearm) rearm_falls.push_back($realtime - origin);
    always @(posedge hit)   hit_rises.push_back($realtime - origin);

    task automatic clear_monitors();
        rearm_rises.delete();
        rearm_falls.delete();
        hit_rises.delete();
    endtask

    // --------------------------------------------------------------------------
    // Echoes
    // --------------------------------------------------------------------------

    // Echo times are ns after the start edge, in rising order, at least 1.1 ns
    // apart, and never on a multiple of 2.5 ns, so no echo or hit edge ties with
    // a clock edge.
    real echoes[$];

    task automatic play_echoes();
        real elapsed = 0.0;
        foreach (echoes[i]) begin
            #(echoes[i] - elapsed);
            echo = 1'b1;
            #1.0;
            echo = 1'b0;
            elapsed = echoes[i] + 1.0;
        end
    endtask

    // --------------------------------------------------------------------------
    // Expected behaviour
    // --------------------------------------------------------------------------

    int expected_rises[$];
    int expected_count;
    int expected_hits;

    function automatic int first_edge_after(input real time_ns);
        return $rtoi($floor(time_ns / PERIOD_NS)) + 1;
    endfunction

    // edge k is k clock cycles after the start edge
    function automatic bit open_at(input int edge_index, input int window_cycles);
        return edge_index >= 1 && edge_index <= window_cycles;
    endfunction

    // A hit is seen two edges after the first edge that samples it. The latch
    // stays set when the hit or the end of its holdoff falls outside the window.
    task automatic predict(input int holdoff_cycles, input int window_cycles);
        real armed_at = 2 * PERIOD_NS;
        bit  stuck    = 1'b0;
        int  seen_edge;
        int  rise_edge;

        expected_rises.delete();
        expected_rises.push_back(0);
        expected_count = 0;
        expected_hits  = 0;

        foreach (echoes[i]) begin
            if (!stuck && echoes[i] > armed_at) begin
                expected_hits++;
                seen_edge = first_edge_after(echoes[i] + LATENCY_NS) + 2;
                rise_edge = seen_edge + (holdoff_cycles > 1 ? holdoff_cycles : 1);
                if (!open_at(seen_edge, window_cycles)) begin
                    stuck = 1'b1;
                end else begin
                    if (expected_count < SATURATION)
                        expected_count++;
                    if (open_at(rise_edge, window_cycles)) begin
                        expected_rises.push_back(rise_edge);
                        armed_at = (rise_edge + 2) * PERIOD_NS;
                    end else begin
                        stuck = 1'b1;
                    end
                end
            end
        end
    endtask

    // --------------------------------------------------------------------------
    // Shots
    // --------------------------------------------------------------------------

    task automatic fire_start();
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        origin = $realtime;
        clear_monitors();
        fork
            play_echoes();
        join_none
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic compare(input string name, input int holdoff_cycles);
        int  edge_index;
        real delay;

        check(rearm_rises.size() == expected_rises.size(),
              $sformatf("%s: %0d rearm pulses, expected %0d", name,
                        rearm_rises.size(), expected_rises.size()));

        foreach (expected_rises[i]) begin
            if (i < rearm_rises.size()) begin
                edge_index = $rtoi(rearm_rises[i] / PERIOD_NS + 0.5);
                check(edge_index == expected_rises[i]
                      && (rearm_rises[i] - edge_index * PERIOD_NS) < 0.001,
                      $sformatf("%s: rearm pulse %0d rose at %0.3f ns, expected edge %0d",
                                name, i, rearm_rises[i], expected_rises[i]));
                check(i < rearm_falls.size()
                      && (rearm_falls[i] - rearm_rises[i]) > 2 * PERIOD_NS - 0.001
                      && (rearm_falls[i] - rearm_rises[i]) < 2 * PERIOD_NS + 0.001,
                      $sformatf("%s: rearm pulse %0d is not two cycles wide", name, i));
            end
        end

        check(nhits == expected_count,
              $sformatf("%s: nhits %0d, expected %0d", name, nhits, expected_count));
        check(hit_rises.size() == expected_hits,
              $sformatf("%s: %0d hit edges, expected %0d", name, hit_rises.size(),
                        expected_hits));

        // latches armed again after each echo, at the default holdoff
        if (holdoff_cycles == 10) begin
            for (int i = 1; i < rearm_falls.size() && i <= hit_rises.size(); i++) begin
                delay = rearm_falls[i] - (hit_rises[i - 1] - LATENCY_NS);
                check(delay > ARMED_MIN && delay < ARMED_MAX,
                      $sformatf("%s: latches armed %0.3f ns after echo %0d", name, delay,
                                i - 1));
            end
        end
    endtask

    task automatic shot(input string name, input int holdoff_cycles, input int window_cycles);
        real last = 0.0;

        holdoff = holdoff_cycles;
        window  = window_cycles;
        foreach (echoes[i])
            last = echoes[i];

        fire_start();
        #(last + SETTLE_NS);

        predict(holdoff_cycles, window_cycles);
        compare(name, holdoff_cycles);
    endtask

    // --------------------------------------------------------------------------
    // Reset during a shot
    // --------------------------------------------------------------------------

    // Reset is asserted in the holdoff of the first echo. The window stays shut
    // after it, so the next echo sets the latch and is neither counted nor
    // followed by a rearm.
    task automatic reset_in_shot();
        real release_at;

        holdoff = 4'd10;
        window  = 8'd200;
        echoes  = '{40.35, 150.35};
        fire_start();

        #(80.3 - (realtime'($realtime) - origin));
        check(nhits == 3'd1, $sformatf("reset in shot: nhits %0d before reset", nhits));
        rst_n = 1'b0;
        #0.1;
        check(rearm === 1'b1 && nhits === 3'd0, "reset in shot: outputs not reset at once");

        #22.9;
        check(rearm === 1'b1 && nhits === 3'd0, "reset in shot: outputs left reset early");
        rst_n = 1'b1;
        release_at = $realtime - origin;

        #(400.0 - release_at);
        check(rearm_rises.size() == 2 && rearm_falls.size() == 2,
              $sformatf("reset in shot: %0d rearm rises and %0d falls, expected 2 and 2",
                        rearm_rises.size(), rearm_falls.size()));
        if (rearm_falls.size() == 2)
            check(rearm_falls[1] > (first_edge_after(release_at) + 1) * PERIOD_NS - 0.001
                  && rearm_falls[1] < (first_edge_after(release_at) + 1) * PERIOD_NS + 0.001,
                  $sformatf("reset in shot: rearm fell at %0.3f ns", rearm_falls[1]));
        check(hit_rises.size() == 2 && hit === 1'b1,
              "reset in shot: latch not set by the echo after reset");
        check(nhits == 3'd0, $sformatf("reset in shot: nhits %0d after reset", nhits));
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------

    int  holdoff_values[7] = '{0, 1, 2, 3, 5, 10, 15};
    int  seed = 20261;
    int  count;
    real gap;
    real time_ns;

    initial begin
        #23.3;
        rst_n = 1'b1;
        #50.0;

        // function bench shot
        begin_group("function shot");
        echoes = '{47.55, 247.55, 447.55};
        shot("function shot", 10, 200);
        end_group();

        // echo times
        begin_group("echo times");
        for (int i = 0; i < 75; i++) begin
            echoes = '{4.35 + 13.7 * i};
            shot($sformatf("echo time %0.2f", echoes[0]), 10, 200);
        end
        end_group();

        // holdoff values against echo spacing
        begin_group("holdoff and spacing");
        foreach (holdoff_values[j]) begin
            for (int i = 0; i < 34; i++) begin
                echoes = '{30.35, 50.45 + 3.1 * i};
                shot($sformatf("holdoff %0d spacing %0.2f", holdoff_values[j],
                               echoes[1] - echoes[0]), holdoff_values[j], 255);
            end
        end
        end_group();

        // window
        begin_group("window");
        echoes = '{30.35, 150.35};
        shot("window 0", 10, 0);
        echoes = '{40.35, 130.35, 300.35};
        shot("window 40", 10, 40);
        for (int i = 0; i < 50; i++) begin
            echoes = '{60.35 + 2.0 * i, 260.35 + 2.0 * i};
            shot($sformatf("window 30 echo at %0.2f", echoes[0]), 10, 30);
        end
        echoes = '{30.35, 400.35, 800.35, 1200.35};
        shot("window 255", 10, 255);
        end_group();

        // count saturation
        begin_group("count saturation");
        for (int n = 6; n <= 10; n++) begin
            echoes.delete();
            for (int i = 0; i < n; i++)
                echoes.push_back(30.35 + 90.3 * i);
            shot($sformatf("%0d echoes", n), 10, 255);
        end
        end_group();

        // echoes during rearm and just after it
        begin_group("echoes during rearm");
        echoes = '{4.35, 10.45, 80.35, 85.35, 152.35, 160.15};
        shot("echoes during rearm", 10, 200);
        end_group();

        // reset during a shot
        begin_group("reset in shot");
        reset_in_shot();
        echoes = '{47.55, 247.55, 447.55};
        shot("shot after reset", 10, 200);
        end_group();

        // random shots
        begin_group("random shots");
        for (int s = 0; s < RANDOM_SHOTS; s++) begin
            echoes.delete();
            count   = 1 + ($unsigned($random(seed)) % 9);
            time_ns = 0.05;
            for (int i = 0; i < count; i++) begin
                gap     = 1.1 + 0.1 * ($unsigned($random(seed)) % 3000);
                time_ns = time_ns + gap;
                echoes.push_back(time_ns);
            end
            shot($sformatf("random shot %0d", s), $unsigned($random(seed)) % 16,
                 $unsigned($random(seed)) % 256);
        end
        end_group();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

    // Stop a hung run well past the longest sequence so that no figures are printed.
    initial begin
        #5ms;
        $fatal(1, "testbench timed out");
    end

endmodule

`timescale 1ns / 1ps

module fib3x_ctrl_tb;

    localparam int HALF = 40;
    localparam int PERIOD = 2 * HALF;
    // An input edge within a few ns of a rising clk edge leaves the synchroniser's outcome
    // undefined, so every input edge is placed at least GUARD from every point of the clk
    // grid, and an edge that is not counts as a failure.
    localparam int GUARD = 5;
    localparam int SETTLE = 1;
    localparam int SLOT = 5;
    localparam int RANDOM_CYCLES = 300;
    localparam int SEED = 1741;
    localparam int SHOWN = 20;

    logic clk = 1'b0;
    logic en = 1'b1;
    logic rail = 1'b0;
    logic paused = 1'b0;
    wire run;

    string section = "power-up reset";
    logic reset_done = 1'b0;
    int samples = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int run_rises = 0;
    int run_falls = 0;
    int seed = SEED;

    fib3x_ctrl dut (.clk(clk), .en(en), .rail(rail), .run(run));

    // reference model
    // run is high exactly when en and rail are high now and were both high at each of the
    // last two rising clk edges. The synchroniser clears only on a rising clk edge, so a low
    // pulse of en or rail that holds no rising edge (a short glitch, or any pulse while clk is
    // stopped) parks run only while it lasts. From power-up, while en and rail are high, run is
    // unknown until a rising edge has seen one of them low or two rising edges have seen both high.
    int high_edges = 0;
    logic cleared = 1'b0;

    always @(posedge clk)
        if (en && rail) begin
            if (high_edges < 2)
                high_edges++;
        end else begin
            high_edges = 0;
            cleared = 1'b1;
        end

    function automatic logic expected_run();
        if (!(en && rail))
            return 1'b0;
        if (high_edges >= 2)
            return 1'b1;
        return cleared ? 1'b0 : 1'bx;
    endfunction

    task automatic check(input string point);
        logic expected;
        expected = expected_run();
        samples++;
        if (reset_done && $isunknown(run)) begin
            unknown_outputs++;
            if (unknown_outputs <= SHOWN)
                $display("%0d ns, %s, %s: run is %b after reset", $time, section, point, run);
        end
        if (!$isunknown(expected) && run !== expected) begin
            failures++;
            if (failures <= SHOWN)
                $display("%0d ns, %s, %s: run is %b, expected %b", $time, section, point, run, expected);
        end
    endtask

    // clk on a fixed grid of half periods, holding its level while paused
    initial forever begin
        #(HALF - SETTLE);
        check(paused ? "clk stopped" : "before clk edge");
        #SETTLE;
        if (!paused)
            clk = ~clk;
    end

    // input edges
    task automatic input_edge(input string name);
        int phase;
        phase = int'($time % HALF);
        if (phase < GUARD || HALF - phase < GUARD) begin
            failures++;
            $display("%0d ns, %s: %s edge within %0d ns of the clk grid", $time, section, name, GUARD);
        end
        fork
            begin
                #SETTLE;
                check({"after ", name, " edge"});
            end
        join_none
    endtask

    always @(en)
        input_edge("en");

    always @(rail)
        input_edge("rail");

    always @(posedge run)
        run_rises++;

    always @(negedge run)
        run_falls++;

    // stimulus helpers
    // Phases are taken from the clk grid (rising edges at HALF modulo PERIOD), which runs on
    // while clk is paused. Every pause below lasts whole periods, so clk keeps its phase.
    task automatic to_phase(input logic high, input int offset);
        int now;
        int target;
        now = int'($time % PERIOD);
        target = (high ? HALF : 0) + offset;
        #((target - now + PERIOD - 1) % PERIOD + 1);
    endtask

    task automatic cycles(input int count);
        #(count * PERIOD);
    endtask

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    initial begin
        // power-up reset
        repeat (2) @(posedge clk);
        reset_done = 1'b1;
        #SETTLE check("after reset");

        section = "rail rises with en high";
        to_phase(0, 20); rail = 1'b1;
        cycles(4);

        section = "en falls and rises in the high phase";
        to_phase(1, 15); en = 1'b0;
        cycles(3);
        to_phase(1, 25); en = 1'b1;
        cycles(4);

        section = "en falls and rises in the low phase";
        to_phase(0, 10); en = 1'b0;
        cycles(3);
        to_phase(0, 30); en = 1'b1;
        cycles(4);

        section = "short low pulses of en while running";
        to_phase(1, 10); en = 1'b0;
        #3 en = 1'b1;
        cycles(2);
        to_phase(0, 8); en = 1'b0;
        #25 en = 1'b1;
        cycles(2);
        to_phase(0, 30); en = 1'b0;
        #20 en = 1'b1;
        cycles(4);

        section = "short high pulses of en while parked";
        to_phase(1, 20); en = 1'b0;
        cycles(3);
        to_phase(1, 10); en = 1'b1;
        #15 en = 1'b0;
        cycles(2);
        to_phase(0, 6); en = 1'b1;
        #4 en = 1'b0;
        cycles(2);
        to_phase(0, 25); en = 1'b1;
        #30 en = 1'b0;
        cycles(3);

        section = "clk stopped low, en changing";
        to_phase(0, 20); en = 1'b1;
        cycles(4);
        to_phase(0, 10); paused = 1'b1;
        to_phase(1, 20); en = 1'b0;
        to_phase(0, 20); en = 1'b1;
        to_phase(1, 30); en = 1'b0;
        cycles(3);
        to_phase(0, 10); paused = 1'b0;
        cycles(2);
        to_phase(1, 10); en = 1'b1;
        cycles(4);

        section = "clk stopped high, en changing";
        to_phase(1, 10); paused = 1'b1;
        to_phase(0, 20); en = 1'b0;
        cycles(3);
        to_phase(1, 10); paused = 1'b0;
        cycles(2);
        to_phase(1, 20); paused = 1'b1;
        cycles(1);
        to_phase(0, 25); en = 1'b1;
        cycles(3);
        to_phase(1, 20); paused = 1'b0;
        cycles(4);

        section = "rail falls while running and rises again";
        to_phase(1, 20); rail = 1'b0;
        cycles(3);
        to_phase(0, 15); en = 1'b0;
        cycles(1);
        to_phase(1, 25); en = 1'b1;
        cycles(2);
        to_phase(1, 12); rail = 1'b1;
        cycles(4);

        section = "short low pulses of rail while running";
        to_phase(0, 10); rail = 1'b0;
        #15 rail = 1'b1;
        cycles(2);
        to_phase(0, 30); rail = 1'b0;
        #15 rail = 1'b1;
        cycles(4);

        section = "rail falls and rises with en low";
        to_phase(1, 10); en = 1'b0;
        to_phase(0, 10); rail = 1'b0;
        cycles(2);
        to_phase(1, 30); rail = 1'b1;
        cycles(2);
        to_phase(0, 30); en = 1'b1;
        cycles(4);

        section = "rail low pulse while clk is stopped";
        to_phase(0, 20); paused = 1'b1;
        to_phase(1, 15); rail = 1'b0;
        to_phase(0, 5); rail = 1'b1;
        cycles(2);
        to_phase(0, 20); paused = 1'b0;
        cycles(4);

        // random en and rail edges on slots between grid points, each level biased so
        // that run spends time both high and low
        section = "random en and rail edges";
        to_phase(1, 0);
        for (int half = 0; half < 2 * RANDOM_CYCLES; half++)
            for (int slot = 0; slot < HALF / SLOT; slot++) begin
                if (slot > 0) begin
                    if (draw(en ? 40 : 12) == 0)
                        en = !en;
                    if (draw(rail ? 200 : 10) == 0)
                        rail = !rail;
                end
                #SLOT;
            end
        cycles(2);

        $display("run rose %0d times and fell %0d times", run_rises, run_falls);
        $display("ctrl_tb: samples = %0d failures = %0d unknown_outputs = %0d", samples, failures, unknown_outputs);
        $finish;
    end

endmodule

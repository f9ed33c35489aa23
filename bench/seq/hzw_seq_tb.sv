// Self-checking testbench of hzw_seq, with the analog top as a behavioural model.
`timescale 1ns/1ps

module hzw_seq_tb;

    localparam real CLK_NS = 62.5;
    localparam int  ZERO_CYCLES = 16;
    localparam int  AUTOZERO_CYCLES = 12;
    localparam int  TIMEOUT_CYCLES = 4000;
    // Outputs are checked at falling clock edges, and inputs mostly move 10 ns after one, so no
    // input change meets a rising edge unless a case means it to.
    localparam real EDGE_NS = 10.0;
    localparam real SETTLE_NS = 2.0;

    // a posedge inside each state, counted from EN's rise
    localparam int SYNC_EDGE     = 1;
    localparam int AUTOZERO_EDGE = 6;
    localparam int ZERO_EDGE     = AUTOZERO_CYCLES + 4;
    localparam int GAP_EDGE      = ZERO_CYCLES + 3;
    localparam int RUN_EDGE      = ZERO_CYCLES + 8;

    localparam logic [4:0] SLEEP = 5'b00000;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic EN = 1'b1;
    logic BURST = 1'b0;
    logic BIAS_EN, ZERO, AUTOZERO, RELEASE, VALID, OUT;
    int   model_errors;

    hzw_seq dut (
        .CLK(CLK), .RST_N(RST_N), .EN(EN),
        .BIAS_EN(BIAS_EN), .ZERO(ZERO), .AUTOZERO(AUTOZERO), .RELEASE(RELEASE), .VALID(VALID)
    );

    hzw_analog_model #(.CLK_NS(CLK_NS), .ZERO_CYCLES(ZERO_CYCLES)) analog (
        .BIAS_EN(BIAS_EN), .ZERO(ZERO), .AUTOZERO(AUTOZERO), .RELEASE(RELEASE), .BURST(BURST),
        .OUT(OUT), .errors(model_errors)
    );

    // Clearing clock_on suppresses the rising edges only, so CLK stops low and keeps its phase.
    logic clock_on = 1'b1;
    int   clock_edges = 0;

    initial forever begin
        #(CLK_NS / 2);
        if (clock_on)
            CLK = 1'b1;
        #(CLK_NS / 2);
        CLK = 1'b0;
    end

    always @(posedge CLK)
        clock_edges++;

    // edge times of the outputs
    realtime bias_rise = 0.0, zero_rise = 0.0, zero_fall = 0.0, release_rise = 0.0, valid_rise = 0.0;
    realtime autozero_rise = 0.0, autozero_fall = 0.0;
    int out_pulses = 0;

    always @(posedge BIAS_EN)  bias_rise = $realtime;
    always @(posedge ZERO)     zero_rise = $realtime;
    always @(negedge ZERO)     zero_fall = $realtime;
    always @(posedge AUTOZERO) autozero_rise = $realtime;
    always @(negedge AUTOZERO) autozero_fall = $realtime;
    always @(posedge RELEASE) release_rise = $realtime;
    always @(posedge VALID)   valid_rise = $realtime;
    always @(posedge OUT)     out_pulses++;

    // case bookkeeping
    string case_name = "";
    string case_first_miss;
    int    case_misses;
    int    case_model_errors;
    int    failures = 0;
    int    unknown_outputs = 0;
    logic  count_unknowns = 1'b0;

    task automatic begin_case(input string name);
        case_name = name;
        case_misses = 0;
        case_first_miss = "";
        case_model_errors = model_errors;
    endtask

    task automatic miss(input string what);
        if (case_misses == 0)
            case_first_miss = what;
        case_misses++;
    endtask

    task automatic end_case();
        if (model_errors != case_model_errors)
            miss($sformatf("expected no sequence error in the analog model, seen %0d (%s)",
                           model_errors - case_model_errors, analog.last_error));
        if (case_misses == 0)
            $display("%s PASS", case_name);
        else if (case_misses == 1) begin
            failures++;
            $display("%s FAIL: %s", case_name, case_first_miss);
        end else begin
            failures++;
            $display("%s FAIL: %s (%0d mismatches in this case)", case_name, case_first_miss,
                     case_misses);
        end
        case_name = "";
    endtask

    task automatic finish_bench();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    // expected outputs {BIAS_EN, ZERO, AUTOZERO, RELEASE, VALID} after a number of posedges with EN high
    function automatic logic [4:0] expected_after(input int edges);
        if (edges <= 2)
            return 5'b00000;
        if (edges <= AUTOZERO_CYCLES + 2)
            return 5'b11100;
        if (edges <= ZERO_CYCLES + 2)
            return 5'b11000;
        if (edges == ZERO_CYCLES + 3)
            return 5'b10000;
        return 5'b10011;
    endfunction

    function automatic logic differs(input real first, input real second);
        return first - second > 0.001 || second - first > 0.001;
    endfunction

    // Bits are tested one at a time because $isunknown on a concatenation is wrong in Icarus 13.
    function automatic int unknown_bits(input logic [4:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(input string when, input logic [4:0] expected);
        logic [4:0] seen;
        seen = {BIAS_EN, ZERO, AUTOZERO, RELEASE, VALID};
        if (count_unknowns)
            unknown_outputs += unknown_bits(seen);
        if (seen !== expected)
            miss($sformatf("%s, expected %b, seen %b (BIAS_EN ZERO AUTOZERO RELEASE VALID)", when, expected,
                           seen));
    endtask

    // sequences
    task automatic follow_wake(input string what, input int edges);
        for (int edge_count = 1; edge_count <= edges; edge_count++) begin
            @(posedge CLK);
            @(negedge CLK);
            check($sformatf("%s, edge %0d", what, edge_count), expected_after(edge_count));
        end
    endtask

    task automatic expect_steady(input string what, input int cycles, input logic [4:0] expected);
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            @(negedge CLK);
            check($sformatf("%s, %0d cycles later", what, cycle), expected);
        end
    endtask

    task automatic expect_sleep(input string what, input int cycles);
        expect_steady(what, cycles, SLEEP);
    endtask

    task automatic wake(input int edges);
        @(negedge CLK);
        #(EDGE_NS) EN = 1'b1;
        #(SETTLE_NS) check("EN high before any clock edge", SLEEP);
        follow_wake("wake", edges);
    endtask

    task automatic sleep_first();
        @(negedge CLK);
        #(EDGE_NS) EN = 1'b0;
        #(SETTLE_NS) check("EN low", SLEEP);
        expect_sleep("EN low", 2);
    endtask

    // every output cleared with no clock edge since the clearing input fell
    task automatic check_cleared(input string what, input string pin, input int edges_before);
        #(SETTLE_NS);
        check($sformatf("%s, %.0f ns after %s fell", what, SETTLE_NS, pin), SLEEP);
        if (clock_edges != edges_before)
            miss($sformatf("%s, expected no clock edge before the check, seen %0d", what,
                           clock_edges - edges_before));
    endtask

    // called at a falling clock edge
    task automatic drop_enable(input string what);
        int edges_before;
        #(EDGE_NS);
        edges_before = clock_edges;
        EN = 1'b0;
        check_cleared(what, "EN", edges_before);
        expect_sleep(what, 4);
    endtask

    task automatic apply_reset(input string what);
        int edges_before;
        #(EDGE_NS);
        edges_before = clock_edges;
        RST_N = 1'b0;
        count_unknowns = 1'b1;
        check_cleared(what, "RST_N", edges_before);
    endtask

    task automatic release_reset(input string what);
        @(negedge CLK);
        #(EDGE_NS) RST_N = 1'b1;
        #(SETTLE_NS) check($sformatf("%s, RST_N high", what), SLEEP);
        follow_wake($sformatf("%s, wake after RST_N rose", what), RUN_EDGE);
    endtask

    task automatic reset_in_state(input string name, input int edges);
        begin_case(name);
        sleep_first();
        wake(edges);
        apply_reset("RST_N low");
        expect_sleep("RST_N low", 3);
        release_reset("RST_N released");
        end_case();
    endtask

    task automatic enable_fall_in_state(input string name, input int edges);
        begin_case(name);
        sleep_first();
        wake(edges);
        drop_enable("EN fell");
        wake(RUN_EDGE);
        end_case();
    endtask

    task automatic enable_fall_clock_stopped(input string name, input int edges);
        int edges_before;
        begin_case(name);
        sleep_first();
        wake(edges);

        // stop the clock, then drop EN a cycle later
        #(EDGE_NS) clock_on = 1'b0;
        #(CLK_NS);
        check("clock stopped, EN high", expected_after(edges));
        edges_before = clock_edges;
        EN = 1'b0;
        #(SETTLE_NS);
        check($sformatf("clock stopped, %.0f ns after EN fell", SETTLE_NS), SLEEP);
        #(4 * CLK_NS);
        check("clock stopped, four cycles after EN fell", SLEEP);
        if (clock_edges != edges_before)
            miss($sformatf("expected no clock edge while stopped, seen %0d",
                           clock_edges - edges_before));

        clock_on = 1'b1;
        expect_sleep("clock restarted", 3);
        wake(RUN_EDGE);
        end_case();
    endtask

    // BIAS_EN, ZERO and AUTOZERO rise together, the reset opens after AUTOZERO_CYCLES and ZERO
    // falls the remaining cycles later, so the reset's step is sampled into REF
    task automatic check_phase_order();
        if (differs(zero_rise, bias_rise) || differs(autozero_rise, bias_rise))
            miss($sformatf("expected BIAS_EN, ZERO and AUTOZERO together, seen %.1f and %.1f ns after BIAS_EN",
                           zero_rise - bias_rise, autozero_rise - bias_rise));
        if (differs(autozero_fall - autozero_rise, AUTOZERO_CYCLES * CLK_NS))
            miss($sformatf("expected AUTOZERO high for %.1f ns, seen %.1f ns",
                           AUTOZERO_CYCLES * CLK_NS, autozero_fall - autozero_rise));
        if (differs(zero_fall - autozero_fall, (ZERO_CYCLES - AUTOZERO_CYCLES) * CLK_NS))
            miss($sformatf("expected ZERO to fall %.1f ns after AUTOZERO, seen %.1f ns",
                           (ZERO_CYCLES - AUTOZERO_CYCLES) * CLK_NS, zero_fall - autozero_fall));
    endtask

    // a whole wake with EN rising at a given time after a rising clock edge
    task automatic phase_order(input int step, input int steps);
        real offset;
        offset = 4.0 + step * (CLK_NS - 10.0) / (steps - 1);
        begin_case($sformatf("phase_order_%0d", step));
        sleep_first();
        @(posedge CLK);
        #(offset) EN = 1'b1;
        #(SETTLE_NS) check("EN high before any clock edge", SLEEP);
        follow_wake($sformatf("EN %.1f ns after a rising edge", offset), RUN_EDGE);
        check_phase_order();
        end_case();
    endtask

    task automatic normal_sequence();
        int pulses_before;
        begin_case("normal_sequence");
        sleep_first();
        wake(RUN_EDGE);

        // edge times
        check_phase_order();
        if (differs(zero_fall - zero_rise, ZERO_CYCLES * CLK_NS))
            miss($sformatf("expected ZERO high for %.1f ns, seen %.1f ns",
                           ZERO_CYCLES * CLK_NS, zero_fall - zero_rise));
        if (differs(release_rise - zero_fall, CLK_NS))
            miss($sformatf("expected RELEASE %.1f ns after ZERO fell, seen %.1f ns", CLK_NS,
                           release_rise - zero_fall));
        if (differs(valid_rise, release_rise))
            miss($sformatf("expected VALID and RELEASE together, seen %.1f ns apart",
                           valid_rise - release_rise));

        // a 2 us burst, then 1.5 us of quiet
        if (OUT !== 1'b0)
            miss($sformatf("expected OUT low before the burst, seen %b", OUT));
        pulses_before = out_pulses;
        @(negedge CLK);
        #(EDGE_NS) BURST = 1'b1;
        expect_steady("burst started", 32, expected_after(RUN_EDGE));
        #(EDGE_NS) BURST = 1'b0;
        expect_steady("burst ended", 24, expected_after(RUN_EDGE));
        if (out_pulses - pulses_before != 1)
            miss($sformatf("expected one OUT pulse for the burst, seen %0d",
                           out_pulses - pulses_before));
        if (OUT !== 1'b0)
            miss($sformatf("expected OUT low after the burst, seen %b", OUT));
        end_case();
    endtask

    // watchdog
    initial begin
        #(TIMEOUT_CYCLES * CLK_NS);
        if (case_name == "")
            begin_case("bench");
        miss($sformatf("expected the bench to end within %0d cycles, seen a timeout",
                       TIMEOUT_CYCLES));
        end_case();
        finish_bench();
    end

    int stopped_edges;

    initial begin
        // power-up: EN and RST_N high with the clock running, every flop unknown
        begin_case("reset_power_up");
        repeat (4) @(negedge CLK);
        apply_reset("RST_N low after power-up");
        expect_sleep("RST_N low after power-up", 3);
        release_reset("RST_N released after power-up");
        end_case();

        reset_in_state("reset_in_sync", SYNC_EDGE);
        reset_in_state("reset_in_autozero", AUTOZERO_EDGE);
        reset_in_state("reset_in_zero", ZERO_EDGE);
        reset_in_state("reset_in_gap", GAP_EDGE);
        reset_in_state("reset_in_run", RUN_EDGE);

        // reset with the clock stopped
        begin_case("reset_clock_stopped");
        sleep_first();
        wake(RUN_EDGE);
        #(EDGE_NS) clock_on = 1'b0;
        #(CLK_NS - EDGE_NS);
        stopped_edges = clock_edges;
        apply_reset("clock stopped, RST_N low");
        #(4 * CLK_NS);
        check("clock stopped, four cycles after RST_N fell", SLEEP);
        if (clock_edges != stopped_edges)
            miss($sformatf("expected no clock edge while stopped, seen %0d",
                           clock_edges - stopped_edges));
        clock_on = 1'b1;
        expect_sleep("clock restarted in reset", 3);
        release_reset("RST_N released");
        end_case();

        normal_sequence();

        for (int step = 0; step < 8; step++)
            phase_order(step, 8);

        enable_fall_in_state("en_fall_sync", SYNC_EDGE);
        enable_fall_in_state("en_fall_autozero", AUTOZERO_EDGE);
        enable_fall_in_state("en_fall_zero", ZERO_EDGE);
        enable_fall_in_state("en_fall_gap", GAP_EDGE);
        enable_fall_in_state("en_fall_run", RUN_EDGE);

        enable_fall_clock_stopped("en_fall_clock_stopped_autozero", AUTOZERO_EDGE);
        enable_fall_clock_stopped("en_fall_clock_stopped_zero", ZERO_EDGE);
        enable_fall_clock_stopped("en_fall_clock_stopped_run", RUN_EDGE);

        // EN high for 40 ns between two rising edges
        begin_case("en_glitch_between_edges");
        sleep_first();
        @(posedge CLK);
        #5 EN = 1'b1;
        #40 EN = 1'b0;
        expect_sleep("after the glitch", 24);
        end_case();

        // EN high for 30 ns across a rising edge
        begin_case("en_glitch_across_edge");
        sleep_first();
        @(negedge CLK);
        #20 EN = 1'b1;
        #30 EN = 1'b0;
        #(SETTLE_NS) check("EN fell after one edge", SLEEP);
        expect_sleep("after the glitch", 24);
        end_case();

        // EN low for 40 ns in run, between two rising edges
        begin_case("en_low_glitch_run");
        sleep_first();
        wake(RUN_EDGE);
        @(posedge CLK);
        #5 EN = 1'b0;
        #(SETTLE_NS) check("EN low in run", SLEEP);
        #(40 - SETTLE_NS) EN = 1'b1;
        #(SETTLE_NS) check("EN high again", SLEEP);
        follow_wake("wake after the glitch", RUN_EDGE);
        end_case();

        // EN low for 30 ns in run, across a rising edge
        begin_case("en_low_glitch_run_across_edge");
        sleep_first();
        wake(RUN_EDGE);
        @(negedge CLK);
        #20 EN = 1'b0;
        #(SETTLE_NS) check("EN low in run", SLEEP);
        #(30 - SETTLE_NS) EN = 1'b1;
        #(SETTLE_NS) check("EN high again", SLEEP);
        follow_wake("wake after the glitch", RUN_EDGE);
        end_case();

        // EN falls and rises again before the synchroniser has passed it
        begin_case("en_rerise_sync_first");
        sleep_first();
        wake(1);
        #5 EN = 1'b0;
        #(SETTLE_NS) check("EN low after one edge", SLEEP);
        #(15 - SETTLE_NS) EN = 1'b1;
        follow_wake("wake after EN rose again", RUN_EDGE);
        end_case();

        begin_case("en_rerise_sync_second");
        sleep_first();
        wake(2);
        #5 EN = 1'b0;
        #(SETTLE_NS) check("EN low after two edges", SLEEP);
        #(15 - SETTLE_NS) EN = 1'b1;
        follow_wake("wake after EN rose again", RUN_EDGE);
        end_case();

        finish_bench();
    end

endmodule

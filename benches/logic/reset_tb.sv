`timescale 1ns/1ps

// Reset test of the calibration logic: asynchronous reset in every state, in power-down and at power-up
module reset_tb;

    localparam real PERIOD_NS         = 40.0;
    localparam int  SETTLE_CYCLES     = 16;
    localparam int  STEPS             = 6;
    localparam int  LIMAMP_STEP_EDGES = 17;
    localparam int  LIMAMP_STEPS      = 7;
    localparam int  RUN_CYCLES        = 260;
    localparam int  CYCLE_LIMIT       = 60000;

    localparam logic [5:0] RESET_CODE  = 6'b100000;
    localparam logic [6:0] RESET_LTRIM = 7'b1000000;

    typedef enum int {
        SETTLING_FIRST,
        SETTLING_LAST,
        TRIAL_FIRST,
        COMPARE_FIRST,
        TRIAL_MID,
        COMPARE_MID,
        COMPARE_FIRST_END,
        TRIAL_SWAPPED,
        COMPARE_SWAPPED,
        COMPARE_LAST,
        LIMAMP_FIRST,
        LIMAMP_MID,
        LIMAMP_STEP_END,
        LIMAMP_LAST,
        HOLDING,
        ASLEEP_SEARCHING,
        ASLEEP_TRIMMED,
        WAKING_TRIMMED
    } target_t;

    int unknowns = 0;
    int wrong    = 0;
    int cycles   = 0;

    // The main instance powers up with reset high and the clock running, so its flops
    // start unknown until the first assertion.
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       decision;
    logic       data_raw;
    logic [5:0] code;
    logic       half;
    logic       swap;
    logic       compare;
    logic       settle;
    logic       done;
    logic [6:0] ltrim;
    logic       trimmed;

    bit         armed = 0;
    int         since_release = 0;
    logic [7:0] seen = '0;
    real        edge_at = 0.0;

    calibration dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .decision(decision),
        .data_raw(data_raw),
        .code    (code),
        .half    (half),
        .swap    (swap),
        .compare (compare),
        .settle  (settle),
        .done    (done),
        .ltrim   (ltrim),
        .trimmed (trimmed)
    );

    frontend_model #(.SEED(3), .LIMAMP_SEED(4)) model (
        .pd      (pd),
        .code    (code),
        .half    (half),
        .swap    (swap),
        .compare (compare),
        .ltrim   (ltrim),
        .decision(decision),
        .data_raw(data_raw)
    );

    // The cold instance gets reset at power-up with its clock stopped and pd high.
    logic       cold_clk = 1'b0;
    logic       cold_rst_n = 1'bx;
    logic       cold_pd = 1'b1;
    logic       cold_decision;
    logic       cold_data_raw;
    logic [5:0] cold_code;
    logic       cold_half;
    logic       cold_swap;
    logic       cold_compare;
    logic       cold_settle;
    logic       cold_done;
    logic [6:0] cold_ltrim;
    logic       cold_trimmed;
    logic [7:0] cold_seen = '0;
    bit         cold_finished = 0;

    calibration cold (
        .clk     (cold_clk),
        .rst_n   (cold_rst_n),
        .pd      (cold_pd),
        .decision(cold_decision),
        .data_raw(cold_data_raw),
        .code    (cold_code),
        .half    (cold_half),
        .swap    (cold_swap),
        .compare (cold_compare),
        .settle  (cold_settle),
        .done    (cold_done),
        .ltrim   (cold_ltrim),
        .trimmed (cold_trimmed)
    );

    frontend_model #(.SEED(5), .LIMAMP_SEED(6)) cold_model (
        .pd      (cold_pd),
        .code    (cold_code),
        .half    (cold_half),
        .swap    (cold_swap),
        .compare (cold_compare),
        .ltrim   (cold_ltrim),
        .decision(cold_decision),
        .data_raw(cold_data_raw)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk) begin
        edge_at = $realtime;
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("error: no end after %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    task automatic check(input string where, input logic [5:0] code_now, input logic half_now,
                         input logic swap_now, input logic compare_now, input logic settle_now,
                         input logic done_now, input logic [6:0] ltrim_now, input logic trimmed_now,
                         input bit at_reset, inout logic [7:0] seen_now);
        string names[6];
        logic  values[6];
        logic  expected[6];

        names    = '{"half", "swap", "compare", "settle", "done", "trimmed"};
        values   = '{half_now, swap_now, compare_now, settle_now, done_now, trimmed_now};
        expected = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0};

        for (int index = 0; index < 6; index++) begin
            if ($isunknown(values[index])) begin
                if (!seen_now[index]) begin
                    unknowns++;
                    $display("unknown: %s is %b %s", names[index], values[index], where);
                end
                seen_now[index] = 1'b1;
            end else if (at_reset && values[index] !== expected[index]) begin
                wrong++;
                $display("miss: %s is %b %s", names[index], values[index], where);
            end
        end

        if ($isunknown(code_now)) begin
            if (!seen_now[6]) begin
                unknowns++;
                $display("unknown: code is %b %s", code_now, where);
            end
            seen_now[6] = 1'b1;
        end else if (at_reset && code_now !== RESET_CODE) begin
            wrong++;
            $display("miss: code is %b %s", code_now, where);
        end

        if ($isunknown(ltrim_now)) begin
            if (!seen_now[7]) begin
                unknowns++;
                $display("unknown: ltrim is %b %s", ltrim_now, where);
            end
            seen_now[7] = 1'b1;
        end else if (at_reset && ltrim_now !== RESET_LTRIM) begin
            wrong++;
            $display("miss: ltrim is %b %s", ltrim_now, where);
        end
    endtask

    task automatic check_main(input string where, input bit at_reset);
        check(where, code, half, swap, compare, settle, done, ltrim, trimmed, at_reset, seen);
    endtask

    // every clock edge of the main instance once it has been reset
    always @(posedge clk) begin
        #0.5;
        if (rst_n === 1'b1)
            since_release++;
        if (armed) begin
            if (rst_n === 1'b0)
                check_main($sformatf("at a clock edge in reset, pd %b, %0.1f ns", pd, $realtime), 1);
            else if (since_release < SETTLE_CYCLES)
                check_main($sformatf("%0d clock edges after release, pd %b", since_release, pd), 1);
            else
                check_main($sformatf("%0d clock edges after release", since_release), 0);
        end
    end

    task automatic assert_reset(input string where);
        rst_n = 1'b0;
        armed = 1;
        seen  = '0;
        #0.1 check_main($sformatf("0.1 ns after reset %s", where), 1);
    endtask

    task automatic release_reset();
        rst_n         = 1'b1;
        since_release = 0;
        #0.1 check_main($sformatf("0.1 ns after release, pd %b", pd), 1);
    endtask

    // Runs from a release until the logic enters the target state, then resets it
    // phase_ns after that clock edge, for hold_edges clock edges. A reset in power-down
    // keeps pd high through the release, and the next run lowers it after five edges.
    task automatic reset_in(input target_t target, input real phase_ns, input int hold_edges,
                            input real release_ns);
        int   edges;
        int   pulses;
        int   done_edges;
        int   limamp_edges;
        int   asleep_edges;
        int   woken_edges;
        bit   reached;
        bit   raised;
        logic last_compare;
        logic last_swap;
        real  to_next_edge;

        edges        = 0;
        pulses       = 0;
        done_edges   = 0;
        limamp_edges = 0;
        asleep_edges = 0;
        woken_edges  = 0;
        reached      = 0;
        raised       = 0;
        last_compare = 1'b0;
        last_swap    = 1'b0;

        while (!reached && edges < RUN_CYCLES) begin
            @(posedge clk);
            #0.5 edges++;
            if (compare === 1'b1 && last_compare !== 1'b1)
                pulses++;
            if (done === 1'b1)
                done_edges++;
            if (limamp_edges > 0 || (last_swap === 1'b1 && swap === 1'b0))
                limamp_edges++;
            if (raised && pd === 1'b1)
                asleep_edges++;
            else if (raised)
                woken_edges++;
            case (target)
                SETTLING_FIRST:    reached = edges == 1;
                SETTLING_LAST:     reached = edges == SETTLE_CYCLES - 1;
                TRIAL_FIRST:       reached = settle === 1'b0;
                COMPARE_FIRST:     reached = compare === 1'b1;
                TRIAL_MID:         reached = pulses == 3 && compare === 1'b0;
                COMPARE_MID:       reached = pulses == 4 && compare === 1'b1;
                COMPARE_FIRST_END: reached = pulses == STEPS && compare === 1'b1;
                TRIAL_SWAPPED:     reached = pulses == STEPS && compare === 1'b0;
                COMPARE_SWAPPED:   reached = pulses == STEPS + 3 && compare === 1'b1;
                COMPARE_LAST:      reached = pulses == 2 * STEPS && compare === 1'b1;
                LIMAMP_FIRST:      reached = limamp_edges == 1;
                LIMAMP_MID:        reached = limamp_edges == 3 * LIMAMP_STEP_EDGES + 9;
                LIMAMP_STEP_END:   reached = limamp_edges == 4 * LIMAMP_STEP_EDGES;
                LIMAMP_LAST:       reached = limamp_edges == LIMAMP_STEPS * LIMAMP_STEP_EDGES;
                HOLDING:           reached = done_edges == 3;
                ASLEEP_SEARCHING:  reached = asleep_edges == 5;
                ASLEEP_TRIMMED:    reached = asleep_edges == 5;
                WAKING_TRIMMED:    reached = woken_edges == 10;
            endcase
            last_compare = compare;
            last_swap    = swap;

            // a pd pulse after reset in power-down, and the pd of the power-down targets
            if (edges == 5 && pd === 1'b1)
                #14.5 pd = 1'b0;
            else if (!reached && !raised &&
                     ((target == ASLEEP_SEARCHING && limamp_edges == 20) ||
                      ((target == ASLEEP_TRIMMED || target == WAKING_TRIMMED) && done_edges == 2))) begin
                #8.5 pd = 1'b1;
                raised = 1;
            end
            else if (target == WAKING_TRIMMED && asleep_edges == 6 && pd === 1'b1)
                #14.5 pd = 1'b0;
        end
        if (!reached) begin
            wrong++;
            $display("miss: %s not reached within %0d cycles of release", target.name(), RUN_CYCLES);
            return;
        end

        // phase 40 falls on the next clock edge, as the state is left
        if (phase_ns >= PERIOD_NS)
            @(posedge clk);
        else
            #(phase_ns - 0.5);
        assert_reset($sformatf("in %s, %0.1f ns after its clock edge, pd %b", target.name(), phase_ns, pd));

        to_next_edge = edge_at + PERIOD_NS - $realtime;
        if (hold_edges == 0 && to_next_edge > 3.0)
            #2.4;
        else begin
            repeat (hold_edges == 0 ? 1 : hold_edges) @(posedge clk);
            #(release_ns);
        end
        release_reset();
    endtask

    // main instance
    initial begin
        real     phases[6];
        real     releases[5];
        int      holds[3];
        int      scenario;
        target_t target;

        phases   = '{1.0, 9.0, 20.0, 31.0, 39.5, 40.0};
        releases = '{4.0, 15.0, 20.0, 27.0, 38.0};
        holds    = '{0, 1, 3};

        // reset from the unknown power-up state, clock running
        repeat (2) @(posedge clk);
        #13 assert_reset("from power-up, clock running");
        repeat (2) @(posedge clk);
        #15 release_reset();

        scenario = 0;
        target   = target.first();
        do begin
            foreach (phases[phase_index]) begin
                reset_in(target, phases[phase_index], holds[scenario % 3], releases[scenario % 5]);
                scenario++;
            end
            target = target.next();
        end while (target != target.first());

        // the last release must reach done with every output known
        begin
            int edges;
            edges = 0;
            while (done !== 1'b1 && edges < RUN_CYCLES) begin
                @(posedge clk);
                #1 edges++;
                if (edges == 5 && pd === 1'b1)
                    #14 pd = 1'b0;
            end
            if (done !== 1'b1 || trimmed !== 1'b1) begin
                wrong++;
                $display("miss: no done and trimmed within %0d cycles of the last release", RUN_CYCLES);
            end
            repeat (3) @(posedge clk);
            #1;
        end

        wait (cold_finished);
        $display("%0d resets of the running logic, one at power-up with the clock stopped and pd high", scenario + 1);
        $display("reset_failures = %0d", wrong);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // cold instance
    task automatic check_cold(input string where, input bit at_reset);
        check(where, cold_code, cold_half, cold_swap, cold_compare, cold_settle, cold_done, cold_ltrim,
              cold_trimmed, at_reset, cold_seen);
    endtask

    initial begin
        int edges;

        // X to 0 after time zero, so that the flops see a falling edge
        #1 cold_rst_n = 1'b0;
        #0.1 check_cold("at power-up with the clock stopped", 1);

        #48.9;
        fork
            forever #(PERIOD_NS / 2.0) cold_clk = ~cold_clk;
        join_none
        repeat (3) begin
            @(posedge cold_clk);
            #0.5 check_cold("at a clock edge in the power-up reset", 1);
        end

        // pd stays high for ten edges after release, so nothing may move before twelve more
        #14.5 cold_rst_n = 1'b1;
        #0.1 check_cold("0.1 ns after the power-up release", 1);
        edges = 0;
        while (cold_done !== 1'b1 && edges < RUN_CYCLES) begin
            @(posedge cold_clk);
            #0.5 edges++;
            check_cold($sformatf("%0d clock edges after the power-up release", edges), edges < SETTLE_CYCLES + 12);
            if (edges == 10)
                #14.5 cold_pd = 1'b0;
        end
        if (cold_done !== 1'b1 || cold_trimmed !== 1'b1) begin
            wrong++;
            $display("miss: no done and trimmed within %0d cycles of the power-up release", RUN_CYCLES);
        end
        cold_finished = 1;
    end

endmodule

`timescale 1ns/1ps

// Self-checking testbench of the offset trim searches around the front-end model
module calibration_tb;

    localparam real PERIOD_NS     = 40.0;
    localparam real STEP_MV       = 1.55;
    localparam int  NOISE_UV      = 50;
    localparam int  SETTLE_CYCLES = 16;
    localparam int  STEPS         = 6;
    localparam int  SEARCHES      = 2;
    localparam int  DONE_EDGE     = SETTLE_CYCLES + 2 * STEPS * SEARCHES;
    localparam int  RUN_CYCLES    = 56;
    localparam int  HOLD_CYCLES   = 4;
    localparam int  CYCLE_LIMIT   = 120000;

    // Decisions closer to the threshold than five sigma of the comparator noise can go either
    // way, so the search may end on either side of such a boundary.
    localparam real AMBIGUOUS_MV = 5.0 * NOISE_UV / 1000.0;

    // A decision inside the noise band can move each search one code past its noiseless end,
    // by at most the band at that code, and the held code is the mean of both searches, so the
    // band adds once to the half step.
    localparam real RESIDUAL_LIMIT_MV = STEP_MV / 2.0 + AMBIGUOUS_MV;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision;
    logic [5:0] code;
    logic       half;
    logic       swap;
    logic       compare;
    logic       settle;
    logic       done;

    int  draw_seed = 7;
    int  failures = 0;
    int  runs = 0;
    int  ambiguous_runs = 0;
    int  residual_runs = 0;
    int  cycles = 0;
    int  earliest_done = 0;
    int  latest_done = 0;
    real worst_residual_mv = 0.0;
    real worst_offset_mv = 0.0;
    real worst_comparator_mv = 0.0;

    calibration dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .decision(decision),
        .code    (code),
        .half    (half),
        .swap    (swap),
        .compare (compare),
        .settle  (settle),
        .done    (done)
    );

    frontend_model #(
        .STEP_MV (STEP_MV),
        .NOISE_UV(NOISE_UV),
        .SEED    (11)
    ) model (
        .code    (code),
        .half    (half),
        .swap    (swap),
        .compare (compare),
        .decision(decision)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            $display("error: no end after %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    // Closed form of a correct search. With half low, code c puts offset - 1.55 mV * (c - 31.75)
    // on the output. The first search keeps a trial bit while that plus the comparator offset is
    // positive, the second while it stays above the comparator offset, so each ends on the
    // highest code below threshold_mv / STEP_MV + 31.75 (threshold = offset plus or minus the
    // comparator offset), or on 0.
    function automatic real position(input real threshold_mv);
        return threshold_mv / STEP_MV + 31.75;
    endfunction

    function automatic int searched_code(input real threshold_mv);
        real highest;
        highest = $ceil(position(threshold_mv)) - 1.0;
        if (highest < 0.0)
            return 0;
        if (highest > 63.0)
            return 63;
        return int'(highest);
    endfunction

    // no clipping at either end, noise band included
    function automatic bit inside_range(input real threshold_mv);
        return position(threshold_mv - AMBIGUOUS_MV) > 0.0 && position(threshold_mv + AMBIGUOUS_MV) <= 64.0;
    endfunction

    task automatic miss(input real offset_mv, input real comparator_mv, input string what);
        failures++;
        $display("miss: offset %0.3f mV, comparator %0.3f mV: %s", offset_mv, comparator_mv, what);
    endtask

    task automatic check_search(input real offset_mv, input real comparator_mv, input int search,
                                input int found);
        real threshold_mv;
        int  lowest;
        int  highest;

        threshold_mv = search == 0 ? offset_mv + comparator_mv : offset_mv - comparator_mv;
        lowest       = searched_code(threshold_mv - AMBIGUOUS_MV);
        highest      = searched_code(threshold_mv + AMBIGUOUS_MV);
        if (lowest != highest)
            ambiguous_runs++;
        if (found >= lowest && found <= highest)
            return;
        if (lowest == highest)
            miss(offset_mv, comparator_mv,
                 $sformatf("search %0d ended on %0d, expected %0d", search + 1, found, lowest));
        else
            miss(offset_mv, comparator_mv,
                 $sformatf("search %0d ended on %0d, expected %0d or %0d", search + 1, found, lowest, highest));
    endtask

    task automatic calibrate(input real offset_mv, input real comparator_mv);
        int          edges;
        int          pulses;
        int          pulse_cycles;
        int          settle_cycles;
        int          done_edge;
        int          search;
        int          bit_position;
        int          found[SEARCHES];
        bit          settle_fell;
        bit          seen_unknown;
        logic        last_compare;
        logic        expected_swap;
        logic        kept;
        logic [10:0] outputs;
        logic [5:0]  reference;
        logic [5:0]  held_code;
        logic        held_half;
        logic [6:0]  sum;
        real         residual_mv;

        runs++;

        // reset mid-cycle, released in the low phase
        @(posedge clk);
        #5 rst_n = 1'b0;
        model.offset_mv            = offset_mv;
        model.comparator_offset_mv = comparator_mv;
        model.compares             = 0;
        model.unsettled            = 0;
        @(posedge clk);
        #15 rst_n = 1'b1;

        edges         = 0;
        pulses        = 0;
        pulse_cycles  = 0;
        settle_cycles = 0;
        done_edge     = 0;
        settle_fell   = 0;
        seen_unknown  = 0;
        last_compare  = 1'b0;
        reference     = 6'b100000;
        found         = '{-1, -1};
        held_code     = 'x;
        held_half     = 1'bx;

        while (edges < RUN_CYCLES && !(done_edge > 0 && edges >= done_edge + HOLD_CYCLES)) begin
            @(posedge clk);
            #1 edges++;

            // Icarus 13 can read $isunknown of a concatenation as 1 with every bit known
            outputs = {code, half, swap, compare, settle, done};
            if ($isunknown(outputs)) begin
                if (!seen_unknown)
                    miss(offset_mv, comparator_mv,
                         $sformatf("unknown output after cycle %0d (code %b, half %b, swap %b, compare %b, settle %b, done %b)",
                                   edges, code, half, swap, compare, settle, done));
                seen_unknown = 1;
            end

            // settle
            if (settle === 1'b1) begin
                if (settle_fell)
                    miss(offset_mv, comparator_mv, $sformatf("settle high again in cycle %0d", edges));
                else
                    settle_cycles++;
            end else if (settle === 1'b0 && !settle_fell) begin
                settle_fell = 1;
                if (settle_cycles != SETTLE_CYCLES - 1)
                    miss(offset_mv, comparator_mv,
                         $sformatf("settle fell at clock edge %0d, not %0d", edges, SETTLE_CYCLES));
            end

            // compare pulses and the trial code of each
            if (compare === 1'b1) begin
                if (settle !== 1'b0)
                    miss(offset_mv, comparator_mv, $sformatf("compare high while settling, cycle %0d", edges));
                if (done === 1'b1)
                    miss(offset_mv, comparator_mv, $sformatf("compare high after done, cycle %0d", edges));
                if (last_compare !== 1'b1) begin
                    if (pulses < SEARCHES * STEPS && code !== reference)
                        miss(offset_mv, comparator_mv,
                             $sformatf("compare %0d on code %b, expected %b", pulses + 1, code, reference));
                    pulses++;
                end
                pulse_cycles++;
            end else if (last_compare === 1'b1) begin
                if (pulse_cycles != 1)
                    miss(offset_mv, comparator_mv,
                         $sformatf("compare pulse %0d lasted %0d cycles", pulses, pulse_cycles));
                pulse_cycles = 0;

                // the logic took the decision on this edge
                if (pulses <= SEARCHES * STEPS) begin
                    search       = (pulses - 1) / STEPS;
                    bit_position = STEPS - 1 - (pulses - 1) % STEPS;
                    if ($isunknown(decision))
                        miss(offset_mv, comparator_mv, $sformatf("decision %b after compare %0d", decision, pulses));
                    kept                    = search == 0 ? decision : !decision;
                    reference[bit_position] = kept;
                    if (bit_position > 0) begin
                        reference[bit_position - 1] = 1'b1;
                    end else begin
                        found[search] = $isunknown(reference) ? -1 : int'(reference);
                        reference     = 6'b100000;
                    end
                end
            end

            // swap rises as the first search ends and falls with done, half stays low until done
            expected_swap = done !== 1'b1 && (pulses > STEPS || (pulses == STEPS && compare === 1'b0));
            if (swap !== expected_swap)
                miss(offset_mv, comparator_mv,
                     $sformatf("swap %b after %0d compare pulses, cycle %0d", swap, pulses, edges));
            if (done !== 1'b1 && half !== 1'b0)
                miss(offset_mv, comparator_mv, $sformatf("half %b before done, cycle %0d", half, edges));

            // done and hold
            if (done_edge == 0 && done === 1'b1) begin
                done_edge = edges;
                held_code = code;
                held_half = half;
                if (done_edge != DONE_EDGE)
                    miss(offset_mv, comparator_mv,
                         $sformatf("done at clock edge %0d after release, not %0d", done_edge, DONE_EDGE));
                if (pulses != SEARCHES * STEPS)
                    miss(offset_mv, comparator_mv, $sformatf("done after %0d compare pulses", pulses));
                if (!(last_compare === 1'b1 && compare === 1'b0))
                    miss(offset_mv, comparator_mv, "done did not rise as the last compare ended");
            end else if (done_edge > 0) begin
                if (done !== 1'b1)
                    miss(offset_mv, comparator_mv, $sformatf("done fell in cycle %0d", edges));
                if (code !== held_code || half !== held_half)
                    miss(offset_mv, comparator_mv,
                         $sformatf("code and half moved from %0d, %b to %0d, %b after done",
                                   held_code, held_half, code, half));
            end

            last_compare = compare;
        end

        if (done_edge == 0) begin
            miss(offset_mv, comparator_mv, $sformatf("no done within %0d cycles of reset", RUN_CYCLES));
            return;
        end
        if (earliest_done == 0 || done_edge < earliest_done)
            earliest_done = done_edge;
        if (done_edge > latest_done)
            latest_done = done_edge;
        if (model.compares != SEARCHES * STEPS)
            miss(offset_mv, comparator_mv, $sformatf("the comparator fired %0d times", model.compares));
        if (model.unsettled != 0)
            miss(offset_mv, comparator_mv, "code, half or swap changed within a cycle before or during a compare");
        if (found[0] < 0 || found[1] < 0 || $isunknown(held_code) || $isunknown(held_half))
            return;

        // each search against its closed form
        check_search(offset_mv, comparator_mv, 0, found[0]);
        check_search(offset_mv, comparator_mv, 1, found[1]);

        // held value from the two searches
        sum = 7'(found[0] + found[1] + 1);
        if (held_code !== sum[6:1] || held_half !== sum[0])
            miss(offset_mv, comparator_mv,
                 $sformatf("held code %0d, half %b after searches %0d and %0d, expected %0d, %b",
                           held_code, held_half, found[0], found[1], sum[6:1], sum[0]));

        // residual, wherever neither search reached an end of the range
        if (!inside_range(offset_mv + comparator_mv) || !inside_range(offset_mv - comparator_mv))
            return;
        residual_mv = model.output_mv(held_code, held_half);
        residual_runs++;
        if (magnitude(residual_mv) > magnitude(worst_residual_mv)) begin
            worst_residual_mv   = residual_mv;
            worst_offset_mv     = offset_mv;
            worst_comparator_mv = comparator_mv;
        end
        if (magnitude(residual_mv) > RESIDUAL_LIMIT_MV)
            miss(offset_mv, comparator_mv,
                 $sformatf("residual %0.3f mV at code %0d, half %b", residual_mv, held_code, held_half));
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real comparator_draw();
        return $dist_uniform(draw_seed, -6000, 6000) / 1000.0;
    endfunction

    initial begin
        real boundary_mv;
        real comparator_mv;
        real end_comparators[7];

        end_comparators = '{-8.0, -4.0, -1.0, 0.0, 1.0, 4.0, 8.0};

        // sweep across the trim range and beyond both ends
        for (int step = -280; step <= 280; step++)
            calibrate(step * 0.25, comparator_draw());

        // comparator offsets up to 10 mV of either sign across the range
        for (int comparator = -10; comparator <= 10; comparator++)
            for (int offset = -60; offset <= 60; offset += 5)
                calibrate(real'(offset), real'(comparator));

        // just beside and on every code boundary of either search
        for (int boundary = 1; boundary <= 63; boundary++) begin
            comparator_mv = comparator_draw();
            boundary_mv   = STEP_MV * (boundary - 31.75) - comparator_mv;
            calibrate(boundary_mv - AMBIGUOUS_MV - 0.1, comparator_mv);
            calibrate(boundary_mv, comparator_mv);
            calibrate(boundary_mv + AMBIGUOUS_MV + 0.1, comparator_mv);

            comparator_mv = comparator_draw();
            boundary_mv   = STEP_MV * (boundary - 31.75) + comparator_mv;
            calibrate(boundary_mv - AMBIGUOUS_MV - 0.1, comparator_mv);
            calibrate(boundary_mv, comparator_mv);
            calibrate(boundary_mv + AMBIGUOUS_MV + 0.1, comparator_mv);
        end

        // near both ends of the range, where one search can clip and the other not
        foreach (end_comparators[index])
            for (int shift = -3; shift <= 3; shift++) begin
                calibrate(STEP_MV * -31.75 + shift, end_comparators[index]);
                calibrate(STEP_MV * 32.25 + shift, end_comparators[index]);
            end

        // far outside and ideal
        calibrate(-200.0, comparator_draw());
        calibrate(-100.0, comparator_draw());
        calibrate(0.0, 0.0);
        calibrate(0.0, -8.0);
        calibrate(0.0, 8.0);
        calibrate(100.0, comparator_draw());
        calibrate(200.0, comparator_draw());

        $display("%0d calibrations, %0d searches with a decision inside the noise band", runs, ambiguous_runs);
        $display("done at clock edge %0d to %0d after release, %0.2f us at the latest",
                 earliest_done, latest_done, latest_done * PERIOD_NS / 1000.0);
        $display("worst residual %0.3f mV of %0d inside the range (limit %0.3f mV), offset %0.3f mV, comparator %0.3f mV",
                 worst_residual_mv, residual_runs, RESIDUAL_LIMIT_MV, worst_offset_mv, worst_comparator_mv);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

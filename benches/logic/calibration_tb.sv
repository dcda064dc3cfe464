`timescale 1ns/1ps

// Self-checking testbench of the offset trim search around the front-end model
module calibration_tb;

    localparam real PERIOD_NS     = 40.0;
    localparam real STEP_MV       = 1.55;
    localparam int  NOISE_UV      = 50;
    localparam int  SETTLE_CYCLES = 8;
    localparam int  STEPS         = 6;
    localparam int  RUN_CYCLES    = 40;
    localparam int  HOLD_CYCLES   = 4;
    localparam int  CYCLE_LIMIT   = 60000;

    // Decisions closer to the threshold than five sigma of the comparator noise can go either
    // way, so the search may end on either side of such a boundary.
    localparam real AMBIGUOUS_MV = 5.0 * NOISE_UV / 1000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       decision;
    logic [5:0] code;
    logic       compare;
    logic       settle;
    logic       done;

    int  seed = 7;
    int  failures = 0;
    int  runs = 0;
    int  ambiguous_runs = 0;
    int  cycles = 0;

    calibration dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .decision(decision),
        .code    (code),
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

    // Closed form of a correct search. Code c reads 1 while c < input_mv / STEP_MV + 31.25
    // (mid-scale 31.5, less the quarter step of the half unit), and the search ends on the
    // highest code that reads 1, or on 0.
    function automatic int searched_code(input real input_mv);
        real position;
        position = $ceil(input_mv / STEP_MV + 31.5 - 0.25) - 1.0;
        if (position < 0.0)
            return 0;
        if (position > 63.0)
            return 63;
        return int'(position);
    endfunction

    // no clipping at either end
    function automatic bit inside_range(input real input_mv);
        real position;
        position = input_mv / STEP_MV + 31.5 - 0.25;
        return position > 0.0 && position <= 64.0;
    endfunction

    task automatic miss(input real offset_mv, input real comparator_mv, input string what);
        failures++;
        $display("miss: offset %0.3f mV, comparator %0.3f mV: %s", offset_mv, comparator_mv, what);
    endtask

    task automatic calibrate(input real offset_mv, input real comparator_mv);
        int         edges;
        int         pulses;
        int         pulse_cycles;
        int         settle_cycles;
        int         done_edge;
        bit         settle_fell;
        bit         seen_unknown;
        logic       last_compare;
        logic [8:0] outputs;
        logic [5:0] held_code;
        int         lowest;
        int         highest;
        real        residual_mv;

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
        held_code     = 'x;

        while (edges < RUN_CYCLES && !(done_edge > 0 && edges >= done_edge + HOLD_CYCLES)) begin
            @(posedge clk);
            #1 edges++;

            // Icarus 13 can read $isunknown of a concatenation as 1 with every bit known
            outputs = {code, compare, settle, done};
            if ($isunknown(outputs)) begin
                if (!seen_unknown)
                    miss(offset_mv, comparator_mv,
                         $sformatf("unknown output after cycle %0d (code %b, compare %b, settle %b, done %b)",
                                   edges, code, compare, settle, done));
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

            // compare pulses
            if (compare === 1'b1) begin
                if (settle !== 1'b0)
                    miss(offset_mv, comparator_mv, $sformatf("compare high while settling, cycle %0d", edges));
                if (done === 1'b1)
                    miss(offset_mv, comparator_mv, $sformatf("compare high after done, cycle %0d", edges));
                if (last_compare !== 1'b1)
                    pulses++;
                pulse_cycles++;
            end else if (last_compare === 1'b1) begin
                if (pulse_cycles != 1)
                    miss(offset_mv, comparator_mv,
                         $sformatf("compare pulse %0d lasted %0d cycles", pulses, pulse_cycles));
                pulse_cycles = 0;
            end

            // done and hold
            if (done_edge == 0 && done === 1'b1) begin
                done_edge = edges;
                held_code = code;
                if (pulses != STEPS)
                    miss(offset_mv, comparator_mv, $sformatf("done after %0d compare pulses", pulses));
                if (!(last_compare === 1'b1 && compare === 1'b0))
                    miss(offset_mv, comparator_mv, "done did not rise as the last compare ended");
            end else if (done_edge > 0) begin
                if (done !== 1'b1)
                    miss(offset_mv, comparator_mv, $sformatf("done fell in cycle %0d", edges));
                if (code !== held_code)
                    miss(offset_mv, comparator_mv,
                         $sformatf("code moved from %0d to %0d after done", held_code, code));
            end

            last_compare = compare;
        end

        if (done_edge == 0) begin
            miss(offset_mv, comparator_mv, $sformatf("no done within %0d cycles of reset", RUN_CYCLES));
            return;
        end
        if (model.compares != STEPS)
            miss(offset_mv, comparator_mv, $sformatf("the comparator fired %0d times", model.compares));
        if (model.unsettled != 0)
            miss(offset_mv, comparator_mv, "code changed within a cycle before or during a compare");
        if ($isunknown(held_code))
            return;

        // result
        lowest  = searched_code(offset_mv + comparator_mv - AMBIGUOUS_MV);
        highest = searched_code(offset_mv + comparator_mv + AMBIGUOUS_MV);
        if (lowest != highest)
            ambiguous_runs++;
        if ((held_code < lowest || held_code > highest) && lowest == highest)
            miss(offset_mv, comparator_mv, $sformatf("code %0d, expected %0d", held_code, lowest));
        else if (held_code < lowest || held_code > highest)
            miss(offset_mv, comparator_mv,
                 $sformatf("code %0d, expected %0d or %0d", held_code, lowest, highest));

        // The comparator trips at minus its own offset, so the trimmed output lies between
        // that and one step above it.
        residual_mv = model.output_mv(held_code);
        if (inside_range(offset_mv + comparator_mv - AMBIGUOUS_MV)
                && inside_range(offset_mv + comparator_mv + AMBIGUOUS_MV)
                && (residual_mv <= -comparator_mv - AMBIGUOUS_MV
                    || residual_mv > STEP_MV - comparator_mv + AMBIGUOUS_MV))
            miss(offset_mv, comparator_mv, $sformatf("residual %0.3f mV at code %0d", residual_mv, held_code));
    endtask

    function automatic real comparator_draw();
        return $dist_normal(seed, 0, 800) / 1000.0;
    endfunction

    initial begin
        real boundary_mv;
        real comparator_mv;

        // sweep across the trim range and beyond both ends
        for (int step = -280; step <= 280; step++)
            calibrate(step * 0.25, comparator_draw());

        // just beside and on every code boundary
        for (int boundary = 1; boundary <= 63; boundary++) begin
            comparator_mv = comparator_draw();
            boundary_mv   = STEP_MV * (boundary - 31.5 + 0.25) - comparator_mv;
            calibrate(boundary_mv - AMBIGUOUS_MV - 0.1, comparator_mv);
            calibrate(boundary_mv, comparator_mv);
            calibrate(boundary_mv + AMBIGUOUS_MV + 0.1, comparator_mv);
        end

        // far outside and ideal
        calibrate(-200.0, comparator_draw());
        calibrate(-100.0, comparator_draw());
        calibrate(0.0, 0.0);
        calibrate(100.0, comparator_draw());
        calibrate(200.0, comparator_draw());

        $display("%0d calibrations, %0d with a decision inside the noise band", runs, ambiguous_runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

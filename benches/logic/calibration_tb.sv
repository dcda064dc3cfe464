`timescale 1ns/1ps

// Self-checking testbench of the trim searches and power-down around the front-end model
module calibration_tb;

    localparam real PERIOD_NS      = 40.0;
    localparam real STEP_MV        = 1.55;
    localparam int  NOISE_UV       = 50;
    localparam int  SETTLE_CYCLES  = 16;
    localparam int  SYNC_EDGES     = 2;
    localparam int  STEPS          = 6;
    localparam int  SEARCHES       = 2;
    localparam int  FRONT_END_EDGES = 2 * STEPS * SEARCHES;
    localparam int  LIMAMP_STEPS   = 7;
    localparam int  SAMPLES        = 15;
    localparam int  MAJORITY       = 8;
    localparam int  LIMAMP_STEP_EDGES = SAMPLES + 2;
    localparam int  LIMAMP_EDGES   = LIMAMP_STEPS * LIMAMP_STEP_EDGES;
    localparam int  RESET_SETTLE_EDGE = SETTLE_CYCLES;
    localparam int  WAKE_SETTLE_EDGE  = SETTLE_CYCLES + SYNC_EDGES;
    localparam int  HOLD_CYCLES    = 4;
    localparam int  SLEEP_CYCLES   = 40;
    localparam int  CYCLE_LIMIT    = 800000;

    localparam real LIMAMP_STEP_MV  = 0.35;
    localparam int  LIMAMP_NOISE_UV = 1100;

    // Decisions closer to the threshold than five sigma of the comparator noise can go either
    // way, so the search may end on either side of such a boundary.
    localparam real AMBIGUOUS_MV = 5.0 * NOISE_UV / 1000.0;

    // A decision inside the noise band can move each search one code past its noiseless end,
    // by at most the band at that code, and the held code is the mean of both searches, so the
    // band adds once to the half step.
    localparam real RESIDUAL_LIMIT_MV = STEP_MV / 2.0 + AMBIGUOUS_MV;

    // With 1.1 mV rms against a 0.35 mV step a vote taken one step from the input goes wrong
    // one time in six, so the noisy limamp search is judged on its votes, on its spread over all
    // runs, and on a bound of four codes per run, which a vote four steps out breaks once in 3e4.
    localparam int  LIMAMP_TOLERANCE = 4;
    localparam real LIMAMP_RMS_LIMIT = 1.0;

    typedef enum int {
        SEARCHING,
        SETTLE_ONLY
    } wake_t;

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

    int    draw_seed = 7;
    int    failures = 0;
    int    runs = 0;
    int    ambiguous_runs = 0;
    int    residual_runs = 0;
    int    cycles = 0;
    real   worst_residual_mv = 0.0;
    real   worst_offset_mv = 0.0;
    real   worst_comparator_mv = 0.0;
    string label = "";

    // limamp statistics over the noisy runs inside its range
    int    limamp_runs = 0;
    int    limamp_quiet_runs = 0;
    int    limamp_beyond_step = 0;
    real   limamp_square_sum = 0.0;
    real   limamp_worst = 0.0;

    // data_raw as the first synchroniser flop sees it on each rising edge
    logic  raw_at_edge;

    // results of the last follow()
    int         found[SEARCHES];
    bit         searched;
    logic [5:0] held_code;
    logic       held_half;
    logic [6:0] held_ltrim;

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

    frontend_model #(
        .STEP_MV        (STEP_MV),
        .NOISE_UV       (NOISE_UV),
        .SEED           (11),
        .LIMAMP_STEP_MV (LIMAMP_STEP_MV),
        .LIMAMP_NOISE_UV(LIMAMP_NOISE_UV),
        .LIMAMP_SEED    (13)
    ) model (
        .pd      (pd),
        .code    (code),
        .half    (half),
        .swap    (swap),
        .compare (compare),
        .ltrim   (ltrim),
        .decision(decision),
        .data_raw(data_raw)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk) begin
        raw_at_edge = data_raw;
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

    // Limamp code whose threshold sits at the input, counted from code 64. The noiseless search
    // ends on the highest code below it, clipped to 0..127.
    function automatic real limamp_position(input real input_mv);
        return input_mv / LIMAMP_STEP_MV + 64.0;
    endfunction

    function automatic int limamp_ideal(input real input_mv);
        real highest;
        highest = $ceil(limamp_position(input_mv)) - 1.0;
        if (highest < 0.0)
            return 0;
        if (highest > 127.0)
            return 127;
        return int'(highest);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real comparator_draw();
        return $dist_uniform(draw_seed, -6000, 6000) / 1000.0;
    endfunction

    function automatic real limamp_draw();
        return $dist_uniform(draw_seed, -20000, 20000) / 1000.0;
    endfunction

    task automatic miss(input string what);
        failures++;
        $display("miss: %s, offset %0.3f mV, comparator %0.3f mV, limamp %0.3f mV: %s", label,
                 model.offset_mv, model.comparator_offset_mv, model.limamp_offset_mv, what);
    endtask

    task automatic set_case(input string name, input real offset_mv, input real comparator_mv,
                            input real limamp_mv, input real limamp_noise);
        label                    = name;
        model.offset_mv            = offset_mv;
        model.comparator_offset_mv = comparator_mv;
        model.limamp_offset_mv     = limamp_mv;
        model.limamp_noise_scale   = limamp_noise;
        model.compares             = 0;
        model.unsettled            = 0;
        model.unbiased             = 0;
    endtask

    // reset mid-cycle, released in the low phase, pd as given
    task automatic reset_part(input logic pd_in_reset);
        @(posedge clk);
        #5 rst_n = 1'b0;
        pd = pd_in_reset;
        @(posedge clk);
        #15 rst_n = 1'b1;
    endtask

    task automatic check_known(input int edge_number, inout bit seen_unknown);
        // Icarus 13 can read $isunknown of a concatenation as 1 with every bit known
        logic [18:0] outputs;
        outputs = {code, half, swap, compare, settle, done, ltrim, trimmed};
        if ($isunknown(outputs) && !seen_unknown) begin
            miss($sformatf("unknown output after clock edge %0d (code %b, half %b, swap %b, compare %b, settle %b, done %b, ltrim %b, trimmed %b)",
                           edge_number, code, half, swap, compare, settle, done, ltrim, trimmed));
            seen_unknown = 1;
        end
    endtask

    task automatic expect_bit(input string name, input logic value, input logic expected, input int edge_number);
        if (value !== expected)
            miss($sformatf("%s %b after clock edge %0d, expected %b", name, value, edge_number, expected));
    endtask

    // The outputs that pd forces, checked 0.1 ns after it rises and on every edge while it is high.
    // The state follows pd two edges later, so a running search may still move a code on the
    // first two edges; from the third on every code must stay put.
    task automatic sleep(input int sleep_cycles, input logic expect_trimmed);
        logic [5:0] frozen_code;
        logic       frozen_half;
        logic [6:0] frozen_ltrim;
        int         compares_before;

        #8 pd = 1'b1;
        compares_before = model.compares;
        #0.1;
        expect_bit("compare as pd rose:", compare, 1'b0, 0);
        expect_bit("swap as pd rose:", swap, 1'b0, 0);
        expect_bit("done as pd rose:", done, 1'b0, 0);
        expect_bit("settle as pd rose:", settle, 1'b1, 0);

        for (int edges = 1; edges <= sleep_cycles; edges++) begin
            @(posedge clk);
            #1;
            expect_bit("compare in power-down", compare, 1'b0, edges);
            expect_bit("swap in power-down", swap, 1'b0, edges);
            expect_bit("done in power-down", done, 1'b0, edges);
            expect_bit("settle in power-down", settle, 1'b1, edges);
            expect_bit("trimmed in power-down", trimmed, expect_trimmed, edges);
            if (edges == SYNC_EDGES) begin
                frozen_code  = code;
                frozen_half  = half;
                frozen_ltrim = ltrim;
            end else if (edges > SYNC_EDGES && (code !== frozen_code || half !== frozen_half || ltrim !== frozen_ltrim))
                miss($sformatf("codes moved in power-down from %b, %b, %b to %b, %b, %b at clock edge %0d",
                               frozen_code, frozen_half, frozen_ltrim, code, half, ltrim, edges));
        end
        if (model.compares != compares_before)
            miss($sformatf("%0d compares in power-down", model.compares - compares_before));
    endtask

    // pd falls in the low phase after the present edge
    task automatic wake();
        #14 pd = 1'b0;
    endtask

    // Follows the logic edge by edge from a reset release or a fall of pd until HOLD_CYCLES after
    // done, or until pd_edge, where pd rises for SLEEP_CYCLES. settle_edge is the clock edge on
    // which settle must fall. A search runs the front-end searches and the limamp search, and a
    // settle-only wake holds the codes that it found.
    task automatic follow(input int settle_edge, input wake_t kind, input int pd_edge);
        int         front_end_end;
        int         done_edge;
        int         pulse;
        int         bit_position;
        int         step;
        int         votes;
        bit         seen_unknown;
        logic       raw[0:255];
        logic [5:0] reference;
        logic [6:0] ltrim_reference;
        logic [5:0] start_code;
        logic       start_half;
        logic [6:0] start_ltrim;
        logic       kept;

        front_end_end   = settle_edge + FRONT_END_EDGES;
        done_edge       = kind == SEARCHING ? front_end_end + LIMAMP_EDGES : settle_edge;
        seen_unknown    = 0;
        reference       = 6'b100000;
        ltrim_reference = 7'b1000000;
        start_code      = code;
        start_half      = half;
        start_ltrim     = ltrim;
        found           = '{-1, -1};
        searched        = 0;

        for (int edges = 1; edges <= done_edge + HOLD_CYCLES; edges++) begin
            @(posedge clk);
            #1;
            raw[edges] = raw_at_edge;
            check_known(edges, seen_unknown);

            expect_bit("settle", settle, edges < settle_edge, edges);
            expect_bit("done", done, edges >= done_edge, edges);
            expect_bit("trimmed", trimmed, kind == SETTLE_ONLY || edges >= done_edge, edges);

            if (kind == SETTLE_ONLY || edges < settle_edge) begin
                // settle phase, and the hold of a settle-only wake
                expect_bit("compare", compare, 1'b0, edges);
                expect_bit("swap", swap, 1'b0, edges);
                if (code !== start_code || half !== start_half || ltrim !== start_ltrim)
                    miss($sformatf("codes %b, %b, %b after clock edge %0d, expected %b, %b, %b held",
                                   code, half, ltrim, edges, start_code, start_half, start_ltrim));
            end else if (edges < front_end_end) begin
                // front-end searches: a trial cycle and a compare cycle per bit
                pulse = (edges - settle_edge - 1) / 2;
                expect_bit("compare", compare, (edges - settle_edge) % 2 == 1, edges);
                expect_bit("swap", swap, edges - settle_edge >= 2 * STEPS, edges);
                expect_bit("half", half, 1'b0, edges);
                if (ltrim !== 7'b1000000)
                    miss($sformatf("ltrim %b in the front-end search, clock edge %0d", ltrim, edges));
                if (compare === 1'b1 && code !== reference)
                    miss($sformatf("compare %0d on code %b, expected %b", pulse + 1, code, reference));
            end else begin
                expect_bit("compare", compare, 1'b0, edges);
                expect_bit("swap", swap, 1'b0, edges);
            end

            // the logic took the decision of each compare on the edge that ended it
            if (kind == SEARCHING && edges > settle_edge && edges <= front_end_end && (edges - settle_edge) % 2 == 0) begin
                pulse        = (edges - settle_edge) / 2 - 1;
                bit_position = STEPS - 1 - pulse % STEPS;
                if ($isunknown(decision))
                    miss($sformatf("decision %b after compare %0d", decision, pulse + 1));
                kept                    = pulse < STEPS ? decision : !decision;
                reference[bit_position] = kept;
                if (bit_position > 0) begin
                    reference[bit_position - 1] = 1'b1;
                end else begin
                    found[pulse / STEPS] = $isunknown(reference) ? -1 : int'(reference);
                    reference            = 6'b100000;
                end
            end

            // codes held from the end of the front-end searches
            if (kind == SEARCHING && edges == front_end_end) begin
                held_code = code;
                held_half = half;
            end else if (kind == SEARCHING && edges > front_end_end && (code !== held_code || half !== held_half))
                miss($sformatf("code and half moved from %0d, %b to %0d, %b after the front-end searches",
                               held_code, held_half, code, half));

            // limamp search: each vote from the fifteen samples that the synchroniser passed on
            if (kind == SEARCHING && edges >= front_end_end) begin
                step = (edges - front_end_end) / LIMAMP_STEP_EDGES;
                if (edges > front_end_end && (edges - front_end_end) % LIMAMP_STEP_EDGES == 0) begin
                    step         = step - 1;
                    bit_position = LIMAMP_STEPS - 1 - step;
                    votes        = 0;
                    for (int sample = 1; sample <= SAMPLES; sample++)
                        votes += raw[edges - LIMAMP_STEP_EDGES + sample] === 1'b1;
                    ltrim_reference[bit_position] = votes >= MAJORITY;
                    if (bit_position > 0)
                        ltrim_reference[bit_position - 1] = 1'b1;
                end
                if (ltrim !== ltrim_reference)
                    miss($sformatf("ltrim %b after clock edge %0d, expected %b", ltrim, edges, ltrim_reference));
            end

            if (edges == done_edge)
                held_ltrim = ltrim;

            // pd seen after the last samples lets the search end
            if (pd_edge > 0 && edges == pd_edge) begin
                sleep(SLEEP_CYCLES, kind == SETTLE_ONLY || pd_edge > done_edge - 1 - SYNC_EDGES);
                return;
            end
        end

        searched = kind == SEARCHING && !$isunknown(found[0]) && found[0] >= 0 && found[1] >= 0;
        if (model.unsettled != 0)
            miss("code, half or swap changed within a cycle before or during a compare");
        if (model.unbiased != 0)
            miss($sformatf("%0d compares before the front end was biased", model.unbiased));
    endtask

    task automatic check_search(input int search);
        real threshold_mv;
        int  lowest;
        int  highest;

        threshold_mv = search == 0 ? model.offset_mv + model.comparator_offset_mv
                                   : model.offset_mv - model.comparator_offset_mv;
        lowest       = searched_code(threshold_mv - AMBIGUOUS_MV);
        highest      = searched_code(threshold_mv + AMBIGUOUS_MV);
        if (lowest != highest)
            ambiguous_runs++;
        if (found[search] >= lowest && found[search] <= highest)
            return;
        if (lowest == highest)
            miss($sformatf("search %0d ended on %0d, expected %0d", search + 1, found[search], lowest));
        else
            miss($sformatf("search %0d ended on %0d, expected %0d or %0d", search + 1, found[search], lowest, highest));
    endtask

    // results of a whole calibration against the closed forms
    task automatic check_results();
        logic [6:0] sum;
        real        residual_mv;
        real        input_mv;
        real        deviation;
        int         ideal;

        if (!searched || $isunknown({held_code, held_half, held_ltrim}))
            return;
        runs++;

        // each front-end search, and the held mean
        check_search(0);
        check_search(1);
        sum = 7'(found[0] + found[1] + 1);
        if (held_code !== sum[6:1] || held_half !== sum[0])
            miss($sformatf("held code %0d, half %b after searches %0d and %0d, expected %0d, %b",
                           held_code, held_half, found[0], found[1], sum[6:1], sum[0]));

        // residual, wherever neither search reached an end of the range
        if (inside_range(model.offset_mv + model.comparator_offset_mv) &&
            inside_range(model.offset_mv - model.comparator_offset_mv)) begin
            residual_mv = model.output_mv(held_code, held_half);
            residual_runs++;
            if (magnitude(residual_mv) > magnitude(worst_residual_mv)) begin
                worst_residual_mv   = residual_mv;
                worst_offset_mv     = model.offset_mv;
                worst_comparator_mv = model.comparator_offset_mv;
            end
            if (magnitude(residual_mv) > RESIDUAL_LIMIT_MV)
                miss($sformatf("residual %0.3f mV at code %0d, half %b", residual_mv, held_code, held_half));
        end

        // limamp code against the input that the held front-end code leaves
        input_mv = model.limamp_input_mv(held_code, held_half);
        ideal    = limamp_ideal(input_mv);
        if (model.limamp_noise_scale == 0.0) begin
            limamp_quiet_runs++;
            if (int'(held_ltrim) != ideal)
                miss($sformatf("noiseless ltrim %0d, expected %0d for %0.3f mV at its input", held_ltrim, ideal, input_mv));
            return;
        end
        if (int'(held_ltrim) > ideal + LIMAMP_TOLERANCE || int'(held_ltrim) < ideal - LIMAMP_TOLERANCE)
            miss($sformatf("ltrim %0d, more than %0d codes from %0d for %0.3f mV at its input",
                           held_ltrim, LIMAMP_TOLERANCE, ideal, input_mv));
        if (limamp_position(input_mv) < LIMAMP_TOLERANCE || limamp_position(input_mv) > 128 - LIMAMP_TOLERANCE)
            return;

        // Centred on the middle of the noiseless residual, half a step
        deviation = real'(held_ltrim) + 0.5 - limamp_position(input_mv);
        limamp_runs++;
        limamp_square_sum += deviation * deviation;
        if (magnitude(deviation) > 1.0)
            limamp_beyond_step++;
        if (magnitude(deviation) > magnitude(limamp_worst))
            limamp_worst = deviation;
    endtask

    task automatic calibrate(input real offset_mv, input real comparator_mv, input real limamp_mv,
                             input real limamp_noise);
        set_case("start-up", offset_mv, comparator_mv, limamp_mv, limamp_noise);
        reset_part(1'b0);
        follow(RESET_SETTLE_EDGE, SEARCHING, 0);
        check_results();
    endtask

    // reset with pd high: nothing moves until pd has been low for the wake time
    task automatic reset_asleep(input int restarts);
        bit seen_unknown;

        set_case("reset in power-down", 12.0, -2.5, -9.3, 1.0);
        reset_part(1'b1);
        seen_unknown = 0;
        for (int edges = 1; edges <= 3 * WAKE_SETTLE_EDGE; edges++) begin
            @(posedge clk);
            #1;
            check_known(edges, seen_unknown);
            expect_bit("settle in power-down", settle, 1'b1, edges);
            expect_bit("compare in power-down", compare, 1'b0, edges);
            expect_bit("swap in power-down", swap, 1'b0, edges);
            expect_bit("done in power-down", done, 1'b0, edges);
            expect_bit("trimmed in power-down", trimmed, 1'b0, edges);
            if (code !== 6'b100000 || half !== 1'b0 || ltrim !== 7'b1000000)
                miss($sformatf("codes %b, %b, %b in power-down after reset", code, half, ltrim));
        end

        // pd low for less than the wake time restarts the count
        for (int restart = 0; restart < restarts; restart++) begin
            label = "reset in power-down, short wake";
            wake();
            for (int edges = 1; edges < WAKE_SETTLE_EDGE - 2; edges++) begin
                @(posedge clk);
                #1;
                expect_bit("settle in a short wake", settle, 1'b1, edges);
                expect_bit("compare in a short wake", compare, 1'b0, edges);
            end
            sleep(3, 1'b0);
        end

        if (model.compares != 0)
            miss($sformatf("%0d compares before the first wake", model.compares));
        label = "first wake after reset in power-down";
        wake();
        follow(WAKE_SETTLE_EDGE, SEARCHING, 0);
        check_results();
    endtask

    // pd rises pd_edge edges into a calibration, then the part wakes
    task automatic abort(input string name, input int pd_edge, input wake_t kind);
        set_case(name, -17.3, 3.4, 11.7, 1.0);
        reset_part(1'b0);
        follow(RESET_SETTLE_EDGE, SEARCHING, pd_edge);
        wake();
        label = {name, ", wake"};
        follow(WAKE_SETTLE_EDGE, kind, 0);
        check_results();
    endtask

    // a finished calibration, then power-down and a settle-only wake, with pd rising again
    // in the first wake's settle phase
    task automatic sleep_and_wake();
        set_case("wake with trimmed set", 23.9, -1.8, -6.1, 1.0);
        reset_part(1'b0);
        follow(RESET_SETTLE_EDGE, SEARCHING, 0);
        check_results();

        label = "power-down in hold";
        sleep(SLEEP_CYCLES, 1'b1);
        wake();
        label = "wake with trimmed set, pd again in its settle phase";
        follow(WAKE_SETTLE_EDGE, SETTLE_ONLY, WAKE_SETTLE_EDGE - 5);
        wake();
        label = "wake with trimmed set";
        follow(WAKE_SETTLE_EDGE, SETTLE_ONLY, 0);

        // the held codes still trim the front end
        if (code !== held_code || half !== held_half)
            miss("front-end code lost over power-down");
    endtask

    initial begin
        real boundary_mv;
        real comparator_mv;
        real end_comparators[7];
        real limamp_inputs[14];

        end_comparators = '{-8.0, -4.0, -1.0, 0.0, 1.0, 4.0, 8.0};

        // both ends of the limamp range and beyond, and both signs in between
        limamp_inputs = '{-30.0, -22.3, -21.9, -15.1, -7.7, -1.2, -0.1,
                          0.1, 1.3, 7.8, 15.2, 21.9, 22.3, 30.0};

        // sweep across the trim range and beyond both ends
        for (int step = -280; step <= 280; step++)
            calibrate(step * 0.25, comparator_draw(), limamp_draw(), 1.0);

        // comparator offsets up to 10 mV of either sign across the range
        for (int comparator = -10; comparator <= 10; comparator++)
            for (int offset = -60; offset <= 60; offset += 5)
                calibrate(real'(offset), real'(comparator), limamp_draw(), 1.0);

        // just beside and on every code boundary of either search
        for (int boundary = 1; boundary <= 63; boundary++) begin
            comparator_mv = comparator_draw();
            boundary_mv   = STEP_MV * (boundary - 31.75) - comparator_mv;
            calibrate(boundary_mv - AMBIGUOUS_MV - 0.1, comparator_mv, limamp_draw(), 1.0);
            calibrate(boundary_mv, comparator_mv, limamp_draw(), 1.0);
            calibrate(boundary_mv + AMBIGUOUS_MV + 0.1, comparator_mv, limamp_draw(), 1.0);

            comparator_mv = comparator_draw();
            boundary_mv   = STEP_MV * (boundary - 31.75) + comparator_mv;
            calibrate(boundary_mv - AMBIGUOUS_MV - 0.1, comparator_mv, limamp_draw(), 1.0);
            calibrate(boundary_mv, comparator_mv, limamp_draw(), 1.0);
            calibrate(boundary_mv + AMBIGUOUS_MV + 0.1, comparator_mv, limamp_draw(), 1.0);
        end

        // near both ends of the range, where one search can clip and the other not
        foreach (end_comparators[index])
            for (int shift = -3; shift <= 3; shift++) begin
                calibrate(STEP_MV * -31.75 + shift, end_comparators[index], limamp_draw(), 1.0);
                calibrate(STEP_MV * 32.25 + shift, end_comparators[index], limamp_draw(), 1.0);
            end

        // far outside and ideal
        calibrate(-200.0, comparator_draw(), limamp_draw(), 1.0);
        calibrate(-100.0, comparator_draw(), limamp_draw(), 1.0);
        calibrate(0.0, 0.0, 0.0, 1.0);
        calibrate(0.0, -8.0, limamp_draw(), 1.0);
        calibrate(0.0, 8.0, limamp_draw(), 1.0);
        calibrate(100.0, comparator_draw(), limamp_draw(), 1.0);
        calibrate(200.0, comparator_draw(), limamp_draw(), 1.0);

        // limamp offsets without noise, then with it
        foreach (limamp_inputs[index])
            calibrate(0.0, 0.0, limamp_inputs[index], 0.0);
        foreach (limamp_inputs[index])
            calibrate(0.0, 0.0, limamp_inputs[index], 1.0);

        // power-down
        reset_asleep(0);
        reset_asleep(2);
        abort("pd in the first front-end search", RESET_SETTLE_EDGE + 5, SEARCHING);
        abort("pd in the crossed front-end search", RESET_SETTLE_EDGE + 20, SEARCHING);
        abort("pd on the last compare", RESET_SETTLE_EDGE + FRONT_END_EDGES - 1, SEARCHING);
        abort("pd in the first limamp step", RESET_SETTLE_EDGE + FRONT_END_EDGES + 3, SEARCHING);
        abort("pd in the fourth limamp step", RESET_SETTLE_EDGE + FRONT_END_EDGES + 3 * LIMAMP_STEP_EDGES + 9,
              SEARCHING);
        abort("pd in the last cycle that stops the limamp search",
              RESET_SETTLE_EDGE + FRONT_END_EDGES + LIMAMP_EDGES - 1 - SYNC_EDGES, SEARCHING);
        abort("pd after the last limamp samples", RESET_SETTLE_EDGE + FRONT_END_EDGES + LIMAMP_EDGES - 1,
              SETTLE_ONLY);
        sleep_and_wake();

        $display("%0d calibrations checked, %0d searches with a decision inside the noise band",
                 runs, ambiguous_runs);
        $display("front end: worst residual %0.3f mV of %0d inside the range (limit %0.3f mV), offset %0.3f mV, comparator %0.3f mV",
                 worst_residual_mv, residual_runs, RESIDUAL_LIMIT_MV, worst_offset_mv, worst_comparator_mv);
        if (limamp_runs > 0) begin
            $display("limamp: %0d noiseless runs; %0d noisy runs inside the range, %0.3f steps rms from the centre, %0d beyond one step, worst %0.2f steps",
                     limamp_quiet_runs, limamp_runs, $sqrt(limamp_square_sum / limamp_runs), limamp_beyond_step,
                     limamp_worst);
            if ($sqrt(limamp_square_sum / limamp_runs) > LIMAMP_RMS_LIMIT) begin
                failures++;
                $display("miss: limamp spread above %0.2f steps rms", LIMAMP_RMS_LIMIT);
            end
        end
        $display("done on clock edge %0d after release, %0.2f us; front-end searches end on edge %0d",
                 RESET_SETTLE_EDGE + FRONT_END_EDGES + LIMAMP_EDGES,
                 (RESET_SETTLE_EDGE + FRONT_END_EDGES + LIMAMP_EDGES) * PERIOD_NS / 1000.0,
                 RESET_SETTLE_EDGE + FRONT_END_EDGES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

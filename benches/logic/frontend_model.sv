`timescale 1ns/1ps

// Behavioural front end for the logic benches: trim DAC, output offset, comparator and limiting amplifier
module frontend_model #(
    parameter real STEP_MV         = 1.55,
    parameter int  NOISE_UV        = 50,
    parameter real RESOLVE_NS      = 2.0,
    // the DAC, post-amplifier, buffer and comparator inputs need one clock cycle after a change
    parameter real SETTLE_NS       = 39.0,
    // bias lines and front end after pd falls, inside the settle phase
    parameter real WAKE_NS         = 600.0,
    parameter int  SEED            = 1,
    parameter real LIMAMP_STEP_MV  = 0.35,
    parameter int  LIMAMP_NOISE_UV = 1100,
    parameter int  LIMAMP_SEED     = 2
) (
    input  logic       pd,
    input  logic [5:0] code,
    input  logic       half,
    input  logic       swap,
    input  logic       compare,
    input  logic [6:0] ltrim,
    output logic       decision,
    output logic       data_raw
);

    // Noise draws of the limiting amplifier fall on odd multiples of 50 ps and the benches'
    // clock edges on multiples of 100 ps, so a synchroniser never samples data_raw as it changes.
    localparam real LIMAMP_PHASE_NS = 6.55;
    localparam real LIMAMP_DRAW_NS  = 39.3;

    // set by the testbench before each calibration
    real offset_mv            = 0.0;
    real comparator_offset_mv = 0.0;
    real limamp_offset_mv     = 0.0;
    real limamp_noise_scale   = 1.0;

    int  noise_seed        = SEED;
    int  limamp_noise_seed = LIMAMP_SEED;
    int  compares          = 0;
    int  unsettled         = 0;
    int  unbiased          = 0;
    real changed_at        = 0.0;
    real woken_at          = 0.0;

    // The differential output with every unit of the DAC balanced between the loads is
    // offset_mv. A unit steered to outp instead of outn lowers it by one step. The half
    // unit on outp (half high) lowers it by a quarter step, on outn it raises it by as much.
    // Counting +1 for each unit on outp and -1 for each on outn, the binary units give 2c - 63.
    function automatic real output_mv(input logic [5:0] trial, input logic trial_half);
        real units;
        units = 2.0 * real'(trial) - 63.0 + (trial_half ? 0.5 : -0.5);
        return offset_mv - units * STEP_MV / 2.0;
    endfunction

    // A higher ltrim moves the limiting amplifier's threshold up, and code 64 puts it at zero.
    function automatic real limamp_threshold_mv(input logic [6:0] trial);
        return LIMAMP_STEP_MV * (real'(trial) - 64.0);
    endfunction

    // the front-end output plus the limiting amplifier's own input offset
    function automatic real limamp_input_mv(input logic [5:0] held, input logic held_half);
        return output_mv(held, held_half) + limamp_offset_mv;
    endfunction

    function automatic bit biased();
        return pd === 1'b0 && $realtime - woken_at >= WAKE_NS;
    endfunction

    initial decision = 1'b0;

    always @(negedge pd)
        woken_at = $realtime;

    always @(code or half or swap) begin
        changed_at = $realtime;
        if (compare === 1'b1)
            unsettled++;
    end

    // StrongARM: resolves on the rising edge of compare, the SR latch holds the result.
    // With swap high its inputs are crossed, so it reads 1 when outn is above outp.
    // Unbiased, it reads its own offset alone.
    always @(posedge compare) begin
        real noise_mv;
        real sensed_mv;
        logic sampled;

        compares++;
        if ($realtime - changed_at < SETTLE_NS)
            unsettled++;
        noise_mv = $dist_normal(noise_seed, 0, NOISE_UV) / 1000.0;
        if ($isunknown(code) || $isunknown(half) || $isunknown(swap)) begin
            sampled = 1'bx;
        end else if (!biased()) begin
            unbiased++;
            sampled = comparator_offset_mv + noise_mv > 0.0;
        end else begin
            sensed_mv = swap ? -output_mv(code, half) : output_mv(code, half);
            sampled   = sensed_mv + comparator_offset_mv + noise_mv > 0.0;
        end
        #(RESOLVE_NS) decision = sampled;
    end

    // Limiting amplifier and its CMOS stage. A noise draw every 39.3 ns gives every clock edge a
    // draw of its own, and a new ltrim reaches data_raw with the next draw. Unbiased, the output rests low.
    initial begin
        real noise_mv;

        data_raw = 1'b0;
        #(LIMAMP_PHASE_NS);
        forever begin
            noise_mv = limamp_noise_scale * $dist_normal(limamp_noise_seed, 0, LIMAMP_NOISE_UV) / 1000.0;
            if ($isunknown(code) || $isunknown(half) || $isunknown(ltrim))
                data_raw = 1'bx;
            else if (!biased())
                data_raw = 1'b0;
            else
                data_raw = limamp_input_mv(code, half) + noise_mv > limamp_threshold_mv(ltrim);
            #(LIMAMP_DRAW_NS);
        end
    end

endmodule

`timescale 1ns/1ps

// Behavioural front end for the logic benches: trim DAC, output offset and comparator
module frontend_model #(
    parameter real STEP_MV    = 1.55,
    parameter int  NOISE_UV   = 50,
    parameter real RESOLVE_NS = 2.0,
    // the DAC, post-amplifier, buffer and comparator inputs need one clock cycle after a change
    parameter real SETTLE_NS  = 39.0,
    parameter int  SEED       = 1
) (
    input  logic [5:0] code,
    input  logic       half,
    input  logic       swap,
    input  logic       compare,
    output logic       decision
);

    // set by the testbench before each calibration
    real offset_mv            = 0.0;
    real comparator_offset_mv = 0.0;

    int  noise_seed = SEED;
    int  compares   = 0;
    int  unsettled  = 0;
    real changed_at = 0.0;

    // The differential output with every unit of the DAC balanced between the loads is
    // offset_mv. A unit steered to outp instead of outn lowers it by one step. The half
    // unit on outp (half high) lowers it by a quarter step, on outn it raises it by as much.
    function automatic real output_mv(input logic [5:0] trial, input logic trial_half);
        real units;
        units = trial_half ? 0.5 : -0.5;
        for (int position = 0; position < 6; position++)
            units += trial[position] ? real'(1 << position) : -real'(1 << position);
        return offset_mv - units * STEP_MV / 2.0;
    endfunction

    initial decision = 1'b0;

    always @(code or half or swap) begin
        changed_at = $realtime;
        if (compare === 1'b1)
            unsettled++;
    end

    // StrongARM: resolves on the rising edge of compare, the SR latch holds the result.
    // With swap high its inputs are crossed, so it reads 1 when outn is above outp.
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
        end else begin
            sensed_mv = swap ? -output_mv(code, half) : output_mv(code, half);
            sampled   = sensed_mv + comparator_offset_mv + noise_mv > 0.0;
        end
        #(RESOLVE_NS) decision = sampled;
    end

endmodule

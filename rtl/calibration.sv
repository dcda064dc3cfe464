`timescale 1ns/1ps

// Start-up offset trim of the front end and of the limiting amplifier, with power-down. Once
// pd has been low for the sixteen-cycle settle phase we run two six-step successive-approximation
// searches of the front-end code, the second with the comparator's inputs crossed (swap), and
// hold their mean with the DAC's half unit as the half code, so the comparator's own offset drops
// out. A seven-step search of ltrim follows, each step keeping its bit on a majority of fifteen
// synchronised samples of data_raw. pd aborts any search and keeps the codes, and a wake runs the
// settle phase alone when both searches have ended since reset (trimmed), the whole calibration
// otherwise.
module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       decision,
    input  logic       data_raw,
    output logic [5:0] code,
    output logic       half,
    output logic       swap,
    output logic       compare,
    output logic       settle,
    output logic       done,
    output logic [6:0] ltrim,
    output logic       trimmed
);

    // At ss_cold the bias lines and the RGC take about 550 ns from the supply ramp to settle,
    // so eight cycles left the average lagging by up to 30 mV in mismatch samples.
    localparam int SETTLE_CYCLES = 16;

    // One cycle for the limiting amplifier after a trial bit, then two for the synchroniser.
    localparam int FIRST_SAMPLE = 2;
    localparam int SAMPLES      = 15;
    localparam int MAJORITY     = 8;
    localparam int LAST_SAMPLE  = FIRST_SAMPLE + SAMPLES - 1;

    typedef enum logic [2:0] {
        SETTLING,
        TRIAL,
        COMPARING,
        SAMPLING,
        HOLDING
    } state_t;

    state_t     state;
    logic [4:0] count;
    logic [2:0] bit_index;
    logic [5:0] first_code;
    logic       keep;
    logic [6:0] sum;
    logic [3:0] ones;
    logic [3:0] votes;
    logic [1:0] pd_sync;
    logic [1:0] data_sync;
    logic       asleep;
    logic       settle_held;
    logic       swap_held;
    logic       compare_held;
    logic       done_held;

    // With swap high the comparator reads 1 while the output is below its threshold,
    // so the second search keeps a bit on a 0.
    assign keep = decision ^ swap_held;

    // c1 + c2 + 1, read on the last compare of the second search
    assign sum = {1'b0, first_code} + {1'b0, code[5:1], keep} + 7'd1;

    // data_raw reads 1 while the limiting amplifier's input is above its threshold, so ltrim must rise
    assign votes = ones + {3'd0, data_sync[1]};

    assign asleep = pd_sync[1];

    // pd forces the analog controls at once, and the state follows two clock edges later
    assign settle  = settle_held | pd;
    assign swap    = swap_held & ~pd;
    assign compare = compare_held & ~pd;
    assign done    = done_held & ~pd;

    // Synchronisers. pd_sync resets low, so a start with pd low keeps its sixteen settle cycles,
    // and with pd high through reset the settle count starts again two edges after release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_sync   <= '0;
            data_sync <= '0;
        end else begin
            pd_sync   <= {pd_sync[0], pd};
            data_sync <= {data_sync[0], data_raw};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLING;
            count        <= '0;
            bit_index    <= 3'd5;
            first_code   <= '0;
            ones         <= '0;
            code         <= 6'b100000;
            half         <= 1'b0;
            ltrim        <= 7'b1000000;
            trimmed      <= 1'b0;
            swap_held    <= 1'b0;
            compare_held <= 1'b0;
            settle_held  <= 1'b1;
            done_held    <= 1'b0;
        end else if (asleep) begin
            // power-down: any search stops, codes and trimmed stay
            state        <= SETTLING;
            count        <= '0;
            swap_held    <= 1'b0;
            compare_held <= 1'b0;
            settle_held  <= 1'b1;
            done_held    <= 1'b0;
        end else begin
            case (state)
                SETTLING: begin
                    count <= count + 5'd1;
                    if (count == 5'(SETTLE_CYCLES - 1)) begin
                        count       <= '0;
                        settle_held <= 1'b0;
                        if (trimmed) begin
                            done_held <= 1'b1;
                            state     <= HOLDING;
                        end else begin
                            code      <= 6'b100000;
                            half      <= 1'b0;
                            ltrim     <= 7'b1000000;
                            bit_index <= 3'd5;
                            state     <= TRIAL;
                        end
                    end
                end

                // the DAC, post-amplifier, buffer and swap settle for one cycle
                TRIAL: begin
                    compare_held <= 1'b1;
                    state        <= COMPARING;
                end

                COMPARING: begin
                    compare_held <= 1'b0;
                    if (bit_index != 3'd0) begin
                        code[bit_index]        <= keep;
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        state                  <= TRIAL;
                    end else if (!swap_held) begin
                        first_code <= {code[5:1], keep};
                        code       <= 6'b100000;
                        bit_index  <= 3'd5;
                        swap_held  <= 1'b1;
                        state      <= TRIAL;
                    end else begin
                        code      <= sum[6:1];
                        half      <= sum[0];
                        swap_held <= 1'b0;
                        bit_index <= 3'd6;
                        ones      <= '0;
                        state     <= SAMPLING;
                    end
                end

                // limiting amplifier search, trial bit already set
                SAMPLING: begin
                    count <= count + 5'd1;
                    if (count >= 5'(FIRST_SAMPLE))
                        ones <= votes;
                    if (count == 5'(LAST_SAMPLE)) begin
                        count            <= '0;
                        ones             <= '0;
                        ltrim[bit_index] <= votes >= 4'(MAJORITY);
                        if (bit_index != 3'd0) begin
                            ltrim[bit_index - 3'd1] <= 1'b1;
                            bit_index               <= bit_index - 3'd1;
                        end else begin
                            trimmed   <= 1'b1;
                            done_held <= 1'b1;
                            state     <= HOLDING;
                        end
                    end
                end

                default: state <= HOLDING;
            endcase
        end
    end

endmodule

`timescale 1ns/1ps

// Start-up offset trim. After sixteen settling cycles we run two six-step
// successive-approximation searches of the trim code, one trial and one compare
// cycle per bit, the second with the comparator's inputs crossed (swap). Its own
// offset then moves the two results by the same amount in opposite directions, so
// we hold their mean, with the DAC's half unit as the half code, and that offset
// drops out of the trimmed output.
module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [5:0] code,
    output logic       half,
    output logic       swap,
    output logic       compare,
    output logic       settle,
    output logic       done
);

    // At ss_cold the bias lines and the RGC take about 550 ns from the supply ramp to settle,
    // so eight cycles left the average lagging by up to 30 mV in mismatch samples.
    localparam int SETTLE_CYCLES = 16;

    typedef enum logic [1:0] {
        SETTLING,
        TRIAL,
        COMPARING,
        HOLDING
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [5:0] first_code;
    logic       keep;
    logic [6:0] sum;

    // With swap high the comparator reads 1 while the output is below its threshold,
    // so the second search keeps a bit on a 0.
    assign keep = decision ^ swap;

    // c1 + c2 + 1, read on the last compare of the second search
    assign sum = {1'b0, first_code} + {1'b0, code[5:1], keep} + 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= SETTLING;
            count      <= '0;
            bit_index  <= 3'd5;
            first_code <= '0;
            code       <= 6'b100000;
            half       <= 1'b0;
            swap       <= 1'b0;
            compare    <= 1'b0;
            settle     <= 1'b1;
            done       <= 1'b0;
        end else begin
            case (state)
                SETTLING: begin
                    count <= count + 4'd1;
                    if (count == 4'(SETTLE_CYCLES - 1)) begin
                        settle <= 1'b0;
                        state  <= TRIAL;
                    end
                end

                // the DAC, post-amplifier, buffer and swap settle for one cycle
                TRIAL: begin
                    compare <= 1'b1;
                    state   <= COMPARING;
                end

                COMPARING: begin
                    compare <= 1'b0;
                    if (bit_index != 3'd0) begin
                        code[bit_index]        <= keep;
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        state                  <= TRIAL;
                    end else if (!swap) begin
                        first_code <= {code[5:1], keep};
                        code       <= 6'b100000;
                        bit_index  <= 3'd5;
                        swap       <= 1'b1;
                        state      <= TRIAL;
                    end else begin
                        code  <= sum[6:1];
                        half  <= sum[0];
                        swap  <= 1'b0;
                        done  <= 1'b1;
                        state <= HOLDING;
                    end
                end

                default: state <= HOLDING;
            endcase
        end
    end

endmodule

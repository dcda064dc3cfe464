`timescale 1ns/1ps

// Start-up offset trim. After reset the reference RC and the bias filters are
// bypassed for eight cycles (settle), then a six-step successive-approximation
// search sets the trim code from the MSB down, one trial cycle and one compare
// cycle per bit. The comparator reads 1 while the output is still positive, so
// the trial bit is kept on a 1. The code is then held with done high.
module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [5:0] code,
    output logic       compare,
    output logic       settle,
    output logic       done
);

    localparam int SETTLE_CYCLES = 8;

    typedef enum logic [1:0] {
        SETTLING,
        TRIAL,
        COMPARING,
        HOLDING
    } state_t;

    state_t     state;
    logic [2:0] count;
    logic [2:0] bit_index;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLING;
            count     <= '0;
            bit_index <= 3'd5;
            code      <= 6'b100000;
            compare   <= 1'b0;
            settle    <= 1'b1;
            done      <= 1'b0;
        end else begin
            case (state)
                SETTLING: begin
                    count <= count + 3'd1;
                    if (count == 3'(SETTLE_CYCLES - 1)) begin
                        settle <= 1'b0;
                        state  <= TRIAL;
                    end
                end

                // the DAC, post-amplifier and buffer settle for one cycle
                TRIAL: begin
                    compare <= 1'b1;
                    state   <= COMPARING;
                end

                COMPARING: begin
                    compare         <= 1'b0;
                    code[bit_index] <= decision;
                    if (bit_index == 3'd0) begin
                        done  <= 1'b1;
                        state <= HOLDING;
                    end else begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        state                  <= TRIAL;
                    end
                end

                default: state <= HOLDING;
            endcase
        end
    end

endmodule

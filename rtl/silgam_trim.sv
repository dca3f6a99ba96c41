`timescale 1ns / 1ps

module silgam_trim #(
    parameter int ZERO_CYCLES = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       high,
    output logic [4:0] code,
    output logic       zero,
    output logic       done
);

    typedef enum logic [1:0] {ZEROING, IDLE, TRIAL, DECIDE} state_t;

    state_t state;
    logic [3:0] zero_count;
    logic [2:0] bit_index;

    // zero ends on its own count, with the tone still off; start is taken only afterwards
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= ZEROING;
            zero_count <= '0;
            bit_index  <= 3'd4;
            code       <= '0;
            zero       <= 1'b1;
            done       <= 1'b0;
        end else begin
            case (state)
                ZEROING: begin
                    zero_count <= zero_count + 4'd1;
                    if (zero_count == 4'(ZERO_CYCLES - 1)) begin
                        zero  <= 1'b0;
                        state <= IDLE;
                    end
                end

                IDLE: begin
                    if (start && !done) begin
                        code      <= 5'b10000;
                        bit_index <= 3'd4;
                        state     <= TRIAL;
                    end
                end

                // the comparator evaluates while clk is low in this cycle
                TRIAL: state <= DECIDE;

                DECIDE: begin
                    if (high)
                        code[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end else begin
                        code[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                        state                  <= TRIAL;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

`timescale 1ns / 1ps

// real-number model of silgam: gain law against code, temperature and frequency,
// and the detector pair with the comparator as one decision on the tone ratio
module silgam_model #(
    // gain law at 60 GHz, fitted at TEMP_FIT_C
    parameter real TEMP_FIT_C = 27.0,
    parameter real GAIN_TOP_DB = 19.77,
    parameter real CODE_ZERO = 13.56,
    parameter real CODE_KNEE = 10.98,

    // linear drift of each law parameter with temperature
    parameter real TOP_DB_PER_K = -0.0228,
    parameter real ZERO_PER_K = 0.0079,
    parameter real KNEE_PER_K = -0.0104,

    // band shape about 60 GHz
    parameter real SLOPE_DB_PER_GHZ = 0.021,
    parameter real CURVE_DB_PER_GHZ2 = -0.0085,

    // detectors and comparator
    parameter real TARGET_DB = 14.0,
    parameter real OFFSET_DB = 0.0
) (
    input  logic       clk,
    input  logic [4:0] code,
    input  real        temp_c,
    input  real        freq_ghz,
    input  real        rf_in_dbm,
    input  real        ref_in_dbm,
    output real        s21_db,
    output real        balance_db,
    output logic       high
);

    // bias current in DAC steps, i = zero + code; each stage's voltage gain goes as
    // i / (i + knee), so the two stages together give 40 log10 of it
    function automatic real gain_db(input int level, input real temp, input real freq);
        real delta_t, top, zero_steps, knee, current, offset_ghz;
        delta_t    = temp - TEMP_FIT_C;
        top        = GAIN_TOP_DB + TOP_DB_PER_K * delta_t;
        zero_steps = CODE_ZERO + ZERO_PER_K * delta_t;
        knee       = CODE_KNEE + KNEE_PER_K * delta_t;
        current    = zero_steps + level;
        offset_ghz = freq - 60.0;
        return top + 40.0 * $log10(current / (current + knee))
               + SLOPE_DB_PER_GHZ * offset_ghz + CURVE_DB_PER_GHZ2 * offset_ghz * offset_ghz;
    endfunction

    // continuous assignments, because always @* waits for an input to change and would leave
    // the outputs at zero for inputs that are constant from time zero
    assign s21_db = gain_db(int'(code), temp_c, freq_ghz);

    // tap against reference, in dB of gain; above zero the comparator reads high
    assign balance_db = (rf_in_dbm + s21_db) - (ref_in_dbm + TARGET_DB) + OFFSET_DB;

    // the comparator decides while clk is low and holds until the next fall
    initial high = 1'b0;
    always @(negedge clk) high <= (balance_db > 0.0);

endmodule

`timescale 1ns / 1ps

// real-number model of silgam: gain law against code, temperature and frequency,
// and the detector pair with the comparator as one decision on the tone ratio
module silgam_model #(
    // gain law at 60 GHz and code 31, each term quadratic in temperature about TEMP_FIT_C
    parameter real TEMP_FIT_C = 27.0,
    parameter real GAIN_TOP_DB = 17.832,
    parameter real TOP_DB_PER_K = -0.0089896,
    parameter real TOP_DB_PER_K2 = -6.1546e-05,
    parameter real CODE_ZERO = 41.407,
    parameter real ZERO_PER_K = -0.15776,
    parameter real ZERO_PER_K2 = 0.0012445,
    parameter real LAW_DB_PER_DECADE = 33.216,
    parameter real LAW_PER_K = -0.19741,
    parameter real LAW_PER_K2 = 0.0012221,

    // band shape about 60 GHz
    parameter real SLOPE_DB_PER_GHZ = 0.074182,
    parameter real CURVE_DB_PER_GHZ2 = -0.018647,

    // detectors and comparator
    parameter real TARGET_DB = 14.03,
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

    localparam real FULL_CODE = 31.0;

    // stage 1 alone is on the code, with a current of zero + code DAC steps, zero being its fixed
    // and temperature-tracking share; stages 2 and 3 run on fixed currents, so they are part of
    // top, the gain at code 31
    function automatic real gain_db(input int level, input real temp, input real freq);
        real delta_t, top, zero, slope, offset_ghz;
        delta_t    = temp - TEMP_FIT_C;
        top        = GAIN_TOP_DB + TOP_DB_PER_K * delta_t + TOP_DB_PER_K2 * delta_t * delta_t;
        zero       = CODE_ZERO + ZERO_PER_K * delta_t + ZERO_PER_K2 * delta_t * delta_t;
        slope      = LAW_DB_PER_DECADE + LAW_PER_K * delta_t + LAW_PER_K2 * delta_t * delta_t;
        offset_ghz = freq - 60.0;
        return top + slope * $log10((zero + level) / (zero + FULL_CODE))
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

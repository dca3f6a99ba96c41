`timescale 1ns / 1ps

`include "model_parameters.svh"

// the trim logic against the model, once for each line "mirror_db offset_db tap_db" of +draws=FILE,
// at +temp_c and 60 GHz
module silgam_model_trims;

    localparam real PERIOD = 4.0;
    localparam int LONGEST_SEARCH = 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       high, zero, done;
    logic [4:0] code;
    real        temp_c = 27.0;
    real        rf_in_dbm = -20.0;
    real        ref_in_dbm = -20.0;
    real        s21_db, balance_db;

    always #(PERIOD / 2) clk = ~clk;

    silgam_trim logic_under_test (
        .clk(clk), .rst_n(rst_n), .start(start), .high(high),
        .code(code), .zero(zero), .done(done)
    );

    silgam_model `SILGAM_MODEL_PARAMETERS model (
        .clk(clk), .code(code), .temp_c(temp_c), .freq_ghz(60.0),
        .rf_in_dbm(rf_in_dbm), .ref_in_dbm(ref_in_dbm),
        .s21_db(s21_db), .balance_db(balance_db), .high(high)
    );

    initial begin
        string path;
        int    file, count, index, cycles;
        real   mirror, offset, tap;

        if (!$value$plusargs("draws=%s", path)) $fatal(1, "no +draws file");
        if (!$value$plusargs("temp_c=%f", temp_c)) $fatal(1, "no +temp_c");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        index = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f\n", mirror, offset, tap);
            if (count == -1) break;
            if (count != 3) $fatal(1, "unreadable line %0d in %s", index + 1, path);

            // a mirror shift moves the tone at the tap, offset and tap error move the reference,
            // so that each adds to balance_db as OFFSET_DB does
            rf_in_dbm = -20.0 + mirror;
            ref_in_dbm = -20.0 - offset - tap;

            // reset, the zero on its own count, then start
            #1 rst_n = 1'b0;
            start = 1'b0;
            @(posedge clk);
            #1 rst_n = 1'b1;
            wait (!zero);
            @(posedge clk);
            #1 start = 1'b1;

            cycles = 0;
            while (!done) begin
                @(posedge clk);
                #1 cycles++;
                if (cycles > LONGEST_SEARCH) $fatal(1, "trim %0d did not end", index);
            end
            $display("trim %0d %0d %0d %.6f", index, code, cycles, s21_db + mirror);
            index++;
        end
        $fclose(file);
        $finish;
    end

endmodule

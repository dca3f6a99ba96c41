`timescale 1ns / 1ps

`include "model_parameters.svh"

// S21 of the model at the points listed in +points=FILE, one "code temp freq" a line
module silgam_model_points;

    logic       clk = 1'b0;
    logic [4:0] code = '0;
    real        temp_c = 27.0;
    real        freq_ghz = 60.0;
    real        s21_db, balance_db;
    logic       high;

    silgam_model `SILGAM_MODEL_PARAMETERS model (
        .clk(clk), .code(code), .temp_c(temp_c), .freq_ghz(freq_ghz),
        .rf_in_dbm(-20.0), .ref_in_dbm(-20.0),
        .s21_db(s21_db), .balance_db(balance_db), .high(high)
    );

    initial begin
        string path;
        int    file, level, count;
        real   temp, freq;

        if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%d %f %f\n", level, temp, freq);
            if (count == 3) begin
                if (level < 0 || level > 31) $fatal(1, "code %0d out of range", level);
                code = 5'(level);
                temp_c = temp;
                freq_ghz = freq;
                #1;
                $display("s21 %0d %.6f %.6f %.6f", level, temp, freq, s21_db);
            end else if (count != -1) begin
                $fatal(1, "unreadable line in %s", path);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule

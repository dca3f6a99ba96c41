`timescale 1ns / 1ps

// the logic's model and a second model of the same corner, whose code the testbench sweeps
module silgam_trim_tb_models #(
    parameter int CORNER = 0,
    parameter real OFFSET_DB = 0.0
) (
    input  logic       clk,
    input  logic [4:0] code,
    input  logic [4:0] probe_code,
    input  real        temp_c,
    input  real        freq_ghz,
    input  real        rf_in_dbm,
    input  real        ref_in_dbm,
    output logic       high,
    output real        probe_s21_db,
    output real        probe_balance_db
);

    // gain law as the model bench fitted it at tt, slow_cold and fast_hot (signoff sim of the model
    // bench at the three corners, stages 1 and 2 extracted), each term quadratic about 27 C
    localparam real GAIN_TOP_DB       = CORNER == 0 ? 17.832      : CORNER == 1 ? 16.277      : 18.497;
    localparam real TOP_DB_PER_K      = CORNER == 0 ? -0.0089896  : CORNER == 1 ? -0.015325   : -0.007256;
    localparam real TOP_DB_PER_K2     = CORNER == 0 ? -6.1546e-05 : CORNER == 1 ? -6.6002e-05 : 1.4093e-05;
    localparam real CODE_ZERO         = CORNER == 0 ? 41.407      : CORNER == 1 ? 27.329      : 63.569;
    localparam real ZERO_PER_K        = CORNER == 0 ? -0.15776    : CORNER == 1 ? -0.086555   : -0.20974;
    localparam real ZERO_PER_K2       = CORNER == 0 ? 0.0012445   : CORNER == 1 ? 0.00064651  : 0.0009787;
    localparam real LAW_DB_PER_DECADE = CORNER == 0 ? 33.216      : CORNER == 1 ? 21.658      : 50.156;
    localparam real LAW_PER_K         = CORNER == 0 ? -0.19741    : CORNER == 1 ? -0.12469    : -0.26111;
    localparam real LAW_PER_K2        = CORNER == 0 ? 0.0012221   : CORNER == 1 ? 0.00066031  : 0.0010968;
    localparam real SLOPE_DB_PER_GHZ  = CORNER == 0 ? 0.074182    : CORNER == 1 ? -0.026977   : 0.14008;
    localparam real CURVE_DB_PER_GHZ2 = CORNER == 0 ? -0.018647   : CORNER == 1 ? -0.019526   : -0.012935;
    localparam real TARGET_DB         = CORNER == 0 ? 14.03       : CORNER == 1 ? 14.301      : 13.72;

    real loop_s21_db, loop_balance_db;
    logic probe_high;

    silgam_model #(
        .GAIN_TOP_DB(GAIN_TOP_DB), .TOP_DB_PER_K(TOP_DB_PER_K), .TOP_DB_PER_K2(TOP_DB_PER_K2),
        .CODE_ZERO(CODE_ZERO), .ZERO_PER_K(ZERO_PER_K), .ZERO_PER_K2(ZERO_PER_K2),
        .LAW_DB_PER_DECADE(LAW_DB_PER_DECADE), .LAW_PER_K(LAW_PER_K), .LAW_PER_K2(LAW_PER_K2),
        .SLOPE_DB_PER_GHZ(SLOPE_DB_PER_GHZ), .CURVE_DB_PER_GHZ2(CURVE_DB_PER_GHZ2),
        .TARGET_DB(TARGET_DB), .OFFSET_DB(OFFSET_DB)
    ) loop_model (
        .clk, .code, .temp_c, .freq_ghz, .rf_in_dbm, .ref_in_dbm,
        .s21_db(loop_s21_db), .balance_db(loop_balance_db), .high
    );

    silgam_model #(
        .GAIN_TOP_DB(GAIN_TOP_DB), .TOP_DB_PER_K(TOP_DB_PER_K), .TOP_DB_PER_K2(TOP_DB_PER_K2),
        .CODE_ZERO(CODE_ZERO), .ZERO_PER_K(ZERO_PER_K), .ZERO_PER_K2(ZERO_PER_K2),
        .LAW_DB_PER_DECADE(LAW_DB_PER_DECADE), .LAW_PER_K(LAW_PER_K), .LAW_PER_K2(LAW_PER_K2),
        .SLOPE_DB_PER_GHZ(SLOPE_DB_PER_GHZ), .CURVE_DB_PER_GHZ2(CURVE_DB_PER_GHZ2),
        .TARGET_DB(TARGET_DB), .OFFSET_DB(OFFSET_DB)
    ) probe_model (
        .clk, .code(probe_code), .temp_c, .freq_ghz, .rf_in_dbm, .ref_in_dbm,
        .s21_db(probe_s21_db), .balance_db(probe_balance_db), .high(probe_high)
    );

endmodule

module silgam_trim_tb;

    localparam real PERIOD_NS = 4.0;
    localparam int ZERO_CYCLES = 12;
    localparam int DONE_CYCLES = 16;
    localparam int HOLD_CYCLES = 100;
    localparam real TONE_DBM = -20.0;
    localparam real TONE_OFF_DBM = -200.0;

    localparam int CORNERS = 3;
    localparam int OFFSETS = 5;
    localparam int MODELS = CORNERS * OFFSETS;

    // check kinds
    localparam int CHECK_RESET = 0;
    localparam int CHECK_ZERO = 1;
    localparam int CHECK_ZERO_LOW = 2;
    localparam int CHECK_DONE = 3;
    localparam int CHECK_CODE = 4;
    localparam int CHECK_HOLD = 5;
    localparam int CHECK_SECOND_START = 6;
    localparam int CHECK_THRESHOLD = 7;
    localparam int CHECK_KNOWN = 8;
    localparam int CHECK_KINDS = 9;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic high;
    logic [4:0] code;
    logic zero, done;

    logic [4:0] probe_code = '0;
    real temp_c = 27.0;
    real freq_ghz = 60.0;
    real rf_in_dbm = TONE_OFF_DBM;
    real ref_in_dbm = TONE_OFF_DBM;
    int selected = 0;

    logic loop_high [MODELS];
    real probe_s21_db [MODELS];
    real probe_balance_db [MODELS];

    string case_name = "power_up";
    int checks_made [CHECK_KINDS];
    int checks_failed [CHECK_KINDS];
    int failures = 0;
    int checks = 0;
    int cases = 0;
    int case_failures = 0;
    bit watching = 1'b0;
    bit zero_ended = 1'b0;
    int unknown_samples = 0;
    int zero_relapses = 0;
    real first_unknown_ns = 0.0;

    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    silgam_trim dut (.clk, .rst_n, .start, .high, .code, .zero, .done);

    // each corner's law with comparator offsets of either sign
    for (genvar corner = 0; corner < CORNERS; corner++) begin : corners
        for (genvar offset = 0; offset < OFFSETS; offset++) begin : offsets
            localparam int INDEX = corner * OFFSETS + offset;
            localparam real OFFSET_DB = offset == 0 ? 0.0 : offset == 1 ? 0.1 : offset == 2 ? -0.1
                                      : offset == 3 ? 0.25 : -0.25;
            logic model_high;
            real model_s21_db, model_balance_db;

            silgam_trim_tb_models #(.CORNER(corner), .OFFSET_DB(OFFSET_DB)) models (
                .clk, .code, .probe_code, .temp_c, .freq_ghz, .rf_in_dbm, .ref_in_dbm,
                .high(model_high), .probe_s21_db(model_s21_db), .probe_balance_db(model_balance_db)
            );

            assign loop_high[INDEX] = model_high;
            always @* probe_s21_db[INDEX] = model_s21_db;
            always @* probe_balance_db[INDEX] = model_balance_db;
        end
    end

    assign high = loop_high[selected];

    function automatic string check_text(input int kind);
        case (kind)
            CHECK_RESET:        return "code 0, zero high and done low while reset is held";
            CHECK_ZERO:         return "zero high from reset for exactly 12 cycles";
            CHECK_ZERO_LOW:     return "zero low from its end until the next reset";
            CHECK_DONE:         return "done low at start and high within 16 cycles of it";
            CHECK_CODE:         return "code is the largest whose balance is not above 0, or 0";
            CHECK_HOLD:         return "code and done hold for 100 cycles after done";
            CHECK_SECOND_START: return "a second start without reset leaves code and done";
            CHECK_THRESHOLD:    return "the balance is exactly 0 at the code chosen for it";
            CHECK_KNOWN:        return "no x or z on code, zero or done after reset";
            default:            return "unknown check";
        endcase
    endfunction

    function automatic string corner_text(input int corner);
        case (corner)
            0:       return "tt";
            1:       return "slow_cold";
            default: return "fast_hot";
        endcase
    endfunction

    function automatic string offset_text(input int offset);
        case (offset)
            0:       return "0";
            1:       return "+0.1";
            2:       return "-0.1";
            3:       return "+0.25";
            default: return "-0.25";
        endcase
    endfunction

    function automatic real fit_temp(input int corner);
        return corner == 0 ? 27.0 : corner == 1 ? -20.0 : 85.0;
    endfunction

    task automatic check(input int kind, input bit passed, input string detail);
        checks_made[kind]++;
        checks++;
        if (!passed) begin
            checks_failed[kind]++;
            failures++;
            case_failures++;
            $display("FAIL %s: %s (%s) at %0.1f ns", case_name, check_text(kind), detail, $realtime);
        end
    endtask

    // output monitor, mid-cycle and after each edge
    always @(negedge clk or posedge clk) begin
        #0.5;
        if (watching) begin
            // icarus 13 reads $isunknown of a concatenation as 1, so each output is tested alone
            if ($isunknown(code) || $isunknown(zero) || $isunknown(done)) begin
                if (unknown_samples == 0)
                    first_unknown_ns = $realtime;
                unknown_samples++;
            end
            if (zero_ended && zero !== 1'b0)
                zero_relapses++;
        end
    end

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        unknown_samples = 0;
        zero_relapses = 0;
        cases++;
    endtask

    task automatic end_case();
        check(CHECK_KNOWN, unknown_samples == 0,
              $sformatf("%0d samples unknown, first at %0.1f ns", unknown_samples, first_unknown_ns));
        if (zero_ended)
            check(CHECK_ZERO_LOW, zero_relapses == 0, $sformatf("zero high in %0d samples", zero_relapses));
        if (case_failures == 0)
            $display("case %s: pass, code %0d", case_name, code);
        else
            $display("case %s: %0d failed, code %0d", case_name, case_failures, code);
    endtask

    task automatic select_model(input int corner, input int offset, input real temp, input real freq);
        selected = corner * OFFSETS + offset;
        temp_c = temp;
        freq_ghz = freq;
    endtask

    task automatic set_tone(input real rf_dbm, input real ref_dbm);
        rf_in_dbm = rf_dbm;
        ref_in_dbm = ref_dbm;
    endtask

    // the code of the gain law, by sweeping the second model's code
    task automatic law_code(output int chosen);
        chosen = 0;
        for (int level = 0; level < 32; level++) begin
            probe_code = 5'(level);
            #0.001;
            if (probe_balance_db[selected] <= 0.0)
                chosen = level;
        end
    endtask

    task automatic probe_s21(input int level, output real s21_db);
        probe_code = 5'(level);
        #0.001;
        s21_db = probe_s21_db[selected];
    endtask

    // reset asserted after a rising edge and released at a falling one
    task automatic apply_reset(input int hold_cycles);
        @(posedge clk);
        #1;
        rst_n = 1'b0;
        watching = 1'b0;
        zero_ended = 1'b0;
        repeat (hold_cycles) @(posedge clk);
        #1;
        check(CHECK_RESET, code === 5'd0 && zero === 1'b1 && done === 1'b0,
              $sformatf("code %b zero %b done %b", code, zero, done));
        @(negedge clk);
        rst_n = 1'b1;
        watching = 1'b1;
    endtask

    // rising edges from reset release until zero reads low after one
    task automatic count_zero();
        int cycles = 0;
        bit high_at_release = zero === 1'b1;
        while (zero === 1'b1 && cycles < 3 * ZERO_CYCLES) begin
            @(posedge clk);
            #0.5;
            cycles++;
        end
        check(CHECK_ZERO, high_at_release && zero === 1'b0 && cycles == ZERO_CYCLES,
              $sformatf("zero high at release %0d, low after %0d cycles", high_at_release, cycles));
        zero_ended = 1'b1;
    endtask

    // rising edges until done reads high after one
    task automatic wait_done(input string from, output int cycles);
        cycles = 0;
        while (done !== 1'b1 && cycles < 3 * DONE_CYCLES) begin
            @(posedge clk);
            #0.5;
            cycles++;
        end
        check(CHECK_DONE, done === 1'b1 && cycles <= DONE_CYCLES,
              $sformatf("done %b after %0d cycles from %s", done, cycles, from));
    endtask

    // start raised half a period before a rising edge
    task automatic raise_start(input string from);
        int cycles;
        @(negedge clk);
        check(CHECK_DONE, done === 1'b0, $sformatf("done %b before start", done));
        start = 1'b1;
        wait_done(from, cycles);
    endtask

    task automatic check_code(input int expected);
        check(CHECK_CODE, code === 5'(expected), $sformatf("code %0d, gain law gives %0d", code, expected));
    endtask

    // the comparator is moved midway through the hold, which the logic must ignore
    task automatic check_hold(input bit lower_start);
        logic [4:0] held = code;
        int moves = 0;
        real ref_dbm = ref_in_dbm;
        if (lower_start) begin
            @(negedge clk);
            start = 1'b0;
        end
        for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
            if (cycle == HOLD_CYCLES / 2)
                ref_in_dbm = ref_dbm + (high ? 3.0 : -3.0);
            @(posedge clk);
            #0.5;
            if (code !== held || done !== 1'b1)
                moves++;
        end
        ref_in_dbm = ref_dbm;
        check(CHECK_HOLD, moves == 0, $sformatf("%0d cycles moved from code %0d done 1, now code %0d done %b",
                                                 moves, held, code, done));
    endtask

    // reset, zero with the tone off, then the tone and a search with its checks
    task automatic full_search(input string name, input real rf_dbm, input real ref_dbm);
        int expected;
        begin_case(name);
        set_tone(TONE_OFF_DBM, TONE_OFF_DBM);
        apply_reset(2);
        count_zero();
        set_tone(rf_dbm, ref_dbm);
        law_code(expected);
        raise_start("start");
        check_code(expected);
        check_hold(1'b1);
        end_case();
    endtask

    // the datasheet's sequence from power-up: reset low for 4 ns, zero on its own, the tone 1 ns
    // after zero falls, start half a period before the next edge, done read 10 periods later
    task automatic datasheet_sequence();
        localparam real RESET_END = 4.0;
        localparam real ZERO_END = 50.0;
        localparam real START = ZERO_END + PERIOD_NS / 2;
        localparam real DONE_READ = ZERO_END + 11.0 * PERIOD_NS;
        int expected;
        logic [4:0] read_code;
        begin_case("datasheet_sequence");
        select_model(0, 0, 27.0, 60.0);
        fork
            begin
                #RESET_END;
                rst_n = 1'b1;
                watching = 1'b1;
                check(CHECK_RESET, code === 5'd0 && zero === 1'b1 && done === 1'b0,
                      $sformatf("code %b zero %b done %b", code, zero, done));
                #(ZERO_END + 1.0 - RESET_END);
                set_tone(TONE_DBM, TONE_DBM);
                #(START - ZERO_END - 1.0);
                start = 1'b1;

                // the bench reads done 1 ns after the edge that raises it, and the code 2 ns later
                #(DONE_READ + 1.0 - START);
                check(CHECK_DONE, done === 1'b1, $sformatf("done %b 10 periods after the start edge", done));
                #2.0;
                read_code = code;
            end
            begin
                #RESET_END;
                count_zero();
                check(CHECK_ZERO, $realtime < ZERO_END + 1.0,
              $sformatf("zero read low at %0.1f ns, due to fall at %0.1f ns", $realtime, ZERO_END));
            end
        join

        law_code(expected);
        check(CHECK_CODE, read_code === 5'(expected),
              $sformatf("code %0d read, gain law gives %0d", read_code, expected));
        check_hold(1'b1);
        end_case();
    endtask

    task automatic corner_searches();
        real temps [3];
        for (int corner = 0; corner < CORNERS; corner++) begin
            temps[0] = fit_temp(corner);
            temps[1] = -20.0;
            temps[2] = 85.0;
            for (int index = 0; index < 3; index++) begin
                if (index > 0 && temps[index] == temps[0])
                    continue;
                for (int offset = 0; offset < OFFSETS; offset++) begin
                    select_model(corner, offset, temps[index], 60.0);
                    full_search($sformatf("search_%s_%0dC_offset_%sdB", corner_text(corner),
                                          int'(temps[index]), offset_text(offset)), TONE_DBM, TONE_DBM);
                end
            end
        end
    endtask

    // the reference is set between the gains of adjacent codes, so every code is the answer once
    task automatic code_searches();
        real below, above, ref_dbm;
        string name;
        for (int level = -1; level < 32; level++) begin
            select_model(0, 0, 27.0, 60.0);
            set_tone(TONE_DBM, TONE_DBM);
            if (level < 0) begin
                probe_s21(0, above);
                below = above - 0.5;
            end else if (level == 31) begin
                probe_s21(31, below);
                above = below + 0.5;
            end else begin
                probe_s21(level, below);
                probe_s21(level + 1, above);
            end

            // the balance moves with the gain and against the reference, dB for dB
            probe_code = 5'(level < 0 ? 0 : level);
            #0.001;
            ref_dbm = TONE_DBM + probe_balance_db[selected] + ((below + above) / 2.0 - probe_s21_db[selected]);
            name = $sformatf("search_code_%0d", level);
            if (level < 0)
                name = "search_below_code_0";
            full_search(name, TONE_DBM, ref_dbm);
        end
    endtask

    // the reference is bisected until the balance at the level is exactly 0.0
    task automatic threshold_search(input int level);
        real low, high_dbm, middle, balance;
        bit exact = 1'b0;
        int expected;
        select_model(0, 0, 27.0, 60.0);
        set_tone(0.0, 0.0);
        probe_code = 5'(level);
        #0.001;
        low = probe_balance_db[selected] - 1.0;
        high_dbm = probe_balance_db[selected] + 1.0;
        for (int step = 0; step < 200 && !exact; step++) begin
            middle = (low + high_dbm) / 2.0;
            if (middle == low || middle == high_dbm)
                break;
            ref_in_dbm = middle;
            #0.001;
            balance = probe_balance_db[selected];
            if (balance == 0.0)
                exact = 1'b1;
            else if (balance > 0.0)
                low = middle;
            else
                high_dbm = middle;
        end

        begin_case($sformatf("threshold_exact_code_%0d", level));
        law_code(expected);
        check(CHECK_THRESHOLD, exact && expected == level,
              $sformatf("balance %g dB at code %0d, gain law gives %0d", probe_balance_db[selected], level, expected));
        set_tone(TONE_OFF_DBM, TONE_OFF_DBM);
        apply_reset(2);
        count_zero();
        set_tone(0.0, middle);
        raise_start("start");
        check_code(expected);
        check_hold(1'b1);
        end_case();
    endtask

    // start held from reset: the search begins at the first edge after zero ends
    task automatic start_before_zero();
        int expected, cycles;
        begin_case("start_held_from_reset");
        select_model(2, 3, 85.0, 60.0);
        set_tone(TONE_DBM, TONE_DBM);
        law_code(expected);
        start = 1'b1;
        apply_reset(2);
        count_zero();
        wait_done("the end of zero", cycles);
        check_code(expected);
        check_hold(1'b0);
        start = 1'b0;
        end_case();
    endtask

    task automatic reset_in_search(input int cycles_in);
        int expected;
        begin_case($sformatf("reset_after_%0d_search_cycles", cycles_in));
        select_model(0, 3, 85.0, 60.0);
        set_tone(TONE_OFF_DBM, TONE_OFF_DBM);
        apply_reset(2);
        count_zero();
        set_tone(TONE_DBM, TONE_DBM);
        @(negedge clk);
        start = 1'b1;
        repeat (cycles_in) @(posedge clk);
        #1.3;
        rst_n = 1'b0;
        watching = 1'b0;
        zero_ended = 1'b0;
        #0.2;
        check(CHECK_RESET, code === 5'd0 && zero === 1'b1 && done === 1'b0,
              $sformatf("code %b zero %b done %b", code, zero, done));
        start = 1'b0;

        // release and a whole search under other conditions
        @(negedge clk);
        select_model(2, 2, -20.0, 60.0);
        set_tone(TONE_OFF_DBM, TONE_OFF_DBM);
        rst_n = 1'b1;
        watching = 1'b1;
        count_zero();
        set_tone(TONE_DBM, TONE_DBM);
        law_code(expected);
        raise_start("start");
        check_code(expected);
        check_hold(1'b1);
        end_case();
    endtask

    // after done, start again with the reference moved so the law would give another code
    task automatic second_start();
        int expected, moved;
        logic [4:0] held;
        int moves = 0;
        begin_case("second_start_without_reset");
        select_model(0, 0, 27.0, 60.0);
        set_tone(TONE_OFF_DBM, TONE_OFF_DBM);
        apply_reset(2);
        count_zero();
        set_tone(TONE_DBM, TONE_DBM);
        law_code(expected);
        raise_start("start");
        check_code(expected);
        held = code;
        @(negedge clk);
        start = 1'b0;
        repeat (3) @(posedge clk);
        set_tone(TONE_DBM, TONE_DBM + 2.0);
        law_code(moved);
        @(negedge clk);
        start = 1'b1;
        repeat (3 * DONE_CYCLES) begin
            @(posedge clk);
            #0.5;
            if (code !== held || done !== 1'b1)
                moves++;
        end
        check(CHECK_SECOND_START, moves == 0,
              $sformatf("%0d cycles off code %0d done 1 (the law now gives %0d), now code %0d done %b",
                        moves, held, moved, code, done));
        start = 1'b0;
        end_case();
    endtask

    initial begin
        datasheet_sequence();
        corner_searches();
        code_searches();
        threshold_search(16);
        threshold_search(13);
        start_before_zero();
        reset_in_search(5);
        reset_in_search(8);
        second_start();
        select_model(0, 0, 27.0, 57.0);
        full_search("search_tt_27C_57GHz", TONE_DBM, TONE_DBM);
        select_model(0, 0, 27.0, 64.0);
        full_search("search_tt_27C_64GHz", TONE_DBM, TONE_DBM);

        $display("checks made:");
        for (int kind = 0; kind < CHECK_KINDS; kind++)
            $display("  %4d made, %4d failed: %s", checks_made[kind], checks_failed[kind], check_text(kind));
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

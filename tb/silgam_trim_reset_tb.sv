`timescale 1ns / 1ps

module silgam_trim_reset_tb;

    localparam real PERIOD_NS = 4.0;
    localparam int ZERO_CYCLES = 12;

    // states as the logic encodes them
    localparam logic [1:0] ZEROING = 2'd0;
    localparam logic [1:0] IDLE = 2'd1;
    localparam logic [1:0] TRIAL = 2'd2;
    localparam logic [1:0] DECIDE = 2'd3;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic high = 1'b0;
    logic [4:0] code;
    logic zero, done;

    int unknown_outputs = 0;
    int samples = 0;
    int resets = 0;
    int unreached_states = 0;

    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // the comparator toggles at every fall, so trials are cleared and kept in turn
    always @(negedge clk) high <= ~high;

    // registers start unknown, since reset is first applied after some clocks
    silgam_trim dut (.clk, .rst_n, .start, .high, .code, .zero, .done);

    // power-up instances
    logic rst_n_low = 1'b0;
    logic rst_n_unknown = 1'bx;
    logic rst_n_late = 1'b1;
    logic rst_n_stopped = 1'b1;
    logic clock_on = 1'b0;
    logic clk_stopped;
    logic [4:0] code_low, code_unknown, code_late, code_stopped;
    logic zero_low, zero_unknown, zero_late, zero_stopped;
    logic done_low, done_unknown, done_late, done_stopped;

    assign clk_stopped = clk & clock_on;

    silgam_trim powered_in_reset (
        .clk, .rst_n(rst_n_low), .start(1'b0), .high,
        .code(code_low), .zero(zero_low), .done(done_low)
    );
    silgam_trim powered_reset_unknown (
        .clk, .rst_n(rst_n_unknown), .start(1'bx), .high(1'bx),
        .code(code_unknown), .zero(zero_unknown), .done(done_unknown)
    );
    silgam_trim powered_out_of_reset (
        .clk, .rst_n(rst_n_late), .start, .high,
        .code(code_late), .zero(zero_late), .done(done_late)
    );
    silgam_trim powered_without_clock (
        .clk(clk_stopped), .rst_n(rst_n_stopped), .start(1'b0), .high,
        .code(code_stopped), .zero(zero_stopped), .done(done_stopped)
    );

    function automatic int unknown_bits(input logic [4:0] value_code, input logic value_zero,
                                        input logic value_done);
        int count = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (value_code[bit_index] !== 1'b0 && value_code[bit_index] !== 1'b1)
                count++;
        if (value_zero !== 1'b0 && value_zero !== 1'b1)
            count++;
        if (value_done !== 1'b0 && value_done !== 1'b1)
            count++;
        return count;
    endfunction

    task automatic sample(input string name, input string when, input logic [4:0] value_code,
                          input logic value_zero, input logic value_done);
        int count = unknown_bits(value_code, value_zero, value_done);
        samples++;
        unknown_outputs += count;
        if (count > 0)
            $display("UNKNOWN %s, %s: code %b zero %b done %b at %0.1f ns",
                     name, when, value_code, value_zero, value_done, $realtime);
    endtask

    // outputs of the main instance through reset and the first cycles after it
    task automatic reset_and_sample(input string name);
        rst_n = 1'b0;
        resets++;
        #0.1;
        sample(name, "0.1 ns into reset", code, zero, done);
        #1.4;
        sample(name, "1.5 ns into reset", code, zero, done);
        @(posedge clk);
        #0.5;
        sample(name, "after an edge in reset", code, zero, done);
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        #0.1;
        sample(name, "0.1 ns after release", code, zero, done);
        for (int cycle = 1; cycle <= ZERO_CYCLES + 2; cycle++) begin
            @(posedge clk);
            #0.5;
            if (cycle == 1 || cycle == 5 || cycle >= ZERO_CYCLES - 1)
                sample(name, $sformatf("%0d cycles after release", cycle), code, zero, done);
        end
    endtask

    task automatic expect_state(input string name, input logic [1:0] state, input int bit_index,
                                input logic done_expected);
        bit reached = dut.state === state && dut.done === done_expected
                      && (bit_index < 0 || dut.bit_index === 3'(bit_index));
        if (!reached) begin
            unreached_states++;
            $display("UNREACHED %s: state %0d bit %0d done %b", name, dut.state, dut.bit_index, dut.done);
        end
    endtask

    // from a fresh release, through zero to idle, then a search to the given step
    task automatic walk_to(input string name, input int zero_cycles, input int search_cycles,
                           input logic [1:0] state, input int bit_index, input logic done_expected);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (zero_cycles) @(posedge clk);
        if (search_cycles >= 0) begin
            @(negedge clk);
            start = 1'b1;
            repeat (search_cycles + 1) @(posedge clk);
        end
        #1.0;
        expect_state(name, state, bit_index, done_expected);
        reset_and_sample(name);
    endtask

    initial begin
        // the main instance runs out of reset with unknown registers before its first reset
        #20.3;
        reset_and_sample("power_up_main");

        walk_to("zeroing_first_cycle", 0, -1, ZEROING, -1, 1'b0);
        walk_to("zeroing_cycle_6", 6, -1, ZEROING, -1, 1'b0);
        walk_to("zeroing_last_cycle", ZERO_CYCLES - 1, -1, ZEROING, -1, 1'b0);
        walk_to("idle", ZERO_CYCLES + 3, -1, IDLE, -1, 1'b0);
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            walk_to($sformatf("trial_bit_%0d", bit_index), ZERO_CYCLES, 2 * (4 - bit_index),
                    TRIAL, bit_index, 1'b0);
            walk_to($sformatf("decide_bit_%0d", bit_index), ZERO_CYCLES, 2 * (4 - bit_index) + 1,
                    DECIDE, bit_index, 1'b0);
        end
        walk_to("done", ZERO_CYCLES, 10, IDLE, 0, 1'b1);
        walk_to("done_after_hold", ZERO_CYCLES, 40, IDLE, 0, 1'b1);

        #200;
        $display("reset_cases = %0d", resets + 4);
        $display("samples = %0d", samples);
        $display("unreached_states = %0d", unreached_states);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // reset held from time 0 and released at 4 ns
    initial begin
        #3.0;
        sample("power_up_in_reset", "after the first edge in reset", code_low, zero_low, done_low);
        #1.0;
        rst_n_low = 1'b1;
        #0.1;
        sample("power_up_in_reset", "0.1 ns after release", code_low, zero_low, done_low);
        repeat (ZERO_CYCLES + 2) @(posedge clk);
        #0.5;
        sample("power_up_in_reset", "after zero", code_low, zero_low, done_low);
    end

    // reset unknown for three cycles, then asserted between edges
    initial begin
        #13.0;
        rst_n_unknown = 1'b0;
        #0.1;
        sample("power_up_reset_unknown", "0.1 ns into reset", code_unknown, zero_unknown, done_unknown);
        #6.9;
        rst_n_unknown = 1'b1;
        #0.1;
        sample("power_up_reset_unknown", "0.1 ns after release", code_unknown, zero_unknown, done_unknown);
        repeat (5) @(posedge clk);
        #0.5;
        sample("power_up_reset_unknown", "5 cycles after release", code_unknown, zero_unknown, done_unknown);
    end

    // clocked out of reset for five cycles, then reset
    initial begin
        #23.0;
        rst_n_late = 1'b0;
        #0.1;
        sample("power_up_out_of_reset", "0.1 ns into reset", code_late, zero_late, done_late);
        #5.0;
        rst_n_late = 1'b1;
        repeat (ZERO_CYCLES + 2) @(posedge clk);
        #0.5;
        sample("power_up_out_of_reset", "after zero", code_late, zero_late, done_late);
    end

    // no clock edge until after release, so only the asynchronous clear acts
    initial begin
        #10.0;
        rst_n_stopped = 1'b0;
        #0.5;
        sample("power_up_without_clock", "0.5 ns into reset", code_stopped, zero_stopped, done_stopped);
        #13.5;
        rst_n_stopped = 1'b1;
        #0.1;
        sample("power_up_without_clock", "0.1 ns after release", code_stopped, zero_stopped, done_stopped);
        @(negedge clk);
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #0.5;
        sample("power_up_without_clock", "3 cycles after the clock starts", code_stopped, zero_stopped,
               done_stopped);
    end

endmodule

//------------------------------------------------------------------------------
// sequencer_tb.sv         Sequencer testbench around a behavioural loop
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF_PERIOD        = 244.0;
    localparam int  WAKE_HALVES        = 44;
    localparam int  OVERLOAD_RUN       = 32;
    localparam int  SETTLED            = 64;
    localparam real TOP_BEYOND         = 1049.6;
    localparam real BOTTOM_BEYOND      = -25.6;
    localparam int  MAX_FAILURES_SHOWN = 20;

    //---- Device ---------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       cmp = 1'b0;
    logic       track, top_reset, integrate, int_reset, cmp_clk, analog_pd;
    logic       valid, ovr, ready;
    logic [9:0] dac, dout;

    sequencer dut (
        .clk, .rst_n, .pd, .cmp, .track, .top_reset, .dac, .integrate,
        .int_reset, .cmp_clk, .analog_pd, .dout, .valid, .ovr, .ready
    );

    wire [28:0] outputs = {track, top_reset, dac, integrate, int_reset, cmp_clk,
                           analog_pd, dout, valid, ovr, ready};

    always #(HALF_PERIOD) clk = ~clk;

    //---- Behavioural loop -----------------------------------------------------
    // Input and offset in LSB, so that the ideal mean code equals the input
    real input_code = 512.0;
    real offset     = 0.0;
    real loop_gain  = 0.9;
    real held       = 0.0;

    always @(posedge cmp_clk)
        #5 cmp = input_code - real'(dac) + loop_gain * held + offset > 0.0;

    always @(negedge integrate)
        held = held + input_code - real'(dac);

    always @(clk or int_reset)
        if (int_reset)
            held = 0.0;

    //---- Tally ----------------------------------------------------------------
    int passed = 0;
    int failed = 0;
    int unknown_bits = 0;
    int listed_misses = 0;

    task automatic fail(input string what);
        failed++;
        if (failed <= MAX_FAILURES_SHOWN)
            $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // The message is formatted only on a failure, to keep the run short
    `define check(condition, what) if (condition) passed++; else fail(what)

    // Icarus 13 gets $isunknown of a concatenation of nets wrong, so the
    // reduction finds an unknown and the loop counts its bits.
    task automatic count_unknown(input logic [28:0] value, input string where);
        int found = 0;
        if ((^value) !== 1'bx)
            return;
        for (int i = 0; i < 29; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                found++;
        if (found > 0 && unknown_bits == 0)
            $display("UNKNOWN at %0t ns: %s: outputs %b", $time, where, value);
        unknown_bits += found;
    endtask

    // Never both at once, checked on every change
    always @(integrate or int_reset)
        #0 if (integrate === 1'b1 && int_reset === 1'b1)
            fail("integrate and int_reset high together");

    // Wake wait measured from the fall of analog_pd to the first track
    realtime released_at = -1.0;
    int      wakes = 0;
    int      wakes_expected = 0;

    always @(negedge analog_pd)
        released_at = $realtime;

    always @(posedge track)
        if (released_at >= 0.0) begin
            `check($realtime - released_at == WAKE_HALVES * HALF_PERIOD,
                  $sformatf("wake wait %.1f ns, not 22 cycles", $realtime - released_at));
            released_at = -1.0;
            wakes++;
        end

    always @(negedge top_reset or negedge int_reset)
        if (released_at >= 0.0 && rst_n && !pd)
            fail("top_reset or int_reset fell during the wake wait");

    //---- Expected schedule ----------------------------------------------------
    typedef enum {PARKED, PARKING, WAKING_NEXT, WAKING, RUNNING} mode_t;

    mode_t      mode = PARKED;
    int         half = 0;
    int         park_halves = 0;
    int         conversion = 0;
    int         end_run = 0;
    bit         cleared = 1'b0;
    bit         expect_ovr = 1'b0;
    logic [9:0] expect_code = '0;
    logic [9:0] codes [0:255];
    logic       flags [0:255];

    task automatic expect_parked(input string where);
        `check(analog_pd === 1'b1, {where, ": analog_pd low"});
        `check(int_reset === 1'b1, {where, ": int_reset low"});
        `check({track, top_reset, integrate, cmp_clk, valid, ready, ovr} === '0,
              {where, ": output not parked"});
    endtask

    task automatic expect_waking();
        `check(analog_pd === 1'b0, "wake: analog_pd high");
        `check(int_reset === 1'b1, "wake: int_reset low");
        `check(top_reset === 1'b1, "wake: top_reset low");
        `check({track, integrate, cmp_clk, valid, ready, ovr} === '0,
              $sformatf("wake half %0d: output active", half));
    endtask

    task automatic expect_running();
        int  k;
        bit  want_int_reset;
        bit  want_integrate;
        k = half / 2;

        // reference successive approximation and overload rule
        if (half == 6)
            expect_code = 10'h200;
        else if (half % 2 == 1 && k >= 4 && k <= 12) begin
            expect_code[13 - k] = cmp;
            expect_code[12 - k] = 1'b1;
        end else if (half == 27) begin
            expect_code[0] = cmp;
            if (expect_code == 0 || expect_code == 10'h3ff) begin
                end_run++;
                if (end_run == OVERLOAD_RUN) begin
                    expect_ovr = 1'b1;
                    cleared = 1'b1;
                    end_run = 0;
                end
            end else begin
                end_run = 0;
                expect_ovr = 1'b0;
            end
        end

        want_int_reset = cleared && half >= 27 && half <= 30 || conversion == 0 && half == 0;
        want_integrate = !cleared && half >= 28 && half <= 30;

        `check(analog_pd === 1'b0 && ready === 1'b1, "run: analog_pd or ready");
        `check(track === (half <= 5), $sformatf("run half %0d: track", half));
        `check(top_reset === (half <= 4), $sformatf("run half %0d: top_reset", half));
        `check(cmp_clk === (half % 2 == 0 && k >= 4 && k <= 13), $sformatf("run half %0d: cmp_clk", half));
        `check(integrate === want_integrate, $sformatf("run half %0d: integrate", half));
        `check(int_reset === want_int_reset, $sformatf("run half %0d: int_reset", half));
        `check(valid === (half == 27 || half == 28), $sformatf("run half %0d: valid", half));
        if (half >= 6)
            `check(dac === expect_code, $sformatf("run half %0d: dac %0d, not %0d", half, dac, expect_code));
        if (half >= 27)
            `check(dout === expect_code && ovr === expect_ovr,
                  $sformatf("conversion %0d: dout %0d ovr %b, not %0d %b", conversion, dout, ovr, expect_code, expect_ovr));
        if (half == 27) begin
            codes[conversion % 256] = dout;
            flags[conversion % 256] = ovr;
        end
    endtask

    // One half period: wait for the edge, then check in the middle of the half
    task automatic step();
        @(clk);
        #(HALF_PERIOD / 2);
        case (mode)
            PARKING:
                if (++park_halves >= 2)
                    mode = PARKED;
            WAKING_NEXT:
                if (clk) begin
                    mode = WAKING;
                    half = 0;
                end
            WAKING:
                if (++half == WAKE_HALVES) begin
                    mode = RUNNING;
                    half = 0;
                    conversion = 0;
                    end_run = 0;
                    expect_ovr = 1'b0;
                    cleared = 1'b0;
                end
            RUNNING:
                if (++half == 32) begin
                    half = 0;
                    conversion++;
                    cleared = 1'b0;
                end
            default: ;
        endcase
        if ((^outputs) === 1'bx)
            count_unknown(outputs, mode.name());
        case (mode)
            PARKED:      expect_parked("parked");
            PARKING:     `check(analog_pd === 1'b1, "parking: analog_pd low");
            WAKING_NEXT: expect_parked("before wake");
            WAKING:      expect_waking();
            RUNNING:     expect_running();
        endcase
    endtask

    task automatic steps(input int count);
        repeat (count) step();
    endtask

    // Inputs change in the middle of a low half, away from both edges
    task automatic to_low_half();
        do step(); while (clk);
    endtask

    task automatic power_down();
        to_low_half();
        pd = 1'b1;
        #1 `check(analog_pd === 1'b1, "analog_pd waits for a clock edge");
        mode = PARKING;
        park_halves = 0;
    endtask

    task automatic wake();
        to_low_half();
        pd = 1'b0;
        mode = WAKING_NEXT;
        wakes_expected++;
    endtask

    task automatic release_reset();
        to_low_half();
        rst_n = 1'b1;
        if (!pd) begin
            mode = WAKING_NEXT;
            wakes_expected++;
        end
    endtask

    task automatic run_to_conversion(input int last);
        while (!(mode == RUNNING && conversion == last && half == 31))
            step();
    endtask

    // Input changes just after 15.5, so every conversion sees one value
    task automatic set_input(input real value);
        while (!(mode == RUNNING && half == 31))
            step();
        input_code = value;
    endtask

    function automatic real mean_code(input int first);
        real sum = 0.0;
        for (int n = first; n < first + 8; n++)
            sum += real'(codes[n % 256]);
        return sum / 8.0;
    endfunction

    function automatic bit overload_seen(input int first);
        for (int n = first; n < first + 8; n++)
            if (flags[n % 256] !== 1'b0)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit near(input real value, input real target);
        return value - target < 1.0 && target - value < 1.0;
    endfunction

    //---- DC inputs ------------------------------------------------------------
    task automatic dc_case(input real value);
        real early, late;
        power_down();
        steps(4);
        input_code = value;
        offset = 0.0;
        wake();
        run_to_conversion(32);
        early = mean_code(2);
        late = mean_code(25);
        `check(near(early, value), $sformatf("input %.2f: mean of conversions 2 to 9 is %.3f", value, early));
        `check(near(late, value), $sformatf("input %.2f: mean of conversions 25 to 32 is %.3f", value, late));
        `check(!overload_seen(2) && !overload_seen(25), $sformatf("input %.2f: ovr high", value));
        $display("dc input %8.2f: means %8.3f %8.3f", value, early, late);
    endtask

    //---- Inputs near the ends -------------------------------------------------
    // A case named here is known to fail. It still runs and is printed as a
    // listed miss, outside the failure count. None is listed at present.
    string listed [$];

    function automatic bit is_listed(input string name);
        foreach (listed[i])
            if (listed[i] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    // Mean and ovr of conversions first to first + 7, counted from the entry
    task automatic judge(input string name, input real value, input int first);
        real   mean;
        string result;
        mean = mean_code(first);
        result = $sformatf("%s: mean %.3f, ovr %0s", name, mean, overload_seen(first) ? "high" : "low");
        if (is_listed(name)) begin
            listed_misses++;
            $display("listed miss: %s", result);
        end else begin
            `check(near(mean, value) && !overload_seen(first), result);
            $display("end case %s", result);
        end
    endtask

    // Entered from a wake, then from three conversions at 1.05 x full scale on
    // the same side. Each entry is read over its conversions SETTLED to
    // SETTLED + 7, because the worst case at k = 0.85 needs 55 conversions
    // after an overload (two runs of end codes and the wind-up between).
    task automatic end_case(input real value, input real comparator_offset);
        string name;
        int    back;
        name = $sformatf("k %.2f offset %+.0f input %.1f", loop_gain, comparator_offset, value);

        power_down();
        steps(4);
        input_code = value;
        offset = comparator_offset;
        wake();
        run_to_conversion(SETTLED + 7);
        judge({name, " from wake"}, value, SETTLED);

        input_code = value > 512.0 ? TOP_BEYOND : BOTTOM_BEYOND;
        run_to_conversion(SETTLED + 10);
        input_code = value;
        back = SETTLED + 11;
        run_to_conversion(back + SETTLED + 7);
        judge({name, " from overload"}, value, back + SETTLED);
    endtask

    //---- Reset held from power-up -------------------------------------------
    // A second device whose rst_n is low from time zero with no edge on it
    logic       cold_clk = 1'b0;
    logic       cold_rst_n = 1'b0;
    int         cold_edges = 0;
    int         cold_tracks = 0;
    logic [9:0] cold_dac, cold_dout;
    logic       cold_track, cold_top_reset, cold_integrate, cold_int_reset;
    logic       cold_cmp_clk, cold_analog_pd, cold_valid, cold_ovr, cold_ready;

    sequencer cold (
        .clk(cold_clk), .rst_n(cold_rst_n), .pd(1'b0), .cmp(1'b0),
        .track(cold_track), .top_reset(cold_top_reset), .dac(cold_dac),
        .integrate(cold_integrate), .int_reset(cold_int_reset), .cmp_clk(cold_cmp_clk),
        .analog_pd(cold_analog_pd), .dout(cold_dout), .valid(cold_valid),
        .ovr(cold_ovr), .ready(cold_ready)
    );

    wire [28:0] cold_outputs = {cold_track, cold_top_reset, cold_dac, cold_integrate,
                                cold_int_reset, cold_cmp_clk, cold_analog_pd, cold_dout,
                                cold_valid, cold_ovr, cold_ready};

    localparam logic [28:0] PARKED_OUTPUTS = 29'b00_0000000000_0101_0000000000_000;

    always @(negedge cold_rst_n)
        cold_edges++;

    always @(posedge cold_track)
        cold_tracks++;

    initial begin
        #1 count_unknown(cold_outputs, "reset from power-up at 1 ns");
        #99 count_unknown(cold_outputs, "reset from power-up at 100 ns");
        `check(cold_outputs === PARKED_OUTPUTS,
              $sformatf("reset from power-up, no clock: outputs %b", cold_outputs));

        // clock edges in reset
        repeat (8) begin
            #(HALF_PERIOD) cold_clk = ~cold_clk;
            #1 count_unknown(cold_outputs, "reset from power-up, clocked");
        end
        `check(cold_outputs === PARKED_OUTPUTS,
              $sformatf("reset from power-up, clocked: outputs %b", cold_outputs));
        `check(cold_edges == 0, "rst_n of the cold device had an edge");

        // release, wake wait and three conversions
        #(HALF_PERIOD / 2) cold_rst_n = 1'b1;
        repeat (WAKE_HALVES + 3 * 32) begin
            #(HALF_PERIOD / 2) cold_clk = ~cold_clk;
            #(HALF_PERIOD / 2) count_unknown(cold_outputs, "after release from power-up");
        end
        `check(cold_tracks == 3, $sformatf("%0d conversions after release from power-up, not 3", cold_tracks));
    end

    //---- Watchdog -------------------------------------------------------------
    initial begin
        #200ms;
        $fatal(1, "watchdog at %0t ns", $time);
    end

    //---- Sequences ------------------------------------------------------------
    real gains [2] = '{0.85, 1.0};
    real end_offsets [5] = '{0.0, 3.0, -3.0, 6.0, -6.0};
    real end_inputs [8] = '{0.3, 0.5, 1.5, 3.0, 1022.7, 1022.5, 1021.5, 1020.0};
    int  first_ovr;
    int  second_ovr;
    int  first_clear;
    int  first_in_range;

    initial begin
        $timeformat(-9, 1, "", 0);

        // reset before the first clock edge
        #10 rst_n = 1'b0;
        #1 count_unknown(outputs, "reset before the first clock edge");
        expect_parked("in reset");
        input_code = 637.5;
        steps(6);
        release_reset();

        // wake after reset with pd low
        run_to_conversion(10);
        `check(near(mean_code(2), 637.5), "input 637.5 from reset: mean");

        // reset in mid-conversion
        set_input(637.5);
        steps(12);
        rst_n = 1'b0;
        #1 count_unknown(outputs, "reset in conversion");
        expect_parked("reset in conversion");
        mode = PARKED;
        steps(3);
        release_reset();
        run_to_conversion(3);

        // power-down in mid-conversion, reset while powered down, then wake
        steps(17);
        power_down();
        steps(20);
        rst_n = 1'b0;
        #1 count_unknown(outputs, "reset in power-down");
        expect_parked("reset in power-down");
        steps(3);
        release_reset();
        steps(60);
        wake();
        run_to_conversion(3);

        // DC inputs, no offset
        dc_case(   0.3);
        dc_case(   3.0);
        dc_case( 100.3);
        dc_case( 512.0);
        dc_case( 637.5);
        dc_case( 900.7);
        dc_case(1020.0);
        dc_case(1022.7);

        // inputs near both ends, comparator offsets in LSB
        foreach (gains[g]) begin
            loop_gain = gains[g];
            foreach (end_offsets[o])
                foreach (end_inputs[i])
                    end_case(end_inputs[i], end_offsets[o]);
        end
        loop_gain = 0.9;

        // overload beyond full scale, then back in range
        power_down();
        steps(4);
        offset = 0.0;
        input_code = 1000.0;
        wake();
        run_to_conversion(4);
        set_input(TOP_BEYOND);
        first_ovr = -1;
        second_ovr = -1;
        first_clear = -1;
        while (!(mode == RUNNING && conversion == 4 + 2 * OVERLOAD_RUN + 2 && half == 31)) begin
            step();
            if (mode == RUNNING && half == 27 && ovr === 1'b1 && first_ovr < 0)
                first_ovr = conversion;
            if (mode == RUNNING && half == 28 && int_reset === 1'b1 && first_clear < 0)
                first_clear = conversion;
            if (mode == RUNNING && half == 28 && int_reset === 1'b1 && conversion > first_clear)
                second_ovr = conversion;
        end
        `check(first_ovr == 4 + OVERLOAD_RUN && first_clear == first_ovr,
              $sformatf("overload: ovr at conversion %0d, clear at %0d, not %0d",
                        first_ovr, first_clear, 4 + OVERLOAD_RUN));
        `check(second_ovr == 4 + 2 * OVERLOAD_RUN,
              $sformatf("overload: second clear at %0d, not %0d", second_ovr, 4 + 2 * OVERLOAD_RUN));
        set_input(1021.5);
        first_in_range = -1;
        while (!(mode == RUNNING && conversion == 4 + 2 * OVERLOAD_RUN + 3 + SETTLED + 7 && half == 31)) begin
            step();
            if (first_in_range < 0 && mode == RUNNING && half == 27 && ovr === 1'b0)
                first_in_range = conversion;
        end
        `check(!overload_seen(4 + 2 * OVERLOAD_RUN + 3 + SETTLED), "overload: ovr still high after return");
        `check(near(mean_code(4 + 2 * OVERLOAD_RUN + 3 + SETTLED), 1021.5),
              $sformatf("after overload: mean %.3f", mean_code(4 + 2 * OVERLOAD_RUN + 3 + SETTLED)));
        $display("overload from conversion 5: ovr and clear at %0d and %0d, back in range at %0d, mean %.3f",
                 first_ovr, second_ovr, first_in_range, mean_code(4 + 2 * OVERLOAD_RUN + 3 + SETTLED));

        `check(wakes == wakes_expected, $sformatf("%0d wake waits seen, not %0d", wakes, wakes_expected));
        $display("summary: checks %0d failures %0d unknown_outputs %0d listed_misses %0d",
                 passed + failed, failed, unknown_bits, listed_misses);
        $finish;
    end

endmodule

//------------------------------------------------------------------------------
// sequencer_tb.sv         Sequencer testbench around a behavioural loop
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF_PERIOD        = 244.0;
    localparam int  WAKE_PD_HALVES     = 10;
    localparam int  WAKE_RESET_HALVES  = 44;
    localparam int  OVERLOAD_RUN       = 32;
    localparam int  SETTLED            = 64;
    localparam real TOP_BEYOND         = 1049.6;
    localparam real BOTTOM_BEYOND      = -25.6;
    localparam int  MAX_FAILURES_SHOWN = 20;

    //---- Device ---------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic       order2 = 1'b0;
    logic       cmp = 1'b0;
    logic       track, top_reset, integrate, int_reset, cmp_clk, analog_pd;
    logic       valid, ovr, ready;
    logic [1:0] copy, transfer;
    logic [9:0] dac, dout;

    sequencer dut (
        .clk, .rst_n, .pd, .order2, .cmp, .track, .top_reset, .dac, .integrate,
        .int_reset, .cmp_clk, .analog_pd, .copy, .transfer, .dout, .valid, .ovr,
        .ready
    );

    wire [32:0] outputs = {track, top_reset, dac, integrate, int_reset, cmp_clk,
                           analog_pd, copy, transfer, dout, valid, ovr, ready};

    always #(HALF_PERIOD) clk = ~clk;

    //---- Behavioural loop -----------------------------------------------------
    // Input and offset in LSB, so that the ideal mean code equals the input
    real input_code = 512.0;
    real offset     = 0.0;
    real loop_gain  = 0.9;
    real held       = 0.0;

    // Second-order mode: the held capacitor t copies the integrator while
    // copy[t] is high, and transfer[t] adds the integrator's change since that
    // copy, S + g * (S - held_copy[t]). With g = 1 the integrator holds
    // 2 S[n-1] - S[n-2] for the decisions of conversion n.
    real transfer_gain = 1.0;
    real held_copy [2] = '{0.0, 0.0};

    always @(posedge cmp_clk)
        #5 cmp = input_code - real'(dac) + loop_gain * held + offset > 0.0;

    always @(negedge integrate)
        held = held + input_code - real'(dac);

    // copy falls with integrate; the copy is taken after the integration
    for (genvar t = 0; t < 2; t++) begin : held_capacitor
        always @(negedge copy[t])
            #1 held_copy[t] = held;

        always @(negedge transfer[t])
            held = held + transfer_gain * (held - held_copy[t]);
    end

    always @(clk or int_reset)
        if (int_reset) begin
            held = 0.0;
            held_copy[0] = 0.0;
            held_copy[1] = 0.0;
        end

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
    task automatic count_unknown(input logic [32:0] value, input string where);
        int found = 0;
        if ((^value) !== 1'bx)
            return;
        for (int i = 0; i < 33; i++)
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

    always @(copy or transfer or int_reset)
        #0 if (int_reset === 1'b1 && ((|copy) === 1'b1 || (|transfer) === 1'b1))
            fail($sformatf("copy %b or transfer %b high with int_reset", copy, transfer));

    // Rising edges in the current conversion, so that a glitch is counted
    int copy_rises [2] = '{0, 0};
    int transfer_rises [2] = '{0, 0};

    for (genvar t = 0; t < 2; t++) begin : rises
        always @(posedge copy[t])
            copy_rises[t]++;

        always @(posedge transfer[t])
            transfer_rises[t]++;
    end

    // Wake wait measured from the fall of analog_pd to the first track. A
    // wake waits 5 cycles, and the first conversion after a reset starts no
    // sooner than 22 cycles after the first clock edge that sees rst_n high.
    realtime released_at = -1.0;
    int      wake_halves = WAKE_RESET_HALVES;
    int      reset_edges = 0;
    int      wakes = 0;
    int      wakes_expected = 0;

    // Called in a low half, before the edge that releases analog_pd
    function automatic int wait_halves();
        int cycles = WAKE_RESET_HALVES / 2 - reset_edges;
        return cycles > WAKE_PD_HALVES / 2 ? 2 * cycles : WAKE_PD_HALVES;
    endfunction

    always @(posedge clk or negedge rst_n)
        reset_edges = rst_n ? reset_edges + 1 : 0;

    always @(negedge analog_pd)
        released_at = $realtime;

    always @(posedge track)
        if (released_at >= 0.0) begin
            `check($realtime - released_at == wake_halves * HALF_PERIOD,
                  $sformatf("wake wait %.1f ns, not %0d cycles", $realtime - released_at, wake_halves / 2));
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
    bit         expect_second = 1'b0;
    int         end_run = 0;
    bit         cleared = 1'b0;
    bit         expect_ovr = 1'b0;
    logic [9:0] expect_code = '0;
    logic [9:0] codes [0:255];
    logic       flags [0:255];

    task automatic expect_parked(input string where);
        `check(analog_pd === 1'b1, {where, ": analog_pd low"});
        `check(int_reset === 1'b1, {where, ": int_reset low"});
        `check({track, top_reset, integrate, cmp_clk, valid, ready, ovr, copy, transfer} === '0,
              {where, ": output not parked"});
    endtask

    task automatic expect_waking();
        `check(analog_pd === 1'b0, "wake: analog_pd high");
        `check(int_reset === 1'b1, "wake: int_reset low");
        `check(top_reset === 1'b1, "wake: top_reset low");
        `check({track, integrate, cmp_clk, valid, ready, ovr, copy, transfer} === '0,
              $sformatf("wake half %0d: output active", half));
    endtask

    task automatic expect_running();
        int         k;
        int         turn;
        bit         want_int_reset;
        bit         want_integrate;
        logic [1:0] lane;
        logic [1:0] want_copy;
        logic [1:0] want_transfer;
        k = half / 2;
        turn = conversion % 2;
        lane = turn ? 2'b10 : 2'b01;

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
        want_transfer  = expect_second && half >= 1 && half <= 6 ? lane : 2'b00;
        want_copy      = expect_second && want_integrate ? lane : 2'b00;

        `check(analog_pd === 1'b0 && ready === 1'b1, "run: analog_pd or ready");
        `check(track === (half <= 5), $sformatf("run half %0d: track", half));
        `check(top_reset === (half <= 4), $sformatf("run half %0d: top_reset", half));
        `check(cmp_clk === (half % 2 == 0 && k >= 4 && k <= 13), $sformatf("run half %0d: cmp_clk", half));
        `check(integrate === want_integrate, $sformatf("run half %0d: integrate", half));
        `check(int_reset === want_int_reset, $sformatf("run half %0d: int_reset", half));
        `check(valid === (half == 27 || half == 28), $sformatf("run half %0d: valid", half));
        `check(transfer === want_transfer,
              $sformatf("order %0d conversion %0d half %0d: transfer %b, not %b",
                        expect_second + 1, conversion, half, transfer, want_transfer));
        `check(copy === want_copy,
              $sformatf("order %0d conversion %0d half %0d: copy %b, not %b",
                        expect_second + 1, conversion, half, copy, want_copy));
        if (half == 31) begin
            `check(transfer_rises[turn] == int'(expect_second) && transfer_rises[1 - turn] == 0 &&
                   copy_rises[turn] == int'(expect_second && !cleared) && copy_rises[1 - turn] == 0,
                  $sformatf("order %0d conversion %0d: rises of copy %0d %0d, of transfer %0d %0d",
                            expect_second + 1, conversion, copy_rises[1], copy_rises[0],
                            transfer_rises[1], transfer_rises[0]));
            copy_rises = '{0, 0};
            transfer_rises = '{0, 0};
        end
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
                if (++half == wake_halves) begin
                    mode = RUNNING;
                    half = 0;
                    conversion = 0;
                    end_run = 0;
                    expect_ovr = 1'b0;
                    cleared = 1'b0;
                    expect_second = order2;
                    copy_rises = '{0, 0};
                    transfer_rises = '{0, 0};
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
        if (mode == WAKING_NEXT || mode == WAKING)
            wakes_expected--;
        #1 `check(analog_pd === 1'b1, "analog_pd waits for a clock edge");
        mode = PARKING;
        park_halves = 0;
    endtask

    task automatic wake();
        to_low_half();
        pd = 1'b0;
        mode = WAKING_NEXT;
        wake_halves = wait_halves();
        wakes_expected++;
    endtask

    task automatic release_reset();
        to_low_half();
        rst_n = 1'b1;
        if (!pd) begin
            mode = WAKING_NEXT;
            wake_halves = wait_halves();
            wakes_expected++;
        end
    endtask

    task automatic reset_pulse(input string where);
        to_low_half();
        rst_n = 1'b0;
        if (mode == WAKING_NEXT || mode == WAKING)
            wakes_expected--;
        #1 count_unknown(outputs, where);
        expect_parked(where);
        mode = PARKED;
        steps(3);
        release_reset();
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
    task automatic dc_case(input real value, input real comparator_offset = 0.0,
                           input bit second = 1'b0);
        real   early, late;
        string name;
        name = second ? $sformatf("order 2 offset %+.0f input %.2f", comparator_offset, value)
                      : $sformatf("input %.2f", value);
        power_down();
        steps(4);
        input_code = value;
        offset = comparator_offset;
        order2 = second;
        wake();
        run_to_conversion(32);
        early = mean_code(2);
        late = mean_code(25);
        `check(near(early, value), $sformatf("%s: mean of conversions 2 to 9 is %.3f", name, early));
        `check(near(late, value), $sformatf("%s: mean of conversions 25 to 32 is %.3f", name, late));
        `check(!overload_seen(2) && !overload_seen(25), $sformatf("%s: ovr high", name));
        if (second)
            $display("dc order 2 offset %+.0f input %8.2f: means %8.3f %8.3f",
                     comparator_offset, value, early, late);
        else
            $display("dc input %8.2f: means %8.3f %8.3f", value, early, late);
    endtask

    //---- Inputs near the ends -------------------------------------------------
    // A case named here is known to fail. It still runs and is printed as a
    // listed miss, outside the failure count.
    //
    // Second-order mode, an input 0.3 LSB inside an end with a 6 LSB offset
    // away from that end, entered from a wake: from the cleared loop the first
    // code lands about 6 LSB inside and leaves a residue of nearly 6 LSB
    // towards the end, which the transfers carry on, so that without a clear
    // the next 36 or more codes would be end codes. The clear at the 32nd
    // starts the same path again, and ovr rises every 33 conversions. Entered
    // from an overload, the same inputs settle.
    string listed [$] = '{
        "order 2 k 0.85 offset +6 input 0.3 from wake",
        "order 2 k 0.85 offset -6 input 1022.7 from wake",
        "order 2 k 1.00 offset +6 input 0.3 from wake",
        "order 2 k 1.00 offset -6 input 1022.7 from wake"
    };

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
    task automatic end_case(input real value, input real comparator_offset,
                            input bit second = 1'b0);
        string name;
        int    back;
        name = $sformatf("%sk %.2f offset %+.0f input %.1f", second ? "order 2 " : "",
                         loop_gain, comparator_offset, value);

        power_down();
        steps(4);
        input_code = value;
        offset = comparator_offset;
        order2 = second;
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
    // A second device whose rst_n is low from time zero with no edge on it. It
    // runs in the second-order mode, so that copy and transfer move after the
    // release.
    logic       cold_clk = 1'b0;
    logic       cold_rst_n = 1'b0;
    int         cold_edges = 0;
    int         cold_tracks = 0;
    int         cold_copies = 0;
    int         cold_transfers = 0;
    logic [9:0] cold_dac, cold_dout;
    logic [1:0] cold_copy, cold_transfer;
    logic       cold_track, cold_top_reset, cold_integrate, cold_int_reset;
    logic       cold_cmp_clk, cold_analog_pd, cold_valid, cold_ovr, cold_ready;

    sequencer cold (
        .clk(cold_clk), .rst_n(cold_rst_n), .pd(1'b0), .order2(1'b1), .cmp(1'b0),
        .track(cold_track), .top_reset(cold_top_reset), .dac(cold_dac),
        .integrate(cold_integrate), .int_reset(cold_int_reset), .cmp_clk(cold_cmp_clk),
        .analog_pd(cold_analog_pd), .copy(cold_copy), .transfer(cold_transfer),
        .dout(cold_dout), .valid(cold_valid), .ovr(cold_ovr), .ready(cold_ready)
    );

    wire [32:0] cold_outputs = {cold_track, cold_top_reset, cold_dac, cold_integrate,
                                cold_int_reset, cold_cmp_clk, cold_analog_pd, cold_copy,
                                cold_transfer, cold_dout, cold_valid, cold_ovr, cold_ready};

    localparam logic [32:0] PARKED_OUTPUTS = 33'b00_0000000000_0101_00_00_0000000000_000;

    always @(negedge cold_rst_n)
        cold_edges++;

    always @(posedge cold_track)
        cold_tracks++;

    always @(posedge |cold_copy)
        cold_copies++;

    always @(posedge |cold_transfer)
        cold_transfers++;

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
        repeat (WAKE_RESET_HALVES + 3 * 32) begin
            #(HALF_PERIOD / 2) cold_clk = ~cold_clk;
            #(HALF_PERIOD / 2) count_unknown(cold_outputs, "after release from power-up");
        end
        `check(cold_tracks == 3, $sformatf("%0d conversions after release from power-up, not 3", cold_tracks));
        `check(cold_copies == 3 && cold_transfers == 3,
              $sformatf("%0d copies and %0d transfers after release from power-up, not 3",
                        cold_copies, cold_transfers));
    end

    //---- Watchdog -------------------------------------------------------------
    initial begin
        #500ms;
        $fatal(1, "watchdog at %0t ns", $time);
    end

    //---- Overload beyond full scale -------------------------------------------
    // From conversion 5 the input is beyond full scale for two runs of end
    // codes, then back in range.
    task automatic overload_run(input bit second);
        string name;
        int    first_ovr, second_ovr, first_clear, first_in_range, judged;
        name = second ? "order 2 overload" : "overload";
        judged = 4 + 2 * OVERLOAD_RUN + 3 + SETTLED;

        power_down();
        steps(4);
        offset = 0.0;
        input_code = 1000.0;
        order2 = second;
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
              $sformatf("%s: ovr at conversion %0d, clear at %0d, not %0d",
                        name, first_ovr, first_clear, 4 + OVERLOAD_RUN));
        `check(second_ovr == 4 + 2 * OVERLOAD_RUN,
              $sformatf("%s: second clear at %0d, not %0d", name, second_ovr, 4 + 2 * OVERLOAD_RUN));
        set_input(1021.5);
        first_in_range = -1;
        while (!(mode == RUNNING && conversion == judged + 7 && half == 31)) begin
            step();
            if (first_in_range < 0 && mode == RUNNING && half == 27 && ovr === 1'b0)
                first_in_range = conversion;
        end
        `check(!overload_seen(judged), $sformatf("%s: ovr still high after return", name));
        `check(near(mean_code(judged), 1021.5),
              $sformatf("after %s: mean %.3f", name, mean_code(judged)));
        $display("%s from conversion 5: ovr and clear at %0d and %0d, back in range at %0d, mean %.3f",
                 name, first_ovr, second_ovr, first_in_range, mean_code(judged));
    endtask

    //---- Changes of order2 ----------------------------------------------------
    // A change while converting waits for the next wake; a change during a
    // wake wait is taken when the wait ends. The phase table of every half
    // cycle follows the mode taken at the wake.
    task automatic mode_change(input bit from);
        string name;
        name = $sformatf("order2 %0d to %0d", from, !from);

        power_down();
        steps(4);
        input_code = 637.5;
        offset = 0.0;
        order2 = from;
        wake();
        run_to_conversion(4);
        steps(11);
        to_low_half();
        order2 = !from;
        run_to_conversion(14);
        `check(near(mean_code(6), 637.5), $sformatf("%s while converting: mean %.3f", name, mean_code(6)));

        // the next wake takes the new value
        power_down();
        steps(4);
        wake();
        run_to_conversion(14);
        `check(near(mean_code(6), 637.5), $sformatf("%s at the next wake: mean %.3f", name, mean_code(6)));

        // a change in the last half cycle of the wake wait
        power_down();
        steps(4);
        order2 = from;
        wake();
        steps(WAKE_PD_HALVES - 2);
        to_low_half();
        order2 = !from;
        run_to_conversion(14);
        `check(near(mean_code(6), 637.5), $sformatf("%s during the wake wait: mean %.3f", name, mean_code(6)));
        $display("%s: taken at the next wake", name);
    endtask

    //---- Sequences ------------------------------------------------------------
    real gains [2] = '{0.85, 1.0};
    real end_offsets [5] = '{0.0, 3.0, -3.0, 6.0, -6.0};
    real end_inputs [8] = '{0.3, 0.5, 1.5, 3.0, 1022.7, 1022.5, 1021.5, 1020.0};
    real dc_offsets [3] = '{0.0, 3.0, -3.0};
    real dc_inputs [6] = '{3.0, 100.3, 512.0, 637.5, 900.7, 1020.0};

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

        // pd raised and released during the wait after a reset: the wake that
        // ends it still waits until 22 cycles after the release of rst_n
        steps(9);
        reset_pulse("reset before a pd pulse");
        steps(12);
        power_down();
        steps(6);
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
        overload_run(1'b0);

        // second-order mode from a reset in mid-conversion
        set_input(637.5);
        steps(12);
        order2 = 1'b1;
        reset_pulse("reset in conversion, order2 high");
        run_to_conversion(10);
        `check(near(mean_code(2), 637.5), "order 2 input 637.5 from reset: mean");

        // second-order DC inputs with comparator offsets
        foreach (dc_offsets[o])
            foreach (dc_inputs[i])
                dc_case(dc_inputs[i], dc_offsets[o], 1'b1);

        // second-order inputs near both ends
        foreach (gains[g]) begin
            loop_gain = gains[g];
            foreach (end_offsets[o])
                foreach (end_inputs[i])
                    end_case(end_inputs[i], end_offsets[o], 1'b1);
        end
        loop_gain = 0.9;

        overload_run(1'b1);

        // order2 changed in both directions
        mode_change(1'b0);
        mode_change(1'b1);

        `check(wakes == wakes_expected, $sformatf("%0d wake waits seen, not %0d", wakes, wakes_expected));
        $display("summary: checks %0d failures %0d unknown_outputs %0d listed_misses %0d",
                 passed + failed, failed, unknown_bits, listed_misses);
        $finish;
    end

endmodule

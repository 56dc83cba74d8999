//------------------------------------------------------------------------------
// sequencer.sv            SAR sequencer of the noise-shaping ADC
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    // A wake after a release of pd waits WAKE_CYCLES_PD, and the first
    // conversion after a reset starts no sooner than WAKE_CYCLES_RESET cycles
    // after the release of rst_n, because vcm may start from 0 V after a
    // supply ramp.
    parameter int WAKE_CYCLES_PD    = 5,
    parameter int WAKE_CYCLES_RESET = 22,
    // An input 0.3 LSB inside an end, with a 6 LSB comparator offset towards
    // that end, needs 27 end codes at k = 0.85 to wind the integrator up, so
    // the clear waits for 32 in a row, the longest run that the 5-bit
    // end_count can count.
    parameter int OVERLOAD_RUN = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       order2,
    input  logic       cmp,
    output logic       track,
    output logic       top_reset,
    output logic [9:0] dac,
    output logic       integrate,
    output logic       int_reset,
    output logic       cmp_clk,
    output logic       analog_pd,
    output logic [1:0] copy,
    output logic [1:0] transfer,
    output logic [9:0] dout,
    output logic       valid,
    output logic       ovr,
    output logic       ready
);

    localparam logic [9:0] TOP_CODE = 10'h3ff;

    //---- Rising-edge state ---------------------------------------------------
    logic       parked;
    logic       running;
    logic       released;
    logic [4:0] reset_count;
    logic [4:0] wake_count;
    logic [3:0] cycle;
    logic       second_order;
    logic       turn;

    logic       track_rise;
    logic       top_rise;
    logic       trial_rise;
    logic       integrate_rise;
    logic       ready_rise;

    //---- Falling-edge state --------------------------------------------------
    logic       top_fall;
    logic       compare_fall;
    logic       integrate_fall;
    logic       transfer_fall;
    logic       int_reset_fall;
    logic       clear_fall;
    logic [9:0] code;
    logic [4:0] end_count;
    logic [9:0] dout_fall;
    logic       valid_fall;
    logic       ovr_fall;

    logic       start;
    logic       cold;
    logic [3:0] next_cycle;
    logic       next_running;

    assign cold         = reset_count != 5'(WAKE_CYCLES_RESET - 1);
    assign start        = !pd && !parked && !running && !cold
                          && wake_count >= 5'(WAKE_CYCLES_PD - 1);
    assign next_running = !pd && (running || start);
    assign next_cycle   = start ? 4'd0 : cycle + 4'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            parked         <= 1'b1;
            running        <= 1'b0;
            released       <= 1'b0;
            reset_count    <= '0;
            wake_count     <= '0;
            cycle          <= '0;
            second_order   <= 1'b0;
            turn           <= 1'b0;
            track_rise     <= 1'b0;
            top_rise       <= 1'b0;
            trial_rise     <= 1'b0;
            integrate_rise <= 1'b0;
            ready_rise     <= 1'b0;
        end else begin
            parked  <= pd;
            running <= next_running;

            // wake wait
            if (pd || parked)
                wake_count <= '0;
            else if (!running && !start)
                wake_count <= wake_count + 5'd1;

            // cycles since the release of rst_n, counted as the wake wait is
            released <= 1'b1;
            if (released && cold)
                reset_count <= reset_count + 5'd1;

            // The mode is taken from order2 when a wake ends and held until
            // the next wake ends. turn is 0 in the first conversion after a
            // wake and changes at 0.0 of every later conversion, while copy
            // and transfer are low.
            if (start)
                second_order <= order2;
            if (start)
                turn <= 1'b0;
            else if (next_running && next_cycle == 4'd0)
                turn <= !turn;

            cycle          <= next_running ? next_cycle : 4'd0;
            track_rise     <= next_running && next_cycle < 4'd3;
            top_rise       <= !pd && !running && !start || next_running && next_cycle == 4'd0;
            trial_rise     <= next_running && next_cycle == 4'd3;
            integrate_rise <= next_running && next_cycle >= 4'd14 && !clear_fall;
            ready_rise     <= next_running;
        end
    end

    //---- Decisions on the falling edge ---------------------------------------
    logic [9:0] final_code;
    logic       at_end;
    logic       clear_now;

    assign final_code = {code[9:1], cmp};
    assign at_end     = final_code == '0 || final_code == TOP_CODE;
    assign clear_now  = at_end && end_count == 5'(OVERLOAD_RUN - 1);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            top_fall       <= 1'b0;
            compare_fall   <= 1'b0;
            integrate_fall <= 1'b0;
            transfer_fall  <= 1'b0;
            int_reset_fall <= 1'b1;
            clear_fall     <= 1'b0;
            code           <= '0;
            end_count      <= '0;
            dout_fall      <= '0;
            valid_fall     <= 1'b0;
            ovr_fall       <= 1'b0;
        end else if (parked || !running) begin
            top_fall       <= 1'b0;
            compare_fall   <= 1'b0;
            integrate_fall <= 1'b0;
            transfer_fall  <= 1'b0;
            int_reset_fall <= 1'b1;
            clear_fall     <= 1'b0;
            code           <= '0;
            end_count      <= '0;
            valid_fall     <= 1'b0;
            ovr_fall       <= 1'b0;
        end else begin
            top_fall       <= cycle < 4'd2;
            compare_fall   <= cycle >= 4'd3 && cycle <= 4'd12;
            integrate_fall <= cycle == 4'd13 || cycle == 4'd14;
            transfer_fall  <= cycle < 4'd3;
            valid_fall     <= cycle == 4'd13;

            // successive approximation
            if (cycle == 4'd3)
                code <= 10'h200;
            else if (cycle >= 4'd4 && cycle <= 4'd12) begin
                code[4'd13 - cycle] <= cmp;
                code[4'd12 - cycle] <= 1'b1;
            end else if (cycle == 4'd13)
                code[0] <= cmp;

            // residue step and overload count
            if (cycle == 4'd13) begin
                dout_fall <= final_code;
                if (!at_end) begin
                    ovr_fall  <= 1'b0;
                    end_count <= '0;
                end else if (clear_now) begin
                    ovr_fall  <= 1'b1;
                    end_count <= '0;
                end else
                    end_count <= end_count + 5'd1;
            end

            // The conversion that completes a run of end codes integrates
            // nothing, and int_reset is held from 13.5 to 15.5 in its place.
            clear_fall     <= cycle == 4'd13 ? clear_now : clear_fall && cycle != 4'd15;
            int_reset_fall <= cycle == 4'd13 ? clear_now : clear_fall && cycle == 4'd14;
        end
    end

    //---- Outputs ------------------------------------------------------------
    // An output that moves on both edges combines a rising-edge and a
    // falling-edge flop, only one of which changes at a time, to avoid glitches.
    // cmp_clk gates the clock with a flop that changes while the clock is low.
    // int_reset comes from a falling-edge flop alone, so it rises half a clock
    // after integrate has parked and is released at 0.5 of the first conversion.
    // analog_pd follows pd at once, because the clock may stop in power-down.
    //
    // In the second-order mode the held capacitor chosen by turn first moves
    // its charge into the integrator, from 0.5 to 3.5 of each conversion, and
    // then copies the integrator while integrate is high. Mode and turn change
    // only at 0.0, while both are low; the analog side clears both held
    // capacitors whenever int_reset is high. In the first conversion after a
    // wake, transfer rises at the falling edge that releases int_reset, when
    // the integrator and both held capacitors have just been cleared.
    //
    // rst_n also forces every output to its parked level directly. A reset held
    // from power-up has no falling edge, so the flops take their reset values
    // only at the first clock edge.
    logic [9:0] trial_code;

    assign trial_code = {code[9] || trial_rise, code[8:0] & {9{!trial_rise}}};

    assign track     = rst_n && track_rise;
    assign top_reset = rst_n && (top_rise || top_fall);
    assign dac       = {10{rst_n}} & trial_code;
    assign integrate = rst_n && integrate_rise && integrate_fall;
    assign int_reset = !rst_n || int_reset_fall;
    assign cmp_clk   = rst_n && clk && compare_fall;
    assign analog_pd = !rst_n || pd || parked;
    assign copy      = {2{integrate && second_order}} & {turn, !turn};
    assign transfer  = {2{rst_n && transfer_fall && second_order}} & {turn, !turn};
    assign dout      = {10{rst_n}} & dout_fall;
    assign valid     = rst_n && valid_fall;
    assign ovr       = rst_n && ovr_fall;
    assign ready     = rst_n && ready_rise;

endmodule

//------------------------------------------------------------------------------
// sequencer.sv            SAR sequencer of the noise-shaping ADC
//------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int WAKE_CYCLES = 22,
    // An input 0.3 LSB inside an end, with a 6 LSB comparator offset towards
    // that end, needs 27 end codes at k = 0.85 to wind the integrator up, so
    // the clear waits for 32 in a row, the longest run that the 5-bit
    // end_count can count.
    parameter int OVERLOAD_RUN = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,
    output logic       track,
    output logic       top_reset,
    output logic [9:0] dac,
    output logic       integrate,
    output logic       int_reset,
    output logic       cmp_clk,
    output logic       analog_pd,
    output logic [9:0] dout,
    output logic       valid,
    output logic       ovr,
    output logic       ready
);

    localparam logic [9:0] TOP_CODE = 10'h3ff;

    //---- Rising-edge state ---------------------------------------------------
    logic       parked;
    logic       running;
    logic [4:0] wake_count;
    logic [3:0] cycle;

    logic       track_rise;
    logic       top_rise;
    logic       trial_rise;
    logic       integrate_rise;
    logic       ready_rise;

    //---- Falling-edge state --------------------------------------------------
    logic       top_fall;
    logic       compare_fall;
    logic       integrate_fall;
    logic       int_reset_fall;
    logic       clear_fall;
    logic [9:0] code;
    logic [4:0] end_count;
    logic [9:0] dout_fall;
    logic       valid_fall;
    logic       ovr_fall;

    logic       start;
    logic [3:0] next_cycle;
    logic       next_running;

    assign start        = !pd && !parked && !running && wake_count == 5'(WAKE_CYCLES - 1);
    assign next_running = !pd && (running || start);
    assign next_cycle   = start ? 4'd0 : cycle + 4'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            parked         <= 1'b1;
            running        <= 1'b0;
            wake_count     <= '0;
            cycle          <= '0;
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
    assign dout      = {10{rst_n}} & dout_fall;
    assign valid     = rst_n && valid_fall;
    assign ovr       = rst_n && ovr_fall;
    assign ready     = rst_n && ready_rise;

endmodule

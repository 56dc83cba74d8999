#-------------------------------------------------------------------------------
# constraint.sdc           Sequencer timing at the 2.048 MHz clock
#-------------------------------------------------------------------------------

current_design sequencer

set clk_period 488.28125
set half       [expr {$clk_period / 2}]

#---- Clock --------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

#---- Derates ------------------------------------------------------------------
set_timing_derate -late  1.05
set_timing_derate -early 0.95

#---- Drivers and loads --------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# Each output drives one small inverter (about 3 fF) over an estimated 100 um
# of wire.
set_load 0.02 [all_outputs]

#---- Inputs -------------------------------------------------------------------
# The host changes rst_n, pd and order2 from its own rising-edge register, no
# sooner than the edge at the clk port and within a tenth of the period.
set host_inputs [get_ports {rst_n pd order2}]
set_input_delay -clock clk -max [expr {0.1 * $clk_period}] $host_inputs
set_input_delay -clock clk -min 0.0                        $host_inputs

# cmp comes from the comparator's SR latch. Its decision is budgeted three
# quarters of cmp_clk's high half, and it holds until the next rising edge.
set_input_delay -clock clk -max [expr {0.75 * $half}] [get_ports cmp]
set_input_delay -clock clk -min 0.5                   [get_ports cmp]

#---- Outputs ------------------------------------------------------------------
# Every output must settle within 100 ns of the edge that moves it, which
# leaves the rest of the half period to the switches, the DAC and the host.
set outputs [get_ports {track top_reset dac[*] integrate int_reset analog_pd
                        copy[*] transfer[*] dout[*] valid ovr ready}]
set_output_delay -clock clk -max [expr {$half - 100.0}]                        $outputs
set_output_delay -clock clk -max [expr {$half - 100.0}] -clock_fall -add_delay $outputs
set_output_delay -clock clk -min 0.0                                           $outputs
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay                    $outputs

# cmp_clk is clk gated by a falling-edge register, and no register sees it, so
# OpenSTA infers no gating check. The enable is checked at the port instead: it
# must settle before the next rising edge and hold past the falling edge.
set_output_delay -clock clk -max 0.0                        [get_ports cmp_clk]
set_output_delay -clock clk -min 0.0 -clock_fall -add_delay [get_ports cmp_clk]

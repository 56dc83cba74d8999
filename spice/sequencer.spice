*------------------------------------------------------------------------------
* sequencer.spice          Sequencer logic co-simulated in Icarus
*------------------------------------------------------------------------------

.subckt sequencer_cosim clk rst_n pd order2 cmp
+ track top_reset d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 integrate int_reset cmp_clk analog_pd
+ copy1 copy0 transfer1 transfer0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid ovr ready
+ vdd vss

*---- Input thresholds ---------------------------------------------------------
ain [%vd(clk vss) %vd(rst_n vss) %vd(pd vss) %vd(order2 vss) %vd(cmp vss)]
+   [clk_d rst_n_d pd_d order2_d cmp_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+   rise_delay=10e-12 fall_delay=10e-12

*---- Logic --------------------------------------------------------------------
* The delay stands for the clock-to-output time of the flops.
alogic [clk_d rst_n_d pd_d order2_d cmp_d]
+   [track_d top_reset_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+    integrate_d int_reset_d cmp_clk_d analog_pd_d
+    copy1_d copy0_d transfer1_d transfer0_d
+    dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+    valid_d ovr_d ready_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+   sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=200e-12

*---- Output drivers -----------------------------------------------------------
aout [track_d top_reset_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d
+     integrate_d int_reset_d cmp_clk_d analog_pd_d
+     copy1_d copy0_d transfer1_d transfer0_d
+     dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+     valid_d ovr_d ready_d]
+    [%vd(track_o vss) %vd(top_reset_o vss) %vd(d9_o vss) %vd(d8_o vss)
+     %vd(d7_o vss) %vd(d6_o vss) %vd(d5_o vss) %vd(d4_o vss)
+     %vd(d3_o vss) %vd(d2_o vss) %vd(d1_o vss) %vd(d0_o vss)
+     %vd(integrate_o vss) %vd(int_reset_o vss) %vd(cmp_clk_o vss) %vd(analog_pd_o vss)
+     %vd(copy1_o vss) %vd(copy0_o vss) %vd(transfer1_o vss) %vd(transfer0_o vss)
+     %vd(dout9_o vss) %vd(dout8_o vss) %vd(dout7_o vss) %vd(dout6_o vss)
+     %vd(dout5_o vss) %vd(dout4_o vss) %vd(dout3_o vss) %vd(dout2_o vss)
+     %vd(dout1_o vss) %vd(dout0_o vss) %vd(valid_o vss) %vd(ovr_o vss)
+     %vd(ready_o vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+   input_load=1e-12 t_rise=0.2e-9 t_fall=0.2e-9

* Output resistance of a small standard cell, not a kit resistor
rtrack     track_o     track     2k
rtop_reset top_reset_o top_reset 2k
rd9        d9_o        d9        2k
rd8        d8_o        d8        2k
rd7        d7_o        d7        2k
rd6        d6_o        d6        2k
rd5        d5_o        d5        2k
rd4        d4_o        d4        2k
rd3        d3_o        d3        2k
rd2        d2_o        d2        2k
rd1        d1_o        d1        2k
rd0        d0_o        d0        2k
rintegrate integrate_o integrate 2k
rint_reset int_reset_o int_reset 2k
rcmp_clk   cmp_clk_o   cmp_clk   2k
ranalog_pd analog_pd_o analog_pd 2k
rcopy1     copy1_o     copy1     2k
rcopy0     copy0_o     copy0     2k
rtransfer1 transfer1_o transfer1 2k
rtransfer0 transfer0_o transfer0 2k
rdout9     dout9_o     dout9     2k
rdout8     dout8_o     dout8     2k
rdout7     dout7_o     dout7     2k
rdout6     dout6_o     dout6     2k
rdout5     dout5_o     dout5     2k
rdout4     dout4_o     dout4     2k
rdout3     dout3_o     dout3     2k
rdout2     dout2_o     dout2     2k
rdout1     dout1_o     dout1     2k
rdout0     dout0_o     dout0     2k
rvalid     valid_o     valid     2k
rovr       ovr_o       ovr       2k
rready     ready_o     ready     2k

.ends sequencer_cosim

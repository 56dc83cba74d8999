overload: whole converter through an over-range burst and back
*------------------------------------------------------------------------------
* overload.sp              Converter through an over-range burst and back
*------------------------------------------------------------------------------

.include $ROOT/spice/ns_sar_analog.spice
.include $ROOT/spice/sequencer.spice

* The input sits at vdiff, steps to vburst at t_burst and back at t_back.
* overload.py sets both instants in the middle of a conversion, after its
* sampling, and appends the control section with the run's length.
.param vdiff = 0.17246
.param vburst = 1.1
.param t_burst = 60u
.param t_back = 90u
.param order2 = 0
.param vcmin = {vref/2}

* As in the span deck
.option reltol=1e-3

*---- Supplies and reference ------------------------------------------------------
* vdda ramps from 0 V. Source impedances: supply 0.5 Ohm, reference 2 Ohm.
vdda    vdda_src  0  pwl(0 0 2u {vdd})
rdda    vdda_src  vdda  0.5
vref    vref_src  0  {vref}
rref    vref_src  vref  2
vddd    vddd      0  {vdd}

*---- Input --------------------------------------------------------------------
* Sensor driver outputs of 100 Ohm. At 1.1 V differential about vref / 2,
* vinn lies 50 mV below vssa.
vinp    vinp_src  0  pwl(0 {vcmin+vdiff/2} {t_burst} {vcmin+vdiff/2}
+       {t_burst+10n} {vcmin+vburst/2} {t_back} {vcmin+vburst/2}
+       {t_back+10n} {vcmin+vdiff/2})
vinn    vinn_src  0  pwl(0 {vcmin-vdiff/2} {t_burst} {vcmin-vdiff/2}
+       {t_burst+10n} {vcmin-vburst/2} {t_back} {vcmin-vburst/2}
+       {t_back+10n} {vcmin-vdiff/2})
rinp    vinp_src  vinp  100
rinn    vinn_src  vinn  100

*---- Clock and control -----------------------------------------------------------
* 2.048 MHz clock with 1 ns edges through 100 Ohm; rst_n released at 3 us,
* pd low throughout
vclk    clk_src   0  pulse(0 {vdd} 0 1n 1n 243.14n 488.28125n)
rclk    clk_src   clk  100
cclk    clk       0  20f
vrst    rst_src   0  pwl(0 0 3u 0 3.001u {vdd})
rrst    rst_src   rst_n  100
crst    rst_n     0  20f
rpd     0         pd  100
cpd     pd        0  20f
vorder2 order2_src  0  {order2*vdd}
rorder2 order2_src  order2  100
corder2 order2    0  20f

*---- Converter ----------------------------------------------------------------
* Top plates and integrator discharged at t = 0
.ic v(xana.topp)=0 v(xana.topn)=0 v(xana.xint.sump)=0 v(xana.xint.sumn)=0
.ic v(xana.outp)=0 v(xana.outn)=0
xseq    clk  rst_n  pd  order2  cmp  track  top_reset  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+       integrate  int_reset  cmp_clk  analog_pd  copy1  copy0  transfer1  transfer0
+       dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0  valid  ovr  ready
+       vddd  0  sequencer_cosim
xana    vinp  vinn  vref  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0  track  top_reset  integrate
+       int_reset  copy0  copy1  transfer0  transfer1  cmp_clk  analog_pd  cmp  vdda  0
+       ns_sar_analog

* Bench values as nodes, so that the table carries them
vlevel_vref   level_vref   0  {vref}
vlevel_vdd    level_vdd    0  {vdd}

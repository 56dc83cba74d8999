span: whole converter, ten conversions of a DC input from a cold start
*------------------------------------------------------------------------------
* span.sp                  Converter at a DC input, from power-up
*------------------------------------------------------------------------------

.include $ROOT/spice/ns_sar_analog.spice
.include $ROOT/spice/sequencer.spice

.param vdiff = 0.9
.param vcmin = {vref/2}

* Mode and start. pd_level = 0 keeps pd low from the supply ramp on, so rst_n
* starts the converter; at vdd, pd holds it parked until t_pd.
.param order2 = 0
.param pd_level = 0
.param t_pd = 12u

* reltol 1e-3 left the sampled top-plate difference of a DAC run within 1 uV
* of a run at 1e-4, at a fifth of the CPU time.
.option reltol=1e-3

*---- Supplies and reference ------------------------------------------------------
* vdda ramps from 0 V. Source impedances: supply 0.5 Ohm,
* reference 2 Ohm.
vdda    vdda_src  0  pwl(0 0 2u {vdd})
rdda    vdda_src  vdda  0.5
vref    vref_src  0  {vref}
rref    vref_src  vref  2
vddd    vddd      0  {vdd}

*---- Input --------------------------------------------------------------------
* Sensor driver outputs of 100 Ohm
vinp    vinp_src  0  {vcmin + vdiff/2}
vinn    vinn_src  0  {vcmin - vdiff/2}
rinp    vinp_src  vinp  100
rinn    vinn_src  vinn  100

*---- Clock and control -----------------------------------------------------------
* 2.048 MHz clock with 1 ns edges through 100 Ohm; rst_n released at 3 us
vclk    clk_src   0  pulse(0 {vdd} 0 1n 1n 243.14n 488.28125n)
rclk    clk_src   clk  100
cclk    clk       0  20f
vrst    rst_src   0  pwl(0 0 3u 0 3.001u {vdd})
rrst    rst_src   rst_n  100
crst    rst_n     0  20f
vpd     pd_src    0  pwl(0 {pd_level} {t_pd} {pd_level} {t_pd+1n} 0)
rpd     pd_src    pd  100
cpd     pd        0  20f
vorder2 order2_src  0  {order2*vdd}
rorder2 order2_src  order2  100
corder2 order2    0  20f

*---- Converter ----------------------------------------------------------------
* Top plates and integrator discharged at t = 0. Without these the operating
* point with vref present puts both top plates near 0.75 V.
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
vlevel_vdiff  level_vdiff  0  {vdiff}
vlevel_vref   level_vref   0  {vref}
vlevel_vdd    level_vdd    0  {vdd}

.control
save v(xana.topp) v(xana.topn) v(track) v(cmp_clk) v(integrate) v(valid)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2)
+ v(dout1) v(dout0) i(vdda) i(vref) v(level_vdiff) v(level_vref) v(level_vdd) v(pd)
tran 20n 94u
rusage totiter traniter tranpoints trantime
let topp = v(xana.topp)
let topn = v(xana.topn)
let i_vdd = i(vdda)
let i_ref = i(vref)
let vdiff = v(level_vdiff)
let vref = v(level_vref)
let vdd = v(level_vdd)
let pd = v(pd)
set wr_singlescale
set wr_vecnames
wrdata converter.dat topp topn track cmp_clk integrate valid dout9 dout8 dout7
+ dout6 dout5 dout4 dout3 dout2 dout1 dout0 i_vdd i_ref vdiff vref vdd pd
.endc
.end

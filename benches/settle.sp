settle: integrator settling after a 0.2 V differential output step
*------------------------------------------------------------------------------
* settle.sp                Integrator settling from a code step
*------------------------------------------------------------------------------

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice

*---- Supplies and bias --------------------------------------------------------
* Source impedances: supply 0.5 Ohm, reference 2 Ohm, inputs 100 Ohm, logic 2 kOhm
vdda      vdd_src   0  {vdd}
rdda      vdd_src   vdd  0.5
vref      vref_src  0  {vref}
rref      vref_src  vref  2
vinp      vinp_src  0  {vref/2}
vinn      vinn_src  0  {vref/2}
rinp      vinp_src  vinp  100
rinn      vinn_src  vinn  100

xbias     vref  pd  top_reset  ibias_opamp  ibias_preamp  vcm  vdd  0  bias

*---- Sequencer outputs --------------------------------------------------------
* The array holds code 512 while the top plates and the integrator are reset.
* At 300 ns the code steps to 539, which moves the top plates by 27 codes
* (about 50 mV differential). Integrate then runs for 1.5 clock cycles from
* 500 ns, so C3 takes G = 4 times that step. Edges are 1 ns.
.param t_integrate=500n t_hold=1232n
vhigh     high  0  {vdd}
vtop      top_src  0  pwl(0 {vdd} 200n {vdd} 201n 0)
vreset    reset_src  0  pwl(0 {vdd} 200n {vdd} 201n 0)
vstep     step_src  0  pwl(0 0 300n 0 301n {vdd})
vintegr   integrate_src  0  pwl(0 0 {t_integrate} 0 {t_integrate+1n} {vdd}
+         {t_hold} {vdd} {t_hold+1n} 0)
rtrst     top_src        top_reset  2k
rirst     reset_src      int_reset  2k
rinteg    integrate_src  integrate  2k
rpd       0  pd         2k
rtrack    0  track      2k
rclk      0  cmp_clk    2k
rd9       high      d9  2k
rd8       0         d8  2k
rd7       0         d7  2k
rd6       0         d6  2k
rd5       0         d5  2k
rd4       step_src  d4  2k
rd3       step_src  d3  2k
rd2       0         d2  2k
rd1       step_src  d1  2k
rd0       step_src  d0  2k

*---- Array, integrator and comparator -----------------------------------------
xdac      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0  track  top_reset  vinp  vinn  vref  vcm
+         topp  topn  vdd  0  cdac
xint      topn  topp  outp  outn  integrate  int_reset  vcm  ibias_opamp  pd  vdd  0
+         integrator
xcmp      topn  topp  outp  outn  cmp_clk  cmp  ibias_preamp  pd  vdd  0
+         comparator

* Estimated wire loads
cw_topp   topp  0  40f
cw_topn   topn  0  40f
cw_outp   outp  0  20f
cw_outn   outn  0  20f
ccmp      cmp   0  10f

*---- Analysis -----------------------------------------------------------------
.tran 0.2n 1240n
.save v(outp) v(outn) v(integrate)

.control
run
let out = v(outp) - v(outn)

* Final value just before integrate falls, band of 0.25 LSB around it
meas tran start_out find out at=490n
meas tran final_out find out at=1230n
meas tran edge when v(integrate)=0.6 rise=1

* Last exit from the band after the integrate edge. An output that never
* enters the band leaves the measure without a value and the run fails.
let error = abs(out - final_out)
meas tran last_exit when error=0.488e-3 from=$&edge to=1230n cross=last
let step = abs(final_out - start_out)

if step < 0.15 or step > 0.25
  echo "settle: output step of $&step V, not the 0.2 V step"
else
  let time_ns = (last_exit - edge) * 1e9
  let step_v = step
  echo "step_v = $&step_v"
  echo "time_ns = $&time_ns"
end
.endc

.end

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
* The array holds code 512 while the top plates, the integrator and every held
* capacitor are reset. At 300 ns the code steps to 539, which moves the top
* plates by 27 codes (about 50 mV differential). Integrate then runs for 1.5
* clock cycles from 500 ns (14.0 to 15.5 of the clock), so C3 takes G = 4
* times that step. Edges are 1 ns.
* In the copy run held capacitor a copies during the integration. The
* transfer run steps the code by 6 (about 47 mV at the output), a step of the
* size that the loop makes, copies it the same way, and the cleared capacitor
* b then transfers from 0.5 to 3.5 of the next conversion, which gives F = 2S.
* The first decision after it is at 4.0 (3430 ns).
.param copy=0 big=1 transfer=0
.param t_integrate=500n t_hold=1232n t_transfer=1720n t_release=3185n
vhigh     high  0  {vdd}
vtop      top_src  0  pwl(0 {vdd} 200n {vdd} 201n 0)
vreset    reset_src  0  pwl(0 {vdd} 200n {vdd} 201n 0)
vstep     step_src  0  pwl(0 0 300n 0 301n {vdd})
vbig      big_src    0  pwl(0 0 300n 0 301n {big*vdd})
vsmall    small_src  0  pwl(0 0 300n 0 301n {(1-big)*vdd})
vintegr   integrate_src  0  pwl(0 0 {t_integrate} 0 {t_integrate+1n} {vdd}
+         {t_hold} {vdd} {t_hold+1n} 0)
vcopy     copy_src  0  pwl(0 0 {t_integrate} 0 {t_integrate+1n} {copy*vdd}
+         {t_hold} {copy*vdd} {t_hold+1n} 0)
vtransfer transfer_src  0  pwl(0 0 {t_transfer} 0 {t_transfer+1n} {transfer*vdd}
+         {t_release} {transfer*vdd} {t_release+1n} 0)
rtrst     top_src        top_reset   2k
rirst     reset_src      int_reset   2k
rinteg    integrate_src  integrate   2k
rcopy_a   copy_src       copy_a      2k
rtrans_b  transfer_src   transfer_b  2k
rcopy_b   0  copy_b      2k
rtrans_a  0  transfer_a  2k
rpd       0  pd         2k
rtrack    0  track      2k
rclk      0  cmp_clk    2k
rchop     0  chop_phase  2k
rd9       high      d9  2k
rd8       0         d8  2k
rd7       0         d7  2k
rd6       0         d6  2k
rd5       0         d5  2k
rd4       big_src    d4  2k
rd3       big_src    d3  2k
rd2       small_src  d2  2k
rd1       step_src   d1  2k
rd0       big_src    d0  2k

*---- Array, integrator and comparator -----------------------------------------
xdac      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0  track  top_reset  vinp  vinn  vref  vcm
+         topp  topn  vdd  0  cdac
xint      topn  topp  outp  outn  integrate  int_reset  copy_a  copy_b  transfer_a
+         transfer_b  vcm  ibias_opamp  pd  chop_phase  vdd  0  integrator
xcmp      topn  topp  outp  outn  cmp_clk  cmp  ibias_preamp  pd  vdd  0
+         comparator

* Estimated wire loads
cw_topp   topp  0  40f
cw_topn   topn  0  40f
cw_outp   outp  0  20f
cw_outn   outn  0  20f
ccmp      cmp   0  10f

*---- Analysis -----------------------------------------------------------------
.save v(outp) v(outn) v(vcm) v(integrate) v(transfer_b)

.control
* The operating point starts with gmin stepping, not a plain Newton
* iteration, which at fast_cold ends in a point that no stepping leaves.
optran 0 1 1 100n 10u 0

set runs         = ( first          copy         )
set copying      = ( 0              1            )
set stops        = ( 1240n          1240n        )
set step_figures = ( step_v         step_copy_v  )
set time_figures = ( time_first_ns  time_copy_ns )
set time_worst = 0
set step_missing = 0

*---- Integration step ---------------------------------------------------------
* Final value just before integrate falls, band of 0.25 LSB around it. The
* last exit from the band after the integrate edge is the settling time. An
* output that never enters the band leaves the measure without a value and the
* run fails.
foreach index 1 2
  set run = $runs[$index]
  alterparam copy=$copying[$index]
  reset
  optran 0 1 1 100n 10u 0
  * Maximum step 2 ns: without it ngspice takes the 0.2 ns print step as the
  * largest, and the run makes over 6,000 points. The step control still
  * resolves the edge, and the times moved by under 0.5 ns at typ and slow_cold.
  tran 0.2n $stops[$index] 0 2n
  let out = v(outp) - v(outn)

  * Release kick: int_reset falls at 200 ns from the settled reset state of
  * the operating point, and the output common mode is followed until
  * integrate rises
  if $index = 1
    let common = (v(outp) + v(outn)) / 2 - v(vcm)
    meas tran common_before find common at=199n
    let window = (time ge 200n) * (time le 495n)
    let kick_mv = 1e3 * vecmax(abs(common - common_before) * window)
    echo "kick_mv = $&kick_mv"
  end

  meas tran start_out find out at=490n
  meas tran final_out find out at=1230n
  meas tran edge when v(integrate)=0.6 rise=1
  let error = abs(out - final_out)
  meas tran last_exit when error=0.488e-3 from=$&edge to=1230n cross=last
  let step = abs(final_out - start_out)

  if step < 0.15 or step > 0.25
    echo "settle: output step of $&step V in the $run run, not the 0.2 V step"
    set step_missing = 1
  else
    let settling = (last_exit - edge) * 1e9
    echo "$step_figures[$index] = $&step"
    echo "$time_figures[$index] = $&settling"
    if settling > $time_worst
      set time_worst = "$&settling"
    end
  end
end

if $step_missing = 0
  echo "time_ns = $time_worst"
end

*---- Transfer step ------------------------------------------------------------
* The output just before the transfer is S, and with b cleared the transfer
* must double it. A gain far from 2 means the held capacitor is missing or in
* the wrong sense, or the op-amp has left its operating point, and no time is
* printed. A 0.2 V step doubled to 0.4 V takes the op-amp out of its CMFB's
* sense range at typ and the slow corners, and both outputs fall to 0 V.
alterparam copy=1
alterparam big=0
alterparam transfer=1
reset
optran 0 1 1 100n 10u 0
tran 0.5n 3200n 0 2n
let out = v(outp) - v(outn)
meas tran held_out find out at=1710n
meas tran transfer_edge when v(transfer_b)=0.6 rise=1
meas tran transferred_out find out at=3175n
let transfer_error = abs(out - transferred_out)
meas tran transfer_exit when transfer_error=0.488e-3 from=$&transfer_edge to=3175n cross=last
let transfer_gain = transferred_out / held_out
echo "transfer_gain = $&transfer_gain"

if transfer_gain < 1.8 or transfer_gain > 2.2
  echo "settle: transfer gain of $&transfer_gain, not 2"
else
  let transfer_time_ns = (transfer_exit - transfer_edge) * 1e9
  echo "transfer_time_ns = $&transfer_time_ns"
end
.endc

.end

wake: integrator output common mode after power-down release
*------------------------------------------------------------------------------
* wake.sp                  Integrator wake-up from two cold states
*------------------------------------------------------------------------------

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice

*---- Starts -------------------------------------------------------------------
* Start 1: the supply ramps from 0 V over 10 us with pd held, pd falls at 15 us.
* Start 2: the supply is up, every op-amp node starts at vdda and pd falls at
* 10 ns. int_reset is held for the shorter wake wait, WAKE_CYCLES_PD = 5
* clock cycles after the release, so its release kick falls inside the window.
.param start=1
.param t_ramp={start == 1 ? 10u : 1n}
.param t_release={start == 1 ? 15u : 10n}
.param t_wake=2.441u
.param level_ic={start == 1 ? 0 : vdd}

*---- Supplies -----------------------------------------------------------------
* Source impedances: supply 0.5 Ohm, reference 2 Ohm, logic 2 kOhm
vdda      vdd_src   0  pwl(0 0 {t_ramp} {vdd})
rdda      vdd_src   vdd  0.5
vref      vref_src  0  pwl(0 0 {t_ramp} {vref})
rref      vref_src  vref  2

xbias     vref  pd  int_reset  ibias_opamp  ibias_preamp  vcm  vdd  0  bias

*---- Sequencer outputs --------------------------------------------------------
* pd and int_reset follow the supply until the release, edges 2 ns
vpd       pd_src     0  pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release+2n} 0)
vreset    reset_src  0  pwl(0 0 {t_ramp} {vdd} {t_release+t_wake} {vdd}
+         {t_release+t_wake+2n} 0)
rpd       pd_src     pd         2k
rirst     reset_src  int_reset  2k
rinteg    0  integrate   2k
rcopy_a   0  copy_a      2k
rcopy_b   0  copy_b      2k
rtrans_a  0  transfer_a  2k
rtrans_b  0  transfer_b  2k
rclk      0  cmp_clk     2k
rchop     0  chop_phase  2k

*---- Integrator and comparator ------------------------------------------------
* The top plates are at vcm while integrate is off
xint      vcm  vcm  outp  outn  integrate  int_reset  copy_a  copy_b  transfer_a
+         transfer_b  vcm  ibias_opamp  pd  chop_phase  vdd  0  integrator
xcmp      vcm  vcm  outp  outn  cmp_clk  cmp  ibias_preamp  pd  vdd  0
+         comparator

* Estimated wire loads
cw_outp   outp  0  20f
cw_outn   outn  0  20f
cw_vcm    vcm   0  60f
ccmp      cmp   0  10f

.ic v(outp)={level_ic} v(outn)={level_ic}
+   v(xint.sump)={level_ic} v(xint.sumn)={level_ic}
+   v(xint.xamp.o1p)={level_ic} v(xint.xamp.o1n)={level_ic}
+   v(xint.xamp.cm)={level_ic} v(xint.xamp.cr)={level_ic}
+   v(xint.xamp.ap)={level_ic} v(xint.xamp.an)={level_ic}
+   v(xint.xamp.tail)={level_ic} v(xint.xamp.vc)={level_ic}

.save v(outp) v(outn) v(vcm)

.control
* Output common mode within 10 mV of vcm for good: the last sample outside the
* band after the release, counted to 13.8 us after it. A run that ends outside
* the band reads the whole window, as a lower bound, which is longer than the
* 10 us that the wakeup row allows.
* Maximum step 25 ns, where the 5 ns print step would be the largest: the step
* control follows the kick. The figure is the last time point outside the band,
* so it can read up to one step early; against 5 ns steps it moved by 3 ns at
* typ, 5 ns at fast_hot and 20 ns at slow_cold.
tran 5n 28.8u 0 25n
wrdata wake_ramp.dat v(outp) v(outn) v(vcm)
let error = abs((v(outp) + v(outn)) / 2 - v(vcm))
let outside = (error gt 10e-3) * (time ge 15u)
let time_1 = vecmax(outside * (time - 15u))
meas tran error_1 find error at=28.8u
set time_1 = "$&time_1"
set error_1 = "$&error_1"

alterparam start=2
reset
tran 5n 13.8u 0 25n uic
wrdata wake_ic.dat v(outp) v(outn) v(vcm)
let error = abs((v(outp) + v(outn)) / 2 - v(vcm))
let outside = (error gt 10e-3) * (time ge 10n)
let time_2 = vecmax(outside * (time - 10n))
meas tran error_2 find error at=13.8u
set time_2 = "$&time_2"
set error_2 = "$&error_2"

if $error_1 > 10e-3 or $error_2 > 10e-3
  echo "wake: output common mode not within 10 mV at the end of a run"
end
let worst = $time_1
if $time_2 > worst
  let worst = $time_2
end
let time_ramp_us = $time_1 * 1e6
let time_ic_us = $time_2 * 1e6
let time_us = worst * 1e6
echo "time_ramp_us = $&time_ramp_us"
echo "time_ic_us = $&time_ic_us"
echo "time_us = $&time_us"
.endc

.end

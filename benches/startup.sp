startup: bias generator start-up after a supply ramp and power-down release
*------------------------------------------------------------------------------
* startup.sp              Bias start-up from ramp and pd release
*------------------------------------------------------------------------------

*---- Supplies -----------------------------------------------------------------
* The supply and the reference ramp together over 20 us (10 Ohm and 100 Ohm
* source impedance). A slow ramp couples nothing into the core, so the start-up
* circuit alone must leave the zero-current state.
vsupply  supply  0  pwl(0 0 20u {vdd})
rsupply  supply  vdd  10
vreference  reference  0  pwl(0 0 20u {vref})
rreference  reference  vref  100

*---- Power-down ---------------------------------------------------------------
* Asserted at 40 us, released at 50 us, from a logic driver (1 kOhm, 2 ns edges)
vpower_down  power_down  0  pwl(0 0 40u 0 40.002u {vdd} 50u {vdd} 50.002u 0)
rpower_down  power_down  pd  1k

* Resets held high, as the sequencer holds them in power-down and in the wake
* wait, so the switched vcm divider is on after the release
vreset  reset_src  0  pwl(0 0 20u {vdd})
rreset  reset_src  reset  1k

*---- Bias generator and its loads --------------------------------------------
xbias  vref  pd  reset  ibias_opamp  ibias_preamp  vcm  vdd  0  bias

* Diodes of the op-amp and the preamp, each behind an ammeter
vopamp   ibias_opamp   opamp_diode   0
xopamp   opamp_diode   opamp_diode   0  0  sg13_lv_nmos  w=4u  l=2u  ng=1  m=2
vpreamp  ibias_preamp  preamp_diode  0
xpreamp  preamp_diode  preamp_diode  0  0  sg13_lv_nmos  w=4u  l=2u  ng=4

* DAC top plates on vcm, 30 pF, at 0 V after the cold start
xtop     vcm  0  cap_cmim  w=50u  l=50u  m=8

*---- Analysis -----------------------------------------------------------------
.tran 10n 60u
.save i(vopamp) v(vcm)

.control
run

* Final currents after the ramp and after the release
meas tran final_ramp  avg i(vopamp) from=38u to=40u
meas tran final_pd    avg i(vopamp) from=58u to=60u
let level_ramp = 0.95 * final_ramp
let level_pd   = 0.95 * final_pd

* Last crossing of 95%, counted from the ramp end and from the release. A core
* that is already up when the ramp ends counts as zero.
let settle_ramp = -1
let settle_pd   = -1
meas tran settle_ramp when i(vopamp)=$&level_ramp from=0 to=40u cross=last
meas tran settle_pd   when i(vopamp)=$&level_pd from=50u to=60u cross=last
meas tran vcm_end     find v(vcm) at=60u

if settle_ramp < 0 or settle_pd < 0 or final_ramp < 1u or final_pd < 1u
  echo "startup: no start-up seen"
else
  let time_ramp = settle_ramp - 20u
  if time_ramp < 0
    let time_ramp = 0
  end
  let time_release = settle_pd - 50u
  let time_worst = time_ramp
  if time_release > time_ramp
    let time_worst = time_release
  end
  let time_us = time_worst * 1e6
  let ibias_opamp_ua = final_pd * 1e6
  let vcm_v = vcm_end
  print time_us ibias_opamp_ua vcm_v
end
.endc

.end

opamp: op-amp gain and loop margins in its integrator networks
*------------------------------------------------------------------------------
* opamp.sp                 Op-amp gain and loop stability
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

xbias     vref  pd  int_reset  ibias_opamp  ibias_preamp  vcm  vdd  0  bias

*---- Sequencer outputs --------------------------------------------------------
* Code 637 held on the array, tracking and top-plate reset off. The integrate
* and int_reset levels are set per network by the control section.
.param integrate_level=0 reset_level=0
vhigh     high  0  {vdd}
vintegr   integrate_src  0  {integrate_level*vdd}
vreset    reset_src      0  {reset_level*vdd}
rinteg    integrate_src  integrate  2k
rirst     reset_src      int_reset  2k
rpd       0  pd         2k
rtrack    0  track      2k
rtrst     0  top_reset  2k
rclk      0  cmp_clk    2k
rd9       high  d9  2k
rd8       0     d8  2k
rd7       0     d7  2k
rd6       high  d6  2k
rd5       high  d5  2k
rd4       high  d4  2k
rd3       high  d3  2k
rd2       high  d2  2k
rd1       0     d1  2k
rd0       high  d0  2k

*---- Integrator around the op-amp ---------------------------------------------
xdac      d9 d8 d7 d6 d5 d4 d3 d2 d1 d0  track  top_reset  vinp  vinn  vref  vcm
+         topp  topn  vdd  0  cdac
xnetwork  topn  topp  sump  sumn  outp  outn  integrate  int_reset  vcm  vdd  0
+         integrator_network
xcmp      topn  topp  outp  outn  cmp_clk  cmp  ibias_preamp  pd  vdd  0
+         comparator
xamp      sump  sumn  amp_p  amp_n  vcm_amp  ibias_opamp  pd  vdd  0  opamp

* Estimated wire loads
cw_topp   topp  0  40f
cw_topn   topn  0  40f
cw_outp   outp  0  20f
cw_outn   outn  0  20f
ccmp      cmp   0  10f

* Loop break at the op-amp outputs, for voltage and current injection
vbreak_p  outp  amp_p  dc 0 ac 0
vbreak_n  outn  amp_n  dc 0 ac 0 180
iinject_p 0  outp  dc 0 ac 0
iinject_n 0  outn  dc 0 ac 0 180

* CMFB reference injection. The CMFB loop closes inside the op-amp, so it is
* driven from vcm, which the sense pairs weigh exactly as the output common
* mode: with H = vout_cm / vcm the loop gain is H / (1 - H).
vcm_inject  vcm  vcm_amp  dc 0 ac 0

* DC level of the op-amp inputs and the top plates
* A DC analysis cannot hold their charge. In the integration and hold networks
* the op-amp inputs go to vcm through 1 kH and 1 kOhm, open above 1 kHz and far
* below the loop crossovers, and the top plates through 10 MOhm. A 10 MOhm tie
* at the inputs stops the DC solver in the integration network, which has no
* DC feedback, and the transient fallback leaves the outputs at the rails.
* In the reset network the reset switches hold the inputs and the input tie is
* opened (1 TOhm): any tie beside them, with the switch across the outputs,
* stops the DC solver at slow_cold.
.param input_tie=1k
lhold_sp  sump     hold_sp  1k
lhold_sn  sumn     hold_sn  1k
rhold_sp  hold_sp  vcm      {input_tie}
rhold_sn  hold_sn  vcm      {input_tie}
rhold_tp  topp     vcm      10meg
rhold_tn  topn     vcm      10meg

*---- Open-loop op-amp ---------------------------------------------------------
* Its own bias, inputs at vcm through 100 Ohm, the comparator's pair 2 as load
xbias_ol  vref  pd  0  ibias_ol  ibias_preamp_ol  vcm_ol  vdd  0  bias
vol_p     vcm_ol  in_ol_p  dc 0 ac 0
vol_n     vcm_ol  in_ol_n  dc 0 ac 0 180
rol_p     in_ol_p  sum_ol_p  100
rol_n     in_ol_n  sum_ol_n  100
xamp_ol   sum_ol_p  sum_ol_n  out_ol_p  out_ol_n  vcm_ol  ibias_ol  pd  vdd  0  opamp
xcmp_ol   vcm_ol  vcm_ol  out_ol_p  out_ol_n  0  cmp_ol  ibias_preamp_ol  pd  vdd  0
+         comparator
cw_ol_p   out_ol_p  0  20f
cw_ol_n   out_ol_n  0  20f

.control
set num_threads=1

*---- Loop gains of the three networks -----------------------------------------
* Per network: differential voltage and current injection (Tian), then the
* CMFB reference. Integration first, then hold, then reset.
foreach network 1 2 3
  if $network = 1
    alterparam integrate_level=1
    alterparam reset_level=0
    alterparam input_tie=1k
  end
  if $network = 2
    alterparam integrate_level=0
    alterparam reset_level=0
    alterparam input_tie=1k
  end
  if $network = 3
    alterparam integrate_level=0
    alterparam reset_level=1
    alterparam input_tie=1e12
  end
  reset
  alter @vbreak_p[acmag]=0.5
  alter @vbreak_n[acmag]=0.5
  ac dec 20 100k 2g
  alter @vbreak_p[acmag]=0
  alter @vbreak_n[acmag]=0
  alter @iinject_p[acmag]=0.5
  alter @iinject_n[acmag]=0.5
  ac dec 20 100k 2g
  alter @iinject_p[acmag]=0
  alter @iinject_n[acmag]=0
  alter @vcm_inject[acmag]=1
  ac dec 20 100k 2g
  alter @vcm_inject[acmag]=0
end

*---- Open-loop gain -----------------------------------------------------------
alter @vol_p[acmag]=0.5
alter @vol_n[acmag]=0.5
ac dec 5 1 1k
let gain_ol = db(v(out_ol_p) - v(out_ol_n))
let dc_gain = -999
meas ac dc_gain find gain_ol at=10 > /dev/null
set dc_gain = "$&dc_gain"

*---- Margins ------------------------------------------------------------------
* Tian: T = (Tv * Ti - 1) / (Tv + Ti + 2), on differential quantities. Results
* are kept as variables because each measure lands in its own plot.
* Margins are read where the gain last falls through 0 dB. At slow_cold the
* reset loop rises just above unity from 0.2 to 6 MHz, and its first crossing
* is a rising one with the phase still leading.
* The unwrapped phase can start a turn away from 0 at low frequency, so each
* margin is brought into -180 to 180 degrees (a CM margin once read 422).
setplot ac3
let tv = -(ac1.v(amp_p) - ac1.v(amp_n)) / (ac1.v(outp) - ac1.v(outn))
let ia = ac2.i(vbreak_p) - ac2.i(vbreak_n)
let ti = ia / (1 - ia)
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_integration.dat loop
let loop_db = db(loop)
let loop_pm = 180 + cph(loop) * 180 / pi
let loop_pm = loop_pm - 360 * floor((loop_pm + 180) / 360)
let hcm = -(v(amp_p) + v(amp_n)) / 2
let loop_cm = hcm / (1 - hcm)
let loop_cm_db = db(loop_cm)
let loop_cm_pm = 180 + cph(loop_cm) * 180 / pi
let loop_cm_pm = loop_cm_pm - 360 * floor((loop_cm_pm + 180) / 360)
let ugf = -999
let pm = -999
let cm_pm = -999
let peak = vecmax(loop_db)
if peak > 0
  meas ac ugf when loop_db=0 fall=last > /dev/null
  meas ac pm find loop_pm when loop_db=0 fall=last > /dev/null
end
meas ac cm_pm find loop_cm_pm when loop_cm_db=0 fall=last > /dev/null
set integration_peak = "$&peak"
set integration_ugf = "$&ugf"
set integration_pm = "$&pm"
set integration_cm_pm = "$&cm_pm"

setplot ac6
let tv = -(ac4.v(amp_p) - ac4.v(amp_n)) / (ac4.v(outp) - ac4.v(outn))
let ia = ac5.i(vbreak_p) - ac5.i(vbreak_n)
let ti = ia / (1 - ia)
let loop = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_hold.dat loop
let loop_db = db(loop)
let loop_pm = 180 + cph(loop) * 180 / pi
let loop_pm = loop_pm - 360 * floor((loop_pm + 180) / 360)
let hcm = -(v(amp_p) + v(amp_n)) / 2
let loop_cm = hcm / (1 - hcm)
let loop_cm_db = db(loop_cm)
let loop_cm_pm = 180 + cph(loop_cm) * 180 / pi
let loop_cm_pm = loop_cm_pm - 360 * floor((loop_cm_pm + 180) / 360)
let ugf = -999
let pm = -999
let cm_pm = -999
let peak = vecmax(loop_db)
if peak > 0
  meas ac ugf when loop_db=0 fall=last > /dev/null
  meas ac pm find loop_pm when loop_db=0 fall=last > /dev/null
end
meas ac cm_pm find loop_cm_pm when loop_cm_db=0 fall=last > /dev/null
set hold_peak = "$&peak"
set hold_ugf = "$&ugf"
set hold_pm = "$&pm"
set hold_cm_pm = "$&cm_pm"

setplot ac9
let tv = -(ac7.v(amp_p) - ac7.v(amp_n)) / (ac7.v(outp) - ac7.v(outn))
let ia = ac8.i(vbreak_p) - ac8.i(vbreak_n)
let ti = ia / (1 - ia)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_pm = 180 + cph(loop) * 180 / pi
let loop_pm = loop_pm - 360 * floor((loop_pm + 180) / 360)
let hcm = -(v(amp_p) + v(amp_n)) / 2
let loop_cm = hcm / (1 - hcm)
let loop_cm_db = db(loop_cm)
let loop_cm_pm = 180 + cph(loop_cm) * 180 / pi
let loop_cm_pm = loop_cm_pm - 360 * floor((loop_cm_pm + 180) / 360)
let ugf = -999
let pm = -999
let cm_pm = -999
let peak = vecmax(loop_db)
if peak > 0
  meas ac ugf when loop_db=0 fall=last > /dev/null
  meas ac pm find loop_pm when loop_db=0 fall=last > /dev/null
end
meas ac cm_pm find loop_cm_pm when loop_cm_db=0 fall=last > /dev/null
set reset_peak = "$&peak"
set reset_ugf = "$&ugf"
set reset_pm = "$&pm"
set reset_cm_pm = "$&cm_pm"

*---- Figures ------------------------------------------------------------------
if $dc_gain = -999
  echo "opamp: open-loop gain not measured"
else
  echo "dc_gain_db = $dc_gain"
end

if $integration_pm = -999 or $hold_pm = -999
  echo "opamp: no differential crossover in the integration or hold network"
else
  let dm_margin = $integration_pm
  if $hold_pm < dm_margin
    let dm_margin = $hold_pm
  end
  let integration_ugf_mhz = $integration_ugf / 1e6
  let hold_ugf_mhz = $hold_ugf / 1e6
  echo "integration_pm_deg = $integration_pm"
  echo "hold_pm_deg = $hold_pm"
  echo "dm_phase_margin_deg = $&dm_margin"
  echo "integration_ugf_mhz = $&integration_ugf_mhz"
  echo "hold_ugf_mhz = $&hold_ugf_mhz"
end

* With the outputs shorted the differential loop gain can stay below unity at
* every frequency. The network then has no phase margin and its gain margin
* is printed instead.
if $reset_peak > 0
  if $reset_pm = -999
    echo "opamp: reset network margin not measured"
  else
    echo "reset_pm_deg = $reset_pm"
  end
else
  let reset_gain_margin = -$reset_peak
  echo "reset_gain_margin_db = $&reset_gain_margin"
end

if $integration_cm_pm = -999 or $hold_cm_pm = -999 or $reset_cm_pm = -999
  echo "opamp: no common-mode crossover in a network"
else
  let cm_margin = $integration_cm_pm
  if $hold_cm_pm < cm_margin
    let cm_margin = $hold_cm_pm
  end
  if $reset_cm_pm < cm_margin
    let cm_margin = $reset_cm_pm
  end
  echo "integration_cm_pm_deg = $integration_cm_pm"
  echo "hold_cm_pm_deg = $hold_cm_pm"
  echo "reset_cm_pm_deg = $reset_cm_pm"
  echo "cm_phase_margin_deg = $&cm_margin"
end
.endc

.end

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
* Code 637 held on the array, tracking and top-plate reset off. The levels of
* integrate, int_reset, copy_a and transfer_a are set per network by the
* control section. The b capacitors stay off.
.param integrate_level=0 reset_level=0 copy_level=0 transfer_level=0 chop_level=0
vhigh     high  0  {vdd}
vintegr   integrate_src  0  {integrate_level*vdd}
vreset    reset_src      0  {reset_level*vdd}
vcopy     copy_src       0  {copy_level*vdd}
vtransfer transfer_src   0  {transfer_level*vdd}
rinteg    integrate_src  integrate   2k
rirst     reset_src      int_reset   2k
rcopy_a   copy_src       copy_a      2k
rtrans_a  transfer_src   transfer_a  2k
rcopy_b   0  copy_b      2k
rtrans_b  0  transfer_b  2k
rpd       0  pd         2k
rtrack    0  track      2k
rtrst     0  top_reset  2k
rclk      0  cmp_clk    2k
vchop     chop_src  0  {chop_level*vdd}
rchop     chop_src  chop_phase  2k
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
xnetwork  topn  topp  sump  sumn  outp  outn  integrate  int_reset
+         copy_a  copy_b  transfer_a  transfer_b  vcm  vdd  0  integrator_network
xcmp      topn  topp  outp  outn  cmp_clk  cmp  ibias_preamp  pd  vdd  0
+         comparator
xamp      sump  sumn  amp_p  amp_n  vcm_amp  ibias_opamp  pd  chop_phase  vdd  0  opamp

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
* A DC analysis cannot hold their charge. In every network but reset the op-amp
* inputs go to vcm through 1 kH and 1 kOhm, open above 1 kHz and far below the
* loop crossovers, and the top plates through 10 MOhm. A 10 MOhm tie
* at the inputs stops the DC solver in the integration network, which has no
* DC feedback, and the transient fallback leaves the outputs at the rails.
* In the reset network the reset switches hold the inputs and the input tie is
* opened (1 TOhm): any tie beside them, with the switch across the outputs,
* stops the DC solver at slow_cold.
* The ties return to vcm less half the differential output, which gives the
* networks without DC feedback a defined differential operating point: open
* loop, a few tens of uV of leakage difference at fast_hot put the outputs
* 0.27 V apart.
.param input_tie=1k
ehold_p   tie_p    vcm      outn  outp  0.5
ehold_n   tie_n    vcm      outp  outn  0.5
lhold_sp  sump     hold_sp  1k
lhold_sn  sumn     hold_sn  1k
rhold_sp  hold_sp  tie_p    {input_tie}
rhold_sn  hold_sn  tie_n    {input_tie}
rhold_tp  topp     vcm      10meg
rhold_tn  topn     vcm      10meg

* Held capacitor plates
* Plates reached only through off switches defeat every DC homotopy, and the
* transient fallback then leaves the outputs 0.34 V apart at typ. Each plate is
* tied to vcm through 10 MOhm (a pole at 9 kHz with 1.8 pF).
rheld_1   xnetwork.xhap.plate_a  vcm  10meg
rheld_2   xnetwork.xhap.plate_b  vcm  10meg
rheld_3   xnetwork.xhan.plate_a  vcm  10meg
rheld_4   xnetwork.xhan.plate_b  vcm  10meg
rheld_5   xnetwork.xhbp.plate_a  vcm  10meg
rheld_6   xnetwork.xhbp.plate_b  vcm  10meg
rheld_7   xnetwork.xhbn.plate_a  vcm  10meg
rheld_8   xnetwork.xhbn.plate_b  vcm  10meg

*---- Open-loop op-amp ---------------------------------------------------------
* Its own bias, inputs at vcm through 100 Ohm, the comparator's pair 2 as load
xbias_ol  vref  pd  0  ibias_ol  ibias_preamp_ol  vcm_ol  vdd  0  bias
vol_p     vcm_ol  in_ol_p  dc 0 ac 0
vol_n     vcm_ol  in_ol_n  dc 0 ac 0 180
rol_p     in_ol_p  sum_ol_p  100
rol_n     in_ol_n  sum_ol_n  100
xamp_ol   sum_ol_p  sum_ol_n  out_ol_p  out_ol_n  vcm_ol  ibias_ol  pd  chop_phase  vdd  0
+         opamp
xcmp_ol   vcm_ol  vcm_ol  out_ol_p  out_ol_n  0  cmp_ol  ibias_preamp_ol  pd  vdd  0
+         comparator
cw_ol_p   out_ol_p  0  20f
cw_ol_n   out_ol_n  0  20f

* Each AC analysis solves its own operating point; keepopinfo keeps it as the
* plot opN beside acN, so no separate op analysis is run for the check below.
.option keepopinfo

.control
set num_threads=1

*---- Networks -----------------------------------------------------------------
* Copy is the integration network with held capacitor a on the outputs. Transfer
* is the hold network with its plate b on the summing nodes, so it keeps the
* 1 kOhm input tie. The open-loop gain is read last, in the straight phase.
* The copy network's operating point starts with gmin stepping (plain = 0):
* at slow_cold its plain Newton iteration falls through to a transient
* operating point of many minutes, and the others converge faster without.
* The crossed chopper phase is not run here: at slow_cold its operating
* points fell to transient ones in the hold and copy networks (design note
* 49). The cm deck holds the crossed phase's gain, offset and common mode.
set networks     = ( integration  hold  copy  transfer  reset )
set integrating  = ( 1            0     1     0         0     )
set resetting    = ( 0            0     0     0         1     )
set copying      = ( 0            0     1     0         0     )
set transferring = ( 0            0     0     1         0     )
set input_ties   = ( 1k           1k    1k    1k        1e12  )
set phases       = ( 0            0     0     0         0     )
set plain        = ( 1            1     0     1         1     )

*---- Loop gains and margins ---------------------------------------------------
* Per network: differential voltage and current injection (Tian), then the
* CMFB reference, and the margins from the three plots.
* Tian: T = (Tv * Ti - 1) / (Tv + Ti + 2), on differential quantities.
* Margins are read where the gain last falls through 0 dB. At slow_cold the
* reset loop rises just above unity from 0.2 to 6 MHz, and its first crossing
* is a rising one with the phase still leading.
* The unwrapped phase can start a turn away from 0 at low frequency, so each
* margin is brought into -180 to 180 degrees (a CM margin once read 422).
* A measure that fails voids the run. The -999 start values only mark a
* network without a differential crossover.
set dm_worst = 999
set cm_worst = 999
set dm_missing = 0
set cm_missing = 0
set operating_failed = 0
foreach index 1 2 3 4 5
  if $phases[$index] = 0
    set suffix = ""
  else
    set suffix = "_crossed"
  end
  set network = $networks[$index]$suffix
  alterparam chop_level=$phases[$index]
  alterparam integrate_level=$integrating[$index]
  alterparam reset_level=$resetting[$index]
  alterparam copy_level=$copying[$index]
  alterparam transfer_level=$transferring[$index]
  alterparam input_tie=$input_ties[$index]
  reset
  optran $plain[$index] 1 1 100n 10u 0

  set plot_before = $curplot
  alter @vbreak_p[acmag]=0.5
  alter @vbreak_n[acmag]=0.5
  ac dec 20 100k 2g
  set voltage_plot = $curplot

  * operating point, that of the AC analysis acN just run (plot opN)
  * Margins read away from it are meaningless, so an output more than 50 mV
  * from vcm withholds both worst margins.
  strslice run_number $voltage_plot 2 4
  set op_plot = op$run_number
  let offset_p = abs({$op_plot}.v(outp) - {$op_plot}.v(vcm))
  let offset_n = abs({$op_plot}.v(outn) - {$op_plot}.v(vcm))
  if offset_p > 50e-3 or offset_n > 50e-3
    echo "opamp: outputs off their operating point in the $network network"
    set operating_failed = 1
  end
  alter @vbreak_p[acmag]=0
  alter @vbreak_n[acmag]=0
  alter @iinject_p[acmag]=0.5
  alter @iinject_n[acmag]=0.5
  ac dec 20 100k 2g
  set current_plot = $curplot
  alter @iinject_p[acmag]=0
  alter @iinject_n[acmag]=0
  alter @vcm_inject[acmag]=1
  ac dec 20 100k 2g
  set cm_plot = $curplot
  alter @vcm_inject[acmag]=0

  * An AC analysis that fails makes no plot and leaves the one before it
  * current, so its figures would be read from another run: each of the three
  * must have made its own, or both worst margins are withheld.
  strcmp stale_voltage $voltage_plot $plot_before
  strcmp stale_current $current_plot $voltage_plot
  strcmp stale_cm $cm_plot $current_plot
  if $stale_voltage = 0 or $stale_current = 0 or $stale_cm = 0
    echo "opamp: an AC analysis failed in the $network network"
    set operating_failed = 1
  end

  * differential loop
  let tv = -({$voltage_plot}.v(amp_p) - {$voltage_plot}.v(amp_n))
  let tv = tv / ({$voltage_plot}.v(outp) - {$voltage_plot}.v(outn))
  let ia = {$current_plot}.i(vbreak_p) - {$current_plot}.i(vbreak_n)
  let ti = ia / (1 - ia)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  wrdata loop_{$network}.dat loop
  let loop_db = db(loop)
  let loop_pm = 180 + cph(loop) * 180 / pi
  let loop_pm = loop_pm - 360 * floor((loop_pm + 180) / 360)
  let peak = vecmax(loop_db)
  let ugf = -999
  let pm = -999
  if peak > 0
    meas ac ugf when loop_db=0 fall=last > /dev/null
    meas ac pm find loop_pm when loop_db=0 fall=last > /dev/null
  end

  * common-mode loop
  let hcm = -(v(amp_p) + v(amp_n)) / 2
  let loop_cm = hcm / (1 - hcm)
  let loop_cm_db = db(loop_cm)
  let loop_cm_pm = 180 + cph(loop_cm) * 180 / pi
  let loop_cm_pm = loop_cm_pm - 360 * floor((loop_cm_pm + 180) / 360)
  * A measure that fails leaves the -999 mark, and the CM figure is withheld.
  let cm_pm = -999
  meas ac cm_pm find loop_cm_pm when loop_cm_db=0 fall=last > /dev/null

  * figures and worst margins
  * With the outputs shorted the differential loop gain can stay below unity at
  * every frequency. The reset network then has no phase margin and its gain
  * margin is printed instead. Any other network must cross.
  if pm > -999
    let ugf_mhz = ugf / 1e6
    echo "{$network}_pm_deg = $&pm"
    echo "{$network}_ugf_mhz = $&ugf_mhz"
    if pm < $dm_worst
      set dm_worst = "$&pm"
    end
  else
    strcmp other $networks[$index] reset
    if $other = 0
      let gain_margin = -peak
      echo "{$network}_gain_margin_db = $&gain_margin"
    else
      echo "opamp: no differential crossover in the $network network"
      set dm_missing = 1
    end
  end
  if cm_pm = -999
    echo "opamp: no common-mode crossover in the $network network"
    set cm_missing = 1
  else
    echo "{$network}_cm_pm_deg = $&cm_pm"
  end
  if cm_pm < $cm_worst and cm_pm > -999
    set cm_worst = "$&cm_pm"
  end
end

*---- Open-loop gain -----------------------------------------------------------
alterparam chop_level=0
reset
alter @vol_p[acmag]=0.5
alter @vol_n[acmag]=0.5
ac dec 5 1 1k
let gain_ol = db(v(out_ol_p) - v(out_ol_n))
meas ac dc_gain find gain_ol at=10 > /dev/null

*---- Figures ------------------------------------------------------------------
echo "dc_gain_db = $&dc_gain"
if $operating_failed = 0
  if $dm_missing = 0
    echo "dm_phase_margin_deg = $dm_worst"
  end
  if $cm_missing = 0
    echo "cm_phase_margin_deg = $cm_worst"
  end
end
.endc

.end

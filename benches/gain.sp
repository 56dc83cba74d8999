gain: op-amp DC gain at the output common mode
*------------------------------------------------------------------------------
* gain.sp                  Op-amp DC gain with DC feedback
*------------------------------------------------------------------------------

* The converter's own bias cell feeds ibias and vcm, so the op-amp runs on the
* current that it gets at each corner.
.include $ROOT/build/xschem/bias.spice

*---- Supplies and bias --------------------------------------------------------
* Source impedances: supply 0.5 Ohm, reference 2 Ohm, logic 2 kOhm
vdda      vdd_src   0  {vdd}
rdda      vdd_src   vdd  0.5
vref      vref_src  0  {vref}
rref      vref_src  vref  2
rpd       0  pd     2k
rchop     0  chop_phase  2k
rreset    0  reset  2k

xbias     vref  pd  reset  ibias  ibias_preamp  vcm  vdd  0  bias

* Preamp reference diode, the bias cell's other load
xpreamp   ibias_preamp  ibias_preamp  0  0  sg13_lv_nmos  w=4u  l=2u  ng=4

*---- Op-amp with DC feedback ----------------------------------------------------
* Each output returns to the opposite input through 1 GH, a short at DC that
* sets the operating point at the output common mode, and an open far below
* the dominant pole, where its 6 GOhm at 1 Hz does not load an output
* resistance of megohms. The drive enters through 1 F, a short at 1 Hz.
xdut      inp  inn  outp  outn  vcm  ibias  pd  chop_phase  vdd  0  opamp

lfb_p     outp  inn  1g
lfb_n     outn  inp  1g
cin_p     drive_p  inp  1
cin_n     drive_n  inn  1
vdrive_p  drive_p  0  dc 0 ac 0.5
vdrive_n  drive_n  0  dc 0 ac 0.5 180

* With the outputs fed back to the inputs, out = in = 0 V is a second
* operating point (pair off, first stage at vdd), which the DC solver finds
* even from a nodeset. A 1 kOhm tie from each input to 0.65 V removes it: it
* carries no current at the right point and is driven through 1 F at 1 Hz.
vtie      tie  0  0.65
rtie_p    inp  tie  1k
rtie_n    inn  tie  1k

*---- Analysis -----------------------------------------------------------------
.control
set num_threads=1
op
let out_cm = (v(outp) + v(outn)) / 2
let out_dm_mv = 1000 * (v(outp) - v(outn))
set out_cm = "$&out_cm"
set out_dm_mv = "$&out_dm_mv"
set vcm_level = "$&v(vcm)"

ac dec 5 1 10
let transfer = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain = db(transfer)
let phase = 180 / pi * cph(transfer)
let dc_gain = -999
let dc_phase = -999
meas ac dc_gain find gain at=1 > /dev/null
meas ac dc_phase find phase at=1 > /dev/null
set dc_gain = "$&dc_gain"
set dc_phase = "$&dc_phase"

if $dc_gain = -999
  echo "gain: gain at 1 Hz not measured"
else
  echo "dc_gain_db = $dc_gain"
  echo "phase_at_1hz_deg = $dc_phase"
  echo "out_cm_v = $out_cm"
  echo "out_dm_mv = $out_dm_mv"
  echo "vcm_v = $vcm_level"
end
.endc

.end

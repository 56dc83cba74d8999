cm: op-amp output common mode, offset, gain and power in both chopper phases
*------------------------------------------------------------------------------
* cm.sp                    Op-amp static output CM, offset and gain
*------------------------------------------------------------------------------

.include $ROOT/build/xschem/bias.spice

*---- Supplies and bias --------------------------------------------------------
* Source impedances: supply 0.5 Ohm, reference 2 Ohm, logic 2 kOhm
vdda      vdd_src   0  {vdd}
rdda      vdd_src   vdd  0.5
vref      vref_src  0  {vref}
rref      vref_src  vref  2
rpd       0  pd     2k
rreset    0  reset  2k

xbias     vref  pd  reset  ibias  ibias_preamp  vcm  vdd  0  bias
xpreamp   ibias_preamp  ibias_preamp  0  0  sg13_lv_nmos  w=4u  l=2u  ng=4

* Chopper phase, straight (0 V) first and then crossed
vchop     chop_src  0  0
rchop     chop_src  chop_phase  2k

*---- Op-amp with DC feedback --------------------------------------------------
* Each input returns to vcm less half the differential output, through 1 TH, a
* short at DC. The inputs so stay at vcm in common mode, which rules out the
* second operating point at 0 V, while the outputs settle at the common mode
* that the CMFB holds and the differential output carries the offset. The
* op-amp's own supply current is read through vamp. Measurement fixtures, not
* part of the converter.
vamp      vdd  vdd_amp  0
xdut      inp  inn  outp  outn  vcm  ibias  pd  chop_phase  vdd_amp  0  opamp
efb_p     fb_p  vcm  outn  outp  0.5
efb_n     fb_n  vcm  outp  outn  0.5
lfb_p     fb_p  inp  1e12
lfb_n     fb_n  inn  1e12

* Drive for the open-loop gain, through 1 F, a short at 1 Hz where the 1 TH
* feedback is open
cin_p     drive_p  inp  1
cin_n     drive_n  inn  1
vdrive_p  drive_p  0  dc 0 ac 0.5
vdrive_n  drive_n  0  dc 0 ac 0.5 180

* Each output loaded as in the hold network, pair 2 and the shunt
cload_p   outp  0  0.7p
cload_n   outn  0  0.7p

.control
set num_threads=1

* Dynamic gmin stepping is left out: at slow_cold it fails on some samples and
* leaves a transient operating point that also fails, while plain gmin and
* source stepping find the point.
optran 0 1 1 100n 10u 0

*---- Straight phase -----------------------------------------------------------
op
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let offset_mv = 1000 * (v(inp) - v(inn))
let power_uw = 1e6 * i(vamp) * v(vdd)
set cm_error = "$&cm_error_mv"
set offset = "$&offset_mv"
set power = "$&power_uw"
let level = v(vdd_src)
set supply = "$&level"
ac lin 1 1 1
let gain = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
set gain = "$&gain"

*---- Crossed phase ------------------------------------------------------------
* The sign of the gain is kept, because a chopper whose crossed pair is wired
* straight inverts the op-amp in this phase without changing its magnitude.
alter @vchop[dc] = $supply
op
let cm_crossed_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let offset_crossed_mv = 1000 * (v(inp) - v(inn))
set cm_crossed = "$&cm_crossed_mv"
set offset_crossed = "$&offset_crossed_mv"
ac lin 1 1 1
let gain_crossed = real((v(outp) - v(outn)) / (v(inp) - v(inn)))

* Half the sum of the two phases' offsets is the part that chopping leaves
let residual_uv = 500 * ($offset + $offset_crossed)

echo "cm_error_mv = $cm_error"
echo "cm_error_crossed_mv = $cm_crossed"
echo "offset_mv = $offset"
echo "offset_crossed_mv = $offset_crossed"
echo "offset_residual_uv = $&residual_uv"
echo "gain = $gain"
echo "gain_crossed = $&gain_crossed"
echo "power_uw = $power"
.endc

.end

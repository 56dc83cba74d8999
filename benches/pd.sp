pd: analog current in power-down
*------------------------------------------------------------------------------
* pd.sp                    Power-down current of the analog part
*------------------------------------------------------------------------------

.include $ROOT/spice/ns_sar_analog.spice

* Source impedances: supply 0.5 Ohm, reference 2 Ohm, inputs 100 Ohm, logic 2 kOhm.
* vdda ramps from 0 V with pd held, as at power-up. At ff, -40 C and slow
* passives the operating point of the whole part in power-down did not converge.
vdda    vdda_src  0  pwl(0 0 2u {vdd})
rdda    vdda_src  vdda  0.5
vref    vref_src  0  {vref}
rref    vref_src  vref  2
vinp    vinp_src  0  {vref/2}
vinn    vinn_src  0  {vref/2}
rinp    vinp_src  vinp  100
rinn    vinn_src  vinn  100

*---- Sequencer outputs in power-down ---------------------------------------------
* pd and int_reset high, every other control low
vhigh   high  0  pwl(0 0 2u {vdd})
rpd     high  pd         2k
rirst   high  int_reset  2k
rtrack  0  track      2k
rtrst   0  top_reset  2k
rinteg  0  integrate   2k
rcopya  0  copy_a      2k
rcopyb  0  copy_b      2k
rtransa 0  transfer_a  2k
rtransb 0  transfer_b  2k
rclk    0  cmp_clk     2k
rd9     0  d9  2k
rd8     0  d8  2k
rd7     0  d7  2k
rd6     0  d6  2k
rd5     0  d5  2k
rd4     0  d4  2k
rd3     0  d3  2k
rd2     0  d2  2k
rd1     0  d1  2k
rd0     0  d0  2k

xana    vinp  vinn  vref  d9 d8 d7 d6 d5 d4 d3 d2 d1 d0  track  top_reset  integrate
+       int_reset  copy_a  copy_b  transfer_a  transfer_b  cmp_clk  pd  cmp  vdda  0
+       ns_sar_analog
ccmp    cmp  0  10f

* The latch keeps the decision it held when pd rose. Without a start value the
* operating point leaves its SR latch balanced at mid-rail, a state that no
* real latch holds, and its crowbar current reads as 100 uA in power-down.
.ic v(cmp)=0

.control
save i(vdda) i(vref)
tran 10n 30u
meas tran idda avg i(vdda) from=20u to=30u
meas tran iref avg i(vref) from=20u to=30u
if ( idda > 0 ) or ( iref > 0 )
  echo "pd: a supply sinks current"
else
  let vdda_ua = -1e6 * idda
  let vref_ua = -1e6 * iref
  let current_ua = vdda_ua + vref_ua
  echo "vdda_ua = $&vdda_ua"
  echo "vref_ua = $&vref_ua"
  echo "current_ua = $&current_ua"
end
.endc
.end

model array: capacitor DAC, integrator and comparator as converter blocks
*------------------------------------------------------------------------------
* array.sp                 Array, integrator and comparator together
*------------------------------------------------------------------------------

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice

* 100 GOhm from every node to ground. With the top plates switched between the
* reset and the op-amp inputs, the operating points of some samples failed
* every stepping method, and the transient fallback then ran for many minutes
* against the 1 TH feedback. With the held capacitors in the deck, 1 TOhm was
* no longer enough at typ and the cold corners. At 2 kHz, where G is read,
* the shunts load C3 and the array by about 0.02% (G moved by 5 ppm).
.option rshunt=1e11

*---- Supplies and inputs ------------------------------------------------------
* Source impedances: supply 0.5 Ohm, reference 2 Ohm, inputs 100 Ohm, logic 2 kOhm
vdda      vdd_src   0  {vdd}
rdda      vdd_src   vdd  0.5
vref      vref_src  0  {vref}
rref      vref_src  vref  2
vinp      vinp_src  0  dc {vref/2} ac 0.5
vinn      vinn_src  0  dc {vref/2} ac 0.5 180
rinp      vinp_src  vinp  100
rinn      vinn_src  vinn  100

*---- Sequencer outputs --------------------------------------------------------
* The DC levels serve the operating point, .tf, .ac and .noise, and alter sets
* them between these. In the transient the array holds code 512, the top
* plates are reset until 40 ns, and bit 5 is set at t_first and cleared one
* slot later, a step that leaves the top plates near vcm. The held
* capacitors stay idle, as in first order. chop_phase is low except for one
* operating point that reads the op-amp's offset in the crossed phase.
.param t_first=100n slot=150n
vtrack    track_src      0  dc 0
vtop      top_src        0  dc {vdd}  pwl(0 {vdd} 40n {vdd} 41n 0)
vinteg    integrate_src  0  dc 0
vreset    reset_src      0  dc 0
vrequest  request_src    0  dc {vdd}  pwl(0 {vdd} 40n {vdd} 41n 0)
vchop     chop_src       0  dc 0
vhigh     high           0  {vdd}
vstep     step_src       0  dc 0  pwl(0 0 {t_first} 0 {t_first+1n} {vdd}
+         {t_first+slot} {vdd} {t_first+slot+1n} 0)
rtrack    track_src      track      2k
rtop      top_src        top_reset  2k
rinteg    integrate_src  integrate  2k
rirst     reset_src      int_reset  2k
rrequest  request_src    reset      2k
rpd       0         pd       2k
rclk      0         cmp_clk  2k
rchop     chop_src  chop_phase  2k
rcopya    0         copy_a      2k
rcopyb    0         copy_b      2k
rtrana    0         transfer_a  2k
rtranb    0         transfer_b  2k
rd9       high      d9  2k
rd8       0         d8  2k
rd7       0         d7  2k
rd6       0         d6  2k
rd5       step_src  d5  2k
rd4       0         d4  2k
rd3       0         d3  2k
rd2       0         d2  2k
rd1       0         d1  2k
rd0       0         d0  2k

*---- Blocks -------------------------------------------------------------------
.include $ROOT/benches/model/blocks.spice

* Wired exactly as in ns_sar_analog: topn is the positive input of the
* integrator, and the P array holds the code
xint   topn  topp  outp  outn  integrate  int_reset  copy_a  copy_b  transfer_a
+      transfer_b  vcm  ibias_opamp  pd  chop_phase  vdd  0  integrator
xdac   d9 d8 d7 d6 d5 d4 d3 d2 d1 d0  track  top_reset  vinp  vinn  vref  vcm
+      topp  topn  vdd  0  cdac

* Estimated wire loads
cw_topp   topp         0  40f
cw_topn   topn         0  40f
cw_ibop   ibias_opamp  0  20f

*---- Held plates -------------------------------------------------------------
* 1 MOhm from each plate of the idle held capacitors to a bench source at
* vcm's nominal level. Behind their off switches the plates float, and no
* stepping method found an operating point at every corner, whether they
* floated or copied the outputs. Tied to vcm itself, they still slowed the
* operating point of some samples to source stepping, and with 10 MOhm one
* sample at typ found none. The plates reach the summing nodes and the
* outputs only through off switches.
vplates  plates  0  0.65
rhap_a  xint.xnet.xhap.plate_a  plates  1meg     noisy=0
rhap_b  xint.xnet.xhap.plate_b  plates  1meg     noisy=0
rhan_a  xint.xnet.xhan.plate_a  plates  1meg     noisy=0
rhan_b  xint.xnet.xhan.plate_b  plates  1meg     noisy=0
rhbp_a  xint.xnet.xhbp.plate_a  plates  1meg     noisy=0
rhbp_b  xint.xnet.xhbp.plate_b  plates  1meg     noisy=0
rhbn_a  xint.xnet.xhbn.plate_a  plates  1meg     noisy=0
rhbn_b  xint.xnet.xhbn.plate_b  plates  1meg     noisy=0

*---- DC feedback --------------------------------------------------------------
* C3 leaves the op-amp open at DC, so each output returns to the opposite
* input through 1 TH, a loop that closes at DC only, far below every frequency
* that the runs look at. Only the differential output is returned, about vcm:
* with the plain outputs fed back, out = in = 0 V is a second operating point
* that the solver finds first. vloop opens the loop for its DC transfer,
* split evenly between the two inputs: a test voltage in one branch alone moves the input
* common mode, and the mismatch's common-to-differential gain then swamped the
* differential error and read as a negative op-amp gain in some samples.
vloop    test     0       dc 0

efb_p    fb_p     vcm     outn  outp  0.5
efb_n    fb_n     vcm     outp  outn  0.5
lfb_p    fb_p     loop_p  1e12
etest_p  loop_p   xint.sump  test  0  0.5
lfb_n    fb_n     loop_n  1e12
etest_n  loop_n   xint.sumn  test  0  -0.5

* Starting guess of the operating points. Without it some samples at typ and
* the cold corners fail every stepping method, in the hold state or with
* tracking and integration on, and the transient fallback runs for minutes.
.nodeset v(outp)=0.65 v(outn)=0.65 v(xint.sump)=0.65 v(xint.sumn)=0.65
+        v(topp)=0.65 v(topn)=0.65

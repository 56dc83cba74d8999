model hold: held capacitors of the second-order mode behind their switches
*------------------------------------------------------------------------------
* hold.sp                  Held capacitors, copy, seventeen cycles, transfer
*------------------------------------------------------------------------------

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice

*---- Supplies -----------------------------------------------------------------
* Source impedances: supply 0.5 Ohm, reference 2 Ohm, logic 2 kOhm
vdda      vdd_src   0  {vdd}
rdda      vdd_src   vdd  0.5
vref      vref_src  0  {vref}
rref      vref_src  vref  2
rpd       0  pd       2k
rreset    0  reset    2k
rclk      0  cmp_clk  2k

.include $ROOT/benches/model/blocks.spice

*---- Fixtures -----------------------------------------------------------------
* Ideal parts stand in for the op-amp. vbench is vcm at plate b. Each summing
* node is held at vbench by its own integrator, a VCVS of gain 1e6 with cf
* from its output, so that the output's step over the transfer is the charge
* moved; 1 TOhm across cf sets the operating point. outp and outn stand for
* the op-amp outputs behind 100 Ohm, at +held/2 and -held/2 about vcm for the
* copy and at the opposite levels from t_move on. The comparator's pair 1
* rests at vcm.
.param level=0.65 held=0.2 cf=3.6p t_copy=200n t_move=300n t_transfer=8.5u
vbench    bench  0  {level}
eiap      int_ap  bench  bench  sum_ap  1e6
eian      int_an  bench  bench  sum_an  1e6
eibp      int_bp  bench  bench  sum_bp  1e6
eibn      int_bn  bench  bench  sum_bn  1e6
cfap      int_ap  sum_ap  {cf}
cfan      int_an  sum_an  {cf}
cfbp      int_bp  sum_bp  {cf}
cfbn      int_bn  sum_bn  {cf}
rfap      int_ap  sum_ap  1e12
rfan      int_an  sum_an  1e12
rfbp      int_bp  sum_bp  1e12
rfbn      int_bn  sum_bn  1e12
voutp     outp_src  0  pwl(0 {level+held/2} {t_move} {level+held/2} {t_move+100n}
+         {level-held/2})
voutn     outn_src  0  pwl(0 {level-held/2} {t_move} {level-held/2} {t_move+100n}
+         {level+held/2})
routp     outp_src  outp  100
routn     outn_src  outn  100
rtopn     vcm  topn  1k
rtopp     vcm  topp  1k

*---- Sequencer outputs --------------------------------------------------------
* Both pairs copy until t_copy, hold with every switch off, and transfer
* from t_transfer to the end of the run.
vcopy     copy_src      0  pwl(0 {vdd} {t_copy} {vdd} {t_copy+1n} 0)
vtransfer transfer_src  0  pwl(0 0 {t_transfer} 0 {t_transfer+1n} {vdd})
rcopya    copy_src      copy_a      2k
rcopyb    copy_src      copy_b      2k
rtrana    transfer_src  transfer_a  2k
rtranb    transfer_src  transfer_b  2k
rirst     0             int_reset   2k

*---- Held capacitors ----------------------------------------------------------
* Each side as in the integration network
xhap  sum_ap  outp  copy_a  transfer_a  int_reset  bench  vdd  0  integrator_held
xhan  sum_an  outn  copy_a  transfer_a  int_reset  bench  vdd  0  integrator_held
xhbp  sum_bp  outp  copy_b  transfer_b  int_reset  bench  vdd  0  integrator_held
xhbn  sum_bn  outn  copy_b  transfer_b  int_reset  bench  vdd  0  integrator_held

*---- Op-amp swing -------------------------------------------------------------
* With swing = 1 the deck also holds the op-amp alone and open loop, its
* inputs drive apart about vcm, so that its outputs go to their limits. Only
* the swing's operating points need it: in the transient it tripled the CPU
* time. It comes after the held capacitors, so that their mismatch draws are
* those of the deck without it.
.param swing=0 drive=0
.if (swing == 1)
vdrive    drive    0    dc {drive}
edrivep   amp_inp  vcm  drive  0   0.5
edriven   amp_inn  vcm  drive  0  -0.5
xamp      amp_inp  amp_inn  amp_outp  amp_outn  vcm  ibias_opamp  pd  0  vdd  0  opamp
.endif

*---- Op-amp offset in both chopper phases --------------------------------------
* With chop = 1 the op-amp alone sits in DC feedback instead: each input
* returns to vcm less half the differential output through 1 TH, so its
* differential input is its offset. Its mismatch draw is its own, as the
* swing op-amp's is, and both chopper phases are read from this one draw.
.param chop=0
.if (chop == 1)
vchop     chop_src  0  dc 0
rchop     chop_src  chop_fb  2k
efb_p     fb_p  vcm  fb_outn  fb_outp  0.5
efb_n     fb_n  vcm  fb_outp  fb_outn  0.5
lfb_p     fb_p  fb_inp  1e12
lfb_n     fb_n  fb_inn  1e12
xfb       fb_inp  fb_inn  fb_outp  fb_outn  vcm  ibias_opamp  pd  chop_fb  vdd  0  opamp
cfb_p     fb_outp  0  0.7p
cfb_n     fb_outn  0  0.7p
.endif

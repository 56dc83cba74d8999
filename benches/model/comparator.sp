model comparator: offset, pair gains and noise of the preamp
*------------------------------------------------------------------------------
* comparator.sp            Preamp and latch with driven inputs
*------------------------------------------------------------------------------

.include $ROOT/spice/comparator.spice

*---- Supplies -----------------------------------------------------------------
* Source impedances: supply 0.5 Ohm, reference 2 Ohm, logic 2 kOhm
vdda      vdd_src   0  {vdd}
rdda      vdd_src   vdd  0.5
vref      vref_src  0  {vref}
rref      vref_src  vref  2

*---- Sequencer outputs --------------------------------------------------------
* Searching: pd and the divider request low, cmp_clk at 2.048 MHz with its
* first rising edge at t_clock
.param t_clock=100n period=488.28125n
vclk      clk_src  0  pulse(0 {vdd} {t_clock} 1n 1n {period/2-1n} {period})
rclk      clk_src  cmp_clk  2k
rpd       0  pd     2k
rreset    0  reset  2k

.include $ROOT/benches/model/blocks.spice

*---- Pair 1 -------------------------------------------------------------------
* vpair1 is topn - topp about vcm. A linear ramp from v1_start to v1_stop over
* the run serves the offset search; v1 is the level elsewhere. Each top plate
* stands as 14.3 pF behind 1 kOhm. The bench resistors are kept out of .noise.
.param v1=0 v1_start=0 v1_stop=0 t_ramp=1u
vpair1    pair1_set  0  dc {v1} ac 1 pwl(0 {v1_start} {t_clock} {v1_start} {t_clock+t_ramp}
+         {v1_stop})
etopn     topn_src  vcm  pair1  0   0.5
etopp     topp_src  vcm  pair1  0  -0.5
rtopn     topn_src  topn  1k  noisy=0
rtopp     topp_src  topp  1k  noisy=0
ctopn     topn  0  14.3p
ctopp     topp  0  14.3p

*---- Pair 2 -------------------------------------------------------------------
* vpair2 is outp - outn about vcm, through the op-amp's low output impedance
.param v2=0
vpair2    pair2  0  dc {v2} ac 0
eoutp     outp_src  vcm  pair2  0   0.5
eoutn     outn_src  vcm  pair2  0  -0.5
routp     outp_src  outp  100  noisy=0
routn     outn_src  outn  100  noisy=0

*---- Balance ------------------------------------------------------------------
* With balance set, pair 1 follows the preamp output through a loop of that
* gain, which holds the output at the trip level (level), so that each point
* of a DC sweep of pair 2 reads the pair-1 voltage that balances it. The sign
* of balance is that of pair 1's gain. At 0 the loop is open and vpair1 alone
* sets pair 1. The loop's output is bounded to +-reach by a tanh, because
* with a plain gain the solver found a false balance with pair 1 at 24 V.
.param balance=0 level=0 reach=0.25
vlevel    target  xcmp.pren  {level}
bbalance  pair1  pair1_set  v = reach * tanh(balance * (v(target) - v(xcmp.prep)) / reach)

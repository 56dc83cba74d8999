*------------------------------------------------------------------------------
* blocks.spice             Bias and comparator of the model decks
*------------------------------------------------------------------------------

* Wired exactly as in ns_sar_analog: topn is the positive input of pair 1 and
* outp that of pair 2. Every model deck places these two instances first and
* in this order, so each of their devices draws the same mismatch in every
* deck of a run.
xbias  vref  pd  reset  ibias_opamp  ibias_preamp  vcm  vdd  0  bias
xcmp   topn  topp  outp  outn  cmp_clk  cmp  ibias_preamp  pd  vdd  0  comparator

* Estimated wire loads
cw_outp   outp          0  20f
cw_outn   outn          0  20f
cw_vcm    vcm           0  60f
cw_cmp    cmp           0  10f
cw_ibpre  ibias_preamp  0  20f

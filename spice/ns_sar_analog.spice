*------------------------------------------------------------------------------
* ns_sar_analog.spice      Analog part of the noise-shaping SAR ADC
*------------------------------------------------------------------------------

.include $ROOT/spice/cdac.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice

*---- Converter ----------------------------------------------------------------
.subckt ns_sar_analog vinp vinn vref d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ track top_reset integrate int_reset copy_a copy_b transfer_a transfer_b cmp_clk
+ pd cmp vdd vss

* The low-resistance vcm divider is switched in while either reset runs
xreset  top_reset  int_reset  reset  vdd  vss  integrator_or2
xbias  vref  pd  reset  ibias_opamp  ibias_preamp  vcm  vdd  vss  bias

xdac   d9 d8 d7 d6 d5 d4 d3 d2 d1 d0  track  top_reset  vinp  vinn  vref  vcm
+      topp  topn  vdd  vss  cdac

* Loop polarity: topn is the positive input of both the integrator and pair 1,
* so a positive residue raises outp - outn and favours keeping the trial bit.
xint   topn  topp  outp  outn  integrate  int_reset  copy_a  copy_b  transfer_a
+      transfer_b  vcm  ibias_opamp  pd  vss  vdd  vss  integrator
xcmp   topn  topp  outp  outn  cmp_clk  cmp  ibias_preamp  pd  vdd  vss  comparator

*---- Estimated wire loads ------------------------------------------------------
cw_topp   topp   vss  40f
cw_topn   topn   vss  40f
cw_outp   outp   vss  20f
cw_outn   outn   vss  20f
cw_vcm    vcm    vss  60f
cw_cmp    cmp    vss  10f
cw_ibop   ibias_opamp   vss  20f
cw_ibpre  ibias_preamp  vss  20f
.ends

*------------------------------------------------------------------------------
* comparator.spice        Preamp and StrongARM latch
*------------------------------------------------------------------------------

.subckt comparator in1p in1n in2p in2n clk cmp ibias pd vdd vss

*---- Stages ------------------------------------------------------------------
xpreamp  in1p  in1n  in2p  in2n  prep  pren  ibias  pd  vdd  vss  preamp
xlatch   prep  pren  clk   cmp   cmpn  vdd   vss    latch

*---- Estimated wire loads ----------------------------------------------------
cprep    prep  vss   5f
cpren    pren  vss   5f
ccmpn    cmpn  vss   1f

.ends comparator

*------------------------------------------------------------------------------
* cdac.spice               Differential 10-bit bottom-plate capacitor DAC
*------------------------------------------------------------------------------

*---- Unit capacitor tree ------------------------------------------------------
* Every unit is its own instance so that each draws its own mismatch. The MIM
* top plate (PLUS) faces the comparator because it has the smaller parasitic.
.subckt cdac_cu top bot
xc  top  bot  cap_cmim  w=3u  l=3u
.ends

.subckt cdac_cu2 top bot
xa  top  bot  cdac_cu
xb  top  bot  cdac_cu
.ends

.subckt cdac_cu4 top bot
xa  top  bot  cdac_cu2
xb  top  bot  cdac_cu2
.ends

.subckt cdac_cu8 top bot
xa  top  bot  cdac_cu4
xb  top  bot  cdac_cu4
.ends

.subckt cdac_cu16 top bot
xa  top  bot  cdac_cu8
xb  top  bot  cdac_cu8
.ends

.subckt cdac_cu32 top bot
xa  top  bot  cdac_cu16
xb  top  bot  cdac_cu16
.ends

.subckt cdac_cu64 top bot
xa  top  bot  cdac_cu32
xb  top  bot  cdac_cu32
.ends

.subckt cdac_cu128 top bot
xa  top  bot  cdac_cu64
xb  top  bot  cdac_cu64
.ends

.subckt cdac_cu256 top bot
xa  top  bot  cdac_cu128
xb  top  bot  cdac_cu128
.ends

.subckt cdac_cu512 top bot
xa  top  bot  cdac_cu256
xb  top  bot  cdac_cu256
.ends

*---- Logic gates --------------------------------------------------------------
.subckt cdac_inv a y vdd vss wn=0.3u wp=0.6u
xp  y  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
xn  y  a  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=1
.ends

* stacked PMOS doubled to match the inverter's rising edge
.subckt cdac_nor2 a b y vdd vss
xp1  mid  a  vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
xp2  y    b  mid  vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1
xn1  y    a  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xn2  y    b  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
.ends

*---- Bit slice ----------------------------------------------------------------
* One bit of both arrays: P bottom plate at vref for d = 1, N at the complement.
.subckt cdac_slice d trk botp botn vinp vinn vref vdd vss
x1   d     db    vdd  vss        cdac_inv
x2   db    dbuf  vdd  vss        cdac_inv
x3   trk   db    refp  vdd  vss  cdac_nor2
x4   trk   dbuf  gndp  vdd  vss  cdac_nor2

xs1  vinp  botp  trk   vdd  vss  tgate
xs2  vref  botp  refp  vdd  vss  tgate
xs3  vss   botp  gndp  vdd  vss  tgate

xs4  vinn  botn  trk   vdd  vss  tgate
xs5  vref  botn  gndp  vdd  vss  tgate
xs6  vss   botn  refp  vdd  vss  tgate
.ends

* Dummy unit: P side at vss and N side at vref outside tracking
.subckt cdac_dummy trk botp botn vinp vinn vref vdd vss
x1   trk   trkb  vdd  vss  cdac_inv

xs1  vinp  botp  trk   vdd  vss  tgate
xs2  vss   botp  trkb  vdd  vss  tgate

xs3  vinn  botn  trk   vdd  vss  tgate
xs4  vref  botn  trkb  vdd  vss  tgate
.ends

*---- Capacitor DAC ------------------------------------------------------------
.subckt cdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 track top_reset vinp vinn vref vcm
+ topp topn vdd vss

* Control buffers
xt1  track      trackb  vdd  vss  cdac_inv
xt2  trackb     trk     vdd  vss  cdac_inv  wn=2u  wp=4u
xr1  top_reset  resetb  vdd  vss  cdac_inv
xr2  resetb     rst     vdd  vss  cdac_inv  wn=0.6u  wp=1.2u

* Top-plate reset to vcm
* The NMOS is off near 0.65 V at slow_cold, so the PMOS carries the reset.
xr3  vcm  topp  rst  vdd  vss  tgate
xr4  vcm  topn  rst  vdd  vss  tgate

* Bit slices, two in parallel on the MSB for its 7.2 pF
xb9a d9  trk  botp9  botn9  vinp  vinn  vref  vdd  vss  cdac_slice
xb9b d9  trk  botp9  botn9  vinp  vinn  vref  vdd  vss  cdac_slice
xb8  d8  trk  botp8  botn8  vinp  vinn  vref  vdd  vss  cdac_slice
xb7  d7  trk  botp7  botn7  vinp  vinn  vref  vdd  vss  cdac_slice
xb6  d6  trk  botp6  botn6  vinp  vinn  vref  vdd  vss  cdac_slice
xb5  d5  trk  botp5  botn5  vinp  vinn  vref  vdd  vss  cdac_slice
xb4  d4  trk  botp4  botn4  vinp  vinn  vref  vdd  vss  cdac_slice
xb3  d3  trk  botp3  botn3  vinp  vinn  vref  vdd  vss  cdac_slice
xb2  d2  trk  botp2  botn2  vinp  vinn  vref  vdd  vss  cdac_slice
xb1  d1  trk  botp1  botn1  vinp  vinn  vref  vdd  vss  cdac_slice
xb0  d0  trk  botp0  botn0  vinp  vinn  vref  vdd  vss  cdac_slice
xbd      trk  botpd  botnd  vinp  vinn  vref  vdd  vss  cdac_dummy

* P array
xcp9  topp  botp9  cdac_cu512
xcp8  topp  botp8  cdac_cu256
xcp7  topp  botp7  cdac_cu128
xcp6  topp  botp6  cdac_cu64
xcp5  topp  botp5  cdac_cu32
xcp4  topp  botp4  cdac_cu16
xcp3  topp  botp3  cdac_cu8
xcp2  topp  botp2  cdac_cu4
xcp1  topp  botp1  cdac_cu2
xcp0  topp  botp0  cdac_cu
xcpd  topp  botpd  cdac_cu

* N array
xcn9  topn  botn9  cdac_cu512
xcn8  topn  botn8  cdac_cu256
xcn7  topn  botn7  cdac_cu128
xcn6  topn  botn6  cdac_cu64
xcn5  topn  botn5  cdac_cu32
xcn4  topn  botn4  cdac_cu16
xcn3  topn  botn3  cdac_cu8
xcn2  topn  botn2  cdac_cu4
xcn1  topn  botn1  cdac_cu2
xcn0  topn  botn0  cdac_cu
xcnd  topn  botnd  cdac_cu

* Estimated wire loads: top-plate mesh over the array, MSB bottom-plate runs
cwp   topp   vss  250f
cwn   topn   vss  250f
cwp9  botp9  vss  60f
cwn9  botn9  vss  60f
.ends

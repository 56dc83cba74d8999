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

.subckt cdac_nand2 a b y vdd vss wn=0.6u wp=0.6u
xp1  y    a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
xp2  y    b  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
xn1  y    a  mid  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=1
xn2  mid  b  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=1
.ends

.subckt cdac_nor2 a b y vdd vss wn=0.3u wp=1.2u
xp1  mid  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
xp2  y    b  mid  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
xn1  y    a  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=1
xn2  y    b  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=1
.ends

*---- Bit slice ----------------------------------------------------------------
* One bit of both arrays: P bottom plate at vref for d = 1, N at the complement.
* The reference switch is a PMOS alone and the ground switch an NMOS alone,
* since each sits at a rail; the input switch is a transmission gate on the
* shared track pair. Widths scale with the bit's capacitance (wr, wg) and
* the gates that drive them with it (wl).
.subckt cdac_slice d trk trkb botp botn vinp vinn vref vdd vss
+ wr=0.6u wg=0.3u wi=0.3u wl=0.3u
x1    d     db      vdd  vss          cdac_inv
x2    trkb  d       refp   vdd  vss   cdac_nand2  wn={2*wl}  wp={2*wl}
x3    trk   d       gndp   vdd  vss   cdac_nor2   wn={wl}    wp={4*wl}
x4    trkb  db      refn   vdd  vss   cdac_nand2  wn={2*wl}  wp={2*wl}
x5    trk   db      gndn   vdd  vss   cdac_nor2   wn={wl}    wp={4*wl}

* P side
xinp  vinp  trk   botp  vss  sg13_lv_nmos  w={wi}    l=0.13u  ng=1
xipp  vinp  trkb  botp  vdd  sg13_lv_pmos  w={2*wi}  l=0.13u  ng=1
xrp   botp  refp  vref  vdd  sg13_lv_pmos  w={wr}    l=0.13u  ng=1
xgp   botp  gndp  vss   vss  sg13_lv_nmos  w={wg}    l=0.13u  ng=1

* N side
xinn  vinn  trk   botn  vss  sg13_lv_nmos  w={wi}    l=0.13u  ng=1
xipn  vinn  trkb  botn  vdd  sg13_lv_pmos  w={2*wi}  l=0.13u  ng=1
xrn   botn  refn  vref  vdd  sg13_lv_pmos  w={wr}    l=0.13u  ng=1
xgn   botn  gndn  vss   vss  sg13_lv_nmos  w={wg}    l=0.13u  ng=1
.ends

* Dummy unit: P side at vss and N side at vref outside tracking
.subckt cdac_dummy trk trkb botp botn vinp vinn vref vdd vss
xinp  vinp  trk   botp  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xipp  vinp  trkb  botp  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xgp   botp  trkb  vss   vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xinn  vinn  trk   botn  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xipn  vinn  trkb  botn  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xrn   botn  trk   vref  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
.ends

*---- Capacitor DAC ------------------------------------------------------------
.subckt cdac d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 track top_reset vinp vinn vref vcm
+ topp topn vdd vss

* Control buffers
* trk and trkb drive 22 input switches and 44 gate inputs.
xt1  track      trackb  vdd  vss  cdac_inv  wn=0.6u  wp=1.2u
xt2  trackb     trk     vdd  vss  cdac_inv  wn=2u    wp=4u
xt3  trk        trkb    vdd  vss  cdac_inv  wn=2u    wp=4u
xr1  top_reset  resetb  vdd  vss  cdac_inv
xr2  resetb     rst     vdd  vss  cdac_inv  wn=0.6u  wp=1.2u

* Top-plate reset to vcm
* The NMOS is off near 0.65 V at slow_cold, so the PMOS carries the reset.
xr3  vcm  topp  rst  vdd  vss  tgate
xr4  vcm  topn  rst  vdd  vss  tgate

* Bit slices
* Sized from the 10 ns budget of the bottom-plate switches with margin for the
* slow corners; every width halves with the bit down to the minimum.
xb9  d9  trk  trkb  botp9  botn9  vinp  vinn  vref  vdd  vss  cdac_slice  wr=16u  wg=4u    wi=2u    wl=1.2u
xb8  d8  trk  trkb  botp8  botn8  vinp  vinn  vref  vdd  vss  cdac_slice  wr=8u   wg=2u    wi=1u    wl=0.6u
xb7  d7  trk  trkb  botp7  botn7  vinp  vinn  vref  vdd  vss  cdac_slice  wr=4u   wg=1u    wi=0.5u  wl=0.3u
xb6  d6  trk  trkb  botp6  botn6  vinp  vinn  vref  vdd  vss  cdac_slice  wr=2u   wg=0.5u  wi=0.3u  wl=0.3u
xb5  d5  trk  trkb  botp5  botn5  vinp  vinn  vref  vdd  vss  cdac_slice  wr=1u
xb4  d4  trk  trkb  botp4  botn4  vinp  vinn  vref  vdd  vss  cdac_slice
xb3  d3  trk  trkb  botp3  botn3  vinp  vinn  vref  vdd  vss  cdac_slice
xb2  d2  trk  trkb  botp2  botn2  vinp  vinn  vref  vdd  vss  cdac_slice
xb1  d1  trk  trkb  botp1  botn1  vinp  vinn  vref  vdd  vss  cdac_slice
xb0  d0  trk  trkb  botp0  botn0  vinp  vinn  vref  vdd  vss  cdac_slice
xbd      trk  trkb  botpd  botnd  vinp  vinn  vref  vdd  vss  cdac_dummy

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

*------------------------------------------------------------------------------
* integrator.spice        Switched-capacitor residue integrator
*------------------------------------------------------------------------------

*---- Control buffer -----------------------------------------------------------
.subckt integrator_buffer a y vdd vss wp=4u wn=2u
xp1  ab  a   vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xn1  ab  a   vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xp2  y   ab  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u  ng=1
xn2  y   ab  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u  ng=1
.ends

*---- OR gate ------------------------------------------------------------------
.subckt integrator_or2 a b y vdd vss
xpa  mid  a    vdd  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xpb  nor  b    mid  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
xna  nor  a    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xnb  nor  b    vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xpo  y    nor  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1
xno  y    nor  vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
.ends

*---- Integrating capacitor ----------------------------------------------------
* Four units of 0.9 pF, each its own instance so that each draws its own
* mismatch. 3.59 pF against the 14.33 pF array gives G = 3.99.
.subckt integrator_c3 a b
x1  a  b  cap_cmim  w=24.4u  l=24.4u
x2  a  b  cap_cmim  w=24.4u  l=24.4u
x3  a  b  cap_cmim  w=24.4u  l=24.4u
x4  a  b  cap_cmim  w=24.4u  l=24.4u
.ends

*---- Held residue capacitor ---------------------------------------------------
* Two units, C3 / 2, so that the transfer gives g = 1. The same capacitor
* copies S and later subtracts it, so c = 1 whatever its value.
.subckt integrator_hold a b
x1  a  b  cap_cmim  w=24.4u  l=24.4u
x2  a  b  cap_cmim  w=24.4u  l=24.4u
.ends

*---- Held capacitor and its switches -------------------------------------------
* Copy: plate b to vcm and plate a to the output, so that the capacitor follows
* the output while the array still loads the summing node. Transfer: plate b to
* the summing node with plate a still on the output of the same side, the
* positive-feedback sense, which gives F = (C3 S - H S') / (C3 - H).
* Clear: both plates shorted while int_reset is high, which loads no output.
* Unit switches: copy tracks the output at about 12 ns at slow_cold, and each
* added switch adds about 0.1% of droop a frame at fast_hot.
.subckt integrator_held sum out copy transfer rst vcm vdd vss
xor   copy  transfer  join  vdd  vss  integrator_or2
xbc   copy      cp    vdd  vss  integrator_buffer  wp=1u  wn=0.5u
xbt   transfer  tr    vdd  vss  integrator_buffer  wp=1u  wn=0.5u

xsa   plate_a  out      join  vdd  vss  tgate
xsb   plate_b  vcm      cp    vdd  vss  tgate
xsc   plate_b  sum      tr    vdd  vss  tgate
xsr   plate_a  plate_b  rst   vdd  vss  tgate

* MIM top plate towards the summing node, the side with the smaller parasitic
xc    plate_b  plate_a  integrator_hold
.ends integrator_held

*---- Feedback network ---------------------------------------------------------
* Everything around the op-amp, kept apart so that the op-amp testbench can
* break the loop at the op-amp outputs.
.subckt integrator_network inp inn sump sumn outp outn integrate int_reset
+ copy_a copy_b transfer_a transfer_b vcm vdd vss
xb1  integrate  int   vdd  vss  integrator_buffer
* A slow reset edge lets the NMOS and PMOS feedthrough of the reset switches
* cancel, so the release does not kick the output common mode by 10 mV.
xb2  int_reset  rst   vdd  vss  integrator_buffer  wp=0.3u  wn=0.15u

* Integrate switches
* At ss the NMOS is off at 0.65 V and the PMOS has about 0.16 V of overdrive.
* Twelve units give 270 Ohm at slow_cold, 3.9 ns against the 14.3 pF array.
xsp  inp  sump  int  vdd  vss  tgate  m=12
xsn  inn  sumn  int  vdd  vss  tgate  m=12

* C3 from each output back to the opposite input
xcp  sump  outn  integrator_c3
xcn  sumn  outp  integrator_c3

* Reset
* Ties both op-amp inputs to vcm and shorts the outputs. A switch across C3
* would hold the inputs at the outputs, which after a cold start are at 0 V
* and keep the input pair off.
xrp  vcm   sump  rst  vdd  vss  tgate
xrn  vcm   sumn  rst  vdd  vss  tgate
xro  outp  outn  rst  vdd  vss  tgate

* Held capacitors of the second-order mode
* A pair used in turn: the one that copies S[n] must not be the one that still
* holds S[n-1] for this conversion's transfer. Both stay off in first order.
xhap  sump  outp  copy_a  transfer_a  rst  vcm  vdd  vss  integrator_held
xhan  sumn  outn  copy_a  transfer_a  rst  vcm  vdd  vss  integrator_held
xhbp  sump  outp  copy_b  transfer_b  rst  vcm  vdd  vss  integrator_held
xhbn  sumn  outn  copy_b  transfer_b  rst  vcm  vdd  vss  integrator_held

* Output shunts
* At the int_reset release the output-short switch kicks both outputs within
* 0.2 ns, while C3 still sits behind the input reset switch. 0.6 pF a side
* keeps that kick of the output common mode below 10 mV.
xkp  outp  vss  cap_cmim  w=20u  l=20u
xkn  outn  vss  cap_cmim  w=20u  l=20u

* The op-amp's pins and their wiring come from its extracted layout, so the
* network carries no wire-load estimate of its own.
.ends integrator_network

*---- Integrator ---------------------------------------------------------------
.subckt integrator inp inn outp outn integrate int_reset copy_a copy_b transfer_a
+ transfer_b vcm ibias pd chop_phase vdd vss
xamp  sump  sumn  outp  outn  vcm  ibias  pd  chop_phase  vdd  vss  opamp
xnet  inp  inn  sump  sumn  outp  outn  integrate  int_reset
+ copy_a  copy_b  transfer_a  transfer_b  vcm  vdd  vss  integrator_network
.ends integrator

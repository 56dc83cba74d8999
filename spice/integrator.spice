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

*---- Integrating capacitor ----------------------------------------------------
* Four units of 0.9 pF, each its own instance so that each draws its own
* mismatch. 3.59 pF against the 14.33 pF array gives G = 3.99.
.subckt integrator_c3 a b
x1  a  b  cap_cmim  w=24.4u  l=24.4u
x2  a  b  cap_cmim  w=24.4u  l=24.4u
x3  a  b  cap_cmim  w=24.4u  l=24.4u
x4  a  b  cap_cmim  w=24.4u  l=24.4u
.ends

*---- Feedback network ---------------------------------------------------------
* Everything around the op-amp, kept apart so that the op-amp testbench can
* break the loop at the op-amp outputs.
.subckt integrator_network inp inn sump sumn outp outn integrate int_reset vcm
+ vdd vss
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
.subckt integrator inp inn outp outn integrate int_reset vcm ibias pd vdd vss
xamp  sump  sumn  outp  outn  vcm  ibias  pd  vdd  vss  opamp
xnet  inp  inn  sump  sumn  outp  outn  integrate  int_reset  vcm  vdd  vss
+ integrator_network
.ends integrator

.subckt bias vdd vss ibias ibp ibn vtop vcm vtrh vbcm

* INPUT DIODE
* The pin reaches the diode through 10 kohm, so pad and wiring capacitance stay off the mirror gates.
XRin ibias ibn vss rhigh w=0.5u l=3u
XMdiode ibn ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS REFERENCE FOR THE OTA
* 2 uA into a 2u/1u PMOS diode, the unit that the OTA tail and second-stage sources mirror.
XMmirror ibp ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpdiode ibp ibp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CMFB REFERENCE
* A low-pass copy of the input diode gate. The refresh switches kick this node every cycle.
XRcm ibn vbcm vss rhigh w=0.5u l=30u
XCcm vbcm vss cap_cmim w=12u l=12u

* LADDER
* Eight equal segments of about 43 kohm, 3.5 uA at 1.2 V. Equal segments make VTOP, VCM and VTRH
* exact fractions of VDD, so the trim step tracks the supply. VTRH sees 7/64 of the string, 38 kohm.
XR8 vdd tap7 vss rhigh w=0.5u l=13u
XR7 tap7 tap6 vss rhigh w=0.5u l=13u
XR6 tap6 tap5 vss rhigh w=0.5u l=13u
XR5 tap5 vcm vss rhigh w=0.5u l=13u
XR4 vcm tap3 vss rhigh w=0.5u l=13u
XR3 tap3 vtop vss rhigh w=0.5u l=13u
XR2 vtop vtrh vss rhigh w=0.5u l=13u
XR1 vtrh vss vss rhigh w=0.5u l=13u

* DECOUPLING
* VTRH carries the trim array's 33 fC step at code 31. 5 pF keeps the kick near 7 mV, and the
* 190 ns recovery through 38 kohm is done well before the end of the hold.
XCvtrh vtrh vss cap_cmim w=58u l=58u
XCvtop vtop vss cap_cmim w=36u l=36u
XCvcm vcm vss cap_cmim w=36u l=36u
.ends

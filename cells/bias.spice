.subckt bias vdd vss ibias ibp ibn vtop vcm vtrh

* INPUT DIODE
* The pin reaches the diode through 10 kohm, so pad and wiring capacitance stay off the mirror gates.
XRin ibias ibn vss rhigh w=0.5u l=3u
XMdiode ibn ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS REFERENCE FOR THE OTA
* 2 uA into a 2u/1u PMOS diode, the unit that the OTA tail mirrors.
XMmirror ibp ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpdiode ibp ibp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LADDER
* Eight equal segments of about 43 kohm, 3.5 uA at 1.2 V, so VTOP and VCM are exact fractions of VDD.
XR8 vdd tap7 vss rhigh w=0.5u l=13u
XR7 tap7 tap6 vss rhigh w=0.5u l=13u
XR6 tap6 tap5 vss rhigh w=0.5u l=13u
XR5 tap5 vcm vss rhigh w=0.5u l=13u
XR4 vcm tap3 vss rhigh w=0.5u l=13u
XR3 tap3 vtop vss rhigh w=0.5u l=13u
XR2 vtop tap1 vss rhigh w=0.5u l=13u
XR1 tap1 vss vss rhigh w=0.5u l=13u

* DECOUPLING
XCvtop vtop vss cap_cmim w=36u l=36u
XCvcm vcm vss cap_cmim w=36u l=36u

* TRIM REFERENCE CURRENT
* One unit of the input diode, cascoded so its drain sits near the diode's own. The PMOS pair
* is 32 um2 a side for 2% matching of the copy.
XMtrimcopy trimsink ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtrimcascode trimdiode stack trimsink vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMtrimdiode trimdiode trimdiode vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMtrimsource stack trimdiode vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* START-UP
* The copy's cascode takes its gate from the replica stack, which the copy itself feeds, so the
* loop can rest with no current. While the stack is low the inverter pulls the PMOS diode down.
* Once the stack passes the NMOS threshold the pull-down is off and carries no current.
XMstartpull trimdiode startup vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstartn startup stack vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long and weak, so the inverter trips near the NMOS threshold and draws under 0.2 uA once running
XMstartp startup vss vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* REPLICA
* stack = I*R + two gate-source drops. The lower diode matches the follower below, the upper
* one its cascode, so VTRH = I*R whatever the supply. rppd drifts 1.7% over 0 to 100 C.
XMreplicatop stack stack replica vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMreplica replica replica trimset vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRtrim trimset vss vss rppd w=1u l=262u
* 5 pF filters the mirror noise on the follower gate to 88 uV.
XCreplica replica vss cap_cmim w=58u l=58u

* FOLLOWER
* Two replica units at twice the current, under a cascode that gives them the replica's Vds, to
* avoid the 35 mV of drain-induced shift an uncascoded follower showed.
XMfollowercascode1 vdd stack followerdrain vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfollowercascode2 vdd stack followerdrain vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfollower1 followerdrain replica vtrh vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMfollower2 followerdrain replica vtrh vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMsink1 vtrh ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsink2 vtrh ibn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VTRH RESERVOIR
* Carries the 37 fC of a code 31 step. The follower recovers it in about 40 ns.
XCvtrh vtrh vss cap_cmim w=58u l=58u
.ends

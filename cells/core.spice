.subckt core vdd vss inp inn outp outn fbp fbn vgp vgn vtop vcm vbcm cmfb phi1 phi1b phi1e phi1eb phi2 phi2b ibp

* INPUT SWITCHES
Xswitchp vdd vss inp leftp phi1 phi1b bootswitch
Xswitchn vdd vss inn leftn phi1 phi1b bootswitch

* SAMPLING CAPACITORS
* Eight 125 fF units a side (9.1 um square, 1.5 fF/um2 plus 0.04 fF/um of edge), 1 pF in all.
* Bottom plates on the driven left plate, top plates on the virtual ground, to keep the substrate capacitance off vgp and vgn.
XCp1 vgp leftp cap_cmim w=9.1u l=9.1u
XCp2 vgp leftp cap_cmim w=9.1u l=9.1u
XCp3 vgp leftp cap_cmim w=9.1u l=9.1u
XCp4 vgp leftp cap_cmim w=9.1u l=9.1u
XCp5 vgp leftp cap_cmim w=9.1u l=9.1u
XCp6 vgp leftp cap_cmim w=9.1u l=9.1u
XCp7 vgp leftp cap_cmim w=9.1u l=9.1u
XCp8 vgp leftp cap_cmim w=9.1u l=9.1u
XCn1 vgn leftn cap_cmim w=9.1u l=9.1u
XCn2 vgn leftn cap_cmim w=9.1u l=9.1u
XCn3 vgn leftn cap_cmim w=9.1u l=9.1u
XCn4 vgn leftn cap_cmim w=9.1u l=9.1u
XCn5 vgn leftn cap_cmim w=9.1u l=9.1u
XCn6 vgn leftn cap_cmim w=9.1u l=9.1u
XCn7 vgn leftn cap_cmim w=9.1u l=9.1u
XCn8 vgn leftn cap_cmim w=9.1u l=9.1u

* BOTTOM-PLATE SWITCHES
* 3 um keeps them near 300 ohm at 0.8 V of overdrive, a third of the track time constant.
* Their charge does not depend on the input, so it leaves only a common-mode step.
XMbottomp vgp phi1e vtop vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMbottomn vgn phi1e vtop vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* FEEDBACK SWITCHES AND OUTPUT SHORT
Xfeedbackp vdd vss leftp fbp phi2 phi2b passgate
Xfeedbackn vdd vss leftn fbn phi2 phi2b passgate
Xshort vdd vss outp outn phi1 phi1b passgate

* AMPLIFIER
Xota vdd vss vgn vgp outp outn cmfb ibp ota
Xcmfb vdd vss outp outn cmfb vcm vbcm phi1 phi1b phi2 phi2b cmfb
.ends

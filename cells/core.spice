.subckt core vdd vss inp inn outp outn fbp fbn vgp vgn vtop vcm rate loadgate pgatep pgaten phi1 phi1b phi1e phi1eb phi2 phi2b ibp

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

* FEEDBACK SWITCHES
Xfeedbackp vdd vss leftp fbp phi2 phi2b passgate
Xfeedbackn vdd vss leftn fbn phi2 phi2b passgate

* TRACK RESET
* Both stages are shorted in track and the loads are diode-connected, so every hold starts from
* the same state. With the diode ties alone, the first stage still held 4.5 mV of the previous
* sample at the end of a 2 MS/s track at slow_cold, hence the direct short. The first stage sits
* near 0.34 V, so its switches are NMOS only. Pass gates there kicked loadgate up by 4.5 mV at
* each hold through their wells' step to VDD, and the output common mode drifted 65 mV in hold.
* The diode ties charge about 1 pF, so 1 um is enough.
XMshortfirst firstp phi1 firstn vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMdiodep firstp phi1 loadgate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdioden firstn phi1 loadgate vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The Cc plates on the null side are shorted too. Through the null alone they kept 2.6 mV of a
* full-scale hold at the end of a 2 MS/s track at slow_cold. They sit at the first-stage level.
XMshortzero zerop phi1 zeron vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

Xshortout1 vdd vss outp outn phi1 phi1b shortgate
Xshortout2 vdd vss outp outn phi1 phi1b shortgate

* The PMOS gates are shorted as well. Each CMFB half sets its own gate, and on the extraction
* they stood 6 mV apart in track, which drove 1.2 mV across the output short at slow_cold.
* The PMOS well stays at VDD, so both gates see the same junctions in hold. A pass gate's single
* well switch leaked 1.4 nA into one gate alone at ff, 1.08 V, 100 C.
XMshortpgaten pgatep phi1 pgaten vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMshortpgatep pgatep phi1b pgaten vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u

* AMPLIFIER
Xota vdd vss vgn vgp outp outn firstp firstn zerop zeron loadgate pgatep pgaten reference ibp rate ota
Xcmfb vdd vss outp outn pgatep pgaten vcm reference phi1 phi1b phi2 phi2b cmfb
.ends

.subckt cmfb vdd vss outp outn pgatep pgaten vcm reference phi1 phi1b phi2 phi2b

* ONE HALF A PMOS GATE
* Each gate carries the signal of its own side, so each has its own sense and refresh, and
* both halves sense both outputs.
Xhalfp vdd vss outp outn pgatep vcm reference phi1 phi1b phi2 phi2b cmfbhalf
Xhalfn vdd vss outp outn pgaten vcm reference phi1 phi1b phi2 phi2b cmfbhalf
.ends

.subckt cmfbhalf vdd vss outp outn gate vcm reference phi1 phi1b phi2 phi2b

* SENSE
* 50 fF from each output, 5.6 um square. Equal, so the gate sees the common mode only.
XCsensep outp gate cap_cmim w=5.6u l=5.6u
XCsensen outn gate cap_cmim w=5.6u l=5.6u

* REFRESH
* 150 fF each, charged to VCM - reference in track and laid across output and gate in hold.
* They move a quarter of a gate's error a cycle. With 50 fF the outputs took 10 us to leave
* the rail after a supply ramp at fast_cold.
XCrefreshp leftp rightp cap_cmim w=9.8u l=9.8u
XCrefreshn leftn rightn cap_cmim w=9.8u l=9.8u

XMvcmpn leftp phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMvcmpp leftp phi1b vcm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMrefpn rightp phi1 reference vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrefpp rightp phi1b reference vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMoutpn leftp phi2 outp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMoutpp leftp phi2b outp vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMgatepn rightp phi2 gate vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMgatepp rightp phi2b gate vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

XMvcmnn leftn phi1 vcm vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMvcmnp leftn phi1b vcm vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMrefnn rightn phi1 reference vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMrefnp rightn phi1b reference vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMoutnn leftn phi2 outn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMoutnp leftn phi2b outn vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMgatenn rightn phi2 gate vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMgatenp rightn phi2b gate vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends

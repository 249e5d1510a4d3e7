.subckt nocg vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b strobe

* INPUT
XMclkbn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclkbp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SLOW FALL FOR PHASE 2
* Four capacitor-loaded inverters hold clkhold high for more than 5 ns after clk falls at fast_cold,
* so the strobe leads the end of phi2. The rising edge passes through the NAND at once.
* Every delay node in the cell carries a MIM capacitor. With gate loads alone, the gate-drain coupling of
* a long-channel inverter kicked its output past the rails. The first stage is short because clkb is fast.
XMclkstage1n clkstage1 clkb vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMclkstage1p clkstage1 clkb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCclkstage1 clkstage1 vss cap_cmim w=5u l=5u
XMclkstage2n clkstage2 clkstage1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMclkstage2p clkstage2 clkstage1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCclkstage2 clkstage2 vss cap_cmim w=5u l=5u
XMclkstage3n clkstage3 clkstage2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMclkstage3p clkstage3 clkstage2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCclkstage3 clkstage3 vss cap_cmim w=5u l=5u
XMclkstage4n clkdelayed clkstage3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMclkstage4p clkdelayed clkstage3 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCclkstage4 clkdelayed vss cap_cmim w=5u l=5u
XMclkholdna clkhold clkb clkholdstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMclkholdnb clkholdstack clkdelayed vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMclkholdpa clkhold clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMclkholdpb clkhold clkdelayed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCclkholdstack clkholdstack vss cap_cmim w=3u l=3u

* LATCH
* Each NAND output is low while its phase is on.
* The stack nodes of every two-input gate carry a small MIM capacitor. When the lower gate falls with the
* upper device off, its overlap capacitance would otherwise pull the floating stack node below vss.
XMlatch1na latch1 clkb latch1stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatch1nb latch1stack off2delayed vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatch1pa latch1 clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatch1pb latch1 off2delayed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XClatch1stack latch1stack vss cap_cmim w=3u l=3u
XMlatch2na latch2 clkhold latch2stack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatch2nb latch2stack off1delayed vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatch2pa latch2 clkhold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatch2pb latch2 off1delayed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XClatch2stack latch2stack vss cap_cmim w=3u l=3u

* PHASE 1 EARLY
XMon1n on1 latch1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMon1p on1 latch1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMearlyn early on1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMearlyp early on1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 30 fF drivers
XMphi1en phi1e early vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMphi1ep phi1e early vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMphi1ebn phi1eb on1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMphi1ebp phi1eb on1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* PHASE 1 LATE FALL
* phi1 rises with phi1e but falls only once the delayed copy has fallen, at least 1 ns after phi1e.
* The fast on1 input sits next to the output in the PMOS stack, so the fall of late cannot couple into
* on1delayed through a conducting PMOS.
XMon1stage1n on1stage1 on1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMon1stage1p on1stage1 on1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCon1stage1 on1stage1 vss cap_cmim w=5u l=5u
XMon1stage2n on1delayed on1stage1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMon1stage2p on1delayed on1stage1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCon1stage2 on1delayed vss cap_cmim w=5u l=5u
XMlatena late on1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatenb late on1delayed vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlatepa latestack on1delayed vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlatepb late on1 latestack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XClatestack latestack vss cap_cmim w=3u l=3u
XMlatebn lateb late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMlatebp lateb late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 60 fF drivers
XMphi1n phi1 late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMphi1p phi1 late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMphi1bn phi1b lateb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMphi1bp phi1b lateb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PHASE 1 OFF FEEDBACK
* Sensed at the loaded phi1 pin, so the gap counts from the real edge.
XMoff1n off1 phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoff1p off1 phi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff1stage1n off1stage1 off1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMoff1stage1p off1stage1 off1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCoff1stage1 off1stage1 vss cap_cmim w=5u l=5u
XMoff1stage2n off1delayed off1stage1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMoff1stage2p off1delayed off1stage1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCoff1stage2 off1delayed vss cap_cmim w=5u l=5u

* PHASE 2
XMon2n on2 latch2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMon2p on2 latch2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMon2bn on2b on2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMon2bp on2b on2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 60 fF drivers
XMphi2n phi2 on2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMphi2p phi2 on2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMphi2bn phi2b on2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMphi2bp phi2b on2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STROBE
* High from the falling clk edge until phase 2 ends.
XMstrobebna strobeb clkb strobebstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstrobebnb strobebstack on2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstrobebpa strobeb clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMstrobebpb strobeb on2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCstrobebstack strobebstack vss cap_cmim w=3u l=3u
XMstroben strobe strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMstrobep strobe strobeb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PHASE 2 OFF FEEDBACK
XMoff2n off2 phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoff2p off2 phi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoff2stage1n off2stage1 off2 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMoff2stage1p off2stage1 off2 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCoff2stage1 off2stage1 vss cap_cmim w=5u l=5u
XMoff2stage2n off2delayed off2stage1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMoff2stage2p off2delayed off2stage1 vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCoff2stage2 off2delayed vss cap_cmim w=5u l=5u
.ends

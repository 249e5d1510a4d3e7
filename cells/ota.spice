.subckt ota vdd vss inp inn outp outn cmfb ibp

* TAIL
* 10 uA, five times the 2 uA reference diode, for 8 V/us of slew per side into 1.2 pF (D1).
XMtail tail ibp vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=1.7p ad=1.7p ps=16.8u pd=16.8u

* INPUT PAIR
* 5 uA a side at gm/Id near 13. Wide and short for gm and low flicker per area.
XMinp firstn inp tail tail sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=23.4u pd=23.4u
XMinn firstp inn tail tail sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=23.4u pd=23.4u

* FIRST-STAGE LOADS
* Diodes set the common mode. The cross-coupled shares cancel most of their conductance for
* the differential signal. Keep the cross pair well below the diodes (0.8) so it never latches.
XMdiodep firstp firstp vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdioden firstn firstn vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcrossp firstp firstn vss vss sg13_lv_nmos w=1.6u l=1u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u
XMcrossn firstn firstp vss vss sg13_lv_nmos w=1.6u l=1u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u

* SECOND STAGE
* The NMOS copy the load diodes at 2.8 times their width for about 10 uA. The PMOS sources take
* their gate from the CMFB, so the common-mode loop sees a single inversion (D3).
XMdrivep outp firstp vss vss sg13_lv_nmos w=5.6u l=1u ng=2 as=0.95p ad=0.95p ps=7.28u pd=7.28u
XMdriven outn firstn vss vss sg13_lv_nmos w=5.6u l=1u ng=2 as=0.95p ad=0.95p ps=7.28u pd=7.28u
XMsourcep outp cmfb vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=1.7p ad=1.7p ps=16.8u pd=16.8u
XMsourcen outn cmfb vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=1.7p ad=1.7p ps=16.8u pd=16.8u

* COMPENSATION
* 1.2 pF sets 8 MHz with the pair's 60 uS. The 6.5 kohm null is near 1/gm of the second stage.
XCcp firstp zerop cap_cmim w=28u l=28u
XCcn firstn zeron cap_cmim w=28u l=28u
XRzp zerop outp vss rhigh w=0.5u l=2u
XRzn zeron outn vss rhigh w=0.5u l=2u
.ends

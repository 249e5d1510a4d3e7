.subckt ota vdd vss inp inn outp outn cmfb ibp

* TAIL
* 10 uA, five times the 2 uA reference diode, for 8 V/us of slew per side into 1.2 pF (D1).
XMtail tail ibp vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=1.7p ad=1.7p ps=16.8u pd=16.8u

* INPUT PAIR
* 5 uA a side at gm/Id near 13. Wide and short for gm and low flicker per area.
XMinp firstp inp tail tail sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=23.4u pd=23.4u
XMinn firstn inn tail tail sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=23.4u pd=23.4u

* FIRST-STAGE LOADS
* Diodes set the common mode. The cross-coupled shares cancel most of their conductance for
* the differential signal. The cross pair is 0.95 of the diodes, which leaves room for about 4 sigma of mismatch
* before the loads could latch.
XMdiodep firstp firstp vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdioden firstn firstn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcrossp firstp firstn vss vss sg13_lv_nmos w=1.9u l=2u ng=1 as=0.65p ad=0.65p ps=4.48u pd=4.48u
XMcrossn firstn firstp vss vss sg13_lv_nmos w=1.9u l=2u ng=1 as=0.65p ad=0.65p ps=4.48u pd=4.48u

* SECOND STAGE
* The NMOS copy the load diodes at 3.6 times their width for about 10 uA. L = 2 um for
* gain with the output swinging 0.55 V a side. The PMOS sources take
* their gate from the CMFB, so the common-mode loop sees a single inversion (D3).
XMdrivep outp firstp vss vss sg13_lv_nmos w=7.2u l=2u ng=2 as=1.22p ad=1.22p ps=8.9u pd=8.9u
XMdriven outn firstn vss vss sg13_lv_nmos w=7.2u l=2u ng=2 as=1.22p ad=1.22p ps=8.9u pd=8.9u
XMsourcep outp cmfb vdd vdd sg13_lv_pmos w=10u l=2u ng=5 as=1.7p ad=1.7p ps=16.8u pd=16.8u
XMsourcen outn cmfb vdd vdd sg13_lv_pmos w=10u l=2u ng=5 as=1.7p ad=1.7p ps=16.8u pd=16.8u

* COMPENSATION
* 1.2 pF sets 8 MHz with the pair's 60 uS. A 13 kohm null, about twice 1/gm of the second
* stage, moves the zero into the left half-plane: 75 degrees of margin against 54 with 1/gm.
XCcp firstp zerop cap_cmim w=28u l=28u
XCcn firstn zeron cap_cmim w=28u l=28u
XRzp zerop outp vss rhigh w=0.5u l=4u
XRzn zeron outn vss rhigh w=0.5u l=4u
.ends

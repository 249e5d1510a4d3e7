.subckt ota vdd vss inp inn outp outn cmfb ibp

* TAIL
* Ten 2 um fingers of the 2u/1u reference diode, about 25 uA at typical.
XMtail tail ibp vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=3.4p ad=3.4p ps=23.4u pd=23.4u

* INPUT PAIR
* 12.5 uA a side near weak inversion (gm/Id about 19). 16 um2 of gate for flicker noise, which
* adds about 35 fF to each virtual ground.
XMinp firstp inp tail tail sg13_lv_pmos w=32u l=0.5u ng=8 as=5.44p ad=5.44p ps=34.7u pd=34.7u
XMinn firstn inn tail tail sg13_lv_pmos w=32u l=0.5u ng=8 as=5.44p ad=5.44p ps=34.7u pd=34.7u

* NEUTRALISATION
* In track the outputs are shorted and the first stage is open loop, so firstp - firstn ends the
* track anywhere within +-0.2 V, set by the previous hold. Through the pair's gate-drain
* capacitance that state moved the held output by up to 2.3 mV. A device of half the pair's
* width with drain and source on the opposite first-stage node, off with its well at VDD,
* presents the same overlap capacitance in antiphase and cancels it.
XMneutp firstn inp firstn vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=17.4u pd=17.4u
XMneutn firstp inn firstp vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=17.4u pd=17.4u

* FIRST-STAGE LOADS
* Current sources, so the first stage has no diode conductance to cancel. L = 4 um in strong
* inversion for low gm (noise) and low gds (gain).
XMloadp firstp loadgate vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMloadn firstn loadgate vss vss sg13_lv_nmos w=8u l=4u ng=8 as=1.36p ad=1.36p ps=10.7u pd=10.7u

* FIRST-STAGE COMMON MODE
* The sense devices are single 0.9 um fingers of the second-stage NMOS. Their summed current
* ignores the differential signal and is mirrored onto the load gates, which closes a local
* common-mode loop and makes each second-stage side carry the tail current. Fingers of one
* width keep that ratio within 3% over the corners, as the SC CMFB needs.
XMsensep sense firstp vss vss sg13_lv_nmos w=0.9u l=2u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
XMsensen sense firstn vss vss sg13_lv_nmos w=0.9u l=2u ng=1 as=0.31p ad=0.31p ps=2.48u pd=2.48u
XMsensediode sense sense vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsensemirror loadgate sense vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMloaddiode loadgate loadgate vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GAIN TRIM
* A weak cross-coupled pair cancels 38% to 58% of the first-stage output conductance over the
* corners, for 4 to 8 dB of gain. It latches only if its gm exceeds the whole output conductance,
* a margin of 1.7 times at slow_cold, which mismatch of a few percent does not reach.
XMcrossp firstp firstn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcrossn firstn firstp vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SECOND STAGE
* About 25 uA a side, which the slew into Cc and the output capacitors needs. The PMOS sources
* take their gate from the CMFB, so the common-mode loop sees a single inversion.
XMdrivep outp firstp vss vss sg13_lv_nmos w=14.4u l=2u ng=16 as=2.45p ad=2.45p ps=19.8u pd=19.8u
XMdriven outn firstn vss vss sg13_lv_nmos w=14.4u l=2u ng=16 as=2.45p ad=2.45p ps=19.8u pd=19.8u
XMsourcep outp cmfb vdd vdd sg13_lv_pmos w=20u l=2u ng=10 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XMsourcen outn cmfb vdd vdd sg13_lv_pmos w=20u l=2u ng=10 as=3.4p ad=3.4p ps=23.4u pd=23.4u

* OUTPUT CAPACITORS
* 3.5 pF a side. The second stage and the nulling resistor put noise on the outputs that does
* not depend on their current, about kT/C of the output node, so the node is made larger.
XCoutp outp vss cap_cmim w=48u l=48u
XCoutn outn vss cap_cmim w=48u l=48u

* COMPENSATION
* 4.1 pF sets about 9 MHz of crossover with the pair's 240 uS at typical. The null is 9.2 kohm.
* At 10 kohm the zero fell below crossover at slow_cold and left a 64 ns pole-zero tail in the
* hold; at 8.5 kohm the loop overshoots at slow_hot.
XCcp firstp zerop cap_cmim w=52u l=52u
XCcn firstn zeron cap_cmim w=52u l=52u
XRzp zerop outp vss rhigh w=0.5u l=2.75u
XRzn zeron outn vss rhigh w=0.5u l=2.75u
.ends

.subckt ota vdd vss inp inn outp outn firstp firstn zerop zeron loadgate pgatep pgaten reference ibp rate

* RATE
XMratebn rateb rate vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMratebp rateb rate vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMrateon tailgate rateb ibp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMrateoff tailgate rate vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TAIL
* Eight units of the 2u/1u reference a half, 16 to 20 uA over the corners. The second half is
* on at 2 MS/s, which gives 7.2 V/us into the 4.47 pF that Cc reaches at the slow corners.
XMtail tail ibp vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XMtailfast tail tailgate vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=2.72p ad=2.72p ps=18.72u pd=18.72u

* INPUT PAIR
* The old pair's 16 um2 of gate at 0.35 um, for 313 uS at 17.5 uA at slow_hot.
XMinp firstp inp tail tail sg13_lv_pmos w=48u l=0.35u ng=12 as=8.16p ad=8.16p ps=52.08u pd=52.08u
XMinn firstn inn tail tail sg13_lv_pmos w=48u l=0.35u ng=12 as=8.16p ad=8.16p ps=52.08u pd=52.08u

* LOADS
* Diode-connected through the track switches in the core, so loadgate sits at the voltage that
* carries half the tail at either rate. 2 um long, as the drivers and the replica.
XMloadp firstp loadgate vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMloadn firstn loadgate vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* FIRST-STAGE COMMON MODE
* In hold the load gates follow the first-stage common mode through these capacitors, about
* 0.6 of it against the gate capacitance, and the loads pull it back. A load gate left floating
* let the common mode drift by 50 mV/us at slow_cold. The differential signal cancels here.
XCsensefp firstp loadgate cap_cmim w=13u l=13u
XCsensefn firstn loadgate cap_cmim w=13u l=13u

* GAIN
* A weak cross-coupled pair cancels part of the first-stage output conductance, for about 3 dB.
* The track shorts the first stage, so it cannot latch there.
XMcrossp firstp firstn vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMcrossn firstn firstp vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* DRIVERS
* 1.125 times the loads at their gate voltage, about 11 and 22 uA a side at the two rates.
* A ratio of 1.5 took the 2 MS/s supply to 152 uW, and 1.25 the 1 MS/s supply to 80.4 uW once
* the first stage held its common mode in hold. The fingers are 1.8 um, as in the replica.
XMdrivep outp firstp vss vss sg13_lv_nmos w=9u l=2u ng=5 as=1.53p ad=1.53p ps=10.7u pd=10.7u
XMdriven outn firstn vss vss sg13_lv_nmos w=9u l=2u ng=5 as=1.53p ad=1.53p ps=10.7u pd=10.7u

* PMOS OUTPUT
* The gates follow the first stage through 1.2 pF, about 0.68 of its swing, so the outputs are
* pushed and pulled. The DC of each gate comes from the CMFB, whose 150 fF refresh capacitors
* took 2 MS/s settling to 0.37 mV at slow_hot with 0.68 pF here.
XMpushp outp pgatep vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XMpushn outn pgaten vdd vdd sg13_lv_pmos w=20u l=1u ng=10 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XCcouplep firstp pgatep cap_cmim w=28u l=28u
XCcouplen firstn pgaten cap_cmim w=28u l=28u

* CMFB REFERENCE
* A tenth of one output side: one driver finger under a second in series, and one PMOS finger
* as a diode. It follows the quiescent current over corners and rates.
XMreplican reference loadgate replicastack vss sg13_lv_nmos w=1.8u l=2u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMreplicastack replicastack loadgate vss vss sg13_lv_nmos w=1.8u l=2u ng=1 as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMreplicap reference reference vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCreference reference vss cap_cmim w=26u l=26u

* OUTPUT CAPACITORS
* 3.5 pF a side, about 5.1 pF on each output node with the load, for noise.
XCoutp outp vss cap_cmim w=48u l=48u
XCoutn outn vss cap_cmim w=48u l=48u

* COMPENSATION
* 4.1 pF, 4.47 pF at the slow corners. The null is rppd, which moves 10% over the corners where
* rhigh moved 32%. It is 11 kohm at 1 MS/s, and at 2 MS/s the pass gate shorts its 5.2 kohm
* segment, because the optimum follows the output stage's transconductance. The 11 um segment
* was chosen on the extraction, where 2 MS/s settling at slow_hot and slow_cold read 0.97 and
* 0.42 mV at 9 um, 0.20 and 0.13 mV at 11 um, and 0.36 and 0.18 mV at 12 um. The switched
* segment is on the first-stage side. On the Cc side, the output step pulled its node below
* ground at each hold start, and the open switch saw 1.41 V at fast_cold.
XCcp zerop outp cap_cmim w=52u l=52u
XCcn zeron outn cap_cmim w=52u l=52u
XRslowp firstp nullp vss rppd w=0.5u l=10u
XRnullp nullp zerop vss rppd w=0.5u l=11u
XRslown firstn nulln vss rppd w=0.5u l=10u
XRnulln nulln zeron vss rppd w=0.5u l=11u
Xfastp vdd vss firstp nullp rate rateb passgate
Xfastn vdd vss firstn nulln rate rateb passgate
.ends

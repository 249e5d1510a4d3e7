.subckt bootswitch vdd vss in out phi phib

* MAIN SWITCH
* 10u/0.13u gives about 140 ohm at slow_cold with the gate boosted to Vin + 0.88 VDD.
XMswitch in boost out vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=12.68u pd=12.68u

* BOOST CAPACITOR
* 860 fF, because the drawn core puts about 70 fF of wiring on the boosted node and the top plate
* besides the switch gate. The ratio stays near 0.88.
XCboost top bottom cap_cmim w=24u l=24u

* CHARGING
* Small, because each hold only replaces the charge given to the boosted node.
XMcharge top boost vdd well sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WELL SWITCH
* The well of the charging PMOS, XMtop and XMhold follows the higher of VDD and the top plate, so no
* junction forward-biases past 0.3 V while the supply ramps with an empty capacitor.
* The drawn well, with its ring, carries far more capacitance than the devices alone, so the
* switches are 2 um to let it follow a fast top plate within 0.3 V.
XMwellvdd well top vdd well sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwelltop well vdd top well sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* A third switch ties the well to VDD while the gate is low. After a supply ramp in track the top
* plate can sit at VDD with the gate low. XMwellvdd is then off, and without this switch the well
* floats below VDD and the first turn-off couples it further down.
XMwelloff well boost vdd well sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BOTTOM PLATE
* Grounded directly by phib, so the plate falls one gate delay before the gate pull-down acts.
* A second device holds it at vss until the kick has shared the top plate's charge with the gate,
* which otherwise pulls the floating plate 0.34 V below ground at slow_cold. At 2 um each the
* drawn core's plate still dipped 87 mV below ground at fast_cold, past the oxide limit of the
* grounding device.
XMbottom bottom phib vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMbottomhold bottom release vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMfollow bottom boost in vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TOP PLATE TO GATE
* XMtop and XMhold sit in the switched well, not on the top plate. Until the boost capacitor has
* been charged in a hold (the first turn-off after a power-up in track), XMtop has too little gate
* drive for the gate to follow the falling top plate, and a well on that plate would take the
* gate's charge through a drain junction.
XMtop boost control top well sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* GATE OF THE TOP SWITCH
* The hold device is long and weak, so the kick wins the short fight at turn-on. The follower then
* keeps the control node at the bottom plate, which holds the top switch at VDD of gate drive.
* At turn-off the hold device also ends the path from the top plate through XMtop into the
* pull-down. Its well sits above the top plate then, so it is 0.6 um wide to end that path
* quickly despite the body effect.
XMhold control boost top well sg13_lv_pmos w=0.6u l=1u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMkick control delayed bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrack control boost bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* GATE PULL-DOWN
* Cascoded by a VDD-gated device. It is enabled only after the delayed phase has fallen, so it
* never sees the boosted gate on its drain. The cascode is twice the pull-down, so it empties the
* gate as fast as the pull-down drags its source: at 1 um its drain-source peaked at 1.42 V for
* half a nanosecond at fast_cold with the input at the top of its range.
XMcascode boost vdd pull vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpulldown pull enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DELAY AND ENABLE
* Two inverters delay phi. The pull-down follows the inverse of the delayed phase, so it lets go
* of the gate only as the kick starts, and holds it while the control node falls, and it is
* enabled at turn-off only after the delayed phase has fallen.
XMdelay1n early phi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMdelay1p early phi vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMdelay2n delayed early vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMdelay2p delayed early vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMenablen enable delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenablep enable delayed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RELEASE
* Falls about a nanosecond after the kick starts, when the gate has taken its charge. The 46 fF
* sets the delay and keeps the inverter's own coupling from lifting the node past VDD.
XMreleasen release delayed vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMreleasep release delayed vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XCrelease release vss cap_cmim w=5.5u l=5.5u

* DELAYED PHASE LOAD
* Steadies the kick gate against the dip of the bottom plate at turn-on.
XCdelayed delayed vss cap_cmim w=3u l=3u
.ends

.subckt shortgate vdd vss a b on onb

* SWITCH
* Twice the pass gate. With the outputs near mid-supply at slow_cold, two pass gates left 0.82 mV
* of a full-scale hold at the end of a 2 MS/s track.
XMn a on b vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMp a onb b well sg13_lv_pmos w=16u l=0.13u ng=8 as=2.72p ad=2.72p ps=21.4u pd=21.4u

* WELL
* On: the well goes to the higher of a and b. When the short closes across a held output, a well
* that followed one side left the other side's p+ 0.36 V forward at fast_cold. Off: the well
* returns to VDD, and the cross pair is cut off from it.
XMhighera higher b a well sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMhigherb higher a b well sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMwellsignal well onb higher well sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMwellvdd well on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends

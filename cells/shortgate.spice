.subckt shortgate vdd vss a b on onb

* SWITCH
* The outputs rest near mid-supply in track, where both devices are near threshold at slow_cold,
* so the PMOS is four times the pass gate's. Its well stays at VDD. A well switched to the higher
* of a and b floated 0.13 V above VDD on the extraction while the outputs sat at the rail after
* the supply ramp, and a well that followed one side forward-biased the other when the short
* closed across a held output.
XMn a on b vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMp a onb b vdd sg13_lv_pmos w=32u l=0.13u ng=16 as=5.44p ad=5.44p ps=42.7u pd=42.7u
.ends

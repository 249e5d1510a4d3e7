.subckt passgate vdd vss a b on onb

* SWITCH
* At slow_cold a mid-scale level leaves both devices near threshold. The PMOS well is tied to the
* signal while the gate is on, which removes its body effect. 4u and 8u keep the switch below
* 8 kohm at mid-scale.
XMn a on b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMp a onb b well sg13_lv_pmos w=8u l=0.13u ng=4 as=1.36p ad=1.36p ps=10.7u pd=10.7u

* WELL
* On: the well follows b. Off: the well returns to VDD, so a moving a never forward-biases it.
* The VDD switch sits in its own well at VDD. In the switched well its source would be a p+
* diffusion at VDD over a well at signal level.
XMwellsignal well onb b well sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMwellvdd well on vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends

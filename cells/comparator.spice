.subckt comparator vdd vss inp inn swap strobe en out

* INPUT SWAP
XMswapbn swapb swap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMswapbp swapb swap vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Each side passes a well-switched transmission gate and then 200 kohm, which both swap states
* share, into its reservoir. Near-threshold gates alone left up to 0.9 mV of offset that differs
* between the two states and so survives the search. The reservoirs recover in about 20 ns.
Xstraightplus vdd vss inp plusjoin swapb swap passgate
Xcrossedplus vdd vss inn plusjoin swap swapb passgate
Xstraightminus vdd vss inn minusjoin swapb swap passgate
Xcrossedminus vdd vss inp minusjoin swap swapb passgate
XRplus plusjoin plus vss rhigh w=0.5u l=73.5u
XRminus minusjoin minus vss rhigh w=0.5u l=73.5u

* INPUT RESERVOIRS
* The pair draws its gate charge from these 100 fF at the strobe, not through the switches.
* Through the switches, their mismatched resistance gave an offset that the swap does not
* reverse, 4 mV sigma, which the two-polarity search cannot remove.
XCplus plus vss cap_cmim w=8.1u l=8.1u
XCminus minus vss cap_cmim w=8.1u l=8.1u

* CLOCK GATE
* The clock driver carries the tail and four reset gates, about 10 fF.
XMclockbna clockb strobe clockbstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMclockbnb clockbstack en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Stack nodes get 14 fF so a falling gate cannot pull them below ground while they float.
XCclockbstack clockbstack vss cap_cmim w=3u l=3u
XMclockbpa clockb strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMclockbpb clockb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMclockn clock clockb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMclockp clock clockb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STRONGARM LATCH
* The pair's 2.4 um2 a side keeps the offset that the swap reverses near 5 mV sigma, so three
* sigma of it and of the amplifier stay inside the 31 mV trim range.
XMtail tail clock vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=1.02p ps=5.36u pd=6.68u
XMinplus drainminus plus tail vss sg13_lv_nmos w=6u l=0.4u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XMinminus drainplus minus tail vss sg13_lv_nmos w=6u l=0.4u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u

* cross-coupled pair, latchminus falls when plus is higher
* At minimum size their threshold mismatch gave 7.8 mV of the input offset, so they are 0.6 um2.
XMcrossnm latchminus latchplus drainminus vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcrossnp latchplus latchminus drainplus vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcrosspm latchminus latchplus vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcrosspp latchplus latchminus vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LATCH NODE LOADS
* The rising clock lifts the precharged nodes through the reset devices, and at reset the low node
* lifts the high one through the cross pair. 31 fF holds both under 45 mV. It costs decision time
* (3.6 ns at slow_cold), spent from the 7 ns that the strobe leads the hold end.
XClatchplus latchplus vss cap_cmim w=4.5u l=4.5u
XClatchminus latchminus vss cap_cmim w=4.5u l=4.5u

* RESET
* The pair drains are precharged too, so no memory of the last decision is left.
XMresetlatchminus latchminus clock vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMresetlatchplus latchplus clock vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* The low latch node rises 1.3 V at reset and lifts the high one through the cross pair's gate
* capacitance. Shorting the two during reset turns that lift into a shared level.
XMequalize latchplus clock latchminus vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMresetdrainminus drainminus clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMresetdrainplus drainplus clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BUFFERS
* The latch nodes drive identical inverters rather than the set-reset gates, whose input
* capacitance depends on the stored state and would show as an offset of the last decision.
XMsetbn sethigh latchminus vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsetbp sethigh latchminus vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMresetbn resethigh latchplus vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMresetbp resethigh latchplus vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsetn setlow sethigh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsetp setlow sethigh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMresetn resetlow resethigh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMresetp resetlow resethigh vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* The fast rising input kicked each output 80 mV above VDD through the gate-drain capacitance at
* slow_cold. About 6 fF each holds the kick down.
XCsetlow setlow vss cap_cmim w=2u l=2u
XCresetlow resetlow vss cap_cmim w=2u l=2u

* SET-RESET LATCH
* Both inputs are high in reset, so out holds the last decision.
XMoutna out setlow outstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoutnb outstack outb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCoutstack outstack vss cap_cmim w=3u l=3u
XMoutpa out setlow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoutpb out outb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoutbna outb resetlow outbstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoutbnb outbstack out vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCoutbstack outbstack vss cap_cmim w=3u l=3u
* The inner latch output has only gate load; 14 fF keeps the set pulse from pulling it below ground.
XCoutb outb vss cap_cmim w=3u l=3u
XMoutbpa outb resetlow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMoutbpb outb out vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends

Design failures
===============

Each failure met while bringing up the first transistor cut, with its cause and fix. Every figure
here is from the schematic, in ``signoff sim`` runs of the bench named (the block benches through
a configuration that lists only the cells they need), at the typical corner unless a corner is
named, on the design as it stood at that step. The current figures are in the README.

Amplifier outputs stuck at the rails
------------------------------------
The first OTA netlist drove ``outp`` from the input on ``inp`` through an inverting path, so the
flip-around loop had positive feedback and the outputs sat at 0 V and 1.19 V. The input pair
drains were swapped so that ``outp - outn = +A (inp - inn)``.

Gain error of 0.6 % at full scale
---------------------------------
With 1 um second-stage devices and the cross-coupled loads at 0.8 of the diodes, the OTA gain was
about 300 (first stage 12, second stage 27), and a 0.4 V hold came out 2.4 mV low. The second
stage went to L = 2 um and the cross-coupled share to 0.95 of the diodes. The gain is now about
700 and the function error 1.3 mV, still mostly gain error. More gain is open work.

Slow common-mode settling from the operating point
--------------------------------------------------
The operating point leaves the CMFB node floating, and the solver put it near 0.79 V, so every run
started with both outputs near 0 V. With 50 fF refresh capacitors the output common mode recovered
by about a third each conversion, and the first held values were 0.1 V from VCM. The refresh
capacitors are now 100 fF, and every transient bench runs six warm-up conversions. From a supply
ramp the common mode is within 10 mV after 6 us.

Output common mode 15 mV below VCM
----------------------------------
The refresh charge centres the outputs only when the reference PMOS diode carries the same
current density as the second-stage sources at balance. With a 2 um diode the outputs settled
15 mV low. A 1.7 um diode brings them within 2.4 mV of VCM.

Phase margin of 54 degrees
--------------------------
A nulling resistor equal to 1/gm of the second stage (6.5 kohm) cancelled the right half-plane
zero but left the output pole near crossover (54 degrees at 9.6 MHz). 13 kohm moves the zero into
the left half-plane, where it cancels most of the output pole (75 degrees at 10.7 MHz).

DC closure of the small-signal benches
--------------------------------------
The 1 Tohm closures of the review were no closure at all. The solver's gmin (1e-12 S) is as large,
and about 80 pA of gate leakage flows at the CMFB node, so the operating point put the outputs at
12 mV and the virtual grounds at 0.76 V. The virtual grounds now close through 1 Gohm, which acts
only below 160 Hz against 1 pF, and the CMFB node through 1 Mohm from a copy of the refresh
charge that follows only the common mode.

Trim search ran two steps a conversion
--------------------------------------
The analog-to-digital bridge had two thresholds, 0.3 and 0.7 of VDD. Between them it passes X, and
Icarus takes both 0 to X and X to 1 as rising edges, so each clock edge advanced the search twice.
A single threshold at VDD/2 removed the X state.

Bench faults
------------
- The offset bench released ``start`` 100 ns before the clock edge meant to take it, so the search
  never began. The start pulse now spans the edge.
- The start-up bench read its final value 480 ns into a track, not a hold, and reported a held
  output of 12 mV. It reads 480 ns into the last hold.

Comparator decisions repeating the last one
-------------------------------------------
With the StrongARM nodes driving the set-reset latch directly, the NAND input capacitance changed
with the stored state and acted as an offset, so every 0.1 mV decision repeated the previous one.
Two inverters per side now buffer the latch nodes.

Feedback switch at 18 kohm
--------------------------
The first pass gate (1 um NMOS, 2 um PMOS) measured 18 kohm at 0.54 V at slow_cold, over the
8 kohm that the loop's phase margin allows. Both devices are four times wider now, 4.3 kohm at
worst.

Pass-gate well switch forward-biased
------------------------------------
The PMOS that returns the switched well to VDD had its body on that well. While the gate was on,
the well sat at signal level under a p+ source at VDD, 0.79 V forward. The device now sits in its
own well at VDD.

Boost capacitor bottom plate below ground
-----------------------------------------
At turn-on the top plate shares its charge with the switch gate before the follower connects the
bottom plate to the input, and the floating bottom plate fell 0.34 V below ground at slow_cold.
A second NMOS now holds it at vss until about a nanosecond after the kick, which leaves a 60 mV to
95 mV dip.

Operating point fails at slow_cold
----------------------------------
At slow_cold the operating point in track did not converge (gmin and source stepping both
failed), with the CMFB node floating and the clock generator and comparator latches undetermined.
The transient benches now start from empty capacitors and a 100 ns supply ramp, and the six
warm-up conversions cover the start-up.

Comparator offset that the swap does not reverse
------------------------------------------------
The two-polarity search cancels an offset that changes sign with ``swap``. With mismatch, the
trimmed output was still 1.4 mV to 9.9 mV off, because part of the comparator offset stayed
fixed to the outputs whatever the swap state (4.4 mV sigma). The latch input gates drew their
charge at the strobe through the swap switches, so the switches' mismatched resistance became an
offset of each path. 100 fF at each latch input supplies that charge locally, and the fixed part
fell below the 0.5 mV resolution of the comparator offset bench.

Output common mode outside 5 mV at slow_hot
-------------------------------------------
The D9 check refused the small-signal benches at slow_hot, where the outputs sat 6.9 mV above VCM.
The reference diode was resized (1.74 um) to centre the spread, now -3.3 mV to +4.0 mV over the
corners.

Clock coupling past the rails
-----------------------------
The first stress run found 0.61 V of overstress, all from capacitive coupling into small floating
nodes:

- The clock generator's long-channel, minimum-width delay inverters have a gate-drain
  capacitance in triode comparable to the node they drive, so a fast input edge kicked their
  outputs 0.3 V past the rails. Each delay node now carries a 38 fF capacitor with shorter
  inverters, and the stack nodes of two-input gates 14 fF.
- The stack nodes of the trim decode and comparator gates, floating while the upper device is
  off, were pulled 0.19 V below ground by a falling gate. They carry 14 fF.
- The rising comparator clock lifted the precharged latch nodes 0.12 V above VDD through the reset
  devices. 14 fF on each holds the lift down, and the 0.1 mV decision still takes 4.1 ns at
  slow_cold.
- The switch gate dipped 65 mV below ground at turn-on as the control node fell. The pull-down
  now lets go of the gate only when the kick starts, which halves the dip.

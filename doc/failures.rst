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

Small-signal benches at the wrong operating point
-------------------------------------------------
The loop, cmloop and noise benches closed each virtual ground through 1 Gohm to its output and
1 Gohm to VTOP, which put it halfway between the two. The noise run at typical and 100 C read
v(vgp) = 0.453 V against VTOP = 0.300 V, so the input pair was linearised 150 mV away from its
hold point, and the closure to ``outp`` bypassed the loop probe: the printed 36 dB was the
closure's gain at 10 kHz. At slow_cold the operating point converged only through the
transient fallback.

- Each virtual ground now closes through 1 Gohm (100 Gohm in the loop bench) from its feedback
  node, offset by VTOP - VCM, so it sits at VTOP with the outputs at VCM, and the loop bench's
  closure starts behind the probe. With plain resistors the pair's gate leakage (about 6 pA at
  100 C) pulled both virtual grounds 7.4 mV above VTOP, so the common mode of the closure is held
  100 times (10^4 times in the loop bench) stiffer than its difference.
- Every deck prints ``ground_p_mv`` and ``ground_n_mv`` and stops with an error beyond 5 mV.
- The stack nodes of the idle trim decode and comparator gates float between off devices, and
  gmin and source stepping failed on them at slow_cold. ``.options rshunt=1e12`` in the loop and
  noise benches, as large as the solver's gmin, lets the operating point converge directly.
- Below a few kHz a leakage conductance at the virtual grounds (about 6 nS at fast_cold) shunts
  the capacitive divider, so a loop gain read at 100 Hz reads low. The loop bench reads the
  amplifier gain at 100 Hz and the feedback factor at 100 kHz, and prints their product.

With the first amplifier the corrected loop bench gave a static loop gain of 490 at typical
(0.55 V / 490 = 1.12 mV of gain error, against 1.22 mV of function error), and the corrected noise
bench 244.8 uV at typical and 100 C (amplifier 214.5 uV).

Cross-coupled first-stage load near latch-up
--------------------------------------------
The first stage's cross-coupled share at 0.95 of the diodes set its gain, and a mismatch of about
4 sigma would have latched it. The diodes and the cross-coupled share are gone. The first stage
now has NMOS current-source loads, and a local common-mode loop (sense devices on the first-stage
outputs, mirrored onto the load gates) sets its operating point. Their gds is the whole
first-stage output conductance, because the sg13_lv NMOS has an Early voltage of only 3 V to 5 V
even at L = 4 um. A weak cross-coupled pair (0.5 um / 8 um) cancels 38% (fast, 1.08 V, 100 C) to
58% (slow_cold) of that conductance, read from the operating points of the loop bench, so its gm
would have to grow 1.7 times to latch the stage. Over eight mismatch samples at slow_cold, in
copies of the loop bench with the operating-point checks opened (mismatch moves the output
common mode by up to 15 mV), the amplifier gain stayed within 70.2 dB to 71.7 dB (71.2 dB without mismatch). The amplifier gain is
67.1 dB at slow_hot, 70.4 dB at typical, 71.2 dB at slow_cold and 71.3 dB at fast_cold, 72.9 dB
at slow, 1.32 V, 0 C and 64.8 dB at fast, 1.08 V, 100 C, where the first-stage output sits only
0.29 V above ground and the loads approach triode.

Held error set by the first stage's track state
-----------------------------------------------
With current-source loads the first stage has no feedback in track, while the outputs are
shorted, so firstp - firstn ended each track anywhere within +-0.2 V, set by the previous held
value through the Miller capacitors. The pair's gate-drain capacitance carried that state into
the sampled charge. The function bench read 2.29 mV at typical and 2.04 mV at slow_hot, an
S-shaped error over the eight levels. A device of half the pair's width, off, with drain and
source on the opposite first-stage node, cancels the overlap capacitance in antiphase. The
function bench then read 0.32 mV at typical and 0.43 mV at slow_hot.

Held-output noise over 180 uV
-----------------------------
The held-output noise row (at most 180 uV at 100 C) was missed with 251 uV at typical. At the
corrected operating point the noise bench gave 244.8 uV at typical and 100 C: amplifier 214.5 uV,
sampled kT/C 117.9 uV. The amplifier's part was mostly the input pair, the second stage, the
nulling resistors and the first-stage loads. Three attempts were made. Every figure is from the
noise bench at 100 C on the schematic, and power from the power bench at typical.

- Attempt 1: current-source first-stage loads as above, tail 25 uA, Cc 2.4 pF, second stage
  unchanged. The amplifier gave 190.1 uV and the total 223.7 uV at typical. The second stage and
  the nulling resistors now gave 129 uV of it, mostly above 10 MHz. Beyond the loop crossover
  their noise sits on the output node like kT/C of that node and does not fall with current.
  Power 82.2 uW (62.8 uW before), from the doubled tail and the common-mode loop.
- Attempt 2: 2.9 pF from each output to ground, Cc 4.7 pF, input pair doubled to 32 um, same
  currents. The amplifier gave 118.0 uV and the total 166.8 uV at typical (161.7 uV at slow_hot,
  with 0.35 pF at each virtual ground in the kT/C term). The settling bench failed: 1.76 mV at
  typical. The 12.5 uA PMOS sources had to charge Cc and the output capacitors together, about
  9.5 pF a side, and the held output slewed at 2.6 V/us to 3.4 V/us at slow_hot.
- Attempt 3: second stage doubled to 25 uA a side, Cc 4.1 pF, 3.5 pF a side at the outputs,
  nulling resistor 10 kohm, and the neutralising devices described above. The noise is
  174.5 uV at typical and 169.9 uV at slow_hot (amplifier 126.7 uV and 120.4 uV, kT/C 119.9 uV
  with 0.395 pF at each virtual ground). The settling bench reads at most 0.057 mV (slow_hot).
  Power 120.1 uW.

The row is met, but not with the 15 uV of margin that we wanted for the drawn core. What remains
is the sampled kT/C, set by the trim array's 0.25 pF at each virtual ground, the pair's flicker
noise (16% of the amplifier's), and the output-node noise, which larger capacitors would lower
only at the cost of slew. The pair's gate-leakage shot noise, integrated from 1 Hz up to the
120 Hz corner of the bench's closure, was 41 uV of the amplifier's 121 uV in a split of attempt
2, although every track resets the virtual grounds in the circuit. The peak slew of the held
output at slow_hot is 4.1 V/us differential, against 6.6 V/us for the first amplifier measured
the same way (steepest 20 ns of the settling bench's step).
Comparator offset that the swap reverses
----------------------------------------
With the block bench ``comparator_offset`` at eight fixed-seed samples (typical, schematic),
the half-difference of the trip points in the two swap states had a sigma of 11.6 mV, against
5 mV in the budget. That part enters each polarity of the trim search on top of the amplifier
offset, so three sigma of it (35 mV) left the 31 mV trim range. The input pair went from
2 um / 0.2 um to 6 um / 0.4 um (8.6 mV sigma), then the latch pair from 1 um / 0.13 um to
2 um / 0.3 um (5.5 mV sigma, largest 8.6 mV). It is now the row ``comparator_swapped_offset``.

Comparator nodes past the supply
--------------------------------
The larger latch devices coupled the low latch node's reset edge into the high node, and the
sine stress run at fast_cold read 127 mV over the supply on ``xcomparator.xmresetbn``. The block
bench ``comparator_decide`` now drives a second comparator with full-scale held levels and
prints how far its inner nodes pass the rails. A PMOS that shorts the latch nodes during reset,
31 fF on the latch nodes and 1.5 um latch resets bring the whole-circuit stress runs to 66 mV at
fast_cold and 68 mV at slow_cold (extracted core). The decision for 0.1 mV takes 3.5 ns at
slow_cold.

We also tried 14 fF on the pair drains and on the set-reset driver nodes, which brought the
comparator's own bench to 44 mV. With them the trimmed offset read 1.75 mV at fast_cold, sample
6, against 1.5 mV in the clean-clone CI run of 9295fc7: the search chose code -3 where -2 was
right. The comparator bench's trip points, taken over a slow ramp, then differed by up to
1.5 mV in their mean over the two swap states (0.6 mV before), a part that the swap does not
cancel. Without those capacitors the same eight samples at fast_cold read at most 1.03 mV.

Square-wave stress run below ground at power-up
-----------------------------------------------
The first square-wave stress deck added the input's common-mode shift and square wave to a
common mode that followed the supply ramp, so at 0 s the input sat 0.33 V below ground and the
switch's junction read 325 mV of forward bias. The whole input now scales with the ramp.

Trim reference that did not start
---------------------------------
The first cut of the new VTRH generator took the gate of the reference copy's cascode from the
replica stack, which the copy itself feeds, so with every node at 0 V the loop rested with no
current. At slow_cold VTRH was still at 0.3 mV 6 us after the supply ramp, and the trim bench
read a step of 0.0008 mV at code +1. A skewed inverter on the stack now pulls the PMOS diode down
until the stack passes the NMOS threshold, and then carries no current. VTRH reaches 99% of its
value 4 us after the ramp at slow_cold.

Boost ratio lost to the drawn wiring
------------------------------------
The drawn core puts about 40 fF of wiring on each boosted gate and 47 fF and 53 fF on the boost
capacitor's plates, against the 5 fF and 3 fF that the schematic estimated. With those loads on
the switch bench at slow_cold, the 300 fF boost capacitor gave a ratio of 0.715 and 430 ohm at
0.88 V, against 0.8 and 180 ohm. The capacitor is now 24 um square and the main switch 10 um,
which read 0.877 and 141 ohm with the same loads. The rows ``input_switch_resistance_drawn`` and
``input_switch_boost_drawn`` now measure the switch inside the extraction.

Boost well behind its top plate
-------------------------------
With the larger boost capacitor and the drawn well's capacitance, the stress run on the
extraction read 355 mV of forward bias at slow_hot on the n-side switch's well device, 1.03 us
into the supply ramp, where the top plate rose faster than the 0.5 um well switches could lift
the well. At 2 um they hold it to 194 mV (slow_hot) and 188 mV (slow_cold).

Maximum time step of the transient benches
------------------------------------------
Every transient deck ran with a 1 ns maximum step, which costs a step every nanosecond whether
or not anything moves. Each bench was run at one corner with the old and the new step on the
same netlist (schematic), and the step kept where no figure moved by a tenth of its margin:

.. list-table::
   :header-rows: 1

   * - bench, corner
     - step
     - CPU-s
     - figure
   * - function, typical
     - 1 ns / 5 ns / 10 ns
     - 82.5 / 57.0 / 49.7
     - error 1.2150 / 1.2150 / 1.2151 mV
   * - trim, typical
     - 1 ns / 10 ns
     - 130 / 39.6
     - step 1.1782 / 1.1782 mV
   * - settling, slow_hot
     - 1 ns / 5 ns / 10 ns
     - 57.3 / 32.6 / 29.4
     - 0.0027 / 0.0027 / 0.0031 mV
   * - stress, fast_cold
     - 1 ns / 5 ns
     - 187 / 132
     - 126.76 / 126.90 mV over the supply
   * - sfdr, typical
     - 2 ns / 10 ns, 2 ns record grid
     - 352 / 257
     - 91.83 / 91.58 dB

The offset bench with three warm-up conversions in place of six read the same trimmed outputs
(0.3087 and 0.1692 mV over two samples at typical) in 297 CPU-s against 368.

Slow tail in the hold
---------------------
With a 10 kohm null, the compensation zero of the new amplifier sat below the loop's crossover at
slow_cold, and the loop gain hardly fell between 2 and 10 MHz. The closed loop kept a pole with a
64 ns time constant, which a reading of the phase margin (81.7 degrees) does not show. On the
extracted core the settling bench read 0.306 mV at slow_cold with a 0.5 ns step, against
0.3 mV, and 0.286 mV with the 10 ns step that had been chosen on the first amplifier. The null
is now 9.2 kohm (8.5 kohm overshoots at slow_hot), and the settling bench runs with a 2 ns step.
It reads 0.086 mV at slow_cold and 0.133 mV at code +31 (``signoff sim`` on the extracted core,
commit 306b961).

Trimmed offset above the row at fast_cold
-----------------------------------------
In the clean-clone CI run of 306b961 the search trimmed fast_cold, sample 6, to code -3 and left
1.530 mV, against 1.5 mV. That part settles to +1.613 mV untrimmed with a 1.050 mV step, so
code -2 would have left 0.49 mV. A copy of its offset deck that printed every hold showed the
first polarity of the search ending at -7 and the second at +2. No comparator offset that the
swap reverses gives both results, and the pair implies at least 0.46 step of offset that is the
same in both swap states.

The comparator's swap switches were small transmission gates at mid-supply, near threshold, and
each swap state used a different pair of them. The comparator trip point was read on rising and
on falling input ramps (typical, 100 ns strobes, 0.2 mV a strobe). Their mean puts the part that
the swap does not reverse at -0.48 to +0.87 mV over the 8 samples. Each input now passes a
well-switched gate (the pass-gate cell) and then a 200 kohm rhigh resistor, which both states
share, into its reservoir. The same ramps read 0.00 mV in the 7 samples that finished; one
stopped on a time step in that long-ramp copy. The offset bench on the extracted core then read
at most 0.872 mV after trim over the 32 runs (fast_cold, sample 7), 1.116 mV held at 1.08 V and
0.691 mV at 1.32 V (``signoff sim`` of the offset bench at reltol 1e-4).

Comparator trip read from a partial pulse
-----------------------------------------
The comparator offset bench took each trip point from the first edge of the output. Near the
trip point the output pulses part of the way toward the other level during a decision and then
returns (1.18 V peak at typical, sample 1). The bench therefore read each state about 1 mV early,
and the common part that it printed (-2.0 to -0.2 mV at typical) was mostly that reading. The
search reads the output at the next clock edge, where the pulse has gone. The bench now reads each
decision just before the next strobe.

Search rounding and the one-step bound
--------------------------------------
The search only ever compares the held output at whole codes, in two polarities. It therefore
learns the integer parts of (x + c) and (x - c), where x is the amplifier offset in steps and c
the comparator offset that the swap reverses, and that places x only within one step. No rule
for combining the two codes can promise less than one step of residual, and the mean rounded
half away from zero reaches that bound. A half-step trial would need a half-unit in the 6-bit
array. The trimmed offset is therefore held by keeping the comparator's unreversed part small
(above) and the step below 1.3 mV at every corner.

Solver tolerance and CI time
----------------------------
CI took 12,140 CPU-s on the extracted core, against the 9,000 budgeted, and the 32 offset runs
were about half of it. Every deck ran at reltol 1e-4. Each long bench was run at one corner at
1e-4 and at a looser tolerance on the same netlist, and the looser one kept where no figure moved
by a tenth of its margin (``signoff sim``, extracted core, run times under a shared load):

.. list-table::
   :header-rows: 1

   * - bench, corner
     - reltol
     - time
     - figure
     - kept
   * - offset, fast_cold, sample 6
     - 1e-4 / 1e-3
     - 197 / 92 CPU-s
     - every held value within 0.2 uV, same decisions
     - 1e-3
   * - startup, typical
     - 1e-4 / 1e-3
     - 138 / 83 s
     - 6.98 / 6.98 us
     - 1e-3
   * - sfdr, typical
     - 1e-4 / 3e-4 / 1e-3
     - 322 / 241 / 197 s
     - 89.30 / 89.40 / 87.20 dB
     - 3e-4
   * - stress, typical
     - 1e-4 / 1e-3
     - not compared
     - 55.09 / 55.42 mV over the supply, forward bias 203.8 / 201.0 mV
     - 1e-4
   * - stress_square, fast_cold
     - 1e-4 / 1e-3
     - not compared
     - 65.52 / 63.55 mV over the supply, forward bias 232.97 / 218.46 mV
     - 1e-4
   * - settling, slow_cold
     - 1e-4 (CI of 306b961) / 1e-3
     - not compared
     - 0.086 / 0.076 mV, 0.133 / 0.106 mV at code +31
     - 1e-4

The stress benches read peaks, and at 1e-3 the square wave read them low by more than a tenth
of the margin, so both stress decks stay at 1e-4. At 1e-3 the settling figure at code +31 moved
by more than a tenth of its margin. Each deck that runs looser says so beside its ``.options``
line.

2 MS/s on the same amplifier
----------------------------
At a 2 MHz clock the hold is about 225 ns. The 2 MS/s decks in ``benches/fast/`` were run on the
extracted core at every corner (``signoff sim`` through a copy of ``sampler.toml`` with the 2 MS/s
benches, commit ad05089 with the present amplifier). Three attempts were made, and none meets the
rows at the slow corners:

- Attempt 1, the 2 uA bias of 1 MS/s. SFDR is 45.3 dB at typical, 29.9 dB at slow_hot, 33.7 dB
  at slow_cold and 62.9 dB at fast_cold. The 0.6 V step is 9.6, 45.7, 54.6 and 1.7 mV from its
  final value 225 ns into the hold, and the function error 1.1, 9.7, 3.9 and 0.15 mV. The
  amplifier slews at about 3.6 V/us at slow_cold, so a 0.6 V hold needs 150 to 245 ns, and
  full-scale samples are cut to about 0.51 V. Supply power is 126.9 uW at typical.
- Attempt 2, more bias current. From 3 to 8 uA the settling at slow_cold falls only to 4.8 mV,
  because a 50 to 60 ns tail remains after the slew. It follows the null resistor and Cc
  (9.2 kohm and 4.1 pF), which bias does not change. Above about 4 uA slow_hot loses loop gain
  and its aliased third harmonic rises, so the best SFDR at both slow corners together is about
  64.5 dB near 5 uA. At 4 uA the supply power is 224.4 uW at typical. The trim step (VTRH is the
  bias current through a resistor) would also scale with the bias.
- Attempt 3, a shorter null resistor on a copy of the extracted netlist. With 2 um in place of
  2.75 um and 5 uA, SFDR is 68.5 dB at slow_cold and 80.9 dB at slow_hot. Settling at 4 uA is
  still 2.7 mV at slow_cold and 2.0 mV at slow_hot, and 1.5 um rings with about 28 mV of
  overshoot at slow_hot.

The 2 MS/s rows therefore need an amplifier with more slew and a null that tracks the second
stage, for example a triode MOS that follows 1/gm2. They stay in ``signoff/pending`` with these
figures, and the decks run at the 2 uA bias of the macro.

Real-number model against the transistors
-----------------------------------------
The model bench was brought up at typical, slow_hot and slow_cold on the extracted core
(``signoff sim`` through a copy of ``sampler.toml`` with the model bench, reltol 3e-4 in its
decks). Two faults of the characterisation were found on the way, neither past the 0.5 mV row:

- The first trim deck read the steps after five warm-up conversions, and bit 0 came out at
  +1.26 and -0.93 mV. Code 0 still moved 0.10 mV a conversion there, decaying with about 1.9 us.
  That deck then read the codes after ten conversions against a code-0 baseline interpolated
  between the conversions before and after them (+1.166 and -1.158 mV).
- Tau was first taken from the last crossings of 3% and 0.3% of the step, which lie on a slow
  recovery from a 1% overshoot (35 ns at typical, 61 ns at slow_hot). The model then left 0.37 mV
  of its own step at the read time at slow_hot, where the transistors had settled, and the rms
  error was 0.045, 0.256 and 0.106 mV at typical, slow_hot and slow_cold. Tau now comes from the
  first crossings of 10% and 1%, and the slow part is carried by the gain, which is fitted at the
  read time. With twelve sine samples the error was 0.023, 0.041 and 0.052 mV.

The model leaves out that slow overshoot recovery, the slow_cold tail and the delay of about
30 ns before the held output starts to move. A try at reltol 1e-3 in every deck of the model
bench, to save CI time, took 423 CPU-s at slow_cold against 660, but the sine fit's residual
rose from 0.016 to 0.057 mV and the rms error from 0.052 to 0.198 mV, so the decks stay at 3e-4.

Real-number model at 2 MS/s
---------------------------
At 2 MS/s the model was 4.6 mV rms from the transistors at typical, 16.0 mV at slow_hot and
12.9 mV at slow_cold at best (``make model-2ms`` before the change). It gained a dead time, a
slow term after the slew and a track residue. Each attempt below took its parameters from the
block runs of that ``make model-2ms`` run and was held to the transistor record of the same run,
so no deck was rerun between attempts. The first two were scored in a numpy copy of the model's
equations, which agreed with the Icarus model within 0.03 mV on the earlier equations:

- Attempt 1, track residue and dead time only. The residue came from the tracks of the 2 MS/s
  sine run, slew and dead time from the 10% and 50% crossings of its largest hold, and gain and
  aperture from the 2 MS/s sine fit as before. The error was 4.63, 9.01 and 4.44 mV at typical,
  slow_hot and slow_cold. Typical did not move, because its error comes from an overshoot that
  the largest holds reach just at the read.
- Attempt 2, a slow term as well, fitted through two points of the largest 2 MS/s hold (the read
  and half way from the end of the slew to it), with gain and aperture from the 1 MS/s fit. The
  error was 3.02, 11.53 and 4.32 mV. At slow_hot that hold is still rising toward its overshoot
  at the read, so the fit ran to the end of its range of time constants.
- Attempt 3, kept. Slew and dead time put the model's own 10% and 90% crossings on those of the
  largest 2 MS/s hold, and the slow term is fitted on the largest 1 MS/s hold, where it runs its
  course. The error is 2.43, 6.00 and 3.87 mV in ``make model-2ms``.

Two findings bound what equations of this kind can do. A least-squares fit of all nine hold
parameters of the model to the 2 MS/s transistor record itself, in a numpy copy of the model's
equations, reached 0.60, 1.14 and 1.28 mV at best. The sine run (``benches/model/sine_2ms.sp``,
reltol 3e-4 and 2 ns steps) and the record (``benches/fast/sfdr.sp``, reltol 5e-4 and 10 ns
steps) share their first twelve samples, and these differ by up to 1.24 mV at slow_hot (0.52 mV
rms), so the solver settings alone move the record by more than 0.5 mV at that corner. The
remaining error lies in the holds of 0.5 to 0.7 V, which end their slew near the read. The sine
run's holds reach 0.42 V only, and the transistors slow down over a large step more than one
slew rate can follow. The model therefore stays within its 0.5 mV at 1 MS/s only.

Model read the trim code before the search updated it
-----------------------------------------------------
The search bench was moved onto the real-number model. The search updates the trim code on the
rising edge that starts a hold, and the model took the code at that same edge whenever its
aperture was zero or negative. It then held each trial at the previous code, and the sweep
counted 20,740 errors. In the macro the code is taken by the trim array with φ2, several
nanoseconds after the edge, and the interface lets it change within 2 ns of the edge. The model
now reads the code 2 ns after the edge, keeps the trajectory timed from the sampling instant, and
the same sweep counts no error.

CI time with the model and 2 MS/s
---------------------------------
The clean-clone CI run of 4f0daf2 took 16,343 CPU-s, against the 12,000 budgeted with the model
and 2 MS/s. Each deck below was run at every corner and sample of its rows with the change, on
the same extracted netlists (``signoff sim`` on copies of the tree, under a load of five to eight
runs), and compared with that CI run. A change was kept where no figure moved by a tenth of its
margin. The times are the sums of the run folders' times, the CI run's under a full 8-core load.

.. list-table::
   :header-rows: 1

   * - bench (runs)
     - change
     - seconds, CI / change
     - largest figure move
   * - function (12)
     - reltol 1e-4 to 1e-3
     - 989 / 356
     - 0.003 mV (0.286 to 0.284 mV at slow_hot)
   * - trim (8)
     - reltol 1e-4 to 1e-3
     - 454 / 185
     - step 1e-5 mV, range 0.006 mV
   * - settling (12)
     - reltol 1e-4 to 3e-4
     - 1,101 / 636
     - 0.0002 mV
   * - function_2ms (4)
     - reltol 1e-4 to 1e-3
     - 472 / 137
     - 0.05 mV (9.74 to 9.69 mV at slow_hot), 0.03 mV at typical
   * - settling_2ms (4)
     - reltol 1e-4 to 3e-4
     - 569 / 263
     - 0.13 mV (54.56 to 54.44 mV at slow_cold)
   * - sfdr_2ms (4)
     - reltol 3e-4 to 5e-4
     - 1,698 / 988
     - 0.07 dB (62.95 to 62.88 dB at fast_cold)
   * - startup (4)
     - 21 us in place of 30 us
     - 416 / 218
     - none
   * - switch_drawn (5)
     - largest step 0.1 ns to 1 ns
     - 278 / 63
     - 0.01 ohm, 3e-5 of the boost ratio
   * - comparator_offset (8)
     - largest step 0.5 ns to 2 ns
     - 265 / 172
     - 1e-5 mV
   * - offset (32)
     - reltol 1e-3 to 3e-3
     - 4,132 / 2,616
     - same codes, 1.3 uV

The model bench now takes its trim steps and offset from the short deck of the search model bench
(14 us at reltol 1e-3, about 40 s a corner against 110), whose steps came within 0.014 mV of the
earlier deck.

Tried and not kept:

- reltol 1e-3 on sfdr_2ms moved fast_cold by 0.37 dB, and 5e-4 on the 1 MS/s sfdr moved slow_hot
  by 1.5 dB without a clear saving. reltol 3e-4 on stress_square moved the peaks by up to 2.5 mV
  (within a tenth of their margins) for 7% of its time.
- The KLU solver (``.options klu``) took 63 against 57 CPU-s on function at typical, and 114
  against 126 on an offset run.
- Trapezoidal integration took 46 against 57 CPU-s on function at typical, with the same error,
  but in the offset bench the search trimmed typical sample 5 to code -26 and left 30.4 mV, and
  two runs stopped on "timestep too small". Every deck stays on gear.
- The cosimulated decks (offset and stress) run with trtol 1, because ngspice lowers it for any
  XSPICE device, and cost twice as much per microsecond as the others. ``set xtrtol=7`` halved an
  offset run (61 against 126 CPU-s at fast_cold, sample 6, every figure within 6 uV), but typical
  sample 4 stopped on "timestep too small" at 14.01 us. A filter on the comparator output ahead
  of the bridge made it worse (three of nine runs), and ``xtrtol=5`` stopped fast_cold samples 1
  and 5, each at a clock edge. The same deck with fixed codes in place of the search ran at trtol
  7 without a stop, so the stops come from the bridges' events. Both decks keep the default.

Comparator decision bench ahead of its inputs
---------------------------------------------
At the crossing fast_slow_passives (``make crossings`` on 74d8f1b) the comparator decision bench
made 8 errors in 9 decisions on 0.1 mV: each decision gave the input of the strobe before. The
bench changed its inputs 19 ns ahead of each strobe. Since the comparator's inputs pass through
its 200 kohm resistors into 100 fF, they follow with about 20 ns at typical and more with wcs
passives, so the input had not crossed zero by the strobe. In the macro the held output is steady
for most of the hold before the strobe. The bench now changes its inputs and swap just after each
strobe ends, 37 ns ahead of the next, and reads no error at the four corners and the four
crossings. The decision time for 0.1 mV now reads 3.42 ns at slow_cold, against 3.62 ns when the
input had not settled.

First-stage common mode in hold
-------------------------------
On the first netlist of the two-rate amplifier the load gates held only their own charge in
hold, so nothing held the first-stage common mode, and it drifted by 47 mV/us at slow_cold
(review finding N2). Capacitors of about 0.26 pF from each first-stage output to ``loadgate``
now move the load gates with the common mode, and the loads pull it back.

Null resistor over the corners
------------------------------
The rhigh null of the first amplifier moves by 32% over the corners, and at slow_cold the 2 MS/s
settling tail missed with it (N3). The null is now rppd, which moves by about 10%, with a 10 um
segment shorted at 2 MS/s.

Power at both rates
-------------------
With the drivers at 1.5 times the loads, the supply at 2 MS/s was 152 uW at typical against
140 uW. At 1.25 times, with the replica at a tenth of one output side, ``power_2ms`` read
136.3 uW and ``power`` 78.7 uW on the schematic. Once the first stage held its common mode in
hold (below), the drivers stayed at their track current through the hold, and the 1 MS/s
supply rose to 80.4 uW against the 80 uW of ``power_stretch``. At 1.125 times, with the
replica's fingers at 1.8 um to match, the schematic reads 76.5 and 131.5 uW.

Outputs at the rail after the supply ramp
-----------------------------------------
With 50 fF refresh capacitors the PMOS gates took about 10 us after the supply ramp to leave
the region where the outputs sit at the rail, at fast_cold, and the forward-bias rows read the
junctions of that state. 150 fF moves a larger share of the gate error each conversion.

The larger refresh capacitors take more of the signal that the coupling capacitors carry to
the PMOS gates. With 0.68 pF of coupling, ``settling_2ms`` on the schematic read as below for
the length of the null segment that stays in at 2 MS/s, and no length met both slow corners
with margin.

.. list-table::
   :header-rows: 1

   * - coupling, segment
     - slow_hot
     - slow_cold
   * - 0.68 pF, 8 um
     - 0.37 mV
     - 0.28 mV
   * - 0.68 pF, 10 um
     - 0.21 mV
     - 0.033 mV
   * - 0.68 pF, 12 um
     - 0.065 mV
     - 0.46 mV
   * - 1.2 pF, 8 um
     - 0.10 mV
     - 0.20 mV
   * - 1.2 pF, 9 um
     - 0.12 mV
     - 0.087 mV
   * - 1.2 pF, 10 um
     - 0.16 mV
     - 0.11 mV

The coupling capacitors are 1.2 pF (28 um square) and the segment 9 um.

Forward bias at the output short
--------------------------------
When the output short closes across a held output, a well that followed one side of the pass
gate left the other side's p+ junction 356 to 385 mV forward at fast_cold on the schematic,
against 300 mV (N7). A slower well switch (1 um long) still read 312 to 342 mV. The output
shorts are now ``shortgate`` cells, whose well is taken to the higher of the two outputs by a
cross-coupled pair while the gate conducts. The stress bench then read 253 mV.

Track residue at mid-supply
---------------------------
With two ``shortgate`` cells of the pass gate's size, the output still held 0.82 mV of a
+0.55 V hold at the end of a 2 MS/s track at slow_cold. The outputs rest near 0.53 V there,
where both devices of a pass gate are near threshold at 1.08 V, and the short's time constant
with about 9 pF on each output was 46 ns. At twice the size the residue is 0.13 to 0.22 mV.
A pass gate between the two PMOS gates in track was tried as well, and changed the residue by
less than 0.03 mV, so it was not kept.

Cascode peak at the input switch's turn-off
-------------------------------------------
The stress deck at fast_cold read 104 mV of overstress after the amplifier changed, where it had
read 68 mV. The bootswitch had not changed. The peak is on the gate pull-down's cascode, which
sees the boosted gate on its drain while the pull-down drags its source to ground, for about
half a nanosecond at each turn-off with the input near the top of its range. Steps of 5 ns
sample it by chance. Rerun with steps of at most 10 ps through the first 2.1 us, the same deck
read 1.42 V across the 1 um cascode at 1.502 us. With the cascode at 2 um it reads 1.30 V, and
turn-off is 0.4 ns faster. A weaker pull-down (0.5u/0.26u) read 1.32 V and slowed turn-off by
1.6 ns. The stress bench now also runs through that turn-off in steps of at most 20 ps
(``overstress_turnoff``).

Loop margin read past 360 degrees
---------------------------------
The loop bench on the first extraction of the two-rate core printed a phase margin of 429
degrees. The phase is unwrapped from the lowest frequency, and it had crossed 180 degrees once
below crossover. The crossing phase is now taken into (-360, 0] as a lag before the margin is
formed, in the loop and cmloop benches.

Output common mode drifting in hold
-----------------------------------
On the first extraction of the two-rate core the settling bench read 0.30 to 0.55 mV at 1 MS/s
against 0.3 mV, and the function error 2.15 mV at fast_cold. The differential output settled
within 0.5 mV in 450 ns and then crept by about 0.46 mV over the rest of the 2 us hold at
typical, while the output common mode rose from 0.526 to 0.652 V. On the schematic it rose by
65 mV, with no creep. The first-stage short and the diode ties were pass gates, and at each hold
start their wells stepped from the signal to VDD and lifted ``loadgate`` by 4.5 mV. The loads
then pulled the first-stage common mode down, which the drivers and the coupled PMOS gates both
turn into a rise of the outputs, and it relaxed over microseconds. The first stage sits near
0.34 V, where the PMOS half of a pass gate never conducts, so these switches are now NMOS only.
On the schematic the output common mode then moves by less than 1 mV in the hold. Twice the
first-stage sense capacitors had only cut the drift to 42 mV, and four times the CMFB sense
capacitors to 16 mV with the common mode 33 mV above VCM.

Operating point at fast_hot_low
-------------------------------
The loop and noise benches stopped at ff, 1.08 V, 100 C, because the outputs sat 33 mV above
VCM. The load-gate closure of 10 Mohm carried about 4 nA of leakage, which held ``loadgate``
39 mV above the first-stage common mode, and the replica then set the PMOS gates for the wrong
driver current. In the circuit each track resets ``loadgate``. The closure is now 1 Mohm in the
loop, cmloop, noise and ring-down benches, and the margins at the four corners moved by at most
5 degrees on the schematic.

Start-up deck at slow_cold
--------------------------
With the NMOS-only first-stage switches the start-up deck at reltol 1e-3 stopped at slow_cold
on "timestep too small" at 1.50 us, at the first hold after the ramp, where the earlier netlist
had run. It runs at 3e-4, which reads 7.98 us there.

Operating point of the loop bench at fast_cold
----------------------------------------------
On two extractions of the two-rate core the loop bench at fast_cold found no operating point by
gmin or source stepping, and ngspice's transient fallback stopped with the outputs about 0.3 V
above VCM and the virtual grounds 67 mV above VTOP, far from settled against the 100 Gohm
closures. The bench then stops on its own check of the output common mode. On the extraction of
commit 5a86d9e, a ``.nodeset`` of the outputs at VCM and the virtual grounds at VTOP made it fail
where the bench without it converges by dynamic gmin stepping, so the bench carries none. Which
netlist converges depends on the order of the solver's steps, and a failing run is never read as
a margin.

Asymmetric wiring of the drawn core
-----------------------------------
With NMOS-only first-stage switches, the extraction of commit 5a86d9e still read 0.31 mV of
settling at slow_hot and 1.74 mV of function error at fast_cold, where the schematic read 0.03
and 0.49 mV. The output common mode now moved with the sign of the held value, up 48 mV over a
+0.55 V hold at typical and down 43 mV over a -0.55 V one, and the first-stage common mode with
it. The extracted netlist coupled ``outp`` to ``loadgate`` with 12.2 fF against 0.6 fF for
``outn``, and to the CMFB reference with 18.9 against 4.2 fF. With the missing capacitance added
to the n side of a copy of that netlist, the settling error at typical fell from 0.23 to
0.08 mV. The differential pairs are now routed side by side between vss shields, and no twin
coupling differs by more than 0.25 fF apart from those to the supplies. The shields cost about
2.5 degrees of loop margin.

Floating well of the output short
---------------------------------
On the same extraction the stress deck read 145 mV of overstress at slow_cold. While the
outputs sat at the rail after the supply ramp, the shortgate's well, switched to the higher of
the two outputs, floated at 1.21 V, 0.13 V above VDD, because the cross-coupled pair that sets
it only conducts once the outputs differ by a threshold. The output shorts now keep their PMOS
well at VDD. Against the body effect the PMOS is 32 um, which leaves 0.24 mV of track residue
at slow_cold on the schematic where the switched well had left 0.20 mV.

PMOS gates apart in track
-------------------------
With the wiring balanced, the track residue at slow_cold at 2 MS/s was 1.18 mV on the
extraction. The two PMOS gates stood 6 mV apart in track, because each CMFB half sets its own
gate, and the output stages drove the difference through the output short. A pass gate now
shorts the gates in track, and a copy of that extraction read 0.27 mV. An open switch between
the gates leaks a few nA, so the loop, noise and ring-down benches close both gates to the same
charge.

Null segment re-chosen on the extraction
----------------------------------------
The extraction moved the 2 MS/s optimum of the null. On a copy of the extracted netlist with
the gate short, ``settling_2ms`` at slow_hot and slow_cold read as below for the segment that
stays in at 2 MS/s. The segment is 11 um, and at 1 MS/s the same copy read 0.07 and 0.03 mV.

.. list-table::
   :header-rows: 1

   * - segment
     - slow_hot
     - slow_cold
   * - 9 um
     - 0.97 mV
     - 0.42 mV
   * - 10 um
     - 0.22 mV
     - 0.32 mV
   * - 11 um
     - 0.20 mV
     - 0.13 mV
   * - 12 um
     - 0.36 mV
     - 0.18 mV
   * - 13 um
     - 0.30 mV
     - 0.50 mV

Null switch below ground
------------------------
The extracted stress deck then read 92.7 mV of overstress at fast_cold, on the PMOS of the
null's rate switch. It sat between the segments on the Cc side, and at each hold start the
output step pulled that node about 90 mV below ground through Cc while the open switch's gate
was at VDD. The switched segment is now on the first-stage side, which barely moves.

Bootswitch plate below ground
-----------------------------
The worst device was then the bootswitch's plate grounding device, at 87 mV of overstress at
fast_cold, because the bottom plate dipped below ground at turn-on. With the grounding and
hold devices at 4 um in place of 2 um, the stress deck reads 75.6 mV and its fine-step run
70.6 mV at fast_cold. 4 um on the grounding device alone had read 72.2 mV in the fine-step run.

First clean-clone run of the two-rate core
------------------------------------------
The clean-clone CI run of a556e34 ended in ``SIGNOFF FAIL`` for ``signoff/sampler.toml`` with
three rows and one fault:

- ``search_model`` stopped at fast_cold, because the code-0 output of its short trim-step deck
  was still coming up from the supply ramp (2.65 then 2.40 mV at conversions 1 and 2), and the
  script refuses a drift that does not decay by at least a tenth a conversion. The planted trim
  array fault then could not be shown to be caught. The deck now starts its conversions 4 us
  after the ramp, and the same corner reads 1.08 mV.
- ``overstress`` read 80.09 mV at slow_cold, on the NMOS of the comparator's reset inverter,
  whose output a fast rising input kicked above VDD through the gate-drain capacitance. The
  comparator had not changed, but its inputs had. About 6 fF on each of the set and reset
  inverters' outputs brings slow_cold to 54.5 mV, where the clock generator is now the worst.
- ``offset_trimmed_low_supply`` read 1.564 mV at typical, sample 6, against 1.5 mV. Trimmed at
  1.2 V that sample holds 0.944 mV, and at 1.08 V its offset moves by 0.62 mV. It is listed in
  ``signoff/pending``.

That run took 12,088 CPU-s of user time, with a sixteen-sample offset run on two more cores
beside it. The offset deck at reltol 1e-3 took 4,523 s of run-folder time against 2,546 s at
3e-3.

Second clean-clone run
----------------------
The clean-clone CI run of cf835b2 met every row but one on the extraction, and
``offset_trimmed_low_supply`` stood in ``signoff/pending``. With the warm-up, the code-0 drift
of the trim-step deck at slow_cold was -0.073 mV at conversion 1 and +0.012 mV at conversion 2,
and the fit refused it as a drift that does not decay, so the model and search model rows gave
no value there and the planted trim array fault could not be shown to be caught. A drift that
is within 0.02 mV of its final value by conversion 2 is now left out of the fit, as one within
0.02 mV at conversion 1 already was. That run took 12,299 CPU-s, over the 12,000 budgeted.

Offset that followed the supply
-------------------------------
Trimmed at 1.2 V, sample 6 at typical held 0.944 mV, and 1.564 mV three conversions after the
supply stepped to 1.08 V. Every fixed-seed sample moved by a similar amount (-0.48 to -0.62 mV
at 1.08 V, +0.62 to +0.84 mV at 1.32 V), whatever the sign of its code. The trim reference moved
by 1.0%, which is 0.012 mV of that part's one-step code. The rest was common mode turned into
differential offset. The Cs array ran its rows p, n, n, p inside a ring of dummies on vss, so
only the p rows faced the ring, and the extraction put 5.07 fF more from vgp to vss than from
vgn (8.78 against 3.68 fF in the array extracted alone). That imbalance turned the gap between
output and input common mode into 0.41% of differential offset:

- The offset bench holds the inputs at 0.6 V while VCM falls to 0.54 V at 1.08 V, which moved the
  settled offset by 0.27 mV (0.25 mV without mismatch, 0.01 mV with the inputs at VDD/2). The
  60 mV gap is beyond the 50 mV input window of the datasheet, so the bench is the harder case.
- At the reading, 2.8 us after the 100 ns supply step, the output common mode was still about
  60 mV low, because the PMOS output gates keep their charge and the CMFB moves a quarter of
  their error a conversion. That added 0.36 mV.

The residual of 0.944 mV at 1.2 V is the one-step bound of the search (see "Search rounding and
the one-step bound"). That part settles to +0.137 mV at code 0 with a 1.081 mV step, its two
polarities ended at -4 and +3, and the mean of -0.5 rounds to -1.

Two changes were tried, 8 samples at typical on the extraction, worst trimmed offset at 1.2,
1.08 and 1.32 V against 0.944, 1.564 and 1.182 mV:

1. A 5.07 fF wire load on vgn in ``cells/sampler.spice``: 0.912, 1.024 and 0.822 mV. It balanced
   the present layout only, left the schematic core unbalanced the other way, and would have
   had to be measured again after every relayout, so it was not kept.
2. A middle dummy row in the array, so that the active rows run p, n, dummy, n, p and each has
   one dummy row beside it: 0.437, 0.394 and 0.521 mV. The extraction puts 39.27 and 39.05 fF
   from vgp and vgn to vss, and the core is 10.9 um taller. The new dummy units shift the
   fixed-seed mismatch draws, so these samples are new parts. This change was kept.

The slow recovery of the output common mode after a supply step, which is a CMFB matter in the
core, was not changed. With the array balanced it leaves about 0.1 mV.

Offset deck in longer steps
---------------------------
To bring CI under its CPU budget, the offset deck was tried at reltol 2e-3 in steps of at most
25 ns, which took 86 CPU-s against 108 at 1e-3 and 10 ns on sample 14 at slow_hot with the
same code. ``make offset-samples`` on 4c8be76 with that setting stopped sample 6 at slow_hot on
"timestep too small" at 10.02 us, 19 ns after a falling clock edge, and simulated the other 63
runs. The same sample simulates at reltol 2e-3 in 10 ns steps (99 CPU-s), at 1e-3 in 25 ns
steps (112 s) and at 1e-3 in 10 ns steps (119 s), all to code 2 and 0.843 mV. ``maxord=2``
with 25 ns steps stopped at the same point.

CI over its CPU budget
----------------------
The clean-clone runs of 35f791f and 003eea0 took 12,752 and 12,981 CPU-s against the 12,000
budgeted. These changes were made, each compared with the old setting on one corner:

1. The offset deck at reltol 2e-3 in 10 ns steps (above), the fine turn-off stress run in 100 ps
   steps, and the SFDR and model sine decks at reltol 5e-4. With the new 2 MS/s stress row, the
   clean-clone run of 627198a took 13,259 CPU-s. Its run folders show every unchanged bench 3 to
   28% slower per run than in the 003eea0 run, so part of the change was the machine.
2. Settling in steps of up to 5 ns, one settling run a corner for all three trim codes, the
   ring-down bench in 1 ns steps, the clock generator bench in 0.5 ns steps, and the model's sine
   run in 5 ns steps. The clean-clone run of 6610f1c took 11,951 CPU-s, and that of c36eb11,
   with the same benches, 10,563 CPU-s.

The model's sine run in 5 ns steps raised the sine fit's residual at slow_cold from 0.021 to
0.110 mV, and model agreement there from 0.023 to 0.093 mV. That is a fifth of the row's margin
for about 40 CPU-s a corner.

First turn-off after a supply ramp in track
-------------------------------------------
With clk held low through a 1 us supply ramp and started at 1.5 us, the boost capacitors are
first charged in a hold only after the first turn-off at full supply. At ff, 1.32 V and 100 C the
p-side capacitor held 0.25 V, so XMtop had 0.25 V of gate drive when the bottom plate was
grounded, and the gate could not follow the top plate down. Its charge went through XMtop's
drain junction into the well on the top plate, 373 mV forward (``stress_start`` on the
extraction, full-scale input 50 mV above VCM). With slow devices the gate stayed near 0.66 V after
the ramp, the follower stayed off and the bottom plate rose with the top plate to 1.26 V. Its
drop at the first turn-off pulled the switched well 0.38 V below VDD at ss, 1.32 V and 0 C. The
stress decks had started the clock with the supply, which charges the capacitors during the ramp.

Three attempts did not hold every case (extraction at ff, 1.32 V and 100 C unless named):

1. An NMOS from the gate to the top plate, gated by the delayed phase, to act with XMtop as a
   transmission gate at turn-off. On the schematic the delayed phase fell together with the top
   plate, the forward bias rose to 509 mV, and at a later turn-off the NMOS saw 1.47 V from gate
   to drain.
2. XMtop and XMhold in the switched well instead of on the top plate: 196 mV, but 309 mV at
   slow_cold and 384 mV at ss, 1.32 V and 0 C (377.7 mV there before any change).
3. As 2, with the well's VDD switch gated by the switch gate instead of the top plate. The gate
   stays up while the top plate falls, so the switch stayed off and the well fell 288 mV below
   VDD.

The fix is attempt 2 with a third well switch, XMwelloff, which ties the well to VDD while the
switch gate is low. The well switch on the top plate stays. ``stress_start`` then read 145 mV at
ff, 1.32 V and 100 C, 226 mV at ss, 1.32 V and 0 C, and 182, 179, 222 and 173 mV at typical,
slow_hot, slow_cold and fast_cold, with at most 72 mV of overstress. The first-hold rows hold these
cases. In the clean-clone run of 4a1fd92 every row was met, but the supply power at typical rose
from 79.08 to 79.91 uW (136.6 to 138.3 uW at 2 MS/s). With XMhold's well above the top plate at
turn-off, XMhold lifted the control node later, and XMtop drained more of the top plate into the
gate pull-down. XMhold is now 0.6 um wide instead of 0.3 um, which gives 78.76 and 136.0 uW
(extracted core, ``power`` and ``power_2ms`` at typical). In the clean-clone run of 0d27d8a the
first-hold rows read at most 227.5 mV of forward bias (ss, 1.32 V, 0 C) and 71.5 mV of overstress
(fast_cold), and 147.5 mV forward at ff, 1.32 V and 100 C. After such a power-up the input switches
need not track in the first track (the p-side gate sat 0.4 V below the input at ss, 1.32 V and 100
C), so the first held sample is not valid.

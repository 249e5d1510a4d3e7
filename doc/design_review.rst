Design review
=============

Before design work, reviewers who had no part in the plan worked concrete cases through it at
the worst corners. A second reading of the plan added cases R1 and R2. The
table gives each fault found, its severity, the fix taken and the bench or run that holds it.
Where that bench does not yet hold the case, the row says so and the item is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - D1
     - A weak-inversion input pair slews a 0.6 V step for 220 ns at slow_hot and misses 0.3 mV at
       450 ns.
     - high
     - 10 uA tail, five times the reference, pair near gm/Id = 13, second stage near 10 uA a side
       (``cells/ota.spice``).
     - settling bench at every corner, sfdr bench. Both run on the schematic until the core is
       drawn.
   * - D2
     - The trim unit taken from Magic's estimate gives 26 mV at code 31, and two's complement
       cannot reach -32.
     - high
     - 2.25 um unit, 7.95 fF in the kit's ngspice model, stepped by VDD/8. Sign and magnitude from
       -31 to +31, sign searched first, mean rounded half away from zero.
     - trim bench (``trim_range`` at 1.08 V on every corner), search_bench.
   * - D3
     - A passive CMFB on the first-stage loads makes a loop with two inversions, which latches from
       empty capacitors.
     - high
     - The CMFB drives the second-stage PMOS sources. The first stage sets its common mode with
       diode-connected load shares.
     - startup bench from empty capacitors (uic) at every corner, cmloop bench.
   * - D4
     - At turn-off the gate pull-down cascode sees the boosted gate on its drain with its source
       falling, 1.6 V across it.
     - high
     - ``phib`` grounds the boost capacitor's bottom plate at once. The cascoded pull-down is
       enabled by a NOR of ``phi`` and a two-inverter delayed copy, after the plate has fallen.
     - stress bench with a full-scale sine at every corner.
   * - D5
     - With alternate samples at opposite extremes the boosted gate is 1.23 V above the left plate
       at the start of track at slow_cold.
     - medium
     - Main switch 8 um / 0.13 um for Ron below 180 ohm at slow_cold. The stress bench runs the
       484.375 kHz full-scale sine.
     - stress bench; ``input_switch_resistance`` and
       ``input_switch_boost`` from the switch bench.
   * - D6
     - During a 1 us supply ramp the charging PMOS well sits 0.4 V below the empty boost plate.
     - medium
     - Two cross-coupled PMOS switch the well to the higher of VDD and the top plate.
     - stress bench from a 1 us supply ramp.
   * - D7
     - At slow_cold a plain transmission gate leaves mid-scale outputs in subthreshold, above
       8 kohm.
     - medium
     - ``cells/passgate.spice`` ties the PMOS well to the signal while the gate is on and returns
       it to VDD while it is off.
     - loop bench at slow_cold; ``feedback_switch_resistance`` across the output range at
       slow_cold.
   * - D8
     - The planned loop formula reads 51.6 degrees for a loop with 63.5 degrees of true margin.
     - high
     - The core has ``fbp`` and ``fbn`` pins. The loop bench runs Tian's method between them and
       the outputs, injecting in antiphase on the two sides.
     - loop bench on the extracted core, and the ring-down cross-check (V8).
   * - D9
     - With static clocks the virtual grounds and the CMFB node float, so .ac and .noise
       linearise a saturated circuit.
     - high
     - Noiseless DC closures and a check that both outputs sit within 5 mV of VCM before .ac or
       .noise. The closures are 1 Gohm and 1 Mohm, not 1 Tohm (see ``doc/failures.rst``).
     - loop, cmloop and noise benches.
   * - D10
     - The benches as planned need about 50 minutes of CPU on 8 cores.
     - high
     - A CPU table, runs starting from an operating point in track, an offset run that ends once
       the code is read, faults on short benches.
     - CPU rate and CI wall time recorded in the README.
   * - D11
     - An aperture taken from the clock generator alone leaves the model 0.9 mV rms off.
     - medium
     - Aperture and gain fitted together from a short sine through the 200 ohm source.
     - model bench, not built yet (pending).
   * - R1
     - The outputs are reset in track, so a -0.3 V to +0.3 V step moves the held output only
       0.3 V and passes a settling row that a full-scale hold would miss.
     - medium
     - The settling bench steps -0.05 V to +0.55 V and +0.55 V to -0.55 V, so each measured hold
       ends at full scale.
     - settling bench at every corner.
   * - R2
     - The input common mode is undefined. A trim with both inputs grounded at 1.08 V puts the
       virtual grounds at 0.81 V and turns the PMOS pair off, yet the search presents a code.
     - high
     - VCM is VDD/2 and the input common mode must stay within VCM +- 50 mV (datasheet). The trim
       procedure shorts the inputs together at a driven voltage in that range.
     - function bench at both ends of the range (``function_common_mode``), offset and trim
       benches with the inputs shorted at VCM through 200 ohm.

Review of the first circuit
---------------------------

Once the first circuit was complete, its netlists, benches and waveforms were read against the
specification, and runs were made at the crossings. The findings and their repairs:

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - V1
     - The loop, cmloop and noise benches closed each virtual ground to its output and to VTOP,
       which put it halfway between them (0.453 V against 0.300 V at typical) and let the DC
       path bypass the loop probe. At slow_cold the operating point needed the transient
       fallback.
     - high
     - Each virtual ground closes from the feedback side of the break, offset by VTOP - VCM, with
       its common mode held stiffer than its difference against gate leakage. Every deck checks
       ``ground_p_mv`` and ``ground_n_mv`` within 5 mV. ``rshunt`` of 1 Tohm lets slow_cold
       converge.
     - loop, cmloop, noise and ringdown benches at every corner. The printed gain error is low
       by about half (A3).
   * - V2
     - Held-output noise 251 uV at typical and 243 uV at slow_hot, 100 C, against 180 uV.
     - high
     - Three recorded attempts (``doc/failures.rst``). The amplifier now has current-source
       first-stage loads, a 25 uA tail, 25 uA a side in the second stage, 4.1 pF of Cc and
       3.5 pF from each output to vss. Power rose to about 120 uW at 1.2 V.
     - ``noise`` at typical and slow_hot, 100 C, on the extraction. The split by device runs on
       the schematic with ``--at noise_split=1``.
   * - V3
     - Function error up to 1.75 mV, mostly gain error; the cross-coupled load at 0.95 of the
       diodes was about 4 sigma from latching.
     - medium
     - The diode and cross-coupled loads are replaced by current sources with a local
       common-mode loop and a weak cross pair (0.5 um / 8 um), which must grow 1.7 times at
       slow_cold to latch. Neutralising devices cancel the pair's gate-drain charge. Gain 67 to
       71 dB at the four corners, 64.8 dB at ff, 1.08 V, 100 C (schematic).
     - ``function`` and ``function_common_mode`` at every corner; loop bench
       ``amplifier_gain_db``; crossings in ``doc/crossings.rst``.
   * - V4
     - At 484.375 kHz a left plate steps at most 0.38 V, so the stress run never met the 0.55 V
       step of a full-scale flip. That step dips the virtual ground and pulls the trim array's
       resting plates below ground, past the rest device's gate-drain limit (102 mV over the
       supply at fast_cold on the first circuit).
     - high
     - Rest devices of the three large trim groups widened to 1, 2 and 4 um. A square-wave stress
       run flips full scale every hold at VCM - 50 mV and VCM + 50 mV, codes +31 and -31. The
       comparator's inner nodes, which the larger comparator devices pushed past the supply, are
       loaded and the latch is equalised at reset.
     - ``overstress_square`` and ``forward_bias_square`` at every corner, beside the sine stress
       rows; ``comparator_decide`` prints the comparator's node excursion.
   * - V5
     - VTRH came from the supply ladder. It recovered from a code +-31 step with time constants
       up to 336 ns, and the trim step followed VDD while the offset does not.
     - medium
     - VTRH is the bias current through a 262 um rppd, buffered by a cascoded NMOS follower
       matched to a replica, with 5 pF on the follower gate and on VTRH. It drifts 1 to 2.4%
       over the supply range, against 10% for the ladder.
     - ``trim_reference_supply`` (``vtrh_supply``), ``settling_trim_codes`` at +31 and -31,
       ``offset_trimmed_low_supply`` and ``offset_trimmed_high_supply``, every corner or typical
       with 8 samples.
   * - V6
     - CI took 12,729 CPU-s, with a 1 ns maximum step and six warm-up conversions in every
       deck.
     - high
     - Maximum step 10 ns in the transient benches and 5 ns in the stress runs, the sfdr record
       still on a 2 ns grid; three warm-up conversions in the function, trim and offset benches.
       Then a looser solver tolerance in each deck where no figure moved by a tenth of its
       margin (offset 3e-3, function and trim 1e-3, settling and sfdr 3e-4), a 21 us start-up
       run and a short trim deck for the model. Trapezoidal integration, KLU and a higher trtol
       in the cosimulated decks were tried and dropped. Each change was compared before and
       after (``doc/failures.rst``).
     - CPU per bench in the README, from ``/usr/bin/time`` on a clean-clone ``.ci/run``.
   * - V7
     - The clock generator and comparator benches were committed but never run.
     - medium
     - Their figures are the project's own rows at every corner. The cosimulation smoke deck is
       removed, because the offset and stress runs carry the search.
     - ``clock_*``, ``comparator_decision``, ``comparator_errors``,
       ``comparator_swapped_offset``.
   * - V8
     - The ring-down cross-check of the loop margin was not built.
     - medium
     - A 10 fC charge packet at the virtual grounds in hold; the overshoot of the output step
       gives the damping and the margin of the equivalent two-pole loop.
     - ``phase_margin_ringdown`` at every corner.
   * - V9
     - The spectrum read the fs/2 bin of a 64-point record 6 dB high.
     - low
     - The Nyquist bin is halved.
     - ``test_spur_at_nyquist_reads_true_level``.
   * - V10
     - Each polarity of the search rounds down, so the mean keeps up to 0.99 step (1.29 mV of
       the 1.5 mV row at fast_cold), and past the row with a 0.25 mV comparator part that the
       swap does not reverse. The search bench's 0.75 step comes from its 0.25 and 0.5 step grid.
     - medium
     - Trials at whole codes place the offset only within one step, so no combining rule can
       promise less (``doc/failures.rst``), and the present rule reaches that bound. The
       comparator's unreversed part is removed instead: its swap switches are well-switched
       gates feeding one shared 200 kohm resistor a side. The trimmed offset then reads at most
       0.872 mV over 32 extracted runs. Off-grid sweeps come with the search bench around the
       real-number model.
     - ``offset_trimmed`` at every corner, 8 samples; ``search_residual``.

Review of the trim reference
----------------------------

The new VTRH generator (V5) changed the architecture, so it was read by a reviewer who had only
the specification and the change, with small runs of the kit's devices. T1 to T5 are that
review's findings. T6 was found by the first whole-circuit trim run after it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - T1
     - With plain mirrors the replica copy ran at 0.69 V of drain against its diode's 0.30 V and
       the follower at 0.96 V against the replica's 0.24 V. VTRH came out at 236 mV (step
       1.84 mV against 1.5 mV) and still moved 29 mV over the supply range.
     - high
     - Cascoded copy, a second replica diode that sets the gate of a cascode on the follower, and
       the resistor set from simulation (262 um).
     - ``trim_step``, ``trim_range``, ``trim_reference_supply``.
   * - T2
     - Copies of 2 um2 gave VTRH a mismatch sigma near 4%, which takes the range margin.
     - medium
     - The PMOS pair is 8 um / 4 um. The NMOS copy stays a unit of the input diode, as every
       other mirror of the macro, so its part of the spread is left.
     - ``offset_trimmed`` over 8 samples at every corner; range at nominal only.
   * - T3
     - VTRH noise of about 220 uV rms, 54 uV at the held output at code +-31.
     - medium
     - 5 pF on the follower gate (about 88 uV on VTRH, 21 uV at the output by the review's
       estimate).
     - Estimate only. The noise bench runs at code 0, where VTRH does not reach the virtual
       grounds.
   * - T4
     - A follower of twice the width is no match in this kit, whose threshold depends on width.
     - low
     - The follower and its sink are two units each.
     - ``vtrh_supply`` at every corner.
   * - T5
     - The change understated its supply current (9.3 uA, 11 uW, not 6 uA).
     - low
     - Budget corrected.
     - ``power``.
   * - T6
     - The cascode's gate comes from the stack that the copy feeds, so the loop can rest with no
       current. VTRH was still at zero 6 us after the ramp at slow_cold.
     - high
     - A skewed inverter on the stack pulls the PMOS diode down until the stack is up, then
       carries no current.
     - ``trim_step`` and ``trim_range`` at every corner (the trim bench reads its first step
       4 us after the ramp).

Review of the amplifier
-----------------------

The lower-noise amplifier of V2 and V3 changed the amplifier's topology. It was read by a reviewer
who had only the specification, the netlists and a summary of the change, with small runs of its
own and copies of the extracted benches. That review came after the amplifier was built and
drawn, at the end of the work on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - A1
     - The 10 kohm null put the compensation zero below crossover at slow_cold. The closed loop
       kept a slow pole with a 64 ns time constant, and the extracted settling bench read
       0.306 mV at slow_cold with a 0.5 ns step (0.343 mV at code +31), against 0.3 mV.
     - high
     - Null at 9.2 kohm (rhigh 2.75 um). The extracted settling bench then reads 0.086 mV at
       slow_cold, 0.133 mV at code +31.
     - ``settling`` and ``settling_trim_codes`` at every corner; ``phase_margin`` 78.3 deg worst.
   * - A2
     - The settling bench's 10 ns maximum step read that tail about 7% low (0.286 mV against
       0.306 mV at slow_cold), where the step had been chosen on the first amplifier.
     - medium
     - 2 ns maximum step in the settling bench.
     - ``settling``.
   * - A3
     - The loop bench prints a feedback factor above 1 (1.16 to 1.95), so its ``gain_error_mv``
       is about half the closed-loop error (0.23 mV at slow_cold, 0.51 mV at ff, 1.08 V, 100 C
       by a closed-loop sweep).
     - low
     - None yet. The function bench measures the held error directly, and no figure is taken
       from ``gain_error_mv``. Listed in ``signoff/pending``.
     - ``function`` at every corner.

Review of the drawn core
------------------------

The drawn core of the first amplifier was read with its extracted benches, at both rates.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - V11
     - The track does not reset the amplifier. After a full-scale hold the output short leaves
       +83 mV differential for the whole track at slow_cold, at both rates, and the first stage
       sits at -0.27 to -0.39 V differential, pushed there through Cc when the short collapses
       the outputs. At 2 MS/s the -0.55 V hold that follows a +0.55 V one is 54.4 mV short
       225 ns in, against 4.4 mV after a -0.05 V hold.
     - high
     - The two-rate amplifier (``doc/amplifier.rst``). Both stages are shorted in track, the
       first-stage loads are diode-connected, and the output shorts conduct at mid-supply at
       slow_cold (N1).
     - ``track_reset_2ms`` at every corner on the extraction, from the settling_2ms deck.
   * - V12
     - The offset deck at reltol 3e-3 stops on "timestep too small" at 17.0 us for sample 14 of
       sixteen at slow_hot. At 1e-3 the same sample trims to 0.649 mV. CI runs eight samples, so
       a change of the circuit can fail CI on a solver step.
     - medium
     - ``make offset-samples`` runs sixteen samples at every corner on the extraction, and a
       setting of the offset deck stands only once all 64 runs simulate. The deck now runs at
       reltol 2e-3 in 10 ns steps. The same reltol in steps of up to 25 ns stopped one run and
       was dropped.
     - ``make offset-samples`` on 06d89a4: all 64 runs simulated, and the worst trimmed offset
       is 1.231 mV (``doc/offset_samples.rst``).
   * - V13
     - The loop bench prints a feedback factor of 1.16 to 1.95 where the capacitor ratio gives
       about 0.7, and a gain error half the held one (A3).
     - low
     - Neither figure is printed. The function bench measures the held error.
     - ``function`` and ``function_2ms`` at every corner.

Review of the two-rate plan
---------------------------

The plan for 2 MS/s (the section "Two rates" of the architecture) was read before the amplifier
was designed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - F1
     - The first budget asked 12 V/us at 2 MS/s. In a Miller amplifier the differential slew is
       at most Itail/Cc whatever the output stage, so 12 V/us needs a 49 uA tail and about 137 to
       155 uW against 140.
     - high
     - Slew taken from the settling row: 8 V/us and 8 MHz at 2 MS/s, 4 V/us and 3.5 MHz at
       1 MS/s. Tails of 16 to 20 uA a half.
     - ``settling`` and ``settling_2ms`` at every corner, ``power``, ``power_stretch`` and
       ``power_2ms``.
   * - F2
     - At 60 degrees of margin the error decays more slowly than the budget assumed, and an
       8 kohm feedback switch into 0.36 pF is a 55 MHz pole against a 15 MHz crossover.
     - medium
     - At least 70 degrees at the slow corners, by design. The switch pole stays above five
       times the crossover, which is at most 13.3 MHz (fast_cold, 2 MS/s).
     - ``phase_margin`` and ``phase_margin_2ms``, the ring-down rows, and the loop bench at
       fast_hot_low (``doc/crossings.rst``).
   * - F3
     - A rate set through the bias pin moves the trim step with it, so a part trimmed at 1 MS/s
       is 31 mV off at 2 MS/s.
     - high
     - The bias input stays 2 uA. The ``rate`` pin switches the second half of the amplifier's
       tail and the null segment only.
     - The offset row after a search at 2 MS/s is not built yet and is listed in
       ``signoff/pending`` as ``offset_2ms``.
   * - F4
     - A class-AB stage's PMOS gates carry signal, so the SC CMFB cannot drive them through a
       first-stage control point without a positive loop. Sensing the first-stage common mode
       by driver current holds the drivers' sum, and the falling side slews at about 2.2 V/us.
     - high
     - The PMOS gates are AC-coupled from the first stage, each with its own SC CMFB half. The
       first-stage common mode is set by voltage through the diode-connected loads in track and
       held by capacitors to the load gates in hold (N2).
     - ``cm_phase_margin`` and ``cm_phase_margin_2ms``, ``startup``, the settling rows.
   * - F5
     - Noise bounds the capacitors. Without the 3.5 pF output capacitors the estimate is
       201 uV, and Cc of 3.0 pF gives 184 uV.
     - medium
     - Cc stays 4.1 pF and the outputs keep 3.5 pF.
     - ``noise`` and ``noise_2ms`` at typical and slow_hot, 100 C, and the noise bench at
       fast_hot_low (``doc/crossings.rst``).

Review of the two-rate amplifier
--------------------------------

The amplifier note (``doc/amplifier.rst``) was read by a reviewer who had only the specification
and the note, with small runs of its own on a first netlist, before the core was drawn. N1 to N5
are its findings. N6 to N14 were found by the runs that followed, N9 to N14 on the extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - N1
     - With the first stage reset only through the diode ties, the end of a 2 MS/s track at
       slow_cold still held 4 to 6 mV of the previous full-scale hold.
     - high
     - A direct first-stage short and two output shorts in parallel. The output shorts are
       twice the pass gate, because at mid-supply at slow_cold two pass gates left 0.82 mV.
     - ``track_reset_2ms`` at every corner.
   * - N2
     - The 1 pF load-gate capacitor holds the load current, not the first-stage common mode,
       which drifted by 47 mV/us at slow_cold in hold.
     - high
     - Capacitors of about 0.26 pF from each first-stage output to the load gates, so the loads
       pull the common mode back.
     - ``settling``, ``settling_2ms`` and ``function_2ms`` at every corner.
   * - N3
     - The rhigh null moves 32% over the corners, and at slow_cold it puts the zero where the
       2 MS/s settling tail misses.
     - high
     - An rppd null, which moves about 10%, in two segments, the second shorted at 2 MS/s. The
       segment was chosen from settling_2ms at slow_hot and slow_cold.
     - ``settling_2ms`` at every corner.
   * - N4
     - Cc reaches 4.47 pF at the slow corners, so the differential slew is 3.9 and 7.8 V/us and
       the 2 MS/s crossover 7.2 to 7.8 MHz at slow_hot, below the budget.
     - medium
     - None in the circuit. The settling rows are met at every corner, and the slew stays on
       ``signoff/pending`` as ``amplifier_slew``.
     - ``settling`` and ``settling_2ms``.
   * - N5
     - The note's power leaves out the replica and the drivers' share at the corners. With a
       driver ratio of 1.5 the 2 MS/s supply reached 152 uW.
     - medium
     - Drivers at 1.125 times the loads, replica at a tenth of one output side.
     - ``power``, ``power_stretch`` and ``power_2ms``.
   * - N6
     - With 50 fF refresh capacitors the outputs stayed at the rail for 10 us after the supply
       ramp at fast_cold. 150 fF moves the gates faster but takes more of the coupled signal,
       and 2 MS/s settling read 0.37 mV at slow_hot.
     - medium
     - Refresh capacitors of 150 fF and coupling capacitors of 1.2 pF.
     - ``startup``, ``settling_2ms`` at every corner.
   * - N7
     - When the output short closes across a held output, the well of its PMOS followed one
       side, and the other side's junction reached 0.36 to 0.39 V of forward bias at fast_cold.
     - high
     - The output shorts' wells go to the higher of the two outputs through a cross-coupled
       pair (``cells/shortgate.spice``).
     - ``forward_bias`` and ``forward_bias_square`` at every corner.
   * - N8
     - Pass gates on the first stage (its short and the diode ties) lifted ``loadgate`` by
       4.5 mV at each hold start, when their wells stepped to VDD. The first-stage common mode
       then relaxed for microseconds, and the output common mode drifted by 65 mV in a 2 us hold
       on the schematic and 126 mV on the extraction, where the settling bench read 0.30 to
       0.55 mV at 1 MS/s.
     - high
     - The first stage sits near 0.34 V, so its short and diode ties are NMOS only.
     - ``settling`` and ``function`` at every corner on the extraction.
   * - N9
     - The drawn core coupled ``outp`` to ``loadgate`` with 12.2 fF against 0.6 fF for ``outn``,
       and to the CMFB reference with 18.9 against 4.2 fF, with like gaps between the PMOS gates
       and the first stage. A full-scale hold moved the output common mode by 48 mV in 2 us, and
       the extracted settling bench read 0.31 mV at slow_hot and the function bench 1.74 mV at
       fast_cold.
     - high
     - Every pair runs on neighbouring tracks between vss shields, with the columns mirrored
       about the outputs. No twin coupling differs by more than 0.25 fF, except to vss and vdd.
     - ``settling``, ``function``, ``settling_2ms`` and ``function_2ms`` at every corner on the
       extraction.
   * - N10
     - The output shorts' wells, switched to the higher output, floated 0.13 V above VDD on the
       extraction while the outputs sat at the rail after the supply ramp, and the well switch
       saw 145 mV of overstress at slow_cold.
     - high
     - The wells stay at VDD and the PMOS is four times the pass gate's.
     - ``overstress``, ``overstress_square``, ``forward_bias`` at every corner.
   * - N11
     - Each CMFB half sets its own PMOS gate, and in track the two gates stood 6 mV apart on the
       extraction. Through the output short that left 1.2 mV at the end of a 2 MS/s track at
       slow_cold.
     - high
     - A pass gate shorts the PMOS gates in track.
     - ``track_reset_2ms`` at every corner.
   * - N12
     - The null switch sat between the two segments on the Cc side, where the output step pulls
       the node below ground at each hold start. The open switch saw 1.41 V at fast_cold.
     - high
     - The switched segment is on the first-stage side.
     - ``overstress`` at every corner.
   * - N13
     - The bootswitch's bottom plate dipped 87 mV below ground at turn-on at fast_cold on the
       extraction, so its grounding device saw 1.41 V from gate to source.
     - high
     - The plate devices are 4 um.
     - ``overstress`` and ``overstress_turnoff``.
   * - N14
     - On the extraction the 9 um null segment left 0.97 mV of 2 MS/s settling error at slow_hot.
     - high
     - The segment that stays in at 2 MS/s is 11 um, chosen on the extraction.
     - ``settling_2ms`` at every corner.

Review of the changes after the amplifier review
------------------------------------------------

N8 to N13 changed the track reset after the review of the amplifier note (NMOS first-stage
switches, output shorts with their well at VDD, a short between the PMOS gates, the null switch
on the first-stage side). Those changes were built and drawn before a reviewer read them. One
reviewer, who had only the specification and the change, read them afterwards with single
schematic runs of its own. R-N1 to R-N4 were mended in 4c8be76, after the review and with no
second review of the mend before it was built. The runs named below are on the extraction of
that commit unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - R-N1
     - The gate short is the stock pass gate, whose well switch sits on one side. In hold it feeds
       1.43 nA into ``pgaten`` and 0.06 nA into ``pgatep`` at ff, 1.08 V, 100 C. Against the
       benches' 10 Mohm closures the gates sit 13.3 mV apart and the outputs 141 mV apart, so
       the loop and noise benches stop at fast_hot_low. In the circuit it drifts about 0.4 mV
       in a 450 ns hold, by calculation.
     - medium
     - The gate short is now a 4 um NMOS beside an 8 um PMOS whose well stays at VDD, so both
       gates see the same junctions. No closure of the benches changed. The reviewer's twin well
       switch was not built, because a well at VDD needs no switch at the gates' level.
     - ``signoff sim benches/crossings.toml loop noise ringdown --corner fast_hot_low``: the
       loop bench reaches its figures again, 63.5 and 57.2 degrees (schematic 76.1 and 69.0).
   * - R-N2
     - Without an operating-point check, the ring-down bench at fast_hot_low reports 73.6 and
       65.2 degrees from that same wrong point.
     - medium
     - The ring-down bench reads the output common mode, the held difference and both virtual
       grounds before the packet, and stops past 5 mV as the loop bench does.
     - On the schematic at fast_hot_low the checks stop the bench on the core of 53b1584 and
       pass on 4c8be76 (73.8 and 65.3 degrees).
   * - R-N3
     - The stress rows run at 1 MS/s only. A square-wave stress run at 2 MS/s at fast_cold read
       70.85 mV of overstress on a CMFB switch, within the 80 mV but not held by CI.
     - low
     - ``benches/fast/stress_square.sp`` with rows ``overstress_square_2ms`` and
       ``forward_bias_square_2ms`` at fast_cold, the worst corner of both square-wave rows at
       1 MS/s by 10 mV. Every corner would have cost about 270 CPU-s more.
     - ``overstress_square_2ms`` and ``forward_bias_square_2ms``: 73.36 and 199.8 mV at
       fast_cold.
   * - R-N4
     - ``track_reset_2ms`` reads the shorted outputs. At slow_cold, 2 MS/s, the Cc zero nodes
       keep 0.48% of the previous hold (-2.67 and +2.63 mV after +-0.55 V holds) at the end of
       track, because the null and Cc take about 60 ns against 250 ns of track.
     - low
     - A 2 um NMOS shorts ``zerop`` and ``zeron`` in track. The 2 MS/s settling deck reads the
       first stage and the zero nodes at the end of track, in a new row of at most 1 mV.
     - ``track_reset_inner_2ms`` at every corner: 0.0024 mV at slow_cold, against 2.64 mV on
       the schematic without the short. ``track_reset_2ms`` there fell from 0.39 to
       0.0084 mV.
   * - R-N5
     - The model bench's step fit now leaves out a drift that has changed sign by conversion 2,
       which it refused before. The baseline error this admits is at most 0.02 mV, about 2% of a
       trim step.
     - low
     - Kept as it is, because the sign test refused the slow_cold run for a drift of 0.012 mV.
     - Code reading by the reviewer.

Review of the mends
-------------------

The mends change the track reset, and they were built and drawn in 4c8be76 before any reviewer
read them. A fresh reviewer, who had only the specification and the diff of 4c8be76, then worked
failing cases through them on the extraction and the schematic, one bench at one corner.
It found no high or medium fault. It did not run stress_square_2ms at typical, slow_hot and
slow_cold, settling_2ms at typical, slow_hot and fast_cold, sfdr, function, noise, offset,
cmloop or startup.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - R-M1
     - With its new checks the ring-down bench reaches a figure at fast_hot_low, and at 2 MS/s
       it reads 54.17 degrees against 55. The overshoot of 14% is in the waveform, and the
       output settles by 400 ns. ``signoff/pending`` still named the loop bench as stopping
       there and quoted 54.9 degrees from 5a86d9e.
     - low
     - The ring-down figure at that crossing is listed in ``signoff/pending``, and the stale
       rows are replaced by the loop bench's 57.2 degrees.
     - ``signoff/pending``, from ``signoff sim benches/crossings.toml loop ringdown --corner
       fast_hot_low`` on 4c8be76.
   * - R-M2
     - The comment in ``benches/stress.sp`` gave 70.61 and 70.60 mV from the extraction before
       the mend. On 4c8be76, steps of 100 ps read 69.84 mV and 20 ps 69.82 mV.
     - low
     - The comment gives the figures of 4c8be76.
     - ``overstress_turnoff``.
   * - R-M3
     - The new zero-node routing coupled 28.6 fF from ``zerop`` to ``loadgate`` and 8.6 fF from
       ``zeron``. It did not show in settling or stress.
     - low
     - ``zerop`` and ``zeron`` are routed as a pair between vss shields, as the other
       differential nets are. The extraction then gives 2.36 and 0.18 fF.
     - Extraction of ``signoff/core.toml`` (``signoff extract``).

First hold after power-up
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - held by
   * - P1
     - Clock started after the supply ramp: the first turn-off forward-biased a junction 373 mV
       (ff, 1.32 V, 100 C).
     - high
     - XMtop and XMhold in the switched well, held at VDD by XMwelloff while the gate is low.
     - ``*_first_hold`` rows.

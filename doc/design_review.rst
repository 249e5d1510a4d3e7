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
     - loop bench (schematic). The ring-down cross-check and the extracted core are not built yet
       (pending).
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

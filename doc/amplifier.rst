Two-rate amplifier
==================

The amplifier of the first drawn core takes 80 of the macro's 100 uA at 1 MS/s and still misses
2 MS/s, because its class-A output slews at about 4 V/us and because the track leaves it in a
state set by the previous sample (V11 in ``doc/design_review.rst``). This note gives the
amplifier that replaces it, with its track reset and its rate pin, as it was handed to review
before any device was sized on it. Device figures are the kit's models at the corner named, read
from single-device operating points at the branch currents below. Everything else is hand
calculation.

Topology
--------

We keep a two-stage Miller amplifier with a PMOS input pair, because the virtual grounds sit at
VTOP (0.27 to 0.33 V), and we keep Cc at 4.1 pF and the 3.5 pF output capacitors, which the
noise estimate needs (F5). The changes are these.

- The first stage has plain NMOS current-source loads. In track their gates (``loadgate``) are
  connected to both first-stage outputs by two pass gates, so the loads are diode-connected and
  the two first-stage outputs are shorted through them. At the end of track the pass gates open
  and ``loadgate`` holds its voltage on the load gates and a 1 pF capacitor for the hold. The
  first-stage common mode is thus set by voltage each track, and no device holds the sum of the
  driver currents (F4).
- The output stage is class AB. Each NMOS driver takes its gate from its first-stage output. Each
  PMOS output device takes its gate (``pgatep``, ``pgaten``) from the same first-stage output
  through a 0.7 pF coupling capacitor, so both devices carry the signal.
- The output common mode is set by a switched-capacitor CMFB on each PMOS gate. Each gate node
  has a sense capacitor from both outputs, so it sees the common mode only, and two refresh
  capacitors, charged to VCM minus a reference in track and laid across output and gate in
  hold. The CMFB thus drives the PMOS gates as D3 asks, while the gates still carry the signal
  (F4). The loop has one inversion.
- The CMFB reference is a replica of the output stage at a twelfth of its width: an NMOS with its
  gate on ``loadgate`` feeding a PMOS diode. It tracks the quiescent current over corners and
  rates, so the outputs sit at VCM without a trimmed reference.
- The outputs are shorted in track as before. With the first stage shorted as well, every node
  of the amplifier starts each hold from the same state: zero differential on both stages and
  on Cc, the load gates at their diode voltage, and the PMOS gates at their refreshed charge.
  The refresh charge depends only on the output common mode, so it carries no differential
  memory.
- The quiescent current of the output stage is set by ratio: the drivers are 1.5 times the
  loads at the same length, and their gates sit at the loads' diode voltage in track.
- The ``rate`` pin switches the second half of the tail on. Loads, drivers and the replica follow
  the tail by themselves, because they are set by the diode voltage in track. Only the null
  resistor is switched as well, a segment shorted by a pass gate at 2 MS/s, because the
  optimum null moves with the output transconductance. The bias input stays 2 uA at both rates
  (F3).
- The neutralising devices go, because the first stage now ends every track in the same state.
  The weak cross-coupled pair stays only if the gain needs it.

Branches and devices
--------------------

.. list-table::
   :header-rows: 1

   * - branch
     - device
     - 1 MS/s
     - 2 MS/s
   * - tail, always on
     - PMOS, units of the 2u/1u reference
     - 17.5 uA
     - 17.5 uA
   * - tail, rate
     - PMOS, gate switched between ``ibp`` and VDD
     - off
     - 17.5 uA
   * - input pair
     - PMOS 48u/0.35u a side (the old pair's 16 um2)
     - 8.75 uA a side
     - 17.5 uA a side
   * - loads
     - NMOS 8u/2u a side
     - 8.75 uA
     - 17.5 uA
   * - drivers
     - NMOS 12u/2u a side
     - 13 uA
     - 26 uA
   * - PMOS output devices
     - PMOS 24u/1u a side
     - 13 uA
     - 26 uA
   * - CMFB replica
     - NMOS 1u/2u into PMOS 2u/1u
     - 1.1 uA
     - 2.2 uA

.. list-table::
   :header-rows: 1

   * - capacitor
     - value
     - reason
   * - Cc
     - 4.1 pF a side, null 8.7 kohm at 1 MS/s and 5.6 kohm at 2 MS/s
     - noise (F5); null near (1 + CL/Cc)/gm2 at each rate
   * - output
     - 3.5 pF a side, about 5.1 pF on each output node with the load
     - noise (F5)
   * - PMOS gate coupling
     - 0.7 pF a side
     - about 0.67 of the first-stage swing reaches the PMOS gate against 0.35 pF of sense,
       refresh and gate capacitance
   * - CMFB sense and refresh
     - 50 fF each, four of each
     - refresh moves a third of the common-mode error a cycle
   * - load gate hold
     - 1 pF
     - keeps the load current within 0.1 uA of its track value against 1 fC of switch charge

Budgets worked at the corners
-----------------------------

β is 0.70 with 1 pF of Cs against the trim array, wiring and pair capacitance. The crossover is
β·gm1/(2π·Cc). The second pole is gm2/(2π·CLeff) with CLeff = CL + C1·(1 + CL/Cc) = 5.1 pF +
0.6 pF·2.24, about 6.4 pF, where gm2 is the driver's gm plus 0.67 of the PMOS device's. With the
null at the second pole, the margin is set by the pole of the null against the first-stage node
(about 30 MHz at 1 MS/s and 47 MHz at 2 MS/s) and the φ2 switch pole (about 55 MHz).

.. list-table::
   :header-rows: 1

   * - quantity
     - slow_hot 1 / 2 MS/s
     - slow_cold 1 / 2 MS/s
     - fast_hot_low 1 / 2 MS/s
     - budget
   * - gm1
     - 181 / 313 uS
     - 236 / 397 uS
     - 179 / 315 uS
     -
   * - crossover β·GBW
     - 4.9 / 8.5 MHz
     - 6.4 / 10.8 MHz
     - 4.9 / 8.6 MHz
     - 3.5 / 8 MHz at slow_hot
   * - closed-loop time constant
     - 32 / 19 ns
     - 25 / 15 ns
     - 32 / 19 ns
     -
   * - differential slew, Itail/Cc
     - 4.3 / 8.5 V/us
     - 4.3 / 8.5 V/us
     - 4.3 / 8.5 V/us
     - 4 / 8 V/us
   * - gm2
     - 258 / 398 uS
     - 332 / 513 uS
     - about 260 / 400 uS
     -
   * - second pole
     - 6.4 / 9.9 MHz
     - 8.3 / 12.8 MHz
     - 6.5 / 10 MHz
     -
   * - phase margin, estimate
     - 72 / 71 deg
     - 75 / 72 deg
     - 72 / 71 deg
     - 70 deg
   * - dead time, clk to output moving
     - 5 / 5 ns
     - 5 / 5 ns
     - 4 / 4 ns
     - 30 / 20 ns
   * - settling estimate, 0.55 V from reset
     - 300 / 195 ns
     - 240 / 160 ns
     - 300 / 195 ns
     - 450 / 225 ns

The settling estimate is slew from zero to the linear region at SR·τ, then ln(SR·τ / 0.3 mV)
time constants, plus the dead time. The output swing at 1.08 V is 0.265 to 0.815 V. The
drivers' saturation voltage is about 0.18 V at 13 uA and 0.23 V at 26 uA, and the PMOS devices'
about 0.2 V at 26 uA, which leaves 35 to 85 mV at the extremes of the 2 MS/s swing.

The noise estimate follows the measured split of the present amplifier (V2). Sampled charge is
120 uV at 100 C. The amplifier part integrates to about kT/(β·Cc) times the first stage's
excess factor, 1 + gmL/gm1, which is 1.4 to 1.5 at both rates, since loads and pair scale
together. The output nodes add about kT/C of 5.1 pF. We expect 165 to 180 uV in all at typical
and slow_hot, at both rates, and about 190 uV at fast_hot_low, which stays listed.

Power
-----

.. list-table::
   :header-rows: 1

   * - at 1.2 V, typical
     - 1 MS/s
     - 2 MS/s
   * - amplifier (tail, two drivers, replica)
     - 45.1 uA
     - 90.2 uA
   * - bias block, bias input, clock generator, switches
     - 18.1 uA
     - 20.2 uA
   * - supply power
     - 75.8 uW
     - 132.5 uW
   * - budget
     - 80 uW (aim 70)
     - 140 uW (aim 110)

Track and hold sequence
-----------------------

- Track (φ1). Input switches on, bottom-plate switches hold ``vgp`` and ``vgn`` at VTOP, outputs
  shorted, first-stage outputs tied to ``loadgate``, refresh capacitors charged to VCM minus the
  replica reference, null segment shorted at 2 MS/s.
- φ1e falls, then φ1. The bottom plate opens first. The first-stage and output shorts open
  with φ1, and ``loadgate`` holds.
- φ2. The left plates go to the outputs, the loop closes, and the amplifier moves from zero
  toward the sample. The refresh capacitors lie across outputs and PMOS gates.
- At the next track the shorts return every node to the same state.

Risks we see
------------

- In hold the first-stage common mode is held by the load gates only. Charge from the two pass
  gates at ``loadgate`` shifts the loads' current, and the first-stage common mode drifts with a
  time constant near 4 us. We expect a few millivolts of drift in a hold, which the drivers pass
  to the output common mode and the CMFB removes.
- The continuous common-mode loop gain through the sense capacitors is only about 0.1·gmp·ro, so
  a common-mode step from the class-AB stage's asymmetry is removed over about a microsecond.
- The output stage's quiescent current depends on the match between loads and drivers at
  2 um, and the CMFB reference on the replica at a twelfth.

As built
--------

The review (N1 to N7 in ``doc/design_review.rst``) and the runs after it changed the note in
these places. ``cells/ota.spice``, ``cells/cmfb.spice``, ``cells/shortgate.spice`` and the
track-reset section of ``cells/core.spice`` hold the sizes with their reasons.

- The first stage is shorted directly in track by an 8 um NMOS, besides 1 um NMOS diode ties to
  ``loadgate``. Pass gates there kicked ``loadgate`` through their wells at each hold (N8). The
  outputs are shorted by two ``shortgate`` cells, each an 8 um NMOS beside a 32 um PMOS in a well
  at VDD (N1, N7, N10), and the PMOS gates by a 4 um NMOS beside an 8 um PMOS whose well stays
  at VDD (N11, R-N1).
- The plates of Cc on the null side (``zerop`` and ``zeron``) are shorted in track by a 2 um
  NMOS, since through the null alone they kept 0.48% of a full-scale hold at the end of a 2 MS/s
  track (R-N4).
- The 1 pF load-gate capacitor is gone. Capacitors of about 0.26 pF from each first-stage output
  to ``loadgate`` let the loads hold the first-stage common mode in hold (N2).
- The null is rppd at 0.5 um width, 10 um on the first-stage side and 11 um on the Cc side,
  11 kohm at 1 MS/s. The 10 um segment is shorted at 2 MS/s (N3, N12, N14).
- The drivers are 1.125 times the loads (9u/2u in 1.8 um fingers against 8u/2u), and the push
  devices 20u/1u. The replica is a tenth of one output side: two 1.8u/2u NMOS in series under
  one 2u/1u PMOS diode, with a 1 pF capacitor on ``reference`` (N5).
- The refresh capacitors are 150 fF, so the outputs leave the rail within a few microseconds of
  the supply ramp, and the coupling capacitors grew to 1.2 pF to keep about 0.68 of the first
  stage's swing on the PMOS gates (N6).
- The tails are 16u/1u in eight fingers a half, 16 to 20 uA a half over the corners.
- Each pair of differential nets is routed on neighbouring tracks between vss shields (N9).

The figures of the built amplifier on the extracted core are in the README, each with its run.

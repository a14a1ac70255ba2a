Design review
=============

The plan was reviewed twice against the specification before the circuits were drawn up. Each
finding below has its failing case, its severity, the fix or the reason for none, and the test
or run that covers it. Rows and benches are those of ``signoff/icentra.toml``; "schematic" means
the transistor netlists in ``cells/`` with estimated wire loads.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Pair headroom at ss_cold
     - ss_cold, 1.71 V, uniform 100 nA: with the ladder at 0.50 to 0.725 V the pair tails reach
       1.58 to 1.74 V and starve M6, pulling the centroid toward pixel 1.
     - blocks
     - Ladder at 0.250 to 0.475 V, pair inputs W/L 20, each pair in its own n-well tied to its
       tail.
     - ``held_trim_offset`` at ss_cold under 100 nA, ``two_spot_error`` at ss_cold
   * - TIA phase margin at 100 nA
     - First-stage gain of 3 to 10 with M5 and M6 gates of 0.3 to 0.4 pF gives 14 to 54 degrees.
     - blocks
     - First-stage gain below 2 with a diode load that tracks M5, M5 at 9 um2.
     - ``tia_phase_margin`` at 1 to 100 nA, every corner
   * - Loop-gain bench that hides the second pole
     - A single voltage injection at the first-stage output reads high, an LC break removes the
       pole's capacitance.
     - blocks, false pass
     - ``tia_loop`` uses a two-current injection at ph and the first-stage output, exact for any
       impedance ratio. The closed-loop step at 100 nA is kept as a cross-check.
     - ``tia_loop``; ``benches/tia_step.sp`` (``make tia_step``)
   * - Two-spot error with maximally flat diffusers
     - ss_cold, pixel 12 at 20 nA: 0.49 to 0.54 px with the offset and copy terms.
     - costs margin
     - Diffuser strength chosen on transistors for the smallest worst two-spot error over the
       corners (1.5 times the input's, 0.022 px from the pair's curves).
     - ``tools/diffuser_sweep.py``; ``two_spot_error`` at every corner
   * - Held code searched on the wrong models
     - Sample 7 at ss_cold re-searched on ss models hides the tt to ss shift of the offset.
     - blocks, eased the row
     - The trim bench searches on the typical models at 27 C and 1.8 V with the sample's seed,
       then holds the code on the corner's models, and prints one device's mismatch shift from
       both halves.
     - ``trimmed_offset``, ``held_trim_offset`` (20 samples, three corners)
   * - Extracted core never simulated or checked
     - With only leaf blocks listed, the straddle row stays on the schematic and no
       configuration runs DRC or LVS.
     - blocks
     - Not built yet. The core will be listed with its layout in place of pair, ladder and
       summer, with its own analog configuration.
     - ``drawn_core`` in ``signoff/pending``
   * - Trim step too coarse for the DAC's mid-scale error
     - LSB of 0.08 px against a 0.06 px limit with a DNL of 0.35 LSB at the 15 to 16 step.
     - costs margin
     - LSB near 0.05 px, range about -0.8 to +0.75 px, neighbouring codes checked. Sixteen
       mid-scale slices sit on the diode side, so code 16 matches exactly at every corner.
     - ``trimmed_offset``; ``tests/test_trim.py`` (16-unit bit 1.5 LSB short)
   * - Bandwidth corner and summer pole
     - The summer's diode pole near 100 kHz makes ff_hot the slowest corner.
     - minor
     - Summer at W/L 3 (see the second review), bandwidth read at every corner.
     - ``bandwidth`` at every corner
   * - CI time with planted faults
     - A fault aimed at ``held_trim_offset`` reruns 60 trim runs.
     - minor
     - Planted circuit faults will aim at short rows.
     - ``faults`` in ``signoff/pending`` until the faults are planted

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Summer diode out of saturation for one dim spot
     - ff_hot, one pixel at 1 nA: a diode of W/L 30 sits near 50 mV, under 2 UT, while the
       output device is saturated, so vC settles about 1 px low.
     - blocks
     - Summer at W/L 3 (17.25/5.75). At 1 nA and ff_hot the diode sits at 0.18 V, six UT.
       The case held for the plan, though smaller than estimated: with W/L 30 the diode sits
       at 92 mV and one 1 nA spot on pixel 16 reads 0.12 px lower (operating point at ff_hot
       on a scratch copy of the dim_scan deck).
     - ``dim_spot_position``: one 1 nA spot stepped across the pixels, judged on absolute
       position at every corner
   * - vc has a megohm output, with no DC load limit
     - A 10 Mohm tester input or 1 nA of leakage at vc moves the reading by 0.4 to 0.9 px,
       and a trim then corrects the tester.
     - blocks
     - vc is specified for capacitive loads only, with at most 10 pA of DC load. The tester and
       any ADC read it through a buffer that meets that limit.
     - ``vc_load_shift``: 10 pA on vc under one 1 nA spot, every corner; the port table of
       the README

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
     - The core is drawn (``layout/core.py``) and listed with its layout in place of pair,
       ladder and summer, and has its own analog configuration.
     - ``drc``, ``lvs`` and ``core_straddle_linearity`` in ``signoff/core.toml``;
       ``straddle_linearity`` on the extracted core in ``signoff/icentra.toml``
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
     - Planted circuit faults aim at short rows. The TIA fault fails ``tia_phase_margin``.
     - ``faults`` in both configurations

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

Review of the first landing
---------------------------

The landed channel was run in a clean clone and read as netlists and waveforms, and the next
plan (copy ratio 4, the drawn core, the model) was read by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A dark photodiode node rests at vdd
     - scan at tt, a 10 nA spot hopping pixels: the new node must fall about 0.7 V before its
       mirror conducts, and vC dips 2.4 px for about 25 us. No row sees it.
     - costs tracking
     - Benches ``large_step`` (dark to 10 nA and to 1 nA beside a steady spot) and ``spot_hop``
       print the settling time to 0.1 px and the largest excursion, recorded as goals and shown
       in the datasheet. The dark clamp (a leaker into the first-stage output and a weak clamp
       from ph to vref, four devices a TIA) was taken, because it shortens both and costs no row
       (``doc/dark_clamp.md``).
     - goals on ``large_step`` and ``spot_hop``; every row that the TIA bears on
   * - Bandwidth set by the copy ratio against the 1 pF load
     - bandwidth at ff_hot: 35.5 kHz with m = 2 against 55 to 61 kHz in the reference paper at
       the same 11.6 nA.
     - costs the stretch
     - m = 4, M6 as four separate 3/3 instances. Diffusers swept again at the new tail
       current, where 1.5 times the input's strength stays the best.
     - ``bandwidth_stretch`` at every corner; project row ``bandwidth_low_light`` (2.2 nA,
       at least 8.6 kHz)
   * - The core's schematic can't be read once pair, ladder and summer leave the list
     - With ``cells/{cell}.spice`` alone the core finds no ladder, and LVS refuses the wire
       capacitors ``cw_vc`` and ``cw_vcd``.
     - blocks rows
     - The core has its own ``[[cell]]`` entry whose schematic lists core, pair, ladder and
       summer, and every wire-load capacitor under the core is gone.
     - ``lvs`` and ``spec`` in ``signoff/core.toml`` and ``signoff/icentra.toml``
   * - The trim bench is wired to the schematic core
     - The trim deck includes ``cells/core.spice`` and probes the summer's ``xm4``, which the
       flat extracted core renumbers, so all 60 trim runs fail.
     - blocks two rows
     - The trim deck includes only ``cells/centroid.spice``, the bench lists bias, tia, core and
       trim_dac, and the mismatch check probes the first TIA's M5.
     - ``trimmed_offset`` and ``held_trim_offset`` on the extracted core;
       ``tests/test_trim_bench.py``
   * - The model's pair split depends on its tail current
     - two_spot at ss_cold with m = 4: the pfet leaves weak inversion at a few nA a square, and a
       split fitted at one tail current loses the term that cancels the shape error.
     - blocks the model row
     - The split's atanh is a fifth-order polynomial in vC minus the tap whose coefficients are
       polynomials in the log of the tail current (five tails, 4 nA to 360 nA) plus a term in
       the tap, fitted over every pixel's own tap.
     - ``model_agreement`` at every corner
   * - The model's block fits have no pair or summer once the core is drawn
     - The extracted netlist holds one flat core, so a fit deck that instantiates pair or
       summer stops.
     - blocks the model row
     - The model bench feeds one tail at a time, holds ndiode and joins vcd to vc with sources,
       sweeps vc 8 px either side of the tap and reads the split from the ndiode and vcd
       sources. The summer's ratio comes from the same ports with every tail dark.
     - ``model_agreement``, ``model_summer_ratio``
   * - A circuit fault can't fail a gap that the model refits
     - Diffusers drawn 2.5/0.5 instead of 7.5/0.5: the refitted model follows the transistors
       and nothing fails.
     - blocks the faults check
     - The model bench prints its fitted copy ratio, pair slope and summer ratio and the model's
       worst two-spot error over separations up to 8 px and ratios 1/9 to 9. Project rows hold
       the copy ratio, the summer ratio and that error.
     - ``model_copy_ratio``, ``model_summer_ratio``, ``model_two_spot``; planted fault
       ``tia_m6_three_units`` (M6 as three units) fails ``model_copy_ratio``

Review of the drawn core and the model
--------------------------------------

The channel with its core drawn and its model was run in a clean clone and set against cases
the project did not hold, and the plan for the whole channel drawn and the window mode was read
by a reviewer who had no part in it. The first three findings come from those runs, the last
three from the reading.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - The crossings predate the dark clamp
     - ``doc/crossings.md`` read the TIA's margin at 80.6 to 83.5 degrees, while the dark clamp
       added later moved the worst margin at the sign-off corners from 78.8 to 75.3 degrees.
     - stale record
     - ``make crossings`` runs again on the channel as drawn, every block from its extraction,
       and the record is rewritten from that run.
     - ``doc/crossings.md``
   * - A centred spot is not nulled by the uniform trim
     - Twenty samples at tt: the offset of a centred spot minus the offset under uniform light
       has a sigma near 0.1 px and reaches 0.26 px, because uniform light averages all sixteen
       pairs' offsets while a spot sees two to four.
     - costs tracking accuracy
     - The trim bench reads a spot on pixels 8 and 9 at 10 nA each at the held code on every
       sample and prints its offset. A smaller pair offset is the lever if the figure is to
       fall, and no attempt was made in this change.
     - stretch row ``centred_spot_offset`` (three sigma of 20 samples, every corner) with its
       goal; the datasheet's trim section
   * - Two spots far apart exceed 0.5 px
     - Two spots 13 to 15 px apart with intensities 1 to 3 read up to 0.88 px from their
       intensity-weighted mean, because each pair is linear for about 8 px either side of its
       tap.
     - costs the headline
     - The table states the weakness in a stretch row. The window mode is the product's answer:
       the microcontroller writes a window around the tracked spot, and every pixel outside it
       steers its copy into vss.
     - stretch row ``two_spot_wide`` (70 nA on pixel 2, 10 to 90 nA on pixel 15); row
       ``window_rejection`` (50 nA on pixel 8, a 90 nA stray spot on pixel 15 and then on pixel
       1, window 5 to 11, written by the register in the run); the model's window record
   * - A PMOS pass on M6's gates is in weak inversion at ss_cold
     - Bandwidth at ss_cold and 11.6 nA: a pass on the gates would see only 0.84 V of drive and
       put a pole near 5 kHz on M6's gates.
     - blocks the bandwidth row
     - Each TIA steers M6's drains into the tail or into vss through a PMOS pair (M13, M14)
       whose sources sit at the tail's level, with a local inverter. M6's gates are never
       switched, so M5 and M6 stay biased while the pixel is shut.
     - ``bandwidth`` and ``bandwidth_stretch`` with the steering in place; row
       ``disabled_pixel_leak``; stretch row ``enable_return`` (pixel 12 enabled under 100 nA,
       every corner)
   * - The TIA's circuit faults stop testing once the TIA is drawn
     - Both TIA faults patched only the schematic, while signoff simulates the extraction of the
       unpatched layout.
     - blocks the faults check
     - Each fault patches ``layout/tia.py`` and ``cells/tia.spice`` alike, with a ``build`` line
       that redraws the TIA, so LVS matches and the extraction carries the slip.
     - ``faults`` of ``signoff/icentra.toml`` (``tia_load_swapped``, ``tia_m6_three_units``)
   * - Ideal wire capacitors remain in the drawn top's schematic
     - LVS of the drawn channel against ``cells/centroid.spice``, which held ``cw_vref``,
       ``cw_nbias`` and ``cw_ncas``.
     - blocks the channel row
     - ``cells/centroid.spice`` holds instances only. The top level's wire loads sit in
       ``benches/centroid_wires.spice``, which only the models configuration's decks include,
       written by ``make wires`` from the extraction of the drawn channel less each block's own.
     - ``lvs`` and ``channel_function`` of ``signoff/channel.toml``

Review of the window mode and the readout plan
----------------------------------------------

The channel with its window mode was read for what a sensor needs around it: an ADC on its
output, a router for its supplies, and the far-spot weakness that the window mode leaves.

.. list-table::
   :header-rows: 1
   :widths: 14 30 10 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - vC can't be sampled by a microcontroller's ADC
     - A SAR ADC samples vC with 5 pF left at 0 V by its last conversion. vC holds about 2.1 pF
       behind 23.5 Mohm (``vc_load``, one 1 nA spot, ff_hot), so charge sharing pulls it down by
       about 0.3 V, some 20 px, and the loop takes tens of microseconds to return.
     - blocks the product's use
     - A buffer per channel (``cells/buffer.spice``) drives ``out``. A low-Vt PMOS pair in its
       own well follows vC on a 32 uA tail, and an NMOS pass device under ``oe`` gives the line
       to one channel at a time, so several channels share one ADC pin. Its bias is one more
       branch of the bias block.
     - rows ``readout_sample`` (ten conversions at 100 kS/s, 2 us samples, 5 pF precharged
       alternately to 0 V and vdd, spots on pixels 3 and 12) and ``readout_switch``; row
       ``buffer_settle`` of ``signoff/buffer.toml``
   * - The LEF's supplies can't be reached by a router
     - vdd and vss were 0.3 um met2 stubs at one corner of a 733 um macro, with no USE, and no
       pin had a DIRECTION.
     - blocks integration
     - vdd and vss are straps along the macro on met4, tied to the blocks' rails, with USE POWER
       and USE GROUND. Every other pin has its DIRECTION and USE, set through Magic's port class
       and use in ``layout/lef.tcl`` (``out`` a tri-state output).
     - signoff's LEF check and the LVS of ``signoff/channel.toml``; the README's pin table
   * - Enabling a buffer puts its input pair's charge back onto vC
     - ``readout_switch`` from the channel on pixel 3 to the one on pixel 14. With the output
       stage off the follower's loop would be open, its feedback side would sit at the other
       channel's level, and on enable 12 to 21 fC would return to vC.
     - blocks ``readout_switch``
     - The loop is closed on an internal node, drv, that the pair's output always drives. The
       pass device sits between drv and the line, so a disabled buffer keeps following its own
       vC. The pair's well is held by a follower of vC of its own rather than by cs, so the
       step of cs when a sampling kick turns the feedback side off does not couple onto vC.
     - row ``readout_switch`` (both ways, 10 nA and 1 nA spots, the line against the newly
       enabled channel's undisturbed reading and each vC against its value before the switch)
   * - Weaker diffusers count their own mismatch divided by the strength
     - Diffuser strength 0.5 to 0.75 on the 20 samples: at 0.5 the diffuser term alone gives
       0.53 px at three sigma before any buffer, and holding today's offset would put about
       2.5 pF more on vC.
     - blows the offset budget
     - No change. The diffusers keep their strength, and the window mode is the lever for far
       spots. A future change of slope must budget the diffusers' mismatch divided by the
       strength and count their gate area on vC.
     - no row, because nothing changed; ``untrimmed_offset`` and ``bandwidth_stretch`` hold the
       present design
   * - The DAC's step grows as the pair's gm falls
     - ``trimmed_offset`` after any change that lowers the pairs' summed gm: at strength 0.5 one
       code grows from 0.05 px to about 0.09 px.
     - costs margin on ``trimmed_offset``
     - No change of the pair's slope was made. A future one rescales the DAC unit through its
       own diode and keeps the unit's area.
     - ``trimmed_offset`` and ``dac_step_linearity`` as they stand
   * - A diffuser strength chosen on cases the rows don't test
     - The trade table quoted the pair's own curves at pixels 2 and 15, while transistors read
       up to 0.89 px for spots 13 to 15 px apart.
     - could fail a row
     - No strength was chosen in this change. The datasheet states the window-off mode's limit
       from transistor runs at ss_cold, the worst corner of ``two_spot_error``, at every
       separation from 1 to 15 px and ratios 1/9 to 9, beside the model's curve.
     - ``doc/records`` (``make records``) and the datasheet's two-spot section

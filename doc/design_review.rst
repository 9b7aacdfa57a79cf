Design review
=============

The plan was reviewed twice before and during the first circuit work. Reviewers
who had not written the plan worked concrete cases through it by hand, and each
finding below was either fixed in the plan or the circuit, or is held open on
the pending list. The last column names the bench or run that shows the case.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Comparator sign. The top plate rises above VCM when the trial level is
       above the input, so taking cmp = 1 as "inp above inn" and keeping the
       bit on it reads 0.30 V as 255 and 0.90 V as 0.
     - serious
     - cmp = 1 when inp is below inn, which means the input is above the trial
       level, and the logic keeps the bit on cmp = 1.
     - conversion bench, levels_typical and levels_corners
   * - 2
     - Noise in the trim search. One ramp per trial at 0.6 mV of comparator
       noise leaves the trimmed offset 1.5 to 1.9 mV off before drift, and a
       bitwise search can end one step plus half a reading quantum away.
     - serious
     - Comparator noise designed for 0.3 mV rms, eight staggered ramps per
       trial, a final neighbour check, and a noise line in the offset budget.
     - comparator_noise bench; the trim program and offset_trimmed row are
       not built yet (signoff/pending)
   * - 3
     - Noise and the self-test verdict. At 0.6 mV noise good parts fail DNL
       often enough to leave about 41 of 50 matches, and a stuck-at-pass
       self-test scores 50 of 50 on trimmed good parts.
     - serious
     - Noise target as in 2, window edges on ramp samples, trimmed instances
       compared with a direct computation, and failing instances in the logic
       bench for each detector.
     - not built yet: self-test, bist bench (signoff/pending)
   * - 4
     - Trim drivers gated by convert. The bank's far plates float while the top
       plate is reset, so a trim code moves the trip point by nothing.
     - moderate
     - The trim inverters are always driven; only their inputs move, from
       10000 while sampling to the code while converting.
     - trim bench, trim_step and trim_range; the sequencer's half-cycle checks
       in the logic bench
   * - 5
     - Trim capture wraps. A wrapping (2+m)-bit counter reads a late part as
       early, and a ramp from 0 V shows no transition for an early part.
     - moderate
     - The first-transition position comes from a sample counter that does
       not wrap over the ramp, and each search ramp starts 4 LSB below the
       ideal first transition.
     - not built yet: trim program and self-test logic (signoff/pending)
   * - 6
     - Settling at the slow corner with capacitors high. A 40 kohm MSB driver
       has no margin to 0.1 LSB in 417 ns, and an unspecified VCM source
       takes about 3 pC on a full-scale step.
     - moderate
     - Budgets at cap high, MSB driver under 32 kohm, VCM and VREF through
       100 ohm from the bench, VCM path inside the sampling time constant.
     - settling bench at ss_n40C_1v62; conversion bench at every corner
   * - 7
     - Transmission-gate dead band. At ss, -40 C and 1.62 V both LVT devices of
       a gate are near threshold at 0.9 V, so a full-scale step alone passes a
       path that misses 0.25 LSB for a step ending near mid-range.
     - moderate
     - Gates sized at 0.9 V, and the settling bench takes the worst of the six
       steps between 0 V, 0.9 V and 1.2 V.
     - settling bench, sampling_settling
   * - 8
     - MIM terminals. With the met3 plate on top, 256 plates of about 0.44 fF
       to substrate hang on the comparator input, and LVS would not see it.
     - moderate
     - The capm plate (c0) is on top and met3 on the bit lines.
     - the array netlist; LVS of the drawn array is not built yet
       (signoff/pending)
   * - 9
     - CI time. Without a runtime budget the sampled rows and faults come to
       about 300 heavy runs.
     - moderate
     - A runtime table per bench, the trim step from five bit weights, and
       faults aimed at short benches.
     - the run time printed at the end of ``make test``

Second review
-------------

Four more cases came from a second reading of the plan. We ran the shortest
simulation that shows each one where its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The top switch's PMOS well tied to VCM. With vin near 0 V the first
       trial lifts the top plate to about 1.5 V, 0.6 V above that well. The
       sampler alone at ff_85C_1v98, top plate driven from 0.3 to 1.5 V, drew
       283 nA into the well. At that current two half cycles would take about
       20 LSB of charge off the floating top plate, so low inputs read high.
     - serious
     - The well is tied to VDDA, which leaves every junction on the top plate
       reverse-biased by 0.48 V or more (6 pA at 1.5 V). The PMOS is 3/0.35 um
       for 8.8 kohm at ss, -40 C, 1.62 V with the body effect of that well.
     - top_plate_droop, a row of our own configuration at all three corners
   * - 2
     - The trimmed-offset budget leaves out the top switch's charge injection
       and its drift. The trim bench, run at tt over the six crossings of 1.62,
       1.8 and 1.98 V with -40, 27 and 85 C, puts the mid-code offset of the
       whole path between -1.45 and -2.65 mV against -1.80 mV at 27 C and
       1.8 V. That drift of up to 0.85 mV is above the 0.8 mV line that the
       budget gives the comparator alone.
     - moderate
     - The trim bench measures the offset and the bank weights through a real
       sample-to-convert sequence of the whole macro, top switch included.
       The drift term and the budget line go into the model.
     - trim bench for the transistor offset; offset_trimmed waits for the
       model (signoff/pending)
   * - 3
     - The self-test has no defined first ramp sample and no port for its
       results. A conversion already in flight when test rises is counted as
       ramp sample 0 by the logic and not by the tester, which moves the
       reference by 0.25 LSB, and production can't read the flags or the
       first-transition position.
     - serious
     - Ramp-start input, short/full select, and outputs for the flags, the
       position and completion. The first counted conversion is the first one
       sampled after ramp start.
     - not built yet; the rule is in the self_test row of signoff/pending
   * - 4
     - The 48-of-50 self-test row holds only good trimmed parts, so a detector
       that never flags, or a DNL window wrongly 1 LSB wide, still scores 50
       of 50.
     - serious
     - About half of the 50 counted instances carry seeded offset, INL and DNL
       errors spread on both sides of each limit.
     - not built yet; the rule is in the bist_bench row of signoff/pending

Review of the first circuit
---------------------------

The first whole converter was read again from its netlists, the conversion
waveforms at tt and a clean clone (cases 10 to 13), and a reviewer then read
the changed plan against the circuit as built (cases 14 to 18). Case 10 was
shown by conversions at levels a quarter LSB inside code edges, and case 14 by
40 mismatch draws of one 2 x 2 um unit.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Kickback on one input. Each rising comparator clock pulls the floating
       top plate down about 2.2 mV within 10 ns while inn, on the decoupled
       VCM node, hardly moves. The in-situ trip point sat at +2.2 to +2.5 mV,
       so levels at code centres read one code high at 2 of 8 levels at tt
       and 4 of 8 at ff, and the trim range kept 1.5 codes on its low side
       at ff.
     - serious
     - inn on a held plate that is sampled on VCM like the top plate and
       floats while converting, so the kick reaches both inputs alike.
       Targets: trip within 0.5 mV of zero at mid-code, code error 0 at
       every corner, ideal trim code mean and 3 sigma within codes 4 to 27.
     - conversion bench at every corner; trim bench trip points (trip_mid
       row) and ideal code
   * - 11
     - ``make typical`` in a clean clone printed the largest code error but
       no codes, and exited with an error because model_agreement had no
       figure yet.
     - moderate
     - The target prints each level with its code from the bench's own log
       and exits on whether the conversion ran.
     - ``make typical`` in a clean clone, and with a broken netlist (exit 1)
   * - 12
     - Analog power clipped the VCM source's sink (0.036 uW at tt) to zero.
       A source that sinks charge stands for a buffer that burns power to
       do it.
     - moderate
     - Each source's mean power counts at its absolute value.
     - tests/test_power.py (sinking source); analog_power
   * - 13
     - Once the array is drawn its schematic is no longer simulated, so a
       planted fault in the array's schematic (an MSB group one unit short)
       would go uncaught.
     - moderate
     - The model-moving fault goes into a block that stays schematic: the
       MSB driver's pull-up on VDDA.
     - fault_msb_pullup_vdda on signoff/pending until the model exists
   * - 14
     - DNL on a mismatch six times too small. The kit's reference MIM model
       varies each unit by 2.8% over the square root of its area, 1.4% for
       a 2 x 2 um unit, which gives 0.23 LSB sigma at mid-code and about
       0.6 LSB on the worst of 60 instances.
     - serious
     - 4 x 4 um unit (0.7% with that model), blocks resized to it, one
       extracted device a unit. Note that the kit's combined models, which
       the sign-off simulates, carry 0.47% over the square root of the
       area, so the array bench reads 0.10% a unit.
     - array bench (array_dnl, unit_sigma) on the extraction at every corner
   * - 15
     - A held plate of one large MIM does not track the array's units over
       the capacitor corners (ratio 1.006, 1.053 and 0.929 at tt, ss, ff),
       which leaves 0.1 to 0.3 mV of a 2.2 mV kick. During a decision the
       top plate reaches the rails through the drivers while a held plate
       does not.
     - serious
     - The held plate is built from the array's own 4 x 4 um unit and
       carries a copy of the trim bank's load. It is accepted on the in-situ
       trip point at 127 to 128 and 63 to 64, trim codes 0, 16 and 31.
     - trim bench trip points on the nominal instance at every corner
   * - 16
     - Drift measured on the nominal instance stands for no seeded one. The
       latch pair's mismatch is referred to the input through a first-phase
       gain of 12 to 24 over supply and temperature, so the worst of 20
       instances drifts about 0.45 mV more than the nominal one.
     - serious
     - Drift measured on every seeded instance at the two points that bound
       it, which a nine-point sweep of the nominal instance names.
     - offset_drift row of our configuration; ``make drift``
       (doc/drift.rst)
   * - 17
     - CPU of the offset searches. One search took about 30 s at tt, so
       eleven searches a trim run would take 5 minutes and CI about an hour
       on 8 cores.
     - serious
     - One full search at 27 C and 1.8 V and two short drift searches in
       one ngspice process, the bank read in the charge domain.
     - cpu_s printed by the trim bench; the time of ``make test``
   * - 18
     - A trim bank bit one unit short, offered as the model-moving fault,
       moves no row (steps of 0.39 and 1.17 mV against the 2 mV row). A unit
       moved between the MSB and b6 in the layout passes LVS, which merges
       parallel capacitors within 1%.
     - serious
     - The model-moving fault is the MSB driver's pull-up on VDDA (the MSB
       weighs about 1.5 times its value). The layout fault moves an MSB
       unit onto b6, whose 64 units change by 1.6%.
     - array_msb_unit_moved fault (LVS of the drawn array);
       fault_msb_pullup_vdda on signoff/pending

Review of the held plate
------------------------

Before the held plate was built, two reviewers who had not worked on the
circuit read the plan's changed blocks, each on its own, against the netlists
of the first circuit (sampler, comparator, DAC driver, mux, array netlist and
layout script, trim and conversion benches). Cases 19 to 27 come from the
first and cases 28 to 31 from the second, where they add to the first's. The
first simulated case 19 on its own deck with the schematic array and the old
switch sizes at ss, -40 C and 1.62 V. The second simulated cases 28 and 29 on
a lumped stand-in for the array (two bit groups with driver resistors and the
extracted top-plate parasitic) with the real comparator. Neither ran a
sign-off bench.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The kick is only partly cancelled. With the held plate's bottom plates
       on vss, top minus ref was -0.18 to -0.22 mV 10 to 30 ns after the clock
       edge at trial 10000000 (against -0.61 mV with inn on vcm) and -0.08 to
       -0.10 mV at trial 01000000. The top plate reaches the rails through
       the drivers (PMOS 7.4 to 26 kohm, NMOS 1 to 2 kohm), the held plate
       does not, so the residual depends on the code.
     - moderate
     - The held plate's bit lines reach the rails through copies of the
       driver devices, so both plates see the same impedance during a
       decision.
     - trim bench trip points at 127 to 128 and 63 to 64 (trip_mid and
       trip_quarter rows) at every corner: -0.016 mV and at most 0.094 mV
       on the extracted array
   * - 20
     - No row gated the in-situ trip point. The trim bench printed it, but a
       residual of half an LSB would still have passed CI, and
       levels_corners allows a code error of 1.
     - serious
     - Project rows hold the trip points at mid-code within 0.5 mV of zero
       at every corner, and the conversion's code error at 0.
     - trip_mid, trip_quarter and levels_exact rows of signoff/piert.toml
   * - 21
     - Droop and kick were checked only at the first two decisions, and the
       top_junction bench read the top plate alone with the comparator
       clock stopped. Junction leakage is negligible (about 1 fA), but the
       difference of the two plates over eight decisions was not measured.
     - moderate
     - The top_junction bench reads v(top) - v(ref) with the comparator
       clocked through all eight decisions, from just before the first
       decision to the last.
     - top_junction bench (top_plate_droop row): 0.0004 LSB or less at tt,
       ss and ff; 2.37 LSB at the ff, 85 C, 1.62 V crossing, mended in case
       36
   * - 22
     - The sample clock chain loses its order. A top switch sized for 15
       kohm against 10.4 pF, with its copy on the same phase, loads the
       early phases five to eight times more, and the top PMOS turns off
       late in a slowed edge, against a margin of 0.25 ns at ff and 0.63 ns
       at ss.
     - serious
     - The early stages grow with the switches and the slow stage's
       channels go to 2 um. Both top gates reach their rail 0.61 ns (ff) and
       1.73 ns (ss) before the first bottom gate leaves its rail, with the
       extracted array.
     - settling bench at ss; conversion bench at every corner; sample_lead
       bench at every corner
   * - 23
     - A held plate drawn outside the array would not be extracted. It
       would lack the top plate's 179 fF of parasitic (1.7%), sit on another
       gradient with no dummy ring, and have no LVS.
     - moderate
     - The held plate is a second instance of the drawn array, so both
       plates are simulated from the same extraction.
     - array LVS and extraction; trim bench trip points
   * - 24
     - The trim bank and its copy. A 0.8 mV step on 10.6 pF needs about
       7 fF a bank LSB, so the bank and its copy are about 220 fF each. A
       copy tied straight to the rails would be stiffer in the kick than the
       real bank behind its minimum inverters.
     - minor
     - The copy's far plates are driven by copies of the bank's inverters
       held at 10000, with the same terminal orientation. The bank's LSB is
       one 7.81 fF vpp unit, a step of 1.0 mV at tt, because with 0.8 mV
       steps the ideal code's mean less 3 sigma would fall near code 2 at ff
       (offset sigma 3.1 mV).
     - trim bench (trim_step, trip points at codes 0, 16 and 31)
   * - 25
     - The held plate's kT/C (about 22 uV at 85 C, 31 uV for the pair with
       the top plate) is missing from the noise figure, because
       comparator_noise drives inn from an ideal source.
     - minor
     - The held plate is a whole second array, and its kT/C is stated in
       piert_cdac and beside the noise figure in the README.
     - comparator_noise bench, with the stated sum in the README
   * - 26
     - The VCM decoupling (2.4 pF) was sized for the old array. A full-scale
       step at the start of tracking pushes about 12.5 pC into vcm, which the
       bench's 100 ohm source hides.
     - minor
     - Kept at 2.4 pF. An error on vcm at the sampling instant reaches the
       top plate and the held plate alike, and vcm has settled long before
       the first decision.
     - settling bench at ss; conversion bench at tt (analog_power)
   * - 27
     - The sizing comments of the resized blocks still quoted the 2 x 2 um
       figures (1.44 pF, 55 kohm, 32 kohm, 0.44 fF a unit).
     - minor
     - Each reason is rewritten with its device.
     - reading of the netlists
   * - 28
     - Kickback follows the drivers' state. With PMOS pull-ups at the 9 kohm
       MSB budget the top plate holds only about 0.6 pF on the kick's time
       scale, so the trip point at tt moved from 0.29 mV with every bit
       down to 1.29 mV with every bit up, against a held plate that always
       shows its whole capacitance. This is a code-dependent threshold, which
       the trim cannot remove.
     - serious
     - The held plate's bit lines sit on copies of the drivers' output
       pairs, and the trim bench measures the trip point on DAC patterns 255
       and 127 beside the MSB and quarter trials.
     - trip_spread row (trim bench, nominal instance, every corner): 0.28,
       0.25 and 0.25 mV at tt, ss and ff on the extracted array
   * - 29
     - The top switch's copy keeps another share of the channel charge than
       the top switch: top minus ref moved by -0.004 to -0.165 mV over the
       supply and temperature box at tt and ff, a pure offset whose spread
       counts against the drift.
     - moderate
     - Both switches are driven from the same gate nets and both plates are
       the same extracted array. The nominal instance's drift over the nine
       points of the box is 0.047 mV or less at tt, ss and ff (doc/drift.rst),
       and the trim bench's drift searches measure every seeded instance.
     - offset_drift row (every seeded instance, every corner)
   * - 30
     - The in-situ searches covered only the MSB and quarter trials, each
       with one bit up, which is the mild case of case 28, and the
       conversion's levels at code centres leave 2.3 mV of margin.
     - moderate
     - Searches on DAC patterns 255 and 127, and the spread of all four.
     - trip_spread row
   * - 31
     - The comparator bench keeps inn on the 100 ohm VCM source, so the trip
       point it prints is not that of the held plate. resolve_ns is not
       affected.
     - minor
     - None in the comparator bench, which judges resolve time and noise of
       the comparator alone. The trim bench measures the trip point with the
       held plate.
     - trip_mid and trip_quarter rows

Review of the self-test and the model
-------------------------------------

Once the self-test, the logic's top and the model were built, a reviewer who
had not worked on them read the RTL, the model and its testbenches, and the
logic bench against the specification, the plan and the reference paper ("A
built-in self-test for the static parameters of an ADC using a transition
detector", Section II). The reviewer ran model instances through the RTL in
Icarus, and 13 single-change copies of the RTL through the logic bench. The
production trim and the bist bench were not built yet and were not reviewed,
and no transistor bench was run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Four missing codes pass every detector. With the MSB 4 LSB light,
       codes 124 to 127 are missing (INL -3.94 LSB, DNL -1), yet the jump
       from 123 to 128 leaves the two LSBs on the next expected code, and
       the reference counter repeats every 4 LSB, so every later transition
       lands in a window. The same held at -3.8, -4.2 and -8 LSB and on 8 of
       8 noise seeds.
     - moderate
     - The IFO detector also checks the whole code at the top: code 255 must
       not show before sample 1031 (254.75 LSB) of the full ramp. The
       comment on flag_transition now says that it marks one missing code
       only.
     - logic bench case "codes 124 to 127 missing", which fails without the
       fix
   * - 33
     - The DNL window is not exact. A code 1 + d LSB wide fails the DNL
       detector at 2 of 10 ramp phases for d = 0.3 either way, 6 of 10 for 0.4 and 8
       of 10 for 0.45, while the direct computation passes it. Intervals of
       3, 4 and 5 samples pass every code within 0.25 LSB and fail every
       code at 0.5 LSB or more. Between them the ramp's phase decides.
     - moderate
     - None possible at m = 2, because the transitions fall anywhere between
       ramp samples. The offset and INL windows are exact. The bist bench
       keeps its drawn DNL errors outside 0.25 to 0.75 LSB, and the
       limitation is listed in signoff/pending.
     - bist_agreement; signoff/pending
   * - 34
     - The plan's comparator noise target of 0.3 mV is too loose for the
       self-test. Over 50 instances with the array's mismatch and a trimmed
       offset, good parts failed DNL 0 times at 0.16 mV rms, 2 at 0.20, 3 at
       0.23 and 14 at 0.30, because one noise-moved first appearance of an
       uneven code gives an interval of 2 or 6 samples.
     - moderate
     - None in the circuit, whose .noise estimate is 0.159 to 0.225 mV over
       the sign-off corners. At the ff estimate a population of good parts
       would lose about 3 of 50 to DNL, so the bist row's margin rests on
       the typical noise.
     - bist_agreement at tt with the tt estimate; comparator_noise
   * - 35
     - The logic bench did not cover the DNL counter's hold at 11. A copy
       that counts down again after 11 passed the bench, and misses a code
       2.75 LSB wide.
     - minor
     - A logic bench case with code 127 2.75 LSB wide.
     - logic bench case "code 127 2.75 LSB wide"

Checked and found sound by the reviewer: ramp start at 14 offsets around a
sampling instant (the first counted conversion was always the first one
sampled after the rise), back-to-back ramps without reset with the trim code
changed between them, completion, a code toggling at its edge, one missing
code, the final code, a converter that never leaves code 0, the offset and
INL windows for noise-free transitions, the position counter's saturation at
63, the ramps' start levels and lengths against the ramp runner, both ends of
the trim range (positions 3 and 29 at -16 and +15 mV), the model's equations
against the way its parameters are measured, the model's ideal transitions
at k LSB where the self-test expects them, and the drift plane, which stays
within 0.16 mV of every point of the nine-point sweep. Of the 13 single-change
copies of the RTL, only that of case 35 passed the logic bench (two more passed
but change no verdict).

Review of the top switch and the sign-off time
----------------------------------------------

After the crossings run, a reviewer who had not worked on the circuit read
the specification, the plan's steps for the top switch and the sign-off's
CPU time and the circuit as built, and checked the ways to mend the top
switch on operating points of the kit's models. No sign-off bench was run in
the review. The figures in the Covered by column come from the benches named
there, and the CPU figures from the clean-clone CI run of 74ee3f5.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - Two ways to the leakage cannot work. A standard-threshold PMOS of
       9/0.35 um leaves the sampling path on the NMOS at ss, -40 C, 1.62 V,
       and two LVT devices in series leak 3.8 nA at ff, 85 C, 1.62 V against
       the 0.4 nA that the row allows. A gate pumped beyond vdda needs a new
       self-biased circuit.
     - serious
     - An LVT PMOS of about 23/1 um or VCM at 0.75 V. Both passed with under
       a tenth of the row to spare at the ff corner's low capacitors, so the
       PMOS is 23/1.5 um and the NMOS beside it 10/0.15 um, which conducts
       at ss (doc/design_notes.rst, Circuits).
     - top_plate_droop_low_supply row: 0.022 LSB; sampling_settling at ss:
       0.0005 LSB; the crossings' top_junction and settling benches
   * - 37
     - The longer switch loads early_n several times more, so the bottom
       gates start to open earlier against the top gates, and the sampled
       charge depends on the input.
     - moderate
     - The chain's first stage grows with the switch (12/24 um) and the
       second with the NMOS (1.68/3.36 um).
     - sample_lead_pmos and sample_lead_nmos rows (0.3 ns at least) at
       every corner and at the crossings: at least 0.61 ns (ff), 0.98 ns
       (tt) and 1.75 ns (ss)
   * - 38
     - VCM is written as 0.9 V in six places, eight with the sample_lead
       and top_switch decks. If it moved and one were missed,
       comparator_resolve and the droop rows would be measured at the old
       common mode.
     - moderate
     - VCM stays at 0.9 V, since the mend keeps it. The command benches and
       the datasheet take it from piert.bench.VCM, and a unit test holds
       every deck's VCM source and vcm parameter to that value, so a change
       that misses one place fails.
     - tests/test_common_mode.py
   * - 39
     - The CPU targets do not close with the savings listed. A search
       transient cost about 4.4 s under load, the conversion bench's
       eight-level transient alone about 350 s, and each bist run repeated
       the nominal block runs (about 13 s of transients). A shared process
       and a narrower span give about 135 CPU minutes for make test, against
       about 110.
     - serious
     - Profile first, then fewer and cheaper transients: an interpolated
       search on the latch's regenerative drive (9 to 13 transients a trim
       run instead of 21 to 23, within 0.007 mV of fine bisections), bank
       and DAC weights from one AC run of the netlist's capacitances in the
       trim and bist benches, and cheap nominal block runs in bist. The
       profile also found every numpy import starting an OpenBLAS thread a
       core, which piert now holds to one.
     - make test's printed CPU minutes: 41.9 (210 before); trim runs 10.8 to
       20.8 s and bist runs 4.9 to 7.0 s

Review of the drawn comparator
------------------------------

Before the comparator was drawn, a reviewer who had not worked on the circuit
read the plan's step for its layout against the circuit and the kit's
matching models, by hand. The same reviewer changed the row after reading the
gain trim's plan, so the row below stands as changed. The figures in the
Covered by column come from the comparator configuration's sign-off run in
the clean-clone CI run of 2406a74.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - The drawn comparator's matching rules move no simulated figure,
       because the kit draws mismatch at random whatever the placement,
       while any wiring imbalance lands whole on the trip rows. About 0.5 fF
       more on one latch node takes the 0.5 mV trip window, and trim_centre
       keeps 0.75 mV at ff. A crossing of the cross-coupled wires drawn once
       puts one net on met2 over the other.
     - moderate
     - Changed. The cross-coupled pairs cross the axis with each net half on
       met3 and half on met4, and the core is drawn as its own mirror image.
       The comparator_trip bench holds the extracted cell's nominal trip
       point alone to 0.1 mV at every corner and prints the capacitance
       differences of op and on, xp and xn, opb and onb, inp and inn beside
       it.
     - comparator_trip_nominal in signoff/comparator.toml: +0.017, +0.017
       and +0.014 mV at tt, ss and ff, with op and on 0.047 fF and xp and xn
       0.058 fF apart

Review of the gain trim
-----------------------

A reviewer who had not worked on the circuit read the specification, the
plan's gain trim outline and the circuit, logic, production trim and bist
bench as built, by hand, with one operating point on the kit's models. The
plan carries each fix. The figures in the Covered by column come from the
benches named there, in the clean-clone CI run of 2406a74.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - The step and range targets contradict each other with four magnitude
       bits: 15 steps of at most 0.098% (0.25 LSB at code 255) reach 1.47%,
       under the 1.5% range. A 2 x 2 um MIM unit steps 0.106 to 0.111% (0.27
       to 0.28 LSB), and a 4.4 x 4.6 um vpp reaches only 1.14 to 1.39% in 15
       units.
     - serious
     - A 6-bit offset-binary code, 32 at unity, with 31 vpp units (7.8 fF)
       on each plate. The plan named the offset bank's unit, which is now
       the 2 x 2 um MIM and would miss the step, so the gain banks keep the
       vpp.
     - gain_step and gain_range at every corner (gain bench, 20 seeded
       samples): 0.194 to 0.233 LSB and 2.34 to 2.75% each way
   * - 42
     - A sign-plus-magnitude code breaks the production search, which sets
       bits from the MSB down and checks neighbours in code order. A part
       0.5% high clears the sign bit, keeps every magnitude bit, and the
       neighbour check picks code 16, 1.3 LSB early, so the final-code check
       rejects a good part.
     - serious
     - An offset-binary code that rises with the gain, decoded by the logic
       into the two banks' groups and latched as tracking starts.
     - search tests on the model with parts 0.5%, 1.4% and 2.6% off either
       way (tests/test_trim_program.py); logic bench over all 64 codes;
       bist instances across the range
   * - 43
     - Unselected bank units left floating while converting. At vin = 0 in
       the first trial each floating group sits about 0.57 V from vs, and
       its minimum LVT switch leaks about 40 pA at ff, 85 C. At unity all
       units float, about 0.6 nA on the top plate against the 0.3 nA that
       the 0.05 LSB droop row allows.
     - serious
     - No bank node floats while converting. A selected group is on vs while
       tracking and on vss while converting, and an unselected group is on
       vss in both phases through its own NMOS.
     - top_plate_droop and top_plate_droop_low_supply at gain codes 1, 32
       and 63 (top_junction bench)
   * - 44
     - The bist bench's INL failures are pure gain errors of 0.29 to 0.37%,
       inside the trim range, so production trims them to pass and the
       final-code check and the INL detector's fail side go unexercised. A
       reference error drawn through the model's vref moves the ramp with it
       and shows no gain error.
     - moderate
     - INL failures drawn as a bow of the sampled input with fixed end
       points, gain errors just inside the range's ends and 0.75 to 0.95 LSB
       beyond them, and a reference error apart from the ramp's volts.
     - bist_agreement (bist bench, 50 instances); gain_trimmed (trim bench)
   * - 45
     - Seen on transistors at tt: the first conversion after reset runs at
       unity gain whatever gtrim is, unstated in the README and datasheet.
     - minor
     - Both now say so.
     - logic bench, the first conversion after reset at unity

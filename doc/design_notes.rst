Design notes
============

Each failure met while building the converter, with its cause and the fix.
Figures are from runs of the named bench, on the schematic unless the extracted
array is named.

Circuits
--------

Top switch well
   The plan tied the top switch's PMOS well to VCM. The first trial lifts the
   top plate to about 1.5 V, which forward-biased that junction by 0.6 V and
   drew 283 nA at ff_85C_1v98 (sampler alone). The well now sits on VDDA and the
   PMOS is 3/0.35 um, sized at ss, -40 C, 1.62 V with the body effect. The
   top_junction bench keeps the case as the top_plate_droop row.

Sampling clock order
   With a four-stage clock chain the bottom switches began to open only about
   0.1 ns after the top switch at ff. A fifth stage, 1 um long, gives 0.25 ns at
   ff and 0.63 ns at ss. No figure had moved, so this is a robustness fix.

Comparator noise
   The first tail (1/0.5 um) and bare drains gave about 0.7 ns of integration at
   ss and an estimate near 0.41 mV rms. A 0.42/4 um tail and a 50 fF NMOS-gate
   capacitor on each drain stretch integration to 19 to 26 ns, and the estimate
   is now 0.16 to 0.23 mV over the three corners.

Comparator built-in offset
   The input pair draws its channel charge from the floating top plate while
   inn sits on the 100 ohm VCM source, which moves the trip point by +1.3 to
   +2.4 mV. The trim sign puts a higher code on a higher trip point, and the
   comparator bench measures about the comparator's own trip point.

Comparator tail in reset
   A tail that floated during reset charged up through the input device over
   microseconds, and the channel charge it returned moved the held top plate by
   0.06 LSB over a conversion at ff with the top plate at 1.48 V (top_junction
   bench). A minimum PMOS now holds the tail at VDDA in reset, so both input
   devices are off and the drift is 0.003 LSB. The mid-code offset at tt moved
   from -1.27 to -1.80 mV with it, and at mid-code trim the conversion now reads
   one code high at two of the eight levels at tt and four at ff, inside the
   1-code rows.

Droop read through the DAC step
   With the 4 x 4 um array the MSB step was still moving the top plate by
   about 0.4 mV 125 ns after convert rose, which the top_junction bench read
   as 0.437 LSB of droop at tt. The bench now reads from 400 ns after
   convert rises, just before the first decision, to the last decision, as
   the difference of top and ref, so it measures what the comparator sees
   over the conversion and no longer the DAC's settling. It reads 0.0003 LSB
   at tt on the extracted array.

Sample clock order with the larger switches
   The top switch grew to 9 um and gained a copy on ref, and the gap between
   both top gates reaching their rail and the first bottom gate leaving its
   rail fell to 0.24 ns at ff and 0.65 ns at ss. The slow stage's channels
   went from 1 to 2 um, which gives 0.61 ns at ff and 1.73 ns at ss
   (extracted array, 0.9 V input, own deck).

Comparator memory
   The NAND SR latch loaded op and on with gates whose state followed the
   last decision. The trip point moved by 0.40 mV (ss), 0.57 mV (tt) and 0.84
   mV (ff) between a prior decision of 1 and one of 0, and put the 63 to 64
   trip point at up to +0.48 mV at ff. Inverters now isolate the latch
   outputs from the SR latch, which is built of NOR gates. The trim bench
   reads a hysteresis of 0.008 mV at each corner. The inverters' crowbar
   current costs 0.03 uW at tt and 0.25 uW at ff.

Held plate driver copy
   A full copy of piert_cdac_driver on the held plate's bit lines added 85
   devices to every run. Only the output pairs are copied, in the state of
   the first trial (10000000), with their gates on the rails and the off
   devices kept for their junctions.

Trim step against the offset spread
   The bank was to keep a step of about 0.8 mV on the larger array. Seeded
   runs at ff showed 3.1 mV of offset sigma, and with 0.8 mV steps the ideal
   code's mean less 3 sigma would fall near code 2, outside the 4 to 27 that
   the trim_centre row holds. The bank's LSB is one 7.81 fF vpp unit, a step
   of 1.01 mV at tt, 1.11 mV at ss and 0.91 mV at ff (trim bench, nominal,
   extracted array). Half a step then takes 0.55 mV of the trimmed-offset
   budget instead of 0.4 mV, out of its 0.5 mV margin.

Trim bench run time on the larger circuit
   With the held plate's second array and its driver copies, one search
   transient took about 4.4 s of CPU on an idle core, most of it in loading
   the 220 transistors, and the trim bench about 700 s on the nominal instance
   and 150 to 200 s on a seeded one. Three attempts were made:

   - The KLU solver halved the time of one test transient but not of a whole
     run (332 s against 329 s at tt).
   - Steps of up to 5 ns instead of 2 ns found the same trip points within
     one search step (0.016 mV) at tt, ss and ff, and took 35 s instead of
     55 s for an 11-step search. Steps of 10 ns saved nothing more.
   - The decision is read 120 ns after the clock instead of 300 ns, the bank
     is held 100 ns a code while its weights are read, and the searches stop
     at 0.063 mV (full) and 0.031 mV (short).

   A seeded run now takes 78 to 142 s and the nominal one 260 to 310 s with
   eight runs at a time, so the 90 s aim stays open on the pending list.

   With the model's block runs and the production trim added, a fourth
   attempt took the KLU solver into the search deck again. On the larger deck
   with the extracted arrays it takes a fifth off each search (77 s against
   61 s for one seeded instance's searches), and the trip points land within
   one search step (0.031 mV) of the default solver's. A seeded run took 81 to
   92 s with eight benches running at a time.

   A fifth attempt replaced the bisections by an interpolated search on the
   latch's regenerative drive (see Interpolated trip-point search under
   Benches). A seeded run now makes 9 to 13 search transients instead of 21
   to 23, and took 14.6 to 27.0 s of CPU against 31 to 42 s for the same
   samples before, with two runs at a time (``signoff sim signoff/piert.toml
   trim --samples 4`` at tt, ss and ff, schematic blocks with the extracted
   array). Of a seeded run, the model's DAC weights transient and noise run
   take about 5 s and the bank's weights transient about 2 s.


Top switch leakage at fast, hot and low supply
   The crossings run found top_plate_droop at 2.37 LSB at ff, 85 C and 1.62
   V with the input at 0 V (doc/crossings.rst). The MSB trial lifts the top
   plate to 1.47 V, and the 9 um LVT top switch, whose gate is only 0.15 V
   above it at 1.62 V, leaks about 2 mV/us, while ref stays at vcm. At 1.98 V
   the same corner reads 0.0004 LSB. A stacked or longer top switch must
   still keep the sampling path under 15 kohm at ss, and this is not mended
   yet, so the case is held open on the pending list.

Array layout
------------

Bit weights followed track length
   The first drawing ran each row's met2 bit tracks bare under the met3
   plates. Magic's extraction coupled a track to the top plates through the
   plates by about 0.0012 fF/um, so a bit's weight followed the length of its
   tracks and not its count of units. Taking the tracks under the plates on
   met1 did not cure it. Two vss guard lines now flank every row's tracks
   1.5 um from the row's centre, and the array bench reads 0.0005 LSB of DNL
   on the nominal extracted array at tt.

Top plate over the gaps
   Where the met4 top fingers crossed the gaps between units, they coupled to
   the tracks leaving the plates. A met4 vss strip in every plate-to-plate gap
   and at both outer edges shields them. The top plate's spine is on met5
   above the dummy row, because the shields take the array's whole height on
   met4.

Floating dummy units
   The dummy ring's plates were first left unconnected. Both plates of every
   dummy unit are now tied to vss, and the guard lines end on them.

MIM mismatch in the sign-off models
   The plan counted 2.8% over the square root of the area for a unit, which is
   the kit's reference ngspice model. The sign-off simulates the kit's combined
   models, whose MIM mismatch is 0.47% over the square root of the area. The
   array bench reads a unit sigma of 0.10% (4 x 4 um) and array_dnl of 0.030
   LSB on the worst of 20 seeded extracted instances, so the DNL margin seen in
   sign-off is larger than the plan's estimate of about 0.3 LSB. The unit stays
   at 4 x 4 um, which holds the 0.5 LSB row with either model.

Benches
-------

Integration error on held charge
   At ngspice's default reltol of 1e-3 the charge held across the sampling
   edges moved by up to 0.05 LSB at ff, differently for each event. The
   settling, top_junction and trim decks set reltol to 1e-4, which brings it
   under 0.003 LSB and agrees with a 0.1 ns step.

First sample after the operating point
   In the settling bench the first sample read 0.017 LSB away from a later one
   at the same level, because the comparator's internal nodes start from the
   operating point. A warm-up sample that is not judged comes first.

Input edge on a clock edge
   The conversion bench stopped with "timestep too small" at 7.5 us. The input
   moved exactly on a clock edge, so two breakpoints lay a rounding error apart.
   The input now moves in the middle of h12.

Path of the logic program
   d_cosim found no ports in the compiled logic. ngspice lowercases the netlist,
   quoted strings included, and the run folder's name holds capitals. The
   program is now named relative to the run folder, where ngspice runs.

Noise operating point
   With the clock high and the inputs balanced the pair sits in deep triode, and
   .noise at that point is meaningless. The deck biases a replica of one input
   device at the pair's voltages halfway through integration, taken from a
   transient.

Comparator bench timing and history
   Reading inp at the clock's 50% point caught the start of the kick and moved
   the found trip point by up to 1 mV with the time step. It is read at 10% of
   VDDA. Trip points found from the settled start also differed by 0.1 mV from
   those after a reset, so every search run begins with a -40 mV decision and a
   417 ns reset, as the measured decisions do.

Wrong decisions and the planted fault
   A wrong decision first made the comparator bench exit with an error, which
   gives no figure, so the planted missing-reset fault was an error rather than
   a catch. A decision that is wrong, or not within 10% of its rail, when the
   clock falls now counts as unresolved in its half cycle (416.7 ns, the most
   the logic allows), and the fault fails comparator_resolve with that figure.

Trim bench run time
   Six binary searches per supply and temperature point took about 4 minutes a
   mismatch sample. The bank weights are now read in the charge domain: with
   the top plate floating and the comparator in reset, each bank bit is moved
   in turn and the top plate's step is referred to the input by the DAC MSB's
   own step. One search at mid-code remains. A run takes about 30 s at tt.

Trim weight sign
   The first charge-domain weights had the wrong sign: a bank bit that lifts
   the top plate was taken to lower the trip point, when the input must rise to
   meet it. Direct searches at codes 0, 15, 17 and 31 at tt showed it. After the
   fix the two methods agree within 0.01 mV at codes 0, 15 and 31 and within
   0.023 mV at code 17.

Control-language vectors
   Vectors made with let after an analysis live in that analysis's plot and are
   gone after the next one, which broke the search loop. They are made before
   the first analysis, in the const plot.

Interpolated trip-point search
   Each search point is one transient through the real sequence, and its
   latch is read every nanosecond from 14 to 47 ns after the deciding clock
   edge. The zero of the nearest point each side of the trip, taken at the
   last read where both are still linear (0.3 V), places the next point, and
   the search ends when both ends of its bracket lie within 0.15 mV of that
   zero. Three failures were met on the way:

   - The zero of op - on does not sit still while the latch regenerates. On
     the nominal instance it stays within 1 uV of the decision's trip point
     from 4 ns after the clock at tt and ff. On seeded instances it is still
     0.16 to 0.85 mV away 20 to 24 ns after the clock and closes by about 1.6
     times a nanosecond, so at the last linear read a pair of points misses
     by about a fifth of its distance from the trip (20 uV for points 0.1 mV
     away at ss and -40 C). The reading is now op - on plus half of xp - xn,
     the drive that both cross-coupled pairs see, whose zero misses by about
     a twentieth.
   - With 5 ns steps the onset of regeneration fell inside one or two time
     steps, so a reading interpolated between them was wrong by tens of uV.
     Each read is now a breakpoint of the clock's source. Bisections moved
     with it by up to 0.035 mV (seeded sample 2 at -40 C, 1.62 V, tt), and
     with the breakpoints they agree within 0.009 mV with 2 ns steps. Once
     the reads are breakpoints, the default trtol of 7 lands within 0.004 mV
     of trtol = 1 for three quarters of the solver's iterations.
   - In a control line outside an if, a > redirects the output to a file,
     so a decision stored with let came out as the measured voltage. It is
     set in an if.

   The searches were compared with bisections of 10 steps (0.2 uV) on the
   same headers, with the same steps and breakpoints and trtol = 1, at the trim point and
   both drift points. On seeded samples 1 and 2 at tt and on the nominal
   instance and samples 2 and 3 at ss (``signoff sim signoff/piert.toml
   trim --samples 4`` and ``--samples 0``, schematic blocks with the
   extracted array), they agree within 0.007 mV, and offset_drift within
   0.006 mV. The old 9-step and 6-step bisections were off their own fine
   bisections by up to 0.043 mV in offset_drift. The in-situ trip points of
   the conversion bench at tt (``conversion --samples 0``) agree with fine
   bisections within 0.004 mV.
   No converted code, power figure, trim code or trim step moved at tt, ss
   and ff.

Reset edge in the conversion bench
   At ss two conversion runs lost their first conversion and failed with 7
   samples for 8 levels, while the same deck passed in another run folder.
   rst_n was held low from 0, so the logic saw no falling edge, and whether
   the bridge's first event reached Icarus as a reset followed the length of
   the include paths in the deck (the deck passed with one run folder's
   paths and failed with the other's, whichever vvp it ran). rst_n now starts
   high and falls at 20 ns. The failing deck then read all eight codes, and
   the three corners read the same codes as before, with the power within
   0.001 uW (``signoff sim signoff/piert.toml conversion --samples 0``,
   schematic blocks with the extracted array).

Typical run for a new user
   ``make typical`` printed the largest code error but no codes, and in a
   clean clone it exited with an error, because the model_agreement row had
   no figure and signoff's exit follows every row. The target now prints each
   level with its code from the bench's own log and decides its exit on
   whether the conversion ran.

Sinking source in the power figure
   The analog power clipped the VCM source's mean power at zero when it sank
   charge (0.036 uW at tt). A sinking source stands for a buffer that burns
   power to do it, so each source's mean power counts at its absolute value.

Logic
-----

Reset test blind to unreset registers
   if and case decodes treat X as false in simulation, which hid an unreset
   state register. Every decode is written with ?: so that an unknown state
   reaches the outputs. Releasing reset in the clock's low phase hid an unreset
   cycle counter, so the reset test releases in the high phase and the logic
   bench in both. rst_n now starts at X, as at power-up, because a declared 0
   gives no falling edge.

Wide cosimulation output
   d_cosim with Icarus hung when the logic's output vector was wider than 32
   bits (32 ran, 33 hung). The wrapper for ngspice keeps the sequencer's 25
   outputs, and the self-test's outputs stay inside the logic in the
   transistor benches, where the self-test is idle.

Ramp runner never reset
   The first ramp runner released reset before the first clock edge, so the
   asynchronous reset never acted and the runner waited forever on X. Reset is
   now held over two rising edges, and a whole plan has a limit counted in
   conversions.

Ramp start on a clock edge
   The reset test raised ramp_start exactly on a clock edge and the rise was
   lost in the race. The testbench drives it 20 ns after the edge, and the
   logic bench raises it 30 ns before and 30 ns after a sampling instant.

INL reference counter aliasing
   The 4-bit reference counter reads a first transition 4 LSB late as inside
   its window. The offset check uses the sample counter, which does not wrap
   over the ramp, and accepts the first non-zero code on samples 15 to 18
   only.

Clock gate renamed in synthesis
   read_slang names a module after each instance, so the flow's list of kept
   modules could not name the comparator's clock gate. The gate is its own
   module with a keep-hierarchy attribute, and the flow places it as one
   and2 cell.

Model
-----

Model run time in Icarus
   Loops inside automatic functions of the model cost Icarus about 29 us a
   decision, so one fine ramp of the dnl bench took 5.5 s. The bit and trim
   sums are written out, which takes it to 3.0 s with the same transitions.

Weights transient run time
   The CPU time of the DAC weights transient follows its number of edges, so
   shorter holds saved nothing (6.3 s either way). A 20 ns largest time step
   takes it to 4.4 s, with weights within 0.0005 LSB of those at 5 ns at tt,
   ss and ff.

Trim code reused in the conversion bench
   The loop over the model's levels reused the name of the trim code, which
   would have run the model at trim 253. It was found on reading, before any
   run, and the loop variable was renamed.

Static transitions by a fine ramp
   A ramp over the whole 1/64 LSB grid took 17,400 conversions, about 3 s of
   Icarus a run, and the dnl bench and its planted fault run it 120 times, the
   bist bench twice a run. A SAR's code never falls as its input rises, so a
   quarter-LSB ramp finds the step where each code is first reached and a
   bisection inside it gives the same grid level. Nine parameter sets, with a
   heavy and a light MSB, missing codes, both ends of the trim range and
   seeded mismatch, gave identical transitions both ways, from an eighth of
   the conversions.

Production trim and self-test
-----------------------------

Same noise in every model run
   Each Icarus run restarted the model's noise from the same seed, so every
   trial of the trim search saw the same draws. Each run of a trim now takes
   the trim's seed plus the run's index.

Tie at the ideal transition
   The model keeps a bit only when the input lies strictly above the trial
   level, so a part exactly at 1 LSB first shows on sample 17 of the
   unstaggered ramp, and the eight staggered ramps average 16.125 rather than
   16. The ideal mean counts a level at or above the transition. The trim's
   tests keep their offsets away from the tie.

Offsets over the box through the fine ramp
   Reading the trimmed and untrimmed offsets at the five points of the box
   with the static-transition ramp cost 3.1 s a point, 31 s a trim run. A
   bench that bisects the first transition through the SAR and the noise-free
   model takes about 20 ms a point.

Bist block runs
   The trim bench's full offset search and two drift searches took 89 s a
   bist run. The bist bench runs at 27 C and 1.8 V only and needs the nominal
   offset to centre its drawn offsets, so it uses a two-step search at the
   trim point with a flat drift plane, and its block runs take about 24 s.

Sign-off run time
   The first whole run with the model, the self-test and the flow took 2453 s
   and the next 2333 s against the 30 minute aim. The trim bench's 60 seeded
   runs held most of the CPU, the nominal instance's in-situ searches and the
   flow started last because their rows come last, the flow routed on one
   thread, and the planted DNL fault reruns the dnl bench's 60 runs with two
   workers. The in-situ searches moved into the conversion bench, whose runs
   start first, the static transitions are found by bisection, the search,
   weights and conversion decks use KLU, and the flow routes on four threads.

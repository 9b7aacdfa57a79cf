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

   The bank's and the model's DAC weights then came from one AC run of the
   instance's own netlist (Weights from the capacitances, under Model)
   instead of those two transients. With the aim set from that profile at 40
   s of CPU a seeded run under the sign-off's eight-way load, the clean-clone
   sign-off run of 74ee3f5 took 10.8 to 20.8 s a run (median 14.7 s), and
   the aim is met.


Top switch leakage at fast, hot and low supply
   The crossings run found top_plate_droop at 2.37 LSB at ff, 85 C and 1.62
   V with the input at 0 V (doc/crossings.rst). The MSB trial lifts the top
   plate to 1.47 V, and the 9/0.35 um LVT PMOS of the top switch, whose gate
   is only 0.15 V above it, leaked 18.4 nA there (top_switch bench) while ref
   stayed at vcm. With the ff corner's low capacitors the droop was 2.65 LSB
   (top_junction bench, ff_85C_1v98 at 1.62 V). The plate is then about 8.8
   pF, so the row's 0.05 LSB over the 6.7 us that the bench reads allows
   about 0.3 nA, not the 0.4 nA that 9.5 pF gives.

   The plan's review had struck a standard-threshold PMOS, a stacked pair and
   a pumped gate on operating points. We compared the two ways that it left,
   and a longer variant of the first, on the top_switch bench (the sampler
   alone: resistance at ss_n40C_1v62, leakage at ff_85C_1v98 at 1.62 V), the
   top_junction bench at ff_85C_1v98 at 1.62 V, the settling bench at
   ss_n40C_1v62 and the conversion bench at ff_85C_1v98, the last three with
   the extracted array:

   ======================  ========  =======  =========  ========  ==========
   Top switch              R at ss   Leakage  Droop      Settling  trip_mid
                           (kohm)    (nA)     (LSB)      (LSB)     at ff (mV)
   ======================  ========  =======  =========  ========  ==========
   PMOS 9/0.35, NMOS 3     2.71      18.4     2.65       0.0002    -0.016
   the same, VCM 0.75 V    2.15      0.27     0.046      0.0001    not run
   PMOS 23/1, NMOS 3       7.72      0.24     0.046      0.0009    -0.047
   PMOS 23/1.5, NMOS 10    6.66      0.12     0.022      0.0005    -0.234
   ======================  ========  =======  =========  ========  ==========

   - Both ways of the plan pass the row, but with under a tenth of its limit
     to spare. The leakage grows by about half for every 15 mV that the top
     plate rises, and a trim code below mid-code raises the plate by up to
     14 mV.
   - The 23/1 um PMOS with the 3 um NMOS gives 7.7 kohm, which takes the
     sampling path (source, mux, bottom switches, top switch, VCM source) to
     its whole 15 kohm budget.
   - A longer channel cuts the leakage for a given resistance. At 1.5 um the
     product of the two is about 0.7 of that at 1 um, and 2 um gains little
     more (operating points of the PMOS alone on the kit's models).
   - The 3 um LVT NMOS hardly conducts at ss (102 kohm), while 10 um gives
     14.4 kohm, because the kit's LVT NMOS loses most of its conduction below
     about 5 um (operating points of the NMOS alone). With the input at 1.2 V
     (top plate at 0.33 V) the NMOS leaks a few pA, so it can carry half of
     the sampling current without adding to the droop.
   - VCM at 0.75 V slows comparator_resolve at ss from 33.2 to 61.2 ns,
     deepens the top plate's dip at the start of a full-scale conversion at
     ss from -57 to -207 mV, and moves the operating point of every bench and
     the datasheet. It was not taken.

   The top switch is now an LVT PMOS of 23/1.5 um beside an LVT NMOS of 10/0.15
   um, and the held plate's switch is the same copy on the same gate nets.
   top_plate_droop_low_supply, a row of our own at ff_85C_1v98 with vdd at
   1.62 V, keeps the case in CI at 0.022 LSB. The ff, 85 C, 1.62 V crossing
   with typical capacitors reads 0.019 LSB, and top_plate_droop reads
   0.00036, 0.00011 and 0.00022 LSB at tt, ss and ff. sampling_settling at ss
   reads 0.0005 LSB, with the path at about 14 kohm.

   The larger channel charge costs trip-point margin, since the held plate's
   copy does not cancel all of it. The conversion bench on the nominal
   instance reads trip_mid at -0.078, -0.016 and -0.234 mV at tt, ss and ff,
   trip_quarter_code16 at 0.000, 0.031 and -0.188 mV, and trip_spread at
   0.250, 0.250 and 0.218 mV. Before, the sign-off run in README read
   trip_mid at -0.016 mV and trip_quarter at 0.094, 0.031 and 0.063 mV, and
   the same bench on the old switch at ff read -0.016 and 0.063 mV. On the first
   four seeded samples at ff the trim bench's ideal codes fell by 0.07 to
   0.14 codes, trim_centre moved from 4.27 to 26.90 to 4.11 to 26.81, and the
   largest offset_drift rose from 0.36 to 0.42 mV. The longer
   PMOS and the wider NMOS each move trip_mid at ff (-0.078 mV with the NMOS
   at 3 um, -0.141 mV with the PMOS at 1 um). We kept both for the droop and
   path margins, and the trip rows keep more than half of their window.

   The top plate dips to -57.1 mV at ss, -40 C for a few ns when a full-scale
   input starts converting, because the bit lines fall before the MSB rises.
   With the new switch it dips to -55.4 mV (top_dip_mv of the top_junction
   bench at ss_n40C_1v62, input 1.2 V, now printed for each gain code as
   top_dip_code32_mv), so the switch does not change it. No
   row reads it, since the droop is read from the first decision.

Sample clock order with the long top switch
   The two 23/1.5 um PMOS gates take about six times the charge of the 9/0.35
   um ones on early_n. With the first stage left at 2/4 um and the PMOS at
   23/1 um, the lead of the top PMOS gates fell from 0.66 to 0.54 ns at ff and
   from 1.80 to 1.53 ns at ss. The first stage is now 12/24 um and the second
   1.68/3.36 um for the 10 um NMOS gates. The sample_lead bench reads these
   leads (top PMOS and top NMOS gate within 2% of their rail before the first
   bottom gate leaves its rail, 0.9 V input):

   ======  ===================  ================
   Corner  Before (PMOS, NMOS)  Now (PMOS, NMOS)
   ======  ===================  ================
   tt      1.03, 0.98 ns        0.99, 0.98 ns
   ss      1.80, 1.73 ns        1.76, 1.75 ns
   ff      0.66, 0.61 ns        0.63, 0.61 ns
   ======  ===================  ================

   The bench gives the 0.61 and 1.73 ns of the note above on the old
   circuit. The larger first stage puts about 25 fF on the logic's sample
   output (gate charge over the swing at tt), against the 10 fF output load
   of the logic's flow. The early
   stages' switching raises the analog power at tt from 1.86 to 1.92 uW and
   at ff from 3.31 to 3.82 uW (conversion bench).

Drift points after the top switch change
   The nine-point sweep (``make drift``) on the new top switch named -40 C,
   1.62 V and 85 C, 1.62 V as the points that bound the drift, against -40
   C, 1.62 V and 85 C, 1.8 V before, because the third seeded instance at tt
   now moves by +0.158 mV at 85 C and 1.62 V and by +0.109 mV at 1.8 V. The
   trim bench's drift searches and the model's offset plane follow the sweep.
   Over the 60 seeded trim runs offset_drift stays at 0.509 mV and
   offset_trimmed moves from 0.195 to 0.191 LSB (``signoff sim
   signoff/piert.toml trim --samples 20`` at tt, ss and ff).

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

Comparator layout
-----------------

Trim bank units lost in LVS
   The bank was first drawn from the kit's 4.4 x 4.6 um vpp cell, placed by
   name. The kit marks that cell as a device primitive, which only a
   hierarchical extraction keeps, and the sign-off extracts the flattened
   layout, so LVS found none of the 62 units and the capacitance extraction
   turned their fingers into about 10.4 fF of wiring a unit against the
   model's 7.8 fF. A project extraction that keeps the primitive is refused
   too, because it must match the flattened one. The bank and its copy now use
   2 x 2 um MIM units (9.25 fF at tt), which are extracted as devices and
   follow the array's own MIM units over the capacitor corners. The step grows
   from about 1.06 to 1.26 mV on the schematic at tt, and the extracted unit
   with its wiring is about 10.0 fF (AC run of the extraction, each far plate
   driven in turn).

Trip point from translated partners
   The first drawing placed each matched pair by translation, so both devices
   of a pair kept one source and drain order but their pins were not mirror
   images. Padding wires evened the node totals to 0.01 fF, yet the extracted
   cell alone tripped at -0.51 mV at tt (comparator_trip bench), because the
   couplings to the moving nodes differed: xp to tail 1.50 fF against 1.11 fF
   for xn, op to its own buffer output 0.97 fF against 1.12 fF. Every core
   device is now turned by 90 degrees, so a left-right mirror keeps its
   source above its drain, the core is drawn as its own mirror image, and the
   padding is gone. The pairs cross the axis in channels with each net half on
   met3 and half on met4.

Crossing bridges too close
   The first mirrored drawing tripped at +0.14 mV, with xp 0.28 fF heavier than
   xn. The input channel's bridge sat 0.8 um from the x channel's and coupled
   inn to xp, and in the ABBA quad the xn drain drop lies nearer the axis than
   the xp drop, which left xn's met4 half 1.7 um short. The channels are now
   3.4 um apart and both met4 halves reach the outer drop. The extracted cell
   trips at +0.017, +0.017 and +0.014 mV at tt, ss and ff, with op and on 0.047
   fF and xp and xn 0.058 fF apart (comparator_trip bench). What is left comes
   from the ABBA drops, which cannot be mirror images of each other, and from
   the crossing, which is point-symmetric.

Gain trim
---------

Gain unit
   The plan gave the gain banks the offset bank's unit. Once the offset bank
   moved to 2 x 2 um MIM units (9.25 fF), that unit would step about 0.105%
   of the array, 0.27 LSB at code 255, over the 0.25 LSB that gain_step
   allows, and 2 x 2 um is the kit's smallest MIM. The gain banks use the
   4.4 x 4.6 um vpp (7.8 fF), which the gain bench reads at 0.194 to 0.233
   LSB a step and 2.34 to 2.75% of range each way. When the leaf is drawn,
   its vpp units meet the flattened extraction that lost the offset bank's
   (Comparator layout, above).

Gain switches opening early
   A 2 um long stage, copied from the sampler's chain, opened the gain
   groups' sampling switch 0.17 ns before the sampler's bottom switches at
   ff, cutting the sampling lead from 0.61 to 0.45 ns, and a 3 um stage
   opened it 0.56 ns early at ss. A 5 um stage puts it 0.29 to 0.64 ns after
   the bottom switches at ss, tt, ff and the two supply crossings
   (sample_lead bench).

Leaf too slow to simulate
   The first leaf gated each group with its own NAND and inverters, 142
   devices, and the conversion bench at tt took 228 s of CPU against 132 s
   without it. One shared late sampling switch, and for each group a select
   switch, two pull-downs and an inverter, bring it to 77 devices and 195 s.

Held plate's load read low
   At 1 MHz the capacitance run read ref's load 0.5% low (9341 against 9389
   fF), because the held plate's bit lines reach AC ground only through the
   driver copies' channels. The run is at 100 kHz, with ref driven 90 degrees
   from top, so one AC run separates each node's capacitance to top from its
   capacitance to ref. The driven bit lines then read about 1e-6 of a unit
   low through vref's source resistance, and the schematic test holds the
   binary weights to 1e-5 in place of 1e-9.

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

Planted reset fault on a schematic that is no longer simulated
   Once the converter's configuration took the comparator's layout, its
   benches simulated the extraction, and the planted fault, which removed
   the reset device from the schematic, changed nothing that was simulated:
   the sign-off run reported that no item of comparator_resolve went from
   pass to fail. The fault is now a slip in the drawing (the reset device's
   drain left unjoined to op), built by make layout, and fails
   comparator_resolve at 417 ns again.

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

Trim target in a fresh clone
   ``make trim CORNER=ss TEMP=-40`` stopped in a fresh clone with "Error
   opening temporary file -40/...". Make exports command-line variables to
   every recipe and passes them on to sub-makes, and iverilog, the first tool
   of the build, takes TEMP for its temporary folder. It worked only once
   build/ held the logic. The Makefile now unexports TEMP and CORNER and drops
   them from the sub-makes' overrides, and tests/test_make_environment.py
   runs the target in a copy of the project with every tool replaced by a
   stub that records its environment.

Drift sweep in a fresh clone
   ``make drift`` as the first command of a fresh clone failed at once,
   because signoff found no drawn array in build/layout and the target did
   not build first. It now depends on the build, and a test runs each
   simulating customer target dry in a copy without build/ and checks that
   Magic draws the array before anything is simulated.

Sinking source in the power figure
   The analog power clipped the VCM source's mean power at zero when it sank
   charge (0.036 uW at tt). A sinking source stands for a buffer that burns
   power to do it, so each source's mean power counts at its absolute value.

Thread pool of numpy
   The OpenBLAS build under numpy starts a thread a core when it loads, and
   on this machine those threads spent about 0.7 s of CPU in every bench and
   post-processing process, against 0.2 s for the rest of the import.
   piert sets OPENBLAS_NUM_THREADS to 1 before numpy loads, unless the
   environment sets it.

Noise transient length
   The noise deck's transient ran to 200 ns, though its last reading, the
   latch outputs' fall, comes 19 to 27 ns after the clock edge at 20 ns over
   tt_27C_1v80, ss_n40C_1v62 and ff_85C_1v98. Stopping at 100 ns gives the
   same noise_mv to ten digits at all three on the nominal instance and takes
   0.6 to 1.2 s off each run.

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
   transistor benches, where the self-test is idle. The gain groups' 10
   outputs go on a second vector of their own.

Last position counter over its budget
   The self-test's last-transition position was first a second saturating
   counter of its own, 78.7 NAND2 equivalents against the 60 allowed for its
   capture. It is now a register that loads the sample counter's next value
   through a second clock gate, shut on the edge that takes the first code
   255 or once it reaches 63: 55.0 NAND2 equivalents (flow bench). A plain
   load enable with a found flag took 69.0, and loading the counter's
   present value (52.7) left the position one clock late on a short ramp.

Second clock gate in the timing script
   With the position's clock gate the flow bench failed with no setup path
   at the slow corner, because OpenSTA put the second gate's checks in a path
   group of their own and the timing script expected one path for each
   check. The script takes the worst slack over every group, and the bench
   checks that each gate is a single AND2.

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

Unknown test of a concatenation
   Icarus 13 reads $isunknown of a concatenation as 1, so the model's check
   on the gain selection stopped every run, even with the selection known.
   The model tests each vector on its own.

Bow from bit weights
   The bist bench's INL failures were first to be drawn as bit-weight errors
   with the end points fixed. With 8 binary bits INL(255) is INL(127) plus
   INL(128), so fixed end points force INL(127) = -INL(128), which is a DNL
   of twice the bow at the mid carry (1.5 to 1.9 LSB for a failing bow): the
   instances would have been DNL failures. The model takes a second-order
   error of the sampled input, zero at 0 V and at VREF, and the bist bench
   draws its INL instances on it.

Trim line read by the datasheet
   Adding the gain code to the trim runs' offset lines broke the datasheet's
   reader of those lines. The offset lines keep their format, and the gain
   code goes on the full-scale lines.

Model run time in Icarus
   Loops inside automatic functions of the model cost Icarus about 29 us a
   decision, so one fine ramp of the dnl bench took 5.5 s. The bit and trim
   sums are written out, which takes it to 3.0 s with the same transitions.

Weights transient run time
   The CPU time of the DAC weights transient follows its number of edges, so
   shorter holds saved nothing (6.3 s either way). A 20 ns largest time step
   takes it to 4.4 s, with weights within 0.0005 LSB of those at 5 ns at tt,
   ss and ff.

Weights from the capacitances
   A transient that toggles each bit, or each bank bit, only reads back
   capacitor ratios, and took about 3 s of CPU each on an idle core.
   piert.capacitance loads the run's whole piert_analog, so the kit draws the
   same mismatch as in the transients, holds every bit line and far plate with
   a source on its hierarchical node and drives the top plate in one AC run.
   A bit weighs VREF C(bit) / C(array) and a bank bit -VREF C(bank bit) /
   C(array). The run takes 0.8 to 1.2 s. We compared it with the DAC weights
   transient at each corner's own temperature and supply and with the trim
   bench's bank reading at 27 C and 1.8 V, on tt_27C_1v80, ss_n40C_1v62 and
   ff_85C_1v98, nominal and seeds 1 and 2 (schematic with the extracted
   array, one run at a time on an idle core):

   - DAC weights agree within 0.0046 LSB at tt and ff and within 0.012 LSB at
     ss (bit 5). Neither a 5 ns step nor a reltol of 1e-6 moves the
     transient's figures at ss, so the difference is not integration error.
     The AC run sees the top plate's load at VCM, where each decision takes
     it back, while the transient reads it over steps of up to 0.58 V.
   - The attenuation agrees within 0.006%.
   - Bank weights agree within 0.021 mV at tt and 0.004 mV at ff. At ss the
     trim bench's reading was up to 0.12 mV (0.7%) larger on bit 4, because
     its 100 ns holds do not settle there. With 400 ns holds the transient
     agrees with the AC run within 0.001 mV (nominal instance).
   - The DAC weights transient took 2.7 to 5.0 s and the bank reading 2.9 to
     4.4 s.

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

   A profile of one run on an idle core then gave 3.3 s for the DAC weights
   transient, 5.3 s for the bank reading and the search together (2.6 s of
   it the bank's transient), 3.4 s for the noise and 1.7 s for Icarus (the
   production trim 0.7 s, each static-transition run 0.3 to 0.5 s, the
   untrimmed full test 0.2 s). The weights now come from the AC run of
   piert.capacitance, the noise transient stops at 100 ns, and numpy no
   longer starts a thread a core. The search stays as it was. Over the 50
   instances at tt (signoff sim, two runs at a time) a run took 10.4 to
   14.6 s (median 12.2 s) before and 5.8 to 9.7 s (median 7.3 s) after, of
   which the block runs took 4.7 to 7.8 s. Every trim code, flag and verdict
   stayed the same, and 26 instances moved a direct INL or DNL figure by one
   step of the 1/64 LSB transition grid. What is left is about 3 s for the
   two-step search, 1.5 s for the noise, 0.8 s for the AC run and 1.5 s for
   Icarus.

   The two-step search then gave way to the interpolated search, started at
   the MSB trial with its close plan, which ends on two transients where the
   nominal trip lies within 0.1 mV of the trial (2.5 s at tt against about 3
   s). With the aim set at 20 s of CPU a run under the sign-off's load, the
   clean-clone sign-off run of 74ee3f5 took 4.9 to 7.0 s a run (median 5.5
   s), with 50 of 50 verdicts matching.

Sign-off run time
   The first whole run with the model, the self-test and the flow took 2453 s
   and the next 2333 s against the 30 minute aim. The trim bench's 60 seeded
   runs held most of the CPU, the nominal instance's in-situ searches and the
   flow started last because their rows come last, the flow routed on one
   thread, and the planted DNL fault reruns the dnl bench's 60 runs with two
   workers. The in-situ searches moved into the conversion bench, whose runs
   start first, the static transitions are found by bisection, the search,
   weights and conversion decks use KLU, and the flow routes on four threads.

   The clean-clone CI run of 16ca0b7 took 210 CPU minutes (user plus
   system), which a 2-core machine would need about 105 of CI's 120 minutes
   for. Every Python process that imported numpy also started an OpenBLAS
   thread a core, about 0.7 s of CPU on an idle machine and much more with
   eight benches at a time, so piert holds OpenBLAS to one thread. With the
   interpolated search, the weights from the capacitances and the shorter
   noise transient besides, the clean-clone run of 74ee3f5 took 41.9 CPU
   minutes and 518 s of wall time for make test on 8 cores. Per bench, from
   the runs' own cpu_s: trim 14.5 minutes (60 runs), conversion 7.2 (3 runs
   of 139 to 147 s), bist 4.7 (50 runs) and dnl 3.4 (60 runs).

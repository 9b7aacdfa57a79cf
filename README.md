# PIERT

PIERT is an 8-bit, 100 kS/s successive-approximation ADC hard macro for a SKY130
microcontroller. It samples 0 to 1.2 V single-ended on the bottom plates of a
binary array of 256 MIM units, against a 1.2 V reference from outside, with a
1.2 MHz clock and 12 cycles a conversion (1 LSB = 4.69 mV). Supply is 1.62 to
1.98 V and temperature -40 to 85 C. The comparator is a StrongARM latch whose
offset is trimmed in the charge domain: a 5-bit bank of MIM units on the
array's top plate, driven from VREF, shifts the sampled charge by whole trim
steps. A 6-bit gain trim sets the full scale against the outside reference.
Production sets both trim codes, and screens the part, with a ramp-driven
static self-test built into the macro.

The circuit is hand-written SPICE on the kit's devices, one block a file in
`circuit/`. The sequencer is SystemVerilog in `rtl/` and runs under ngspice's
d_cosim with Icarus in the benches.

## Block diagram

```
 vin ---+  piert_amux  vs   piert_sampler    b0..b7, bd   piert_cdac_array   top
 vtest -+--[TG mux]---------[TG per bit]---------+-------[256 x MIM 4x4 um]----+----> inp  piert_comparator
 test --+                   [top TG to vcm]      |                             |           [StrongARM, NMOS pair]
                            [copy TG to vcm]--+  +--[piert_cdac_driver]        +--[trim bank, 5 bit, VREF]
                            sample            |      VREF/GND, split gates
                                              +--[held plate: second piert_cdac_array,   ref --> inn
                                              |   bit lines on driver copies, trim load copy]
                                              +--[piert_gain_trim: 31 x vpp on top, 31 x vpp on ref,
                                                  groups on vs while tracking, vss otherwise]
                                                                               cmp_clk, tdrv[4:0] --> cmp
 piert_logic (SAR sequencer, gain code latch, self-test) <-------------------------------------------------+
   --> sample, convert, dac[7:0], cmp_clk, tdrv[4:0], gain_up[4:0], gain_down[4:0],
       data[7:0], done, flags, first_position, last_position, test_done
```

The gain trim sets the full scale against a reference that is off by up to
1.5%. The leaf holds two binary banks of 31 vpp units (7.8 fF), one on the
top plate and one on the held plate, so both plates carry the same load at
every code. A group selected on the top plate samples vs with the array and
sits on vss while converting, which raises the gain by its share of the
array; the same group on the held plate lowers it. Unselected groups sit on
vss, and no bank node floats. gtrim = 32 is unity, each code is about 0.2
LSB at code 255, and the range is more than 2.3% each way.

The comparator's inn sits on a held plate that is sampled on vcm by a copy of
the top switch and floats while converting, so the kick of each comparator
clock, the channel charge and the top switch's injection reach both inputs
alike. The held plate is a second instance of the drawn array, so both plates
are simulated from the same extraction.

## Drawn cells

Two cells are drawn in Magic from the kit's devices, each by a Tcl script in
`layout/` (`make layout`), and every bench of the converter simulates both
from their extraction with capacitance only. The other blocks (mux, sampler,
DAC drivers, gain trim) are still schematics with estimated wire loads.

| Cell | Area | Drawing |
|---|---|---|
| piert_cdac_array | 13723 um2 | 256 MIM units of 4 x 4 um, common-centroid, with a dummy ring (`doc/piert_cdac_array.png`) |
| piert_comparator | 3538 um2 | StrongARM core drawn as its own mirror image, the trim bank and its copy on inn as two mirrored blocks of 2 x 2 um MIM units (`doc/piert_comparator.png`) |

In the comparator every core device is turned by 90 degrees, so its mirror
partner keeps the same source and drain order. The input pair is a
common-centroid quad with a dummy at each end, and the pairs op and on, xp and
xn, inp and inn cross the axis with each net half on met3 and half on met4.
The extracted cell alone trips at +0.017 mV at worst over the three corners
(comparator_trip bench in the clean-clone sign-off run of 2406a74).

## Logic and self-test

The logic (`rtl/piert_logic.sv`) holds the sequencer and the static self-test,
the transition-detector scheme of "A built-in self-test for the static
parameters of an ADC using a transition detector" (Section II), with four
ramp samples an LSB (m = 2) and a tolerance of half an LSB. The tester drives
a ramp on vtest, one quarter-LSB step a conversion, and raises ramp_start; the
first conversion sampled after the rise is the ramp's sample 0. Both ramps
start at -3 LSB, so the ideal first transition (1 LSB) falls on sample 16.

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | 1.2 MHz clock, asynchronous reset (low) |
| test | in | 1 selects vtest at the mux |
| trim[4:0] | in | trim code, 16 is no correction; a higher code lowers the trip point |
| gtrim[5:0] | in | gain trim code, 32 is unity, a higher code raises the gain, 0 acts as 1; latched as each conversion's tracking starts, so the first conversion after reset runs at unity gain (32) whatever gtrim is |
| cmp | in | 1 keeps the trial bit |
| ramp_start | in | a rise starts a ramp at the next sampling instant |
| ramp_full | in | 1 full ramp (1035 samples, to 255.5 LSB), 0 short ramp (32 samples, to 4.75 LSB) |
| sample, convert, dac[7:0], cmp_clk, tdrv[4:0] | out | to the analog blocks |
| gain_up[4:0], gain_down[4:0] | out | gain groups selected on the top plate and on the held plate, to the analog blocks |
| data[7:0], done | out | result and its strobe |
| flag_ifo | out | 1 when the first code is not 0, the first non-zero code is outside samples 15 to 18, or the final code is not 255 or shows before 254.75 LSB |
| flag_transition | out | 1 when the two LSBs jump two codes ahead (a missing code) |
| flag_inl | out | 1 when a transition falls outside half an LSB of its ideal level (a 4-bit reference counter) |
| flag_dnl | out | 1 when two transitions are not 3, 4 or 5 samples apart (a 2-bit up/down counter) |
| first_position[5:0] | out | sample of the first non-zero code, saturating at 63 |
| last_position[5:0] | out | sample of the first code 255, from the same sample counter, saturating at 63 |
| test_done | out | the ramp's last sample was taken |

The offset and INL windows are exact for noise-free transitions. The DNL
window is exact on the sampled interval only: codes within 0.25 LSB of ideal
always pass and codes 0.5 LSB or more off always fail, while between them the
ramp's phase decides (doc/design_review.rst, case 33). Synthesised by Yosys to
sky130_fd_sc_hd, the self-test takes 521 NAND2 equivalents and the whole
logic 944, against the 162 gates that the reference paper counts for its
8-bit case; the 11-bit sample counter and the two 6-bit position registers
make most of the difference. The last position's capture takes 55 of them
and the gain code's latch and decode 86 (`signoff sim signoff/piert.toml
flow`, which prints the size part by part).

Production trims each part once at 27 C and 1.8 V (`trim/`). For each trim
bit from the MSB down it runs 8 short ramps with starts staggered by eighths
of a step, compares the mean first-transition position with that of an
offset-free part, keeps the code whose mean lies nearest among the chosen
code and its two neighbours, and then sets the gain code the same way on the
mean last-transition position of 8 short ramps started at 251 LSB, whose
ideal 254 to 255 transition falls on sample 16. One full self-test at both
codes follows. The gain ramps reach about 1.213 V on vtest, which the mux
and switches pass.

The real-number model (`model/piert_analog_model.sv`) stands in for the
analog macro at the logic's ports. It carries each gain group's weight from
the capacitance run and a reference error apart from the ramp's volts, since
a ramp scaled by the model's own reference would follow it and show no gain
error. Every bench that uses it takes its
parameters from its own block runs at its corner and sample. The trim and
bist benches read the bit weights, the top plate's attenuation and the trim
bank's weights from the netlist's capacitances in one AC run
(`piert/capacitance.py`), because a transient of those steps only reads back
capacitor ratios. The conversion and dnl benches take the bit weights from a
transient of the drivers and the extracted array, which also sees the
drivers. The offset at 27 C and 1.8 V and at the two points that bound its
drift comes from searches through a real sample-to-convert sequence
(`piert/search.py`), each of which reads the latch's regenerative drive at a
few inputs and interpolates its zero. The noise is the comparator's .noise
estimate on the nominal instance. The conversion bench compares the model's
codes with the transistors' at each corner, and in the same ngspice process
as its offset searches it finds the nominal instance's in-situ trip points at
the corner.

The top switch and its copy on the held plate are a long LVT PMOS (23/1.5 um)
beside an LVT NMOS (10/0.15 um). The length keeps the PMOS's leakage off the
held charge at 85 C and 1.62 V, where the first trial lifts the top plate to
within 0.15 V of its gate, and the NMOS carries half of the sampling current
at ss, -40 C, 1.62 V, where the long PMOS alone would use up the sampling
path's budget.

## Results

Every figure below comes from the sign-off run that `make test` made in a
clean clone of 2406a74 (`HOME=$(mktemp -d) CI=true bash .ci/run`, 8 cores),
whose verdict was SIGNOFF PASS for all three configurations. `make test` took
993 s of wall time and 75.3 CPU minutes (user plus system). doc/datasheet.md
lists the same run row by row, with the least and greatest value of each.
Transistor figures are from the schematic blocks with the array (both plates)
and the comparator simulated from their extracted layouts (capacitance only),
so they are marked "extracted layout of both drawn cells" below; signoff
labels them "met on the schematic" because the mux, sampler, drivers and gain
trim are still schematics. Model figures come from the real-number model,
whose parameters each bench measures in its own block runs on those same
netlists at its corner and sample.

| Row | Limit | Figure | Where | Bench | Source |
|---|---|---|---|---|---|
| levels_typical, largest code error of 8 levels at code centres, trim at mid-code | 1 code | 0 | tt_27C_1v80 | conversion | transistors, extracted layout of both drawn cells |
| levels_corners, the same at every corner | 1 code | 0, 0, 0 | tt, ss, ff | conversion | transistors, extracted layout of both drawn cells |
| levels_exact (own row) | 0 codes | 0, 0, 0 | tt, ss, ff | conversion | transistors, extracted layout of both drawn cells |
| analog_power, VDDA, VREF and VCM | 5 uW (stretch 3) | 2.03 uW | tt_27C_1v80 | conversion | transistors, extracted layout of both drawn cells |
| sampling_settling, worst of six steps after 1.67 us, gain codes 63 and 1 | 0.25 LSB | 0.0006 LSB | ss_n40C_1v62 | settling | transistors, extracted layout of both drawn cells |
| comparator_resolve, 1.2 mV either sign | 200 ns | 41.0 ns | ss_n40C_1v62 | comparator | extracted layout of the comparator, loaded by the extracted array |
| comparator_noise, estimate from .noise | 1.4 mV rms | 0.150 mV | ss_n40C_1v62 | comparator_noise | schematic devices with the comparator's extracted capacitance |
| comparator_trip_nominal (own row, comparator.toml), the cell alone, mismatch off | 0.1 mV | 0.017, 0.017, 0.014 mV | tt, ss, ff | comparator_trip | extracted layout of the comparator |
| trim_step, largest of 20 seeded samples | 2 mV | 1.39 mV | worst of tt, ss, ff | trim | transistors, extracted layout of both drawn cells |
| trim_range, ideal code mean and 3 sigma of 20 samples | 0 to 31 | 8.49 to 23.57 | worst of tt, ss, ff | trim | transistors, extracted layout of both drawn cells |
| trim_centre (own row), the same | 4 to 27 | 8.49 to 23.57 | worst of tt, ss, ff | trim | transistors, extracted layout of both drawn cells |
| offset_drift (own row), worst of 20 samples | 0.8 mV | 0.61 mV | ss_n40C_1v62 | trim | transistors, extracted layout of both drawn cells |
| offset_trimmed, worst over 1.62 to 1.98 V and -40 to 85 C, 20 samples | 0.5 LSB | 0.22 LSB | tt_27C_1v80 | trim | model |
| offset_untrimmed (stretch, printed) | none | up to 1.94 LSB | worst of tt, ss, ff | trim | model |
| gain_step (own row), 20 seeded samples | 0.25 LSB at code 255 | 0.233 LSB | ss_n40C_1v62 | gain | transistors (capacitance run), extracted layout of both drawn cells |
| gain_range (own row), the lesser way, 20 samples | at least 1.5% | 2.34% | ff_85C_1v98 | gain | transistors (capacitance run), extracted layout of both drawn cells |
| gain_trimmed (own row), reference within 1.5% either way, worst over supply and temperature, 20 samples | 0.5 LSB | 0.25 LSB | ss_n40C_1v62 | trim | model |
| levels_vref (own row), VREF 1.5% high and low at the codes the production trim finds | 1 code | 0 | tt_27C_1v80 | levels_vref | transistors, extracted layout of both drawn cells |
| dnl, worst of 20 samples | 0.5 LSB (stretch 0.3) | 0.047 LSB | worst of tt, ss, ff | dnl | model, extracted capacitances |
| model_agreement, model against transistors on the 8 levels | 1 code | 0, 0, 0 | tt, ss, ff | conversion | model and transistors |
| bist_agreement, verdicts matching a direct INL and DNL computation | 48 of 50 | 50 of 50 | tt_27C_1v80 | bist | model |
| logic_bench, failed checks of the SAR, the gain code and the self-test around the model | 0 | 0 | no corner | logic | RTL |
| logic_reset, unknown outputs after reset | 0 | 0 | no corner | reset | RTL |
| last_position_capture (own row), the self-test's last-position capture | 60 NAND2 | 55 | typical Liberty | flow | logic synthesis |
| flow_violations, after the stock OpenROAD flow | 0 | 0 | no corner | flow | logic layout |
| flow_setup_slack, 5% derate | 0 ns | 215.4 ns | slow and fast Liberty | flow | logic layout |
| flow_hold_slack, 5% derate | 0 ns | 0.263 ns | slow and fast Liberty | flow | logic layout |
| trip_mid (own row), 127 to 128 at code 16, nominal | 0.5 mV | -0.057, -0.021, -0.179 mV | tt, ss, ff | conversion | transistors, extracted layout of both drawn cells |
| trip_quarter (own row), 63 to 64 at code 16, nominal | 0.5 mV | 0.025, 0.030, -0.139 mV | tt, ss, ff | conversion | transistors, extracted layout of both drawn cells |
| trip_spread (own row), two trials and DAC patterns 255 and 127 | 0.5 mV | 0.266, 0.285, 0.227 mV | tt, ss, ff | conversion | transistors, extracted layout of both drawn cells |
| top_plate_droop (own row), top minus ref over a conversion, gain codes 1, 32, 63 | 0.05 LSB | 0.0002 LSB | worst of tt, ss, ff | top_junction | transistors, extracted layout of both drawn cells |
| top_plate_droop_low_supply (own row), the same at ff, 85 C, 1.62 V | 0.05 LSB | 0.013 LSB | ff_85C_1v98 at 1.62 V | top_junction | transistors, extracted layout of both drawn cells |
| sample_lead_pmos and sample_lead_nmos (own rows), top gates off before a bottom gate or gain switch opens | 0.3 ns | 0.61 ns | ff_85C_1v98 | sample_lead | transistors, extracted layout of both drawn cells |
| array_dnl, worst of 20 samples | 0.5 LSB | 0.030 LSB | worst of tt, ss, ff | array (cdac_array.toml) | extracted layout |
| unit_sigma (own row), mean over 20 samples | 0.05 to 0.2% | 0.10% | tt, ss, ff | array (cdac_array.toml) | extracted layout |

The six planted faults are caught: the comparator's reset device left
unjoined to op in its drawing fails comparator_resolve (417 ns), the MSB
driver's pull-up on VDDA fails dnl (45 to 83 LSB), a unit moved in the
array's layout fails LVS, an input device's gate joined across the crossing
in the comparator's drawing fails LVS, a seventeenth unit in the gain trim's
top group 4 fails gain_step (0.38 to 0.46 LSB), and a moved DNL counter
preset fails logic_bench (6 checks). The held plate and the top plate each
add about 21 uV of kT/C noise at 85 C, which is not in the comparator_noise
figure. At ff the analog power is 4.18 uW, where no row applies. In the same
run a seeded trim run took 16.2 to 29.1 s of CPU and a bist run 7.3 to 12.2
s.

The DNL detector's window, which m = 2 cannot make exact, is the one item on
signoff/pending. Every crossing of process, supply, temperature and passives
beyond the sign-off corners passes with both cells drawn and the gain trim
in place, its settling at gain codes 63 and 1 and its droop at codes 1, 32
and 63 (doc/crossings.rst, `make crossings` as the first command of a fresh
clone of bf60e74). The drift of the offset over supply and temperature is in
doc/drift.rst (`make drift`, the same way, which names the two points that
bound it). doc/levels.rst holds the levels at the trim code found for the
nominal instance, from a run made before the comparator was drawn, which was
not repeated (make trim still finds code 16 for it).

## Use

```
make typical    # converts the 8 bench levels on transistors at typical and prints the codes
make drift      # offset drift sweep, outside CI; writes doc/drift.rst
make crossings  # each block's shortest bench at the crossings, outside CI; writes doc/crossings.rst
make trim CORNER=ss TEMP=-40   # production trim on the model at that process and temperature; offset and gain codes and each detector's flag
make bist       # the self-test bench around the model, nominal instance at tt; each detector's flag
make datasheet  # doc/datasheet.md from the last sign-off run, each figure with its source
make test       # the test command: build, unit tests, signoff run on each configuration, datasheet into build/
```

`make typical` runs the whole conversion bench at tt, which also makes the
model's block runs and the in-situ trip searches, so it takes about three
minutes of one core. `make trim` takes CORNER as tt, ss or ff (the process and passives of that
sign-off corner) and TEMP from -40 to 85 C; it refuses anything else before
simulating. It makes the trim bench's block runs on the nominal instance at
that corner, about 20 s of CPU, and then trims the model.
`make datasheet` runs the sign-off first when build/ holds none, which takes
about ten minutes on eight cores.

`make test` builds the logic and checks the generated array netlist, runs the
pytest tests of the measurement code, runs `signoff run` whole on
`signoff/piert.toml`, `signoff/cdac_array.toml` and `signoff/comparator.toml`, prints `signoff/pending`,
its wall time and the CPU minutes of everything that it ran, simulators
included, and fails on SIGNOFF FAIL or ERROR. `.ci/run` installs what it
needs and calls it.

## Required tools

- `signoff`, the sign-off command installed on this machine. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  check that failed is on `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 (ivlng), the SKY130 kit
  in `$PDK_ROOT`, and Yosys with read_slang.
- Magic 8.3 with the kit's `sky130A.magicrc`, which draws the array and the comparator (`make layout`).
- OpenROAD-flow-scripts in `$FLOW_HOME` with the sky130hd platform, for the
  logic's flow (`flow/`).
- Python 3 with NumPy and Matplotlib (the datasheet's plots), and pytest for the
  unit tests. `make picture` renders `doc/piert_cdac_array.png` and
  `doc/piert_comparator.png` with the `klayout` Python package. `.ci/run` installs all four.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | the five leaf cells, and the two levels above them (piert_cdac, piert_analog) |
| `layout/` | the Magic Tcl scripts that draw the capacitor array and the comparator |
| `rtl/` | the logic: SAR sequencer, self-test, clock gate, the logic's top and its d_cosim wrapper |
| `model/` | the real-number model of the analog macro and its Icarus testbenches |
| `trim/` | the production trim program (`make trim`) |
| `flow/` | the script and configuration that take the logic through the stock OpenROAD flow |
| `benches/` | ngspice decks, command benches in Python, Icarus testbenches |
| `piert/` | measurement code used by the benches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | the generator of the array netlist, the script that draws the layout picture, and the writers of doc/crossings.rst and doc/datasheet.md |
| `sweeps/`, `crossings/` | configurations run outside CI by `make drift` and `make crossings` |
| `doc/` | datasheet, design review, design notes, drift, crossings and levels at the found trim code |

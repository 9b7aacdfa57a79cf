# PIERT

PIERT is an 8-bit, 100 kS/s successive-approximation ADC hard macro for a SKY130
microcontroller. It samples 0 to 1.2 V single-ended on the bottom plates of a
binary array of 256 MIM units, against a 1.2 V reference from outside, with a
1.2 MHz clock and 12 cycles a conversion (1 LSB = 4.69 mV). Supply is 1.62 to
1.98 V and temperature -40 to 85 C. The comparator is a StrongARM latch whose
offset is trimmed in the charge domain: a 5-bit bank of kit capacitors on the
array's top plate, driven from VREF, shifts the sampled charge by whole trim
steps. Production sets the trim code, and screens the part, with a ramp-driven
static self-test built into the macro.

The circuit is hand-written SPICE on the kit's devices, one block a file in
`circuit/`. The sequencer is SystemVerilog in `rtl/` and runs under ngspice's
d_cosim with Icarus in the benches.

## Block diagram

```
 vin ---+  piert_amux  vs   piert_sampler    b0..b7, bd   piert_cdac_array   top
 vtest -+--[TG mux]---------[TG per bit]---------+-------[256 x MIM 2x2 um]----+----> inp  piert_comparator
 test --+                   [top TG to vcm]      |                             |           [StrongARM, NMOS pair]
                            sample               +--[piert_cdac_driver]        +--[trim bank, 5 bit, VREF]
                                                     VREF/GND, split gates            inn <---- vcm
                                                     dac[7:0], convert                cmp_clk, tdrv[4:0] --> cmp
 piert_sar (sequencer, trim register) <--------------------------------------------------------------------+
   --> sample, convert, dac[7:0], cmp_clk, tdrv[4:0], data[7:0], done
```

## Results

Every figure below comes from `signoff run signoff/piert.toml` in the CI run of
this commit, on the schematic: transistor netlists of the five blocks with
junction areas and estimated wire loads, no layout. Rows marked as waiting are
on `signoff/pending` and have no figure yet.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| levels_typical, largest code error of 8 levels, trim at mid-code | 1 code | 1 | tt_27C_1v80 | schematic, conversion bench |
| levels_corners, the same at every corner | 1 code | 1, 0, 1 | tt, ss, ff | schematic, conversion bench |
| analog_power (VDDA, VREF and VCM) | 5 uW (stretch 3) | 0.70 uW | tt_27C_1v80 | schematic, conversion bench |
| sampling_settling, worst of six steps after 1.67 us | 0.25 LSB | 0.0004 LSB | ss_n40C_1v62 | schematic, settling bench |
| comparator_resolve, 1.2 mV either sign | 200 ns | 33.2 ns | ss_n40C_1v62 | schematic, comparator bench |
| comparator_noise, estimate from .noise | 1.4 mV rms | 0.159 mV | ss_n40C_1v62 | schematic, comparator_noise bench |
| trim_step, largest of 20 mismatch samples | 2 mV | 0.84 mV | worst of tt, ss, ff | schematic, trim bench |
| trim_range, ideal code mean and 3 sigma of 20 samples | 0 to 31 | 1.5 to 22.8 | worst of tt, ss, ff | schematic, trim bench |
| top_plate_droop (own row), held top plate over a conversion | 0.05 LSB | 0.0027 LSB | ff_85C_1v98 | schematic, top_junction bench |
| logic_bench, failed checks of the sequencer alone | 0 | 0 | none | RTL, logic bench |
| logic_reset, unknown outputs after reset | 0 | 0 | none | RTL, reset bench |
| offset_trimmed, offset_untrimmed, dnl, model_agreement, bist_agreement | | waiting | | model not built |
| flow_violations, flow_setup_slack, flow_hold_slack | | waiting | | flow not set up |
| array_dnl (signoff/cdac_array.toml) | 0.5 LSB | waiting | | array not drawn |

The trim bench also prints the transistor offset at mid-code. Over 20 mismatch
samples it is -2.7 mV mean with 2.6 mV sigma at tt, and the same within 0.2 mV
at ss and ff.

## Use

```
make typical    # converts the 8 bench levels on transistors at typical and prints the codes
make test       # the test command: build, unit tests, signoff run on each configuration
```

`make test` builds the logic and checks the generated array netlist, runs the
pytest tests of the measurement code, runs `signoff run` whole on
`signoff/piert.toml` and `signoff/cdac_array.toml`, prints `signoff/pending` and
its own run time, and fails on SIGNOFF FAIL or ERROR. `.ci/run` installs what it
needs and calls it. `make trim`, `make bist` and `make datasheet` stop with an
error until their parts are built.

## Required tools

- `signoff`, the sign-off command installed on this machine. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
  check that failed is on `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 (ivlng), the SKY130 kit
  in `$PDK_ROOT`, and Yosys with read_slang.
- Magic 8.3 with the kit's `sky130A.magicrc`, which draws the array (`make layout`).
- Python 3 with NumPy, and pytest for the unit tests. `make picture` renders
  `doc/piert_cdac_array.png` with the `klayout` Python package.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuit/` | the five leaf cells, and the two levels above them (piert_cdac, piert_analog) |
| `layout/` | the Magic Tcl script that draws the capacitor array |
| `rtl/` | the SAR sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, command benches in Python, Icarus testbenches |
| `piert/` | measurement code used by the benches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `tools/` | the generator of the array netlist, and the script that draws the layout picture |
| `doc/` | design review and design notes |

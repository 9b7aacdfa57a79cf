"""Eight bench levels through the whole converter, logic in d_cosim, trim at mid-code."""

import os

from piert import bench, codes, gain_trim, logic, model, ngspice, power, search, trim as trim_bank
from piert.waveform import WaveformError, crossings, read_table, value_at

# rst_n starts high and falls before the release. Held low from 0, it gave Icarus no
# falling edge, and whether the bridge's first event reset the logic followed the
# length of the include paths: at ss the first conversion was lost in two run folders.
RESET_FALL = 20e-9
RESET_RELEASE = 2.2e-6
# The input moves in the middle of h12, far from both sampling edges. A move on a
# clock edge puts two breakpoints a rounding error apart and stops the transient.
INPUT_MOVE = 12.5 * bench.HALF_CYCLE
SAVED = ["v(done)", "v(sample)", "v(vin_source)"] + [f"v(data{bit})" for bit in range(8)]
TABLE = "conversion.txt"


def test_level(code):
    """vtest sits half a scale away, so a leaking mux shows as a wrong code."""
    return codes.level_volts((code + 128) % 256)


def input_sources(first_edge):
    vin = [(0.0, codes.level_volts(codes.LEVEL_CODES[0]))]
    vtest = [(0.0, test_level(codes.LEVEL_CODES[0]))]
    for index, code in enumerate(codes.LEVEL_CODES[1:]):
        moved = first_edge + index * bench.CONVERSION + INPUT_MOVE
        vin.append((moved, codes.level_volts(code)))
        vtest.append((moved, test_level(code)))
    return bench.pwl(vin), bench.pwl(vtest)


def trim_code(environ):
    """Trim code of the run: mid-code, or PIERT_TRIM_CODE for a one-off run at the code a trim bench found."""
    text = environ.get("PIERT_TRIM_CODE", "").strip()
    if not text:
        return trim_bank.MID
    try:
        code = int(text)
    except ValueError:
        raise bench.BenchError(f"PIERT_TRIM_CODE is not a code: {text!r}") from None
    if not 0 <= code <= trim_bank.TOP:
        raise bench.BenchError(f"PIERT_TRIM_CODE {code} lies outside 0 to {trim_bank.TOP}")
    return code


def deck(env, logic_subcircuit, code=trim_bank.MID, gain_code=gain_trim.UNITY, vref=None, table=TABLE):
    """The 8 levels at a trim code and a gain code, with VREF at the run's value unless given."""
    vdd = env.vdd
    vref = env.vref if vref is None else vref
    first_edge = bench.EDGE + 3 * bench.CLOCK_PERIOD  # first rising edge after reset release
    stop = first_edge + len(codes.LEVEL_CODES) * bench.CONVERSION + bench.HALF_CYCLE
    vin, vtest = input_sources(first_edge)
    trim = [vdd if (code >> bit) & 1 else 0 for bit in range(trim_bank.BITS)]
    gain = [vdd if (gain_code >> bit) & 1 else 0 for bit in range(gain_trim.BITS)]
    return "\n".join([
        "* PIERT conversion bench",
        bench.includes(env),
        logic_subcircuit,
        "",
        "* BENCH SOURCES",
        bench.supplies(vdd, vref),
        f"vclk clk 0 pulse(0 {vdd} {bench.EDGE} {bench.EDGE} {bench.EDGE} "
        f"{bench.HALF_CYCLE - bench.EDGE:.12g} {bench.CLOCK_PERIOD:.12g})",
        f"vrst rst_n 0 {bench.pwl([(0, vdd), (RESET_FALL, 0), (RESET_RELEASE, vdd)])}",
        "vtestsel test 0 0",
        *(f"vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(trim)),
        *(f"vgtrim{bit} gtrim{bit} 0 {level}" for bit, level in enumerate(gain)),
        f"vvin vin_source 0 {vin}",
        "rvin vin_source vin 1k",
        f"vvtest vtest_source 0 {vtest}",
        "rvtest vtest_source vtest 1k",
        "",
        "* CONVERTER",
        "xlogic clk rst_n test trim0 trim1 trim2 trim3 trim4 gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 gtrim5"
        " cmp sample convert dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 cmp_clk tdrv0 tdrv1 tdrv2 tdrv3 tdrv4"
        " up0 up1 up2 up3 up4 down0 down1 down2 down3 down4"
        " data0 data1 data2 data3 data4 data5 data6 data7 done vdda 0 piert_logic",
        "xadc vin vtest test sample convert dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7"
        " cmp_clk tdrv0 tdrv1 tdrv2 tdrv3 tdrv4 up0 up1 up2 up3 up4 down0 down1 down2 down3 down4"
        " cmp vcm vref vdda 0 piert_analog",
        "",
        # KLU reads the same codes as the default solver for nine tenths of the time
        ".options klu",
        # Saving only the table's vectors reads the same codes and power as saving every
        # node. Steps of 5 ns moved the power by 0.2%.
        f".save {' '.join(SAVED + list(bench.SUPPLY_COLUMNS))}",
        f".tran 2n {stop:.12g}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {' '.join(SAVED + list(bench.SUPPLY_COLUMNS))}",
        ".endc",
        ".end",
        "",
    ])


def evaluate(table, env, vref=None):
    time = table["time"]
    samples = crossings(time, table["v(sample)"], env.vdd / 2, "fall")
    starts = crossings(time, table["v(sample)"], env.vdd / 2, "rise")
    done = crossings(time, table["v(done)"], env.vdd / 2, "rise")
    count = len(codes.LEVEL_CODES)
    if len(samples) < count or len(done) < count:
        raise WaveformError(f"{len(samples)} samples and {len(done)} results for {count} levels")

    # each result must follow its own sampling instant, with that level at the source
    for index, code in enumerate(codes.LEVEL_CODES):
        if not samples[index] < done[index] < samples[index] + bench.CONVERSION:
            raise WaveformError(f"result {index} at {done[index]:.4g} s does not follow its sample")
        held = value_at(time, table["v(vin_source)"], samples[index])
        if abs(held - codes.level_volts(code)) > 1e-6:
            raise WaveformError(f"sample {index} took {held:.6f} V, not level {code}")

    measured = codes.read_codes(table, env.vdd)[:count]
    supplies = dict(zip(bench.SUPPLY_COLUMNS, (env.vdd, env.vref if vref is None else vref, bench.VCM)))
    whole = [start for start in starts if start > samples[0]]
    if len(whole) < 2:
        raise WaveformError("fewer than two whole conversions for the power window")
    watts = power.analog_power(table, supplies, whole[0], whole[-1])
    return measured, watts, len(whole) - 1


def run(env, code=trim_bank.MID, gain_code=gain_trim.UNITY, vref=None, name="conversion", subcircuit=None):
    """The 8 levels converted on transistors: codes, analog power in W and the conversions it spans.
    Another gain code or VREF takes a name of its own, so its deck and table stand beside these."""
    subcircuit = logic.build(env.folder) if subcircuit is None else subcircuit
    table_name = f"{name}.txt"
    ngspice.run(env.folder, name, deck(env, subcircuit, code, gain_code, vref, table_name))
    table = read_table(env.folder / table_name, SAVED + list(bench.SUPPLY_COLUMNS))
    return evaluate(table, env, vref)


def model_codes(env, code):
    """The model's codes at the bench levels, with parameters from this run's own block runs,
    and the in-situ trip points of the nominal instance from the same searches."""
    dac = model.dac_weights(env)
    offsets, trips, points = model.offsets(env, dac.weights[-1], in_situ=not env.seed)
    noise = model.comparator_noise(env)
    parameters = model.parameters(env, dac, offsets, noise)
    levels = [codes.level_volts(level) for level in codes.LEVEL_CODES]
    return model.level_codes(env.folder, parameters, levels, code), dac, parameters, trips, points


def in_situ_lines(env, trips):
    lines = [
        f"in-situ trip points at {env.temp:g} C, {env.vdd:g} V, mid-code transition 127 to 128 at code 16:",
        f"trip_mid_mv = {trips['mid16']:.4f}",
    ]
    lines += [f"trip_mid_code{code}_mv = {trips[f'mid{code}']:.4f}" for code in (0, trim_bank.TOP)]
    lines += [f"trip_quarter_code{code}_mv = {trips[f'quarter{code}']:.4f}" for code in (0, trim_bank.MID, trim_bank.TOP)]
    lines += [f"trip_pattern{pattern}_mv = {trips[f'pattern{pattern}']:.4f}" for pattern in search.PATTERNS]
    spread = [trips["mid16"], trips["quarter16"], *(trips[f"pattern{pattern}"] for pattern in search.PATTERNS)]
    lines.append(f"trip_spread_mv = {trim_bank.spread(spread):.4f}")
    lines.append(f"hysteresis_mv = {trips['after_one'] - trips['mid16']:.4f}")
    return lines


def main():
    env = bench.Environment()
    code = trim_code(os.environ)
    if code != trim_bank.MID:
        print(f"trim code {code}, not mid-code: a one-off run, not a sign-off figure")
    measured, watts, conversions = run(env, code)

    for level, got in zip(codes.LEVEL_CODES, measured):
        print(f"level {level}.5 LSB ({codes.level_volts(level) * 1e3:.2f} mV): code {got}, error {got - level:+d}")
    print(f"power window: {conversions} whole conversions after the first")
    print(f"code_error_max = {codes.code_error_max(codes.LEVEL_CODES, measured)}")
    print(f"analog_power_uw = {watts * 1e6:.4f}")
    transistors_cpu = bench.cpu_seconds()

    # MODEL AT THE SAME LEVELS
    modelled, dac, parameters, trips, points = model_codes(env, code)
    for line in model.describe(dac, env.vref):
        print(f"model {line}")
    for index in range(3):
        print(f"model offset {parameters[f'offset{index}'] * 1e3:.4f} mV at"
              f" {parameters[f'offset{index}_temp']:g} C, {parameters[f'offset{index}_vdd']:g} V")
    bank = ", ".join(f"{parameters[f'trim_w{bit}'] * 1e3:.4f}" for bit in range(trim_bank.BITS))
    print(f"model trim bank: {bank} mV")
    print(f"model noise: {parameters['noise_rms'] * 1e3:.4f} mV rms, seed {parameters['seed']}")
    for level, got, other in zip(codes.LEVEL_CODES, measured, modelled):
        print(f"model level {level}.5 LSB: transistors {got}, model {other}")
    print(f"model_code_diff_max = {codes.code_error_max(measured, modelled)}")
    if not env.seed:
        print("\n".join(in_situ_lines(env, trips)))
    print(f"model block runs and in-situ searches: {points} search transients, "
          f"{bench.cpu_seconds() - transistors_cpu:.1f} s of CPU")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "conversion bench failed")

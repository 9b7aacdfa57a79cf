"""Trim bank weights, mid-code offset and its drift, the model's parameters at the trim point, and the production trim on the model."""

from piert import bench, capacitance, model, ngspice, search, trim
from trim import offsets, production

# after piert, which holds OpenBLAS to one thread
import numpy as np  # noqa: E402

REFERENCE_ERROR = 0.015  # either way, drawn uniformly for each seeded instance


def reference_error(seed):
    """The external reference's error of a seeded instance; the nominal instance has none."""
    if not seed:
        return 0.0
    try:
        number = int(seed)
    except ValueError:
        raise bench.BenchError(f"SIGNOFF_SEED is not a whole number: {seed!r}") from None
    return float(np.random.default_rng(number).uniform(-REFERENCE_ERROR, REFERENCE_ERROR))


def main():
    env = bench.Environment()
    one_off = production.one_off_temperature()
    nominal = not env.seed
    print("instance: nominal" if nominal else f"instance: mismatch sample, seed {env.seed}")
    if one_off is not None:
        print(f"one-off production trim at {one_off:g} C and {trim.TRIM_POINT[1]:g} V on this corner's model, "
              "not a sign-off figure")

    # MID-CODE OFFSET AND ITS DRIFT
    # The in-situ trip points of the nominal instance are measured by the
    # conversion bench, which runs first, so its long searches start early.
    plan = search.offset_plan(env.vref)
    log = ngspice.run(env.folder, "trim", search.deck(env, "* PIERT trim bench", search.control(plan)))
    trips = search.trips_from(log, plan)
    offset = trips["trim"]
    drifts = [trips[f"drift{index}"] for index in range(len(search.DRIFT_POINTS))]
    print(f"offset searches: {search.point_count(log)} transients, {bench.cpu_seconds():.1f} s of CPU")

    # BANK, DAC AND GAIN WEIGHTS
    # All are capacitor ratios, read from the instance's own netlist at the trim point.
    weights_cpu = bench.cpu_seconds()
    found = capacitance.measure(env, trim.TRIM_POINT)
    weights = capacitance.bank_from(found, env.vref)
    dac = capacitance.dac_from(found, env.vref)
    gain = capacitance.gain_from(found)
    print("\n".join(capacitance.describe(found)))
    print("gain groups: up " + ", ".join(f"{value * 100:.4f}" for value in gain[0])
          + " %, down " + ", ".join(f"{value * 100:.4f}" for value in gain[1]) + " %")
    print(f"capacitances: {bench.cpu_seconds() - weights_cpu:.1f} s of CPU")

    print("bank weights at 27 C, 1.8 V: " + ", ".join(f"{weight:.4f}" for weight in weights) + " mV")
    for (temp, vdd), value in zip(search.DRIFT_POINTS, drifts):
        print(f"mid-code offset at {temp:g} C, {vdd:g} V: {value:.4f} mV")
    print(f"step_max_mv = {trim.step_max(weights):.4f}")
    print(f"offset_mid_27c_mv = {offset:.4f}")
    print(f"ideal_code = {trim.ideal_code(offset, weights):.4f}")
    print(f"offset_drift_mv = {trim.drift(offset, drifts):.4f}")

    # MODEL PARAMETERS AT THE TRIM POINT
    # The reference error stays out of the ramp's volts, which the tester sets against its own standard.
    searches_cpu = bench.cpu_seconds()
    noise = model.comparator_noise(env, trim.TRIM_POINT)
    values = model.offset_parameters(env.vref, dac.weights[-1], search.offset_points(),
                                     [trips[name] for name in search.OFFSET_SEARCHES], weights)
    error = reference_error(env.seed)
    print(f"reference error: {error * 100:+.4f} %")
    parameters = model.write_parameters(env.folder / "model.params", model.parameters(
        env, dac, values, noise, trim.TRIM_POINT, gain=gain, vref_error=error))
    print(f"model parameters at {trim.TRIM_POINT[0]:g} C, {trim.TRIM_POINT[1]:g} V written to model.params,"
          f" noise block run {bench.cpu_seconds() - searches_cpu:.1f} s of CPU")

    # PRODUCTION TRIM ON THE MODEL
    # with the model's noise at the trim point, or at the one-off temperature
    production_cpu = bench.cpu_seconds()
    point = trim.TRIM_POINT if one_off is None else (one_off, trim.TRIM_POINT[1])
    trimmed = production.trim_part(env.folder / "production", parameters, point)
    print("\n".join(trimmed.lines()))
    print(f"production trim on the model: {bench.cpu_seconds() - production_cpu:.1f} s of CPU")
    if one_off is None:
        rows_cpu = bench.cpu_seconds()
        transitions = offsets.Transitions(env.folder / "transitions")
        print("\n".join(production.offset_lines(None, parameters, trimmed.code, trimmed.gain_code, transitions)))
        print("\n".join(production.full_scale_lines(None, parameters, trimmed.code, trimmed.gain_code, transitions)))
        print(f"offset and full scale over the box: {bench.cpu_seconds() - rows_cpu:.1f} s of CPU")
    print("\n".join(trimmed.figures()))
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "trim bench failed")

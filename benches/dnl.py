"""DNL of the model with the instance's own DAC weights from the drivers and the extracted array."""

from piert import bench, model, search, trim
from piert.linearity import worst_dnl


def static_parameters(env, dac):
    """No offset at any point and no noise. The bank's weights are written as zero, because at mid-code they drop out."""
    values = {f"trim_w{bit}": 0.0 for bit in range(trim.BITS)}
    for index, (temp, vdd) in enumerate(search.offset_points()):
        values.update({f"offset{index}": 0.0, f"offset{index}_temp": temp, f"offset{index}_vdd": vdd})
    return model.parameters(env, dac, values, 0.0)


def main():
    env = bench.Environment()
    dac = model.dac_weights(env)
    for line in model.describe(dac, env.vref):
        print(line)

    transitions = model.static_transitions(env.folder, static_parameters(env, dac), trim.MID)
    value, code = worst_dnl(transitions, env.vref / 2**model.BITS)
    print(f"largest DNL at code {code}: {value:+.4f} LSB, transitions read in 1/64 LSB steps")
    print(f"dnl_max_lsb = {abs(value):.4f}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "dnl bench failed")

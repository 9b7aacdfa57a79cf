"""Eight bench levels on transistors with VREF off either way, at the codes the production trim finds on the model."""

from benches import bist, conversion
from piert import bench, codes, logic
from trim import production

# VREF's own error either way, against the bench's 1.2 V that the levels keep
REFERENCE_ERRORS = (0.015, -0.015)


def case_name(error):
    return f"vref_{'high' if error > 0 else 'low'}"


def main():
    env = bench.Environment()
    if env.seed:
        raise bench.BenchError("levels_vref trims the nominal instance and takes no mismatch sample")

    # CODES ON THE MODEL
    # The nominal instance's block runs at 27 C and 1.8 V, as the production trim sees it.
    nominal = bist.block_runs(env)
    found = {}
    for error in REFERENCE_ERRORS:
        name = case_name(error)
        trimmed = production.trim_part(env.folder / name, {**nominal, "vref_error": error})
        found[error] = trimmed
        print(f"{name}: VREF {env.vref * (1 + error):.4f} V, production trim on the model reads trim code "
              f"{trimmed.code}, gain code {trimmed.gain_code}; full self-test flags {bist.failed_flags(trimmed.test)}")
    model_cpu = bench.cpu_seconds()
    print(f"block runs and production trims on the model: {model_cpu:.1f} s of CPU")

    # LEVELS ON TRANSISTORS
    subcircuit = logic.build(env.folder)
    worst = 0
    for error, trimmed in found.items():
        name = case_name(error)
        measured, _, _ = conversion.run(env, trimmed.code, trimmed.gain_code, env.vref * (1 + error), name, subcircuit)
        for level, got in zip(codes.LEVEL_CODES, measured):
            print(f"{name} level {level}.5 LSB ({codes.level_volts(level) * 1e3:.2f} mV): code {got}, "
                  f"error {got - level:+d}")
        error_max = codes.code_error_max(codes.LEVEL_CODES, measured)
        print(f"{name}_code_error_max = {error_max}")
        worst = max(worst, error_max)
    print(f"conversions on transistors: {bench.cpu_seconds() - model_cpu:.1f} s of CPU")
    print(f"code_error_max = {worst}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "levels_vref bench failed")

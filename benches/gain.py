"""Gain trim steps and range from the run's own capacitances, read by one AC run."""

from piert import bench, capacitance, gain_trim


def main():
    env = bench.Environment()
    found = capacitance.measure(env)
    print("\n".join(capacitance.describe(found)))
    up, down = capacitance.gain_from(found)
    print("relative gain of each group, top plate: " + ", ".join(f"{value * 100:+.4f}" for value in up)
          + " %; held plate: " + ", ".join(f"{value * 100:+.4f}" for value in down) + " %")

    steps = gain_trim.steps_lsb(up, down)
    size, code = gain_trim.largest_step(steps)
    rising = [step for step in steps if step > 0]
    print(f"steps at code {gain_trim.FULL_SCALE}: {min(rising):.4f} to {max(rising):.4f} LSB over"
          f" {len(rising)} rising steps, {len(steps) - len(rising)} flat or falling")
    print(f"largest step from code {code} to {code + 1}")
    print(f"gain_step_lsb = {size:.4f}")

    above, below = gain_trim.ranges_pct(up, down)
    print(f"gain_range_up_pct = {above:.4f}")
    print(f"gain_range_down_pct = {below:.4f}")
    print(f"gain_range_pct = {min(above, below):.4f}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "gain bench failed")

"""Mid-code offset of one instance at each point of the supply and temperature box."""

from benches import trim as trim_bench
from piert import bench, drift, ngspice, trim


def main():
    env = bench.Environment()
    mid = trim_bench.trial(env.vref, 1)
    reference = drift.point_name(trim.TRIM_POINT)

    plan = {reference: trim_bench.search(reference, trim.TRIM_POINT, trim.MID, 1, f"{mid:g}", env.vref, full=True)}
    for point in drift.POINTS:
        name = drift.point_name(point)
        if name != reference:
            plan[name] = trim_bench.search(name, point, trim.MID, 1, f"trip_{reference}", env.vref)

    log = ngspice.run(env.folder, "drift", trim_bench.deck(env, "* PIERT drift sweep", trim_bench.control(plan)))
    trips = trim_bench.searches_from(log, plan)
    for point in drift.POINTS:
        print(f"offset_{drift.point_name(point)}_mv = {trips[drift.point_name(point)]:.4f}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "drift sweep failed")

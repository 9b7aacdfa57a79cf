"""Mid-code offset of one instance at each point of the supply and temperature box."""

from piert import bench, drift, ngspice, search, trim


def main():
    env = bench.Environment()
    mid = search.trial(env.vref, 1)
    reference = drift.point_name(trim.TRIM_POINT)

    plan = {reference: search.search(reference, trim.TRIM_POINT, trim.MID, 1, f"{mid:.9g}", env.vref, search.FULL)}
    for point in drift.POINTS:
        name = drift.point_name(point)
        if name != reference:
            plan[name] = search.search(name, point, trim.MID, 1, f"trip_{reference}", env.vref)

    log = ngspice.run(env.folder, "drift", search.deck(env, "* PIERT drift sweep", search.control(plan)))
    trips = search.trips_from(log, plan)
    for point in drift.POINTS:
        print(f"offset_{drift.point_name(point)}_mv = {trips[drift.point_name(point)]:.4f}")
    print(f"cpu_s = {bench.cpu_seconds():.1f}")


if __name__ == "__main__":
    bench.script(main, "drift sweep failed")

import re

from benches.logic import LogicBenchError, echo, run_folder, run_testbench, summary_counts
from piert import bench

OUTPUT_BITS = 52
SUMMARY = re.compile(r"tb_reset summary: checks (\d+) unknown outputs (\d+)")


def parse_unknown_outputs(log):
    _, unknown = summary_counts(log, "tb_reset summary:", SUMMARY)
    if unknown > OUTPUT_BITS:
        raise LogicBenchError(f"{unknown} unknown outputs, but the logic has {OUTPUT_BITS} output bits")
    return unknown


def main():
    log = run_testbench("tb_reset", run_folder())
    unknown = parse_unknown_outputs(log)
    echo(log, "UNKNOWN")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    bench.script(main, "reset bench failed")

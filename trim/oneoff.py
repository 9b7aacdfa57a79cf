import argparse
import math
import os
import pathlib
import subprocess
import sys
import tomllib

from piert.bench import ROOT

LIMITS = ROOT / "signoff" / "piert.limits.toml"
TEMP_RANGE = (-40.0, 85.0)  # C, the specification's die temperatures
# the trim bench reads this and becomes a one-off production trim at that temperature
VARIABLE = "PIERT_TRIM_TEMP"
SHOWN = ("one-off", "offset trial code", "offset search ended", "gain trial code", "gain search ended", "full self-test",
         "trim_code = ", "gain_code = ", "flag_")


class OneOffError(ValueError):
    pass


def signoff_corners(limits=LIMITS):
    """{process: sign-off corner name} from the locked corners."""
    corners = tomllib.loads(pathlib.Path(limits).read_text()).get("corner", [])
    found = {corner["process"]: corner["name"] for corner in corners}
    if not found:
        raise OneOffError(f"{limits} names no corners")
    return found


def checked(process, temp_text, corners):
    if process not in corners:
        raise OneOffError(f"unknown corner {process!r}: use one of {', '.join(sorted(corners))}")
    try:
        temp = float(temp_text)
    except ValueError:
        raise OneOffError(f"TEMP {temp_text!r} is not a number") from None
    if not math.isfinite(temp) or not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise OneOffError(f"TEMP {temp_text} lies outside {TEMP_RANGE[0]:g} to {TEMP_RANGE[1]:g} C")
    return corners[process], temp


def folder_name(process, temp):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp):g}c".replace(".", "p")


def command_logs(out):
    return sorted(pathlib.Path(out).glob("**/command.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make trim", description="one-off production trim on the model")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", required=True)
    parser.add_argument("--check", action="store_true", help="check the arguments and stop")
    arguments = parser.parse_args(argv)
    try:
        corner, temp = checked(arguments.corner, arguments.temp, signoff_corners())
    except OneOffError as error:
        print(f"make trim: {error}", file=sys.stderr)
        return 2
    if arguments.check:
        return 0

    out = ROOT / "build" / "trim" / folder_name(arguments.corner, temp)
    log_path = out.parent / f"{out.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    print(f"make trim: trim bench at {corner}, production trim on the model at {temp:g} C and 1.8 V")
    environment = dict(os.environ, **{VARIABLE: f"{temp:g}"})
    with open(log_path, "w") as log:
        # signoff's exit follows the bench's rows, which a one-off run does not all print,
        # so the bench's own log decides
        subprocess.run(["signoff", "sim", "signoff/piert.toml", "trim", "--corner", corner, "--samples", "0",
                        "--out", str(out.relative_to(ROOT))], cwd=ROOT, env=environment, stdout=log,
                       stderr=subprocess.STDOUT)
    logs = command_logs(out)
    lines = [line for path in logs for line in path.read_text().splitlines() if line.startswith(SHOWN)]
    codes = all(any(line.startswith(figure) for line in lines) for figure in ("trim_code = ", "gain_code = "))
    if len(logs) != 1 or not codes:
        print(log_path.read_text(), file=sys.stderr)
        print(f"make trim: the trim bench did not run the production trim; see {log_path}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

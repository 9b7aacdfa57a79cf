"""Deck pieces shared by the command benches: environment, includes and bench sources."""

import os
import pathlib
import resource
import sys

from piert.ngspice import SimulationError
from piert.waveform import WaveformError

ROOT = pathlib.Path(__file__).resolve().parent.parent

VCM = 0.9
CLOCK_PERIOD = 1 / 1.2e6
HALF_CYCLE = CLOCK_PERIOD / 2
CONVERSION = 12 * CLOCK_PERIOD
EDGE = 1e-9

# supply sources and their columns in the written tables
SUPPLY_COLUMNS = ("i(vvdda)", "i(vvref)", "i(vvcm)")

# piert_analog's logic inputs, each on a source of its own where no logic runs
ANALOG_INPUTS = ("sample", "convert", *(f"d{bit}" for bit in range(8)), "cmp_clk", *(f"t{bit}" for bit in range(5)),
                 *(f"up{bit}" for bit in range(5)), *(f"down{bit}" for bit in range(5)))


class BenchError(RuntimeError):
    pass


def run_folder(environ=None):
    """The run folder that signoff gives each bench run."""
    folder = (os.environ if environ is None else environ).get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


def cpu_seconds():
    """CPU time of this process and of the simulators it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def script(main, name):
    """Run a bench's main; a failure that a bench can meet prints one line and exits 1."""
    try:
        main()
    except (BenchError, SimulationError, WaveformError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


class Environment:
    """What signoff hands a command bench: corner, sample, header, netlist and run folder."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path}: no such file")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.vref = float(environ.get("SIGNOFF_VREF", "1.2"))
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.seed = environ.get("SIGNOFF_SEED", "")


def includes(env, header=None):
    """Models, the leaf cells and the two levels above them."""
    header = env.header if header is None else header
    return "\n".join([
        f".include {header}",
        f".include {env.netlist}",
        f".include {ROOT / 'circuit' / 'piert_cdac.spice'}",
        f".include {ROOT / 'circuit' / 'piert_analog.spice'}",
    ])


def supplies(vdd, vref):
    """VDDA through 10 ohm, VREF and VCM through 100 ohm."""
    return "\n".join([
        f"vvdda vdda_source 0 {vdd}",
        "rvdda vdda_source vdda 10",
        f"vvref vref_source 0 {vref}",
        "rvref vref_source vref 100",
        f"vvcm vcm_source 0 {VCM}",
        "rvcm vcm_source vcm 100",
    ])


def analog_at_mid(vref):
    """piert_analog on the ANALOG_INPUTS sources with test low, vin at mid-scale and vtest 0.3 V above it."""
    mid = vref / 2
    return [
        "vtestsel test 0 0",
        f"vvin vin_source 0 dc {mid:g}",
        "rvin vin_source vin 1k",
        f"vvtest vtest_source 0 dc {mid + 0.3:g}",
        "rvtest vtest_source vtest 1k",
        "ccmpload cmp 0 2f",
        "",
        "xadc vin vtest test sample convert d0 d1 d2 d3 d4 d5 d6 d7 cmp_clk t0 t1 t2 t3 t4"
        " up0 up1 up2 up3 up4 down0 down1 down2 down3 down4 cmp vcm vref vdda 0 piert_analog",
    ]


def pwl(points):
    """A PWL source body from (time, value) pairs, steps given 1 ns edges."""
    return f"pwl({pwl_values(points)})"


def pwl_values(points):
    """The PWL pairs alone, as alter takes them."""
    text = []
    last_value = None
    for time, value in points:
        if last_value is not None and value != last_value:
            text.append(f"{time:.12g} {last_value:.9g}")
            time += EDGE
        text.append(f"{time:.12g} {value:.9g}")
        last_value = value
    return " ".join(text)

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subcircuit_devices(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        if line.lower().startswith(f".subckt {name} "):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def input_devices(text):
    """Width sum and lengths of the NMOS whose gate is inp."""
    width, lengths = 0.0, set()
    for line in subcircuit_devices(text, "piert_comparator"):
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_01v8" and fields[2] == "inp":
            values = dict(re.findall(r"(\w+)=([\d.]+)", line))
            width += float(values["w"])
            lengths.add(float(values["l"]))
    return width, lengths


def deck_parameters(text):
    line = next(line for line in text.splitlines() if line.startswith(".param"))
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.]+)", line)}


def test_noise_replica_matches_the_input_devices():
    width, lengths = input_devices((ROOT / "circuit/piert_comparator.spice").read_text())
    parameters = deck_parameters((ROOT / "benches/comparator_noise.sp").read_text())
    assert width > 0 and lengths == {parameters["length"]}
    assert abs(parameters["width"] - width) < 1e-9


def test_input_devices_known_answer():
    text = "\n".join([
        ".subckt piert_comparator inp inn clk",
        "xinp1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1",
        "xinp2 xp inp tail vss sky130_fd_pr__nfet_01v8 w=3",
        "+ l=1",
        "xinn xn inn tail vss sky130_fd_pr__nfet_01v8 w=7 l=2",
        "xcap far inp vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield",
        ".ends",
    ])
    assert input_devices(text) == (5.0, {1.0})

"""Writes doc/datasheet.md and its plots from the last sign-off run; it is the generator of those files."""

import csv
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from piert import bench, linearity, model, trim  # noqa: E402
BUILD = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
DATASHEET = DOC / "datasheet.md"
CONFIGS = ("signoff/piert.toml", "signoff/cdac_array.toml", "signoff/comparator.toml")
DRAWN = ("piert_cdac_array", "piert_comparator")
TITLES = {"piert": "Converter", "cdac_array": "Drawn array", "comparator": "Drawn comparator"}
VREF = 1.2

# figures that the real-number model makes, from block runs of the same bench
MODEL_FIGURES = {
    "conversion.model_code_diff_max": "model beside transistors",
    "trim.offset_trimmed_lsb": "model",
    "trim.offset_untrimmed_lsb": "model",
    "trim.full_scale_trimmed_lsb": "model",
    "dnl.dnl_max_lsb": "model",
    "bist.verdict_match": "model",
}
LOGIC_SOURCES = {
    "logic": "RTL in Icarus, around the model",
    "reset": "RTL in Icarus",
    "flow": "logic placed and routed by OpenROAD",
}

ITEM_WHERE = re.compile(r"\) at (.+?)(?:;|$)")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), ([^:]+): (.*)$")
# signoff adds this to a verdict whenever a block is a schematic; Source says what made the figure
ON_SCHEMATIC = " on the schematic"

# The flow times the logic at its own Liberty corners, and its other rows and the logic's
# see no corner at all, whatever corner signoff files them under.
FLOW_CONFIG = ROOT / "flow" / "config.mk"
LIBERTY_FILES = re.compile(r"^export (SLOW|FAST)_LIB_FILES = \S*/(sky130_fd_sc_hd)__(\w+)\.lib$", re.M)
TIMED_FIGURES = ("flow.setup_slack_ns", "flow.hold_slack_ns")


class DatasheetError(Exception):
    pass


# READING THE RUN

def load_config(path):
    """A configuration with its included files, as one dictionary of lists and tables."""
    path = ROOT / path
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {}
    include = data.pop("include", None)
    if include:
        merged = load_config(include)
    for key, value in data.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        else:
            merged[key] = value
    return merged


def read_run(folder):
    """report.json and the values of every row from one sign-off run folder."""
    folder = pathlib.Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        with (folder / "spec" / "values.csv").open() as handle:
            values = list(csv.DictReader(handle))
    except (OSError, ValueError) as error:
        raise DatasheetError(f"no readable sign-off run in {folder}: {error}") from None
    if "spec" not in report.get("checks", {}) or "verdict" not in report:
        raise DatasheetError(f"{folder / 'report.json'} has no verdict or no spec check")
    for row in values:
        if set(row) != {"row", "where", "value", "unit", "netlist"} or None in row.values():
            raise DatasheetError(f"garbled line in {folder / 'spec' / 'values.csv'}: {row}")
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise DatasheetError(f"garbled value in {folder / 'spec' / 'values.csv'}: {row}") from None
    return report, values


def verdicts(report):
    """{row: (status, text)} from the spec check's items and its notes on stretch rows."""
    spec = report["checks"]["spec"]
    found = {}
    for item in spec.get("items", []):
        status = "pending" if item["status"] == "fail" and "pending" in item else item["status"]
        text = item.get("text", "")
        if "pending" in item:
            text = f"{text} (pending: {item['pending']})"
        found[item["name"]] = (status, text)
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            name, said, text = match.groups()
            if said.endswith(ON_SCHEMATIC):
                said = said[:-len(ON_SCHEMATIC)]
            found[name] = ("stretch, " + said, text)
    return found


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "printed"


def figure_text(value):
    if value is None:
        return "none"
    if value == 0 or 0.01 <= abs(value) < 1e4:
        return f"{value:.4g}"
    return f"{value:.3g}"


# SOURCE OF EACH FIGURE

def run_folders(run, bench):
    return sorted(path for path in (run / "spec" / bench).glob("*") if path.is_dir())


def seeded_logs(run, bench):
    """Each seeded run's command log of a bench, by corner, in the runs' order."""
    by_corner = {}
    for folder in run_folders(run, bench):
        log = folder / "command.log"
        if "_sample_" in folder.name and log.is_file():
            by_corner.setdefault(folder.name.split("_sample_")[0], []).append(log.read_text())
    return by_corner


def netlist_source(folders):
    """What the transistor benches simulated, read from the cells of their first run."""
    for folder in folders:
        cells = folder / "cells.spice"
        if cells.is_file():
            text = cells.read_text()
            extracted = re.findall(r"^\* (\w+), extracted by Magic", text, re.M)
            if set(DRAWN) <= set(extracted):
                return f"extracted layout of {', '.join(extracted)}, schematic of the rest"
            if extracted:
                return f"schematic, {', '.join(extracted)} extracted"
            return "schematic"
    return "not run"


def source_of(config_name, row, run):
    bench = row["figure"].split(".")[0]
    if row["figure"] in MODEL_FIGURES:
        return MODEL_FIGURES[row["figure"]]
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    if config_name in ("cdac_array", "comparator"):
        return "extracted layout"
    return netlist_source(run_folders(run, bench))


def liberty_corners(path=None):
    """The flow's slow and fast Liberty corners, from its configuration."""
    path = FLOW_CONFIG if path is None else path
    try:
        found = {side: (library, corner) for side, library, corner in LIBERTY_FILES.findall(pathlib.Path(path).read_text())}
    except OSError as error:
        raise DatasheetError(f"no flow configuration: {error}") from None
    if set(found) != {"SLOW", "FAST"}:
        raise DatasheetError(f"{path} does not name one slow and one fast Liberty file")
    return f"{found['SLOW'][0]} {found['SLOW'][1]} and {found['FAST'][1]} Liberty"


def where_text(config, row, where, flow_config=None):
    """Where the figure was made: the run's corner, or for a bench without corners what it saw."""
    bench = row["figure"].split(".")[0]
    entries = [entry for entry in config.get("bench", []) if entry.get("name") == bench]
    if not entries or "no_corners" not in entries[0]:
        return where
    if row["figure"] in TIMED_FIGURES:
        return liberty_corners(flow_config)
    return "no corner"


def runs_text(config, row):
    """The bench, and the corners and samples it ran for the row."""
    bench = row["figure"].split(".")[0]
    corners = row.get("corners") or [corner["name"] for corner in config.get("corner", [])]
    if row["figure"].split(".")[0] in LOGIC_SOURCES and row.get("corners"):
        return f"{bench} bench, once"
    samples = f"{row['samples']} seeded samples at each of " if row.get("samples") else ""
    return f"{bench} bench, {samples}{', '.join(corners)}"


def spread_text(values, name):
    numbers = [row["value"] for row in values if row["row"] == name]
    if len(numbers) < 2:
        return ""
    return f"{figure_text(min(numbers))} to {figure_text(max(numbers))}"


# PLOTS

def worst_dnl_run(run, values):
    """DNL over codes 1 to 254 of the dnl bench's worst run, from its static transitions, and the run's name."""
    rows = [row for row in values if row["row"] == "dnl"]
    if not rows:
        return None
    name = max(rows, key=lambda row: row["value"])["where"].replace(" sample ", "_sample_")
    log = run / "spec" / "dnl" / name / "tb_transitions.log"
    if not log.is_file():
        return None
    try:
        return linearity.dnl(model.transitions_from(log.read_text()), VREF / 2**model.BITS), name
    except (model.ModelError, linearity.LinearityError) as error:
        raise DatasheetError(f"{log}: {error}") from None


def plot_dnl(run, values, picture):
    """DNL over codes of the dnl bench's worst run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = worst_dnl_run(run, values)
    if found is None:
        return None
    dnl, name = found
    figure, axes = plt.subplots(figsize=(7, 3), dpi=100)
    axes.plot(range(1, len(dnl) + 1), dnl, lw=0.8, label=name)
    axes.axhline(0.5, color="grey", ls="--", lw=0.8)
    axes.axhline(-0.5, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_xlim(0, 256)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    return f"DNL over codes, model with the extracted array's weights, worst run of the dnl bench ({name})"


def bank_of(log):
    """Bank weights (mV) and the offset at 27 C, 1.8 V (mV) from a conversion run's model block runs."""
    weights = re.search(r"^model trim bank: (.*) mV$", log, re.M)
    offset = re.search(r"^model offset (\S+) mV at 27 C, 1\.8 V$", log, re.M)
    if not weights or not offset:
        return None
    try:
        return [float(weight) for weight in weights.group(1).split(",")], float(offset.group(1))
    except ValueError:
        raise DatasheetError("garbled trim bank weights in a conversion run") from None


def plot_trim(run, picture):
    """Mid-code offset plus the bank's shift, codes 0 to 31, nominal instance at each corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    drawn = 0
    for folder in run_folders(run, "conversion"):
        if "_sample_" in folder.name or not (folder / "command.log").is_file():
            continue
        found = bank_of((folder / "command.log").read_text())
        if found is None:
            continue
        weights, offset = found
        codes = list(range(trim.TOP + 1))
        process = folder.name.split("_")[0]
        axes.plot(codes, [trim.offset_at(code, offset, weights) for code in codes], marker=".", lw=0.8,
                  label=f"{process} ({folder.name})")
        drawn += 1
    if not drawn:
        plt.close(figure)
        return None
    axes.axhline(0, color="grey", lw=0.6)
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset (mV)")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    return ("Trim characteristic: the nominal instance's offset at each trim code, at 27 C and 1.8 V with each"
            " corner's process and passives, from the mid-code search and the charge-domain reading of the bank"
            " that the conversion bench makes for the model (transistors, extracted array)")


OFFSET_AT = re.compile(r"^offset at (\S+) C, (\S+) V: untrimmed (\S+) LSB, trimmed at code \d+ (\S+) LSB$", re.M)


def box_offsets(log):
    """[(temperature, supply, trimmed offset in LSB)] that a trim run printed."""
    found = []
    for temp, vdd, _, trimmed in OFFSET_AT.findall(log):
        try:
            found.append((float(temp), float(vdd), float(trimmed)))
        except ValueError:
            raise DatasheetError(f"garbled offset line in a trim run: {temp} C, {vdd} V") from None
    return found


def plot_offset(run, picture):
    """Trimmed offset of every seeded trim run at each point of the supply and temperature box."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    by_corner = {corner: [box_offsets(log) for log in logs] for corner, logs in seeded_logs(run, "trim").items()}
    if not by_corner:
        return None
    points = sorted({(temp, vdd) for instances in by_corner.values() for found in instances for temp, vdd, _ in found})
    figure, axes = plt.subplots(figsize=(6.5, 3.2), dpi=100)
    for shift, (corner, instances) in enumerate(sorted(by_corner.items())):
        xs, ys = [], []
        for found in instances:
            for temp, vdd, trimmed in found:
                xs.append(points.index((temp, vdd)) + 0.15 * (shift - 1))
                ys.append(trimmed)
        axes.plot(xs, ys, ".", ms=4, label=f"{corner}, {len(instances)} instances")
    for limit in (0.5, -0.5):
        axes.axhline(limit, color="grey", ls="--", lw=0.8)
    axes.set_xticks(range(len(points)))
    axes.set_xticklabels([f"{temp:g} C\n{vdd:g} V" for temp, vdd in points], fontsize=8)
    axes.set_ylabel("trimmed offset (LSB)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    return ("Offset after the production trim at 27 C and 1.8 V, at each point of the supply and temperature"
            " box, every seeded instance of the trim bench (model, parameters from block runs on transistors"
            " with the extracted array)")


GAIN_TRIAL = re.compile(r"^gain trial code +(\S+): mean position (\S+), bit \d+ (?:kept|cleared)$", re.M)
GAIN_ENDED = re.compile(r"^gain search ended at code \S+; neighbours (.*)$", re.M)
NEIGHBOUR = re.compile(r"^code (\S+) at (\S+)$")
GAIN_ROWS = ("gain_step", "gain_range", "gain_trimmed", "levels_vref")


def gain_positions(log):
    """(gain code, mean last-transition position) of every gain trial and neighbour of a trim run."""
    found = []
    pairs = GAIN_TRIAL.findall(log)
    for ended in GAIN_ENDED.findall(log):
        for entry in ended.split(", "):
            match = NEIGHBOUR.match(entry)
            if not match:
                raise DatasheetError(f"garbled gain neighbour in a trim run: {entry}")
            pairs.append(match.groups())
    for code, mean in pairs:
        try:
            found.append((int(code), float(mean)))
        except ValueError:
            raise DatasheetError(f"garbled gain trial in a trim run: code {code}, position {mean}") from None
    return sorted(set(found))


def plot_gain(run, picture):
    """Mean last-transition position of every gain code that the production trim tried, each seeded run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    by_corner = {corner: [point for log in logs for point in gain_positions(log)]
                 for corner, logs in seeded_logs(run, "trim").items()}
    if not any(by_corner.values()):
        return None
    figure, axes = plt.subplots(figsize=(6.5, 3.2), dpi=100)
    for corner, points in sorted(by_corner.items()):
        axes.plot([code for code, _ in points], [mean for _, mean in points], ".", ms=4, label=corner)
    axes.axhline(16, color="grey", ls="--", lw=0.8)
    axes.set_xlabel("gain code (32 is unity)")
    axes.set_ylabel("last transition (ramp sample)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
    return ("Mean position of the last transition (254 to 255) over 8 staggered short ramps from 251 LSB at"
            " every gain code that the production trim tried, each seeded instance of the trim bench, with"
            " the ideal sample 16 dashed (model, reference errors drawn within 1.5% either way)")


# THE DOCUMENT

DESIGN = """\
PIERT is an 8-bit, 100 kS/s successive-approximation ADC hard macro for SKY130. It
samples 0 to 1.2 V single-ended on the bottom plates of a binary array of 256
MIM units of 4 x 4 um, drawn common-centroid, against a 1.2 V reference, with a
1.2 MHz clock and 12 cycles a conversion (1 LSB = 4.6875 mV). The comparator is
a StrongARM latch whose inn sits on a held plate, a second instance of the
array, and its offset is trimmed in the charge domain by a 5-bit capacitor bank
on the top plate. A 6-bit gain trim, two binary banks of 31 vpp units on the
top and the held plate, sets the full scale against the outside reference.
Production sets both trim codes at 27 C and 1.8 V and screens the part with a
ramp-driven static self-test built into the logic.

The design has no feedback amplifier and no self-biased block, so no stability
or start-up row applies."""

CONDITIONS = [
    ("Supply VDDA", "1.62 to 1.98 V"),
    ("Temperature", "-40 to 85 C"),
    ("Reference VREF, from outside", "1.2 V"),
    ("Common mode VCM, from outside", f"{bench.VCM:g} V"),
    ("Clock", "1.2 MHz, 12 cycles a conversion"),
    ("Input range", "0 to 1.2 V single-ended, 1 LSB = 4.6875 mV"),
    ("Sign-off corners", "tt 27 C 1.8 V, ss -40 C 1.62 V, ff 85 C 1.98 V"),
]


def git_state():
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() if done.returncode == 0 else ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return commit + (" with uncommitted changes" if dirty else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def row_table(config_name, config, run, report, values):
    found = verdicts(report)
    figures = report.get("figures", {})
    lines = []
    for row in config.get("spec", []):
        name = row["name"]
        status, text = found.get(name, ("not judged", ""))
        where = ITEM_WHERE.search(text.split(" (pending:")[0])
        value = figures.get(f"spec.{name}")
        lines.append([
            name + (" (stretch)" if row.get("stretch") else ""),
            row.get("about", ""),
            limit_text(row),
            figure_text(value) if value is not None else "none",
            row.get("unit", ""),
            where_text(config, row, where.group(1)) if where and value is not None else "",
            spread_text(values, name),
            source_of(config_name, row, run),
            runs_text(config, row),
            status,
        ])
    return lines


def fault_lines(report):
    faults = report["checks"].get("faults", {}).get("items", [])
    return [[item["name"], item["status"], item.get("text", "")] for item in faults]


def pending_rows():
    path = ROOT / "signoff" / "pending"
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append([key, reason.strip()])
    return rows


GAIN_TEXT = (
    "gtrim = 32 is unity and a higher code raises the gain. The code is latched as each conversion's"
    " tracking starts, so the first conversion after reset runs at unity gain (32) whatever gtrim is."
    " Codes 33 to 63 join 1 to 31 units to the top"
    " plate while it samples, codes 31 down to 1 join 1 to 31 units to the held plate, and 0 acts as 1."
    " Production sets the offset first, then the gain on the mean position of the last transition of 8"
    " staggered short ramps from 251 LSB. The rows below are those of the converter's table.")


def render(sections, stamp, plots, gain_rows=()):
    out = [
        "<!-- Generated by make datasheet (tools/datasheet.py) from the last sign-off run; edit the generator, not this file. -->",
        "",
        "# PIERT datasheet",
        "",
        DESIGN,
        "",
        "## Operating conditions",
        "",
        table(["Condition", "Value"], CONDITIONS),
        "",
        "## Figures",
        "",
        f"Every figure below comes from the sign-off run {stamp}. Source says what made it:"
        " the schematic (blocks simulated from their SPICE netlists, with the blocks named as"
        " extracted taken from the layout with capacitance only), the extracted layout, the"
        " real-number model (its parameters taken from block runs of the same bench at the same"
        " corner and sample), or the logic. Where gives the corner and sample of the figure, and"
        " for the logic's rows the Liberty corners that the flow timed, or no corner. Runs names"
        " the row's bench with its corners and seeded samples, and Spread gives the least and"
        " greatest value that they printed. Status is the row's verdict, and a row marked"
        " pending is on signoff/pending with its reason.",
        "",
    ]
    for title, config_name, rows, faults, verdict in sections:
        out += [f"### {title}", "", f"Verdict of `signoff run signoff/{config_name}.toml`: {verdict}.", ""]
        out.append(table(["Row", "What", "Limit", "Figure", "Unit", "Where", "Spread", "Source", "Runs", "Status"], rows))
        out.append("")
        if faults:
            out += ["Planted faults, each a patch applied to a copy:", ""]
            out.append(table(["Fault", "Status", "Result"], faults))
            out.append("")
    if gain_rows:
        out += ["## Gain trim", "", GAIN_TEXT, ""]
        out.append(table(["Row", "What", "Limit", "Figure", "Unit", "Where", "Spread", "Source", "Runs", "Status"], gain_rows))
        out.append("")
    out += ["## Open items", "", "These are listed in signoff/pending, with their reasons.", ""]
    out.append(table(["Item", "Reason"], pending_rows()))
    out.append("")
    if plots:
        out += ["## Plots", ""]
        for picture, caption in plots:
            out += [f"![{caption}]({picture})", "", caption + ".", ""]
    return "\n".join(out)


def main(arguments):
    out = pathlib.Path(arguments[arguments.index("--out") + 1]) if "--out" in arguments else DOC
    out.mkdir(parents=True, exist_ok=True)
    sections = []
    stamps = []
    runs = {}
    for config_path in CONFIGS:
        config_name = pathlib.Path(config_path).stem
        run = BUILD / config_name
        if not (run / "report.json").is_file():
            raise DatasheetError(f"no sign-off run of {config_path} in {run}: run make signoff (or make test) first")
        report, values = read_run(run)
        config = load_config(config_path)
        made = datetime.datetime.fromtimestamp((run / "report.json").stat().st_mtime, datetime.timezone.utc)
        stamps.append(made)
        runs[config_name] = (run, values)
        title = TITLES[config_name]
        sections.append((title, config_name, row_table(config_name, config, run, report, values),
                         fault_lines(report), report["verdict"]))

    stamp = f"of {min(stamps):%Y-%m-%d %H:%M} UTC on commit {git_state()}"
    plots = []
    run, values = runs["piert"]
    for picture, maker in (("datasheet_dnl.png", lambda path: plot_dnl(run, values, path)),
                           ("datasheet_offset.png", lambda path: plot_offset(run, path)),
                           ("datasheet_trim.png", lambda path: plot_trim(run, path)),
                           ("datasheet_gain.png", lambda path: plot_gain(run, path))):
        caption = maker(out / picture)
        if caption:
            plots.append((picture, caption))
    for picture, caption in (("piert_cdac_array.png", "Layout of the array, 16 x 16 units in a ring of dummies (make picture)"),
                             ("piert_comparator.png", "Layout of the comparator with its trim bank and the bank's copy on inn (make picture)")):
        layout = DOC / picture
        if layout.is_file():
            plots.append((os.path.relpath(layout, out), caption))
    sheet = out / DATASHEET.name
    gain_rows = [row for row in sections[0][2] if row[0] in GAIN_ROWS]
    sheet.write_text(render(sections, stamp, plots, gain_rows))
    print(f"wrote {os.path.relpath(sheet, ROOT)} from the sign-off run {stamp}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DatasheetError as error:
        sys.exit(f"make datasheet: {error}")

#!/usr/bin/env python3
import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.detector_curve import CurveError, DetectorCurve  # noqa: E402

F0 = 2.45e9
PERIOD = 1 / F0

# WAVEFORM WINDOW
SETTLED_START = 30e-9
SETTLED_END = 50e-9
MIN_POINTS_PER_PERIOD = 10
MIN_GATE_SWING_V = 0.5

# FIGURES
FIGURE_SIZE = (6.4, 4.2)
DPI = 100
VPA_RANGE = (0.9, 1.2)
PNG_COLORS = 64
FIGURES = {
    "vpa": "datasheet_pout_vpa.png",
    "temp_vdd": "datasheet_pout_temp_vdd.png",
    "waveforms": "datasheet_waveforms.png",
    "detector": "datasheet_detector.png",
}

# INPUT FORMATS
INPUTS = ("values", "records", "waveform", "curve")
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLIST_WORDS = ("schematic", "configured", "layout")
VPA_COLUMNS = ["corner", "vpa", "pout_dbm", "eff_overall_pct", "eff_drain_pct", "hd2_dbc"]
TEMP_VDD_COLUMNS = ["temp", "vdd", "vpa", "pout_dbm", "eff_overall_pct", "eff_drain_pct", "hd2_dbc"]
WAVEFORM_COLUMNS = ["pa_on", "g", "d", "mid", "rf_out"]
NOMINAL_VDD = 1.8
NOMINAL_TEMP = 27.0


class DatasheetError(Exception):
    pass


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: can't read the {what} ({error.strerror})") from None


# CONFIGURATION

def read_config(path, root=ROOT, above=()):
    """Rows, benches and files of a signoff configuration, its includes first."""
    path = Path(path)
    try:
        data = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not a TOML file ({error})") from None

    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    rows, benches, files = [], {}, [path]
    for name in includes:
        included = Path(root) / name
        if included.resolve() in above:
            raise DatasheetError(f"{path}: {name} includes itself")
        more_rows, more_benches, more_files = read_config(included, root, above + (path.resolve(),))
        rows += more_rows
        benches |= more_benches
        files += more_files

    for row in data.get("spec", []):
        name = row.get("name")
        if not name or "." not in row.get("figure", ""):
            raise DatasheetError(f"{path}: a [[spec]] entry lacks a name or a BENCH.NAME figure")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {name} has neither min nor max")
        rows.append(row)
    for bench in data.get("bench", []):
        if not bench.get("name"):
            raise DatasheetError(f"{path}: a [[bench]] entry has no name")
        benches[bench["name"]] = bench

    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name is used twice")
    return rows, benches, files


# SIGNOFF VALUES

def read_values(path):
    """values.csv of a signoff run as {row: [(value, where, unit, netlist), ...]} in file order."""
    lines = read_text(path, "signoff values").splitlines()
    table = list(csv.reader(lines))
    if not table or table[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: expected the header {','.join(VALUE_COLUMNS)}")

    values = {}
    for number, fields in enumerate(table[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: value '{text}' is not finite")
        if not row or not where:
            raise DatasheetError(f"{path}: line {number} lacks a row or a place")
        if netlist not in NETLIST_WORDS:
            raise DatasheetError(f"{path}: line {number}: netlist '{netlist}' is not one of {', '.join(NETLIST_WORDS)}")
        values.setdefault(row, []).append((value, where, unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: holds no values")
    return values


def margin(value, row):
    """Distance to the limit, positive inside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides) + 0.0


def worst(values, row):
    """The (value, where) with the least margin, the first of equals."""
    return min(values, key=lambda item: margin(item[0], row))


def extracted_cells(run):
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no netlists folder, so schematic and extracted cells can't be told apart")
    return {path.name[:-len(".spice")].lower() for path in folder.glob("*.spice")
            if not path.name.endswith(".schematic.spice")}


def bench_cells(run, bench):
    netlists = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise DatasheetError(f"{Path(run) / 'spec' / bench}: no cells.spice, so the cells of bench {bench} are unknown")
    names = set()
    for path in netlists:
        names |= {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", read_text(path, "bench netlist"))}
    return names


def source(row, entries, benches, run):
    """model, logic, extracted or schematic, from the row's bench and the run's netlists."""
    bench = row["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench not in benches:
        raise DatasheetError(f"row {row['name']}: bench {bench} is not in the configuration")
    if "deck" not in benches[bench]:
        if benches[bench].get("no_corners"):
            return "logic"
        raise DatasheetError(f"row {row['name']}: can't tell what bench {bench} simulates")

    words = {netlist for *_, netlist in entries}
    if len(words) != 1:
        raise DatasheetError(f"row {row['name']}: mixed netlists {', '.join(sorted(words))}")
    if words == {"layout"}:
        return "extracted"
    return "extracted" if bench_cells(run, bench) & extracted_cells(run) else "schematic"


def number(value):
    return f"{value:.5g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def row_table(rows, benches, values, run):
    """One line of cells per row of the configuration."""
    unknown = sorted(set(values) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"values.csv has rows that the configuration lacks: {', '.join(unknown)}")

    lines = []
    for row in rows:
        unit = row.get("unit", "")
        about = row.get("about", "")
        entries = values.get(row["name"])
        if not entries:
            lines.append([row["name"], about, limit_text(row), "not measured", "", "", ""])
            continue
        if any(entry[2] != unit for entry in entries):
            raise DatasheetError(f"row {row['name']}: values.csv gives a unit other than '{unit}'")

        value, where = worst([(entry[0], entry[1]) for entry in entries], row)
        after = f" {unit}" if unit else ""
        margin_unit = {"dBm": "dB", "dBc": "dB"}.get(unit, unit)
        margin_after = f" {margin_unit}" if margin_unit else ""
        lines.append([row["name"], about, limit_text(row), number(value) + after, where,
                      f"{margin(value, row):+.4g}{margin_after}", source(row, entries, benches, run)])
    return lines


def rst_text(text):
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\s|$)", r"\\_", text)


def rows_rst(lines, values, config_files, figure_inputs, labels):
    configs = " and ".join(shown(path) for path in config_files)
    figures = ", ".join(f"{shown(path)} ({labels[key]})" for key, path in figure_inputs)
    text = [f".. Generated by tools/datasheet_plots.py from {shown(values)} ({labels['values']}), "
            f"with the rows of {configs}.",
            f"   The run labels below are those of the figures' inputs: {figures}.", ""]
    text += [".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Description", "Limit", "Worst", "Where", "Margin", "Source"]
    for cells in [header] + [[f"``{line[0]}``"] + [rst_text(cell) for cell in line[1:]] for line in lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    text.append("")
    text += [f".. |{key}_run| replace:: {rst_text(labels[key])}" for key in INPUTS]
    return "\n".join(text) + "\n"


# MODEL RECORDS

def read_record(path, columns, text_columns=()):
    """A records CSV: '#' lines naming its generator and run, a header, then rows."""
    lines = read_text(path, "model record").splitlines()
    comments = 0
    while comments < len(lines) and lines[comments].startswith("#"):
        comments += 1
    if comments == 0:
        raise DatasheetError(f"{path}: the first line must be a comment naming the generator and run")

    table = list(csv.reader(lines[comments:]))
    if not table:
        raise DatasheetError(f"{path}: no header")
    header = [name.strip() for name in table[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(f"{path}: column {', '.join(missing)} missing from the header")

    found = {name: [] for name in columns}
    for number, fields in enumerate(table[1:], start=comments + 2):
        if not any(field.strip() for field in fields):
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        cells = dict(zip(header, (field.strip() for field in fields)))
        for name in columns:
            if name in text_columns:
                if not cells[name]:
                    raise DatasheetError(f"{path}: line {number}: {name} is empty")
                found[name].append(cells[name])
                continue
            try:
                value = float(cells[name])
            except ValueError:
                raise DatasheetError(f"{path}: line {number}: {name} '{cells[name]}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: line {number}: {name} '{cells[name]}' is not finite")
            found[name].append(value)
    if len(found[columns[0]]) < 2:
        raise DatasheetError(f"{path}: fewer than two rows")
    return {name: found[name] if name in text_columns else np.array(found[name]) for name in columns}


def sweep(record, path, select, axis, label):
    """Points of one sweep, sorted along axis, at least two."""
    order = np.argsort(record[axis][select], kind="stable")
    points = {name: np.asarray(values)[select][order] for name, values in record.items()}

    # The nominal point can stand in both sweeps of a record. A repeat is dropped only if it agrees.
    repeats = np.nonzero(np.diff(points[axis]) == 0)[0] + 1
    for index in repeats:
        if any(not np.isclose(points[name][index], points[name][index - 1])
               for name in points if points[name].dtype.kind == "f"):
            raise DatasheetError(f"{path}: {label} gives two different points at {axis} {points[axis][index]:g}")
    keep = np.ones(len(points[axis]), dtype=bool)
    keep[repeats] = False
    points = {name: values[keep] for name, values in points.items()}

    if len(points[axis]) < 2:
        raise DatasheetError(f"{path}: {label} has fewer than two points")
    return points


# WAVEFORM RECORD

def read_waveform(path):
    """ngspice wrdata table with vector names, one time column."""
    lines = [line.split() for line in read_text(path, "waveform record").splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise DatasheetError(f"{path}: the header must start with time")
    header = lines[0]
    missing = [name for name in WAVEFORM_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: column {', '.join(missing)} missing from the header")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DatasheetError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows, dtype=float).reshape(-1, len(header))
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: a value is not finite")
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: time does not rise from line to line")
    return {name: data[:, index] for index, name in enumerate(header)}


def enable_rise(record, path="waveform"):
    """Where pa_on first rises through half its swing, as the pa bench's post script reads it."""
    pa_on = record["pa_on"]
    level = (pa_on.min() + pa_on.max()) / 2
    rises = np.nonzero((pa_on[:-1] < level) & (pa_on[1:] >= level))[0]
    if pa_on.max() - pa_on.min() < MIN_GATE_SWING_V or len(rises) == 0:
        raise DatasheetError(f"{path}: pa_on never rises")
    index = rises[0]
    time = record["time"]
    return time[index] + (level - pa_on[index]) * (time[index + 1] - time[index]) / (pa_on[index + 1] - pa_on[index])


def two_periods(record, path="waveform"):
    """Two RF periods of the settled part, starting where the gate falls."""
    en_rise = enable_rise(record, path)
    start, end = en_rise + SETTLED_START, en_rise + SETTLED_END
    time = record["time"]
    if time[0] > start or time[-1] < end:
        raise DatasheetError(f"{path}: the record spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                             f"the settled part {start * 1e9:.2f} to {end * 1e9:.2f} ns")

    inside = (time >= start) & (time <= end)
    gate = record["g"][inside]
    swing = gate.max() - gate.min()
    if swing < MIN_GATE_SWING_V:
        raise DatasheetError(f"{path}: the gate swings only {swing:.3f} V in the settled part")
    level = gate.min() + swing / 2
    times = time[inside]
    falls = np.nonzero((gate[:-1] >= level) & (gate[1:] < level))[0]
    if len(falls) == 0:
        raise DatasheetError(f"{path}: the gate never falls in the settled part")
    index = falls[0]
    first = times[index] + (level - gate[index]) * (times[index + 1] - times[index]) / (gate[index + 1] - gate[index])
    stop = first + 2 * PERIOD
    if stop > end:
        raise DatasheetError(f"{path}: the settled part holds no two periods after the gate's first fall")

    shown_part = (time >= first) & (time <= stop)
    if np.count_nonzero(shown_part) < 2 * MIN_POINTS_PER_PERIOD:
        raise DatasheetError(f"{path}: fewer than {MIN_POINTS_PER_PERIOD} points per RF period")
    part = {name: values[shown_part] for name, values in record.items()}
    part["time_ps"] = (part["time"] - first) * 1e12
    part["first"] = first
    return part


# FIGURES

def new_figure(rows, columns, label):
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, squeeze=False)
    figure.text(0.01, 0.01, label, fontsize=7, color="0.3", ha="left", va="bottom")
    return figure, axes


def png(figure):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=DPI)
    plt.close(figure)

    # A palette of PNG_COLORS looks the same as full colour in a much smaller file.
    drawn.seek(0)
    packed = io.BytesIO()
    with Image.open(drawn) as image:
        image.convert("RGB").quantize(colors=PNG_COLORS).save(packed, format="PNG", optimize=True)
    return packed.getvalue()


def plot_vpa(record, path, label):
    figure, axes = new_figure(1, 2, f"Behavioural model, {label}")
    power, efficiency = axes[0]
    corners = list(dict.fromkeys(record["corner"]))
    for corner in corners:
        select = np.array([name == corner for name in record["corner"]])
        points = sweep(record, path, select, "vpa", f"corner {corner}")
        power.plot(points["vpa"], points["pout_dbm"], marker=".", label=corner)
        efficiency.plot(points["vpa"], points["eff_overall_pct"], marker=".", label=corner)
    for axis, name in ((power, "Output power (dBm)"), (efficiency, "Overall efficiency (%)")):
        axis.axvspan(*VPA_RANGE, color="0.92", zorder=0)
        axis.set_xlabel("vpa (V)")
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    power.legend(fontsize=7)
    figure.suptitle("Output power and efficiency against the PA supply", fontsize=9)
    return png(figure)


def plot_temp_vdd(record, path, label):
    figure, axes = new_figure(2, 2, f"Behavioural model, typical process, {label}")
    vpas = sorted(set(record["vpa"].tolist()))
    sweeps = (
        ("temp", np.isclose(record["vdd"], NOMINAL_VDD), "Temperature (C)", f"vdd {NOMINAL_VDD:g} V"),
        ("vdd", np.isclose(record["temp"], NOMINAL_TEMP), "vdd (V)", f"{NOMINAL_TEMP:g} C"),
    )
    for column, (axis_name, held, xlabel, held_label) in enumerate(sweeps):
        for vpa in vpas:
            select = held & np.isclose(record["vpa"], vpa)
            points = sweep(record, path, select, axis_name, f"the {axis_name} sweep at vpa {vpa:g} V")
            axes[0][column].plot(points[axis_name], points["pout_dbm"], marker=".", label=f"vpa {vpa:g} V")
            axes[1][column].plot(points[axis_name], points["eff_overall_pct"], marker=".", label=f"vpa {vpa:g} V")
        axes[0][column].set_title(f"At {held_label}", fontsize=8)
        axes[1][column].set_xlabel(xlabel)
    for row, name in ((0, "Pout (dBm)"), (1, "Efficiency (%)")):
        axes[row][0].set_ylabel(name)
        for axis in axes[row]:
            axis.grid(True, linewidth=0.3)
    axes[0][0].legend(fontsize=7)
    return png(figure)


def plot_waveforms(part, label):
    figure, axes = new_figure(2, 1, label)
    switch, antenna = axes[:, 0]
    for name, text in (("d", "drain (d)"), ("mid", "midpoint (mid)"), ("g", "gate (g)")):
        switch.plot(part["time_ps"], part[name], label=text)
    antenna.plot(part["time_ps"], part["rf_out"], color="tab:purple", label="antenna (rf_out)")
    switch.set_ylabel("V")
    antenna.set_ylabel("V")
    antenna.set_xlabel(f"Time from the gate's fall at {part['first'] * 1e9:.3f} ns (ps)")
    for axis in (switch, antenna):
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="best")
        axis.set_xlim(0, 2 * PERIOD * 1e12)
    switch.set_title("Switch and antenna at typical, vpa 0.9 V, two RF periods", fontsize=9)
    return png(figure)


def plot_detector(curve, label):
    figure, axes = new_figure(1, 1, label)
    axis = axes[0][0]
    axis.plot(curve.pout_dbm, curve.det_diff_mv, marker="o", markersize=3)
    axis.set_xlabel("Output power (dBm)")
    axis.set_ylabel("det - det_ref (mV)")
    axis.set_title("Detector difference against output power, typical", fontsize=9)
    axis.grid(True, linewidth=0.3)
    return png(figure)


# MAIN

def run_labels(items):
    labels = {}
    for item in items:
        key, _, label = item.partition("=")
        if key not in INPUTS:
            raise DatasheetError(f"--run takes INPUT=LABEL with INPUT one of {', '.join(INPUTS)}, not '{item}'")
        labels[key] = label.strip()
    missing = [key for key in INPUTS if not labels.get(key)]
    if missing:
        raise DatasheetError(f"no run label for {', '.join(missing)} (--run {missing[0]}=LABEL)")
    return labels


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves and write its row table.")
    parser.add_argument("--config", default="signoff/trice.toml", help="signoff configuration, with its includes")
    parser.add_argument("--values", required=True, help="spec/values.csv of a signoff run")
    parser.add_argument("--vpa-sweep", required=True, help="model record pout_vs_vpa.csv")
    parser.add_argument("--temp-vdd-sweep", required=True, help="model record pout_vs_temp_vdd.csv")
    parser.add_argument("--waveform", required=True, help="ngspice wrdata record: time g d mid rf_out")
    parser.add_argument("--curve", default="data/detector_curve_tt.csv", help="typical detector curve")
    parser.add_argument("--run", action="append", default=[], metavar="INPUT=LABEL",
                        help=f"the run that made each input ({', '.join(INPUTS)}), printed with its figure")
    parser.add_argument("--out", default="doc", help="folder for the PNGs and the row table")
    args = parser.parse_args(argv)

    try:
        labels = run_labels(args.run)
        rows, benches, config_files = read_config(args.config)
        values = read_values(args.values)
        lines = row_table(rows, benches, values, Path(args.values).resolve().parents[1])
        vpa_record = read_record(args.vpa_sweep, VPA_COLUMNS, text_columns=("corner",))
        temp_vdd_record = read_record(args.temp_vdd_sweep, TEMP_VDD_COLUMNS)
        part = two_periods(read_waveform(args.waveform), args.waveform)
        try:
            curve = DetectorCurve.load(args.curve)
        except CurveError as error:
            raise DatasheetError(str(error)) from None

        drawn = {
            "vpa": plot_vpa(vpa_record, args.vpa_sweep, labels["records"]),
            "temp_vdd": plot_temp_vdd(temp_vdd_record, args.temp_vdd_sweep, labels["records"]),
            "waveforms": plot_waveforms(part, labels["waveform"]),
            "detector": plot_detector(curve, labels["curve"]),
        }
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    # WRITE ONLY WHEN EVERY INPUT WAS READ
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for key, data in drawn.items():
        (out / FIGURES[key]).write_bytes(data)
        print(f"wrote {out / FIGURES[key]}")
    figure_inputs = [("records", args.vpa_sweep), ("records", args.temp_vdd_sweep),
                     ("waveform", args.waveform), ("curve", args.curve)]
    (out / "datasheet_rows.rst").write_text(rows_rst(lines, args.values, config_files, figure_inputs, labels))
    print(f"wrote {out / 'datasheet_rows.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

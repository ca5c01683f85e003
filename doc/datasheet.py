#!/usr/bin/env python3
"""Datasheet tables from a sign-off run"""

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- datasheet.py: begin -->"
END = "<!-- datasheet.py: end -->"

CORNERS = ("tt", "slow", "fast")

# Where each bench's figures come from
SOURCE = {
    "vco": "schematic",
    "divider": "schematic",
    "pump": "schematic",
    "pfd": "schematic",
    "preset": "schematic",
    "phases": "extracted phasegen",
    "wireload": "extracted phasegen, wiring doubled",
    "model": "model",
    "logic": "RTL (Verilator)",
    "flow": "routed logic (OpenROAD)",
    "phasegen": "layout",
}


class Failure(Exception):
    pass


def say(message):
    print(f"datasheet: {message}", file=sys.stderr)


# Configuration

def read_config(path):
    """A configuration with its included files, as lists of rows, benches and goals"""
    try:
        with open(path, "rb") as file:
            config = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}")
    merged = {"spec": [], "bench": [], "goal": [], "corner": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = read_config(include)
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_pending(path):
    pending = {}
    try:
        with open(path) as file:
            for line in file:
                if line.strip() and not line.startswith("#"):
                    key, _, reason = line.strip().partition(" ")
                    pending[key] = reason.strip()
    except OSError:
        raise Failure(f"cannot read {path}")
    return pending


# Sign-off run

def read_values(folder):
    """Rows of spec/values.csv: row, where, value, unit, netlist"""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as file:
            rows = list(csv.DictReader(file))
    except OSError:
        raise Failure(f"{path} is missing")
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise Failure(f"{path} lacks the columns {sorted(needed)}")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except ValueError:
            value = None
        values.setdefault(row["row"], []).append({"where": row["where"], "value": value, "netlist": row["netlist"]})
    return values


def read_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as file:
            return json.load(file)
    except (OSError, ValueError) as error:
        raise Failure(f"cannot read {path}: {error}")


def run_figures(folder, bench):
    """name = number lines of every run of a bench, by run folder"""
    runs = {}
    for run in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", ""))):
        figures = {}
        for log in ("run.log", "post.log", "command.log"):
            try:
                with open(os.path.join(run, log)) as file:
                    for line in file:
                        parts = line.split()
                        if len(parts) == 3 and parts[1] == "=" and re.match(r"^[a-z][a-z0-9_]*$", parts[0]):
                            try:
                                figures[parts[0]] = float(parts[2])
                            except ValueError:
                                pass
            except OSError:
                continue
        runs[os.path.basename(os.path.dirname(run))] = figures
    return runs


def folder_of(where):
    """Run folder of a values.csv place, as 'slow temp=-40' is slow_temp_-40"""
    return where.replace(" ", "_").replace("=", "_")


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + "_") or where.startswith(corner + " "):
            return corner
    return where


# Numbers

def number(value):
    if value is None:
        return "none"
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.4g}"
    return f"{value:.3g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return "exactly " + number(low) + unit if low == high else f"{number(low)} to {number(high)}{unit}"
    if low is not None:
        return f"at least {number(low)}{unit}"
    if high is not None:
        return f"at most {number(high)}{unit}"
    return "reported only"


def margin(spec, value):
    """Distance to the nearest limit, positive inside"""
    distances = []
    if spec.get("min") is not None:
        distances.append(value - spec["min"])
    if spec.get("max") is not None:
        distances.append(spec["max"] - value)
    return min(distances) if distances else None


def pass_fail(spec):
    """A count or flag with no unit, where the distance to the limit means nothing"""
    return not spec.get("unit") and (spec.get("min") == 1 or spec.get("max") == 0)


def margin_text(spec, value):
    distance = margin(spec, value)
    if distance is None or pass_fail(spec):
        return ""
    unit = spec.get("unit", "")
    limits = [spec[key] for key in ("min", "max") if spec.get(key) is not None]
    nearest = min(limits, key=lambda limit: abs(value - limit))
    text = f"{number(distance)} {unit}".strip()
    if unit not in ("", "%", "dB", "dBc") and nearest and distance:
        text += f" ({100 * distance / abs(nearest):.0f} %)"
    return text


def worst(spec, entries):
    """The entry nearest its limit, or beyond it"""
    judged = [entry for entry in entries if entry["value"] is not None]
    if not judged:
        return None
    if spec.get("min") is None and spec.get("max") is None:
        return max(judged, key=lambda entry: entry["value"])
    return min(judged, key=lambda entry: margin(spec, entry["value"]))


def cell(text):
    return str(text).replace("|", "/")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return lines


# Specification rows

def bench_of(spec):
    return spec["figure"].split(".", 1)[0]


def source_of(spec, entry, loop_routes):
    bench = bench_of(spec)
    if bench == "loop":
        route = loop_routes.get(folder_of(entry["where"]), "")
        figure = spec["figure"].split(".", 1)[1]
        if figure == "gear_drop_error_ps":
            return "gear drop from lock, transistor pump, pfd and filter with behavioural VCO and divider"
        if route == "two-run" and figure in ("spur_dbc", "power_mw"):
            return "transistors in lock, extracted phasegen"
        if route == "two-run" and figure in ("model_error_pct", "model_error_wide_pct", "step_model_error_pct"):
            return "ten transistor cycles against the model"
        if route == "two-run":
            return "two-run route: behavioural settling, transistor follow-up"
        return "transistors, extracted phasegen"
    if bench == "logic":
        return "RTL (Icarus)" if spec["figure"].endswith("reset_unknown_outputs") else SOURCE["logic"]
    source = SOURCE.get(bench, entry.get("netlist", ""))
    if bench in ("vco", "divider", "pump", "pfd", "preset") and entry.get("netlist") not in ("", "schematic", None):
        source = entry["netlist"]
    return source


def pending_key(pending, config, row):
    for key in (f"{config}:spec:{row}", f"{config}:spec:*"):
        if key in pending:
            return key
    return ""


# Figures of the model bench that name the worst N and band of a row
WORST_POINT = {
    "bandwidth_min_mhz": ("bandwidth_min_n", "bandwidth_min_band"),
    "bandwidth_max_mhz": ("bandwidth_max_n", "bandwidth_max_band"),
    "peaking_db": ("peaking_n", "peaking_band"),
    "spur_dbc": ("spur_n", "spur_band"),
    "lock_time_us": ("lock_time_n", None),
}


def worst_point(spec, where, model):
    """N and band of a model row's worst point, where the bench prints them"""
    figure = spec["figure"].split(".", 1)[1]
    run = model.get(folder_of(where), {})
    if figure == "retune_time_us" and "retune_from_n" in run:
        return f", N {run['retune_from_n']:.0f} to {run['retune_to_n']:.0f}"
    names = WORST_POINT.get(figure)
    if not names or names[0] not in run:
        return ""
    text = f", N {run[names[0]]:.0f}"
    if names[1] and names[1] in run:
        text += f", band {run[names[1]]:.0f}"
    return text


def spec_rows(config_name, config, values, pending, loop_routes, model):
    rows = []
    for spec in config["spec"]:
        name = spec["name"]
        entries = values.get(name, [])
        corners = spec.get("corners") or [corner["name"] for corner in config["corner"]]

        # Give a figure of the layout once, under the place it was measured
        if entries and not any(corner_of(entry["where"]) in CORNERS for entry in entries):
            corners = sorted({entry["where"] for entry in entries})
        by_corner = {}
        for entry in entries:
            by_corner.setdefault(corner_of(entry["where"]), []).append(entry)
        key = pending_key(pending, config_name, name)
        open_item = f"open item {key}" if key else "not on the pending list"
        for corner in corners:
            found = worst(spec, by_corner.get(corner, []))
            limit = limit_text(spec)
            if found is None:
                rows.append((name, limit, corner, "no figure", "", "", bench_of(spec), f"**no figure**, {open_item}"))
                continue
            value = found["value"]
            distance = margin(spec, value)
            if spec.get("stretch"):
                status = "stretch, printed only"
            elif distance is None:
                status = "reported only"
            elif distance >= 0:
                status = "met"
            else:
                status = f"**missed**, {open_item}"
            unit = spec.get("unit", "")
            figure = f"{number(value)} {unit}".strip()
            run = f"{bench_of(spec)}, {found['where']}"
            if bench_of(spec) == "model":
                run += worst_point(spec, found["where"], model)
            rows.append((name, limit, corner, figure, margin_text(spec, value), source_of(spec, found, loop_routes),
                         run, status))
    return rows


# Closed loop on transistors

def loop_runs(folder):
    runs = []
    for where, figures in run_figures(folder, "loop").items():
        match = re.match(r"^([a-z]+)_n_(\d+)(\.0)?$", where)
        if not match:
            continue
        route = "two-run" if "follow_deviation_pct" in figures else "whole"
        runs.append((CORNERS.index(match.group(1)) if match.group(1) in CORNERS else 9, int(match.group(2)),
                     match.group(1), where, route, figures))
    return sorted(runs)


def loop_table(runs):
    rows = []
    for _, n, corner, _, route, figures in runs:
        def get(name, unit="", digits=2):
            value = figures.get(name)
            return "" if value is None else f"{value:.{digits}f} {unit}".strip()
        locked = figures.get("locked")
        rows.append((corner, n, route, get("locked", digits=0) if locked is not None else "no figure",
                     get("band", digits=0), get("icp_code", digits=0), get("settle_time_us", "us"),
                     get("follow_deviation_pct", "%"), get("model_error_pct", "%"), get("spur_dbc", "dBc", 1),
                     get("power_mw", "mW"), get("cpu_min", digits=1)))
    return table(("corner", "N", "route", "locked", "band", "code", "settle after enable", "follow", "model error",
                  "spur", "power", "CPU minutes"), rows)


# Cold start and N steps in the model

def lock_tables(folder):
    """Cold start and N step rows of each corner's lock_table.txt"""
    cold, steps = {}, {}
    for corner in CORNERS:
        path = os.path.join(folder, "spec", "model", corner, "lock_table.txt")
        try:
            with open(path) as file:
                lines = [line.split() for line in file if line.strip() and not line.startswith("#")]
        except OSError:
            continue
        for fields in lines:
            if len(fields) != 8:
                raise Failure(f"{path}: unreadable line '{' '.join(fields)}'")
            kind, start, end, locked, time, band, icp, failed = fields
            entry = (int(locked), float(time), int(band), int(icp), int(failed))
            (cold if kind == "cold" else steps).setdefault((int(start), int(end)), {})[corner] = entry
    return cold, steps


def lock_cell(entry):
    if entry is None:
        return "not run"
    locked, time, band, icp, failed = entry
    text = f"{time:.2f} us, band {band}, code {icp}"
    if not locked:
        text = f"**not settled in {time:.1f} us**, band {band}, code {icp}"
    return text + (", cal_fail" if failed else "")


def cold_table(cold):
    rows = [(end, *(lock_cell(cold[key].get(corner)) for corner in CORNERS))
            for key in sorted(cold) for end in [key[1]]]
    return table(("N", "tt", "slow", "fast"), rows)


def step_table(steps):
    rows = [(f"{start} to {end}", *(lock_cell(steps[(start, end)].get(corner)) for corner in CORNERS))
            for start, end in sorted(steps, key=lambda key: (abs(key[1] - key[0]) > 1, key))]
    return table(("N step", "tt", "slow", "fast"), rows)


# Plots, jitter, power and area

PLOTS = (
    ("model_lock.png", "Model cold start",
     "Cold start in the model with the Verilated logic at the worst N of each corner, from the model bench's "
     "parameters (schematic blocks)"),
    ("lock.png", "Loop bench settling",
     "Phase error at the pfd in the loop bench's behavioural settling runs (two-run route, transistor pfd, pump and "
     "filter), each ended at the check that found lock"),
    ("tuning.png", "VCO tuning", "VCO tuning curves of the eight bands from the vco bench (schematic)"),
    ("phase_noise.png", "Phase noise by source",
     "Phase noise by source at a phase output, with the integrated jitter of each, estimate from the model bench at "
     "tt (schematic)"),
    ("spacing_wireload.png", "Spacing with doubled wiring",
     "Spacing error of each mismatch sample at slow, 992 MHz, extracted phasegen as drawn (phases bench) and with "
     "every wiring capacitor doubled (wireload bench)"),
    ("power.png", "Power by block", "Power by block, from the power table above"),
)

JITTER = (
    ("ring", "jitter_ring_ps"),
    ("v2i, bias and starve lines", "jitter_v2i_ps"),
    ("filter resistor", "jitter_filter_ps"),
    ("pump and iref", "jitter_pump_ps"),
    ("reference floor (-150 dBc/Hz)", "jitter_reference_ps"),
    ("phasegen (a budget: device noise about 0.1 to 0.2 ps by estimate, -0.21 ps per mV of its supply simulated)", "jitter_phasegen_ps"),
    ("total, root sum of squares", "jitter_ps"),
)


def jitter_table(model):
    figures = model.get("tt", {})
    rows = []
    for label, name in JITTER:
        value = figures.get(name)
        rows.append((label, "no figure" if value is None else f"{value:.2f}"))
    return table(("source", "jitter (ps rms)"), rows), figures.get("pn_1mhz_dbc")


def mean(values):
    return sum(values) / len(values) if values else None


def power_rows(folder, loop):
    """Power by block: label, mW or None, condition, source, run"""
    vco = run_figures(folder, "vco").get("tt", {})
    pump = run_figures(folder, "pump").get("tt", {})
    preset = run_figures(folder, "preset").get("tt", {})
    divider = run_figures(folder, "divider")
    phases = run_figures(folder, "phases")
    flow = {}
    for figures in run_figures(folder, "flow").values():
        flow.update(figures)
    whole = next((run[5] for run in loop if run[3] == "tt_n_31"), {})
    phases_992 = [figures for where, figures in phases.items() if where.startswith("tt_fvco_992000000")]
    divider_31 = next((figures for where, figures in divider.items() if where == "tt_ndiv_31"), {})
    f_near = vco.get("f_near_992_mhz")
    near = f"band point nearest 992 MHz ({f_near:.0f} MHz)" if f_near else "band point nearest 992 MHz"
    return [
        ("analog IP, locked", whole.get("power_mw"), "N = 31, every analog block and 100 fF on each phase",
         "transistors, extracted phasegen", "loop, tt_n_31"),
        ("VCO with bias (bias, v2i, ring, capbank, clkbuf)", vco.get("vco_power_near_992_mw"), near, "schematic",
         "vco, tt"),
        ("divider, N = 31", vco.get("divider_power_near_992_mw"), near, "schematic", "vco, tt"),
        ("divider, 1.4 GHz", divider_31.get("power_mw"), "N = 31", "schematic", "divider, tt_ndiv_31"),
        ("phasegen with 100 fF loads", vco.get("phasegen_power_near_992_mw"), near, "schematic", "vco, tt"),
        ("phasegen with 100 fF loads", mean([f["phasegen_power_mw"] for f in phases_992 if "phasegen_power_mw" in f]),
         "992 MHz, mean of the mismatch samples", "extracted phasegen", "phases, tt_fvco_992000000.0"),
        ("clkbuf into phasegen", mean([f["clkbuf_power_mw"] for f in phases_992 if "clkbuf_power_mw" in f]),
         "992 MHz, mean of the mismatch samples", "schematic", "phases, tt_fvco_992000000.0"),
        ("pump, idle", pump.get("pump_idle_mw"), "enabled, no UP or DN", "schematic", "pump, tt"),
        ("preset, hold low", preset.get("preset_power_mw"), "locked", "schematic", "preset, tt"),
        ("preset, hold high", preset.get("preset_hold_mw"), "calibration", "schematic", "preset, tt"),
        ("logic", flow.get("power_mw"), "routed, typical corner", "routed logic (OpenROAD)", "flow"),
    ]


def power_table(rows):
    body = []
    for label, value, condition, source, run in rows:
        body.append((label, "no figure" if value is None else f"{value:.2f}", condition, source, run))
    return table(("block", "power (mW)", "condition", "source", "run"), body)


def area_table(folder, phasegen_values):
    rows = []
    area = worst({"max": None}, phasegen_values.get("phasegen_area", []))
    rows.append(("phasegen (Johnson counter, 8 buffers)", "no figure" if area is None else f"{area['value']:.0f}",
                 "drawn in Magic", "leyphase, phasegen_area"))
    flow = {}
    for figures in run_figures(folder, "flow").values():
        flow.update(figures)
    names = sorted(name for name in flow if "area" in name or name.endswith("cells"))
    for name in names:
        rows.append((f"logic, {name}", number(flow[name]), "routed by the flow on sky130hd", "flow"))
    if not names:
        rows.append(("logic", "no figure", "the flow bench printed no area", "flow"))
    rows.append(("other analog blocks", "not drawn", "schematic only", ""))
    return table(("block", "area (um2) or count", "state", "run"), rows)


# Generated part of the datasheet

def goal_value(report, figure):
    value = report.get("figures", {}).get(figure)
    return value if isinstance(value, (int, float)) else None


def goal_lines(config, report, pending):
    rows = []
    items = {item.get("name"): item for item in report.get("checks", {}).get("goals", {}).get("items", [])}
    for goal in config["goal"]:
        figure = goal["figure"]
        value = goal_value(report, figure)
        item = items.get(figure, {})
        status = item.get("status", "not run")
        reason = pending.get(f"leyphase:goals:{figure}", "")
        rows.append((figure, goal.get("value", ""), limit_text(goal), "no figure" if value is None else number(value),
                     status + (f", open: {reason}" if reason and status != "pass" else "")))
    if not rows:
        return []
    return table(("goal", "formula", "limit", "figure", "status"), rows) + [""]


def check_rows(name, report):
    """Every check of a configuration but its rows, with the items that did not pass"""
    rows = []
    for check, result in report.get("checks", {}).items():
        if check in ("spec", "goals"):
            continue
        items = result.get("items", [])
        status = result.get("status", "")
        passed = sum(1 for item in items if item.get("status") == "pass")
        text = f"{passed} of {len(items)} items passed" if items else ""
        others = [f"{item.get('name')}: {item.get('text', '')}" for item in items if item.get("status") != "pass"]
        if others:
            text += ". " + "; ".join(others)
        if status == "n/a" and result.get("notes"):
            text = result["notes"][0]
        rows.append((name, check, status, text))
    return rows


def generate(build, run, repository):
    leyphase = os.path.join(build, "leyphase")
    phasegen = os.path.join(build, "phasegen")
    config = read_config(os.path.join(repository, "signoff", "leyphase.toml"))
    drawn = read_config(os.path.join(repository, "signoff", "phasegen.toml"))
    pending = read_pending(os.path.join(repository, "signoff", "pending"))
    values = read_values(leyphase)
    drawn_values = read_values(phasegen)
    report = read_report(leyphase)
    drawn_report = read_report(phasegen)
    loop = loop_runs(leyphase)
    routes = {run_[3]: run_[4] for run_ in loop}
    model = run_figures(leyphase, "model")

    lines = [f"Generated by doc/datasheet.py from the sign-off run {run} (build/signoff/leyphase and "
             "build/signoff/phasegen). Edit the script, not this part.", ""]

    # Specification rows at every corner
    lines += ["### Specification rows", ""]
    lines += ["Each row is given at every corner that it names, at its worst point (N, frequency or mismatch sample "
              "in the run column). The margin is the distance to the nearest limit, negative where the row is "
              "missed. A stretch row gates nothing.", ""]
    header = ("row", "limit", "corner", "figure", "margin", "source", "run", "status")
    rows = spec_rows("leyphase", config, values, pending, routes, model)
    rows += [(f"{name} (phasegen)", *rest)
             for name, *rest in spec_rows("phasegen", drawn, drawn_values, pending, {}, {})]
    lines += table(header, rows)
    lines.append("")

    # Goals and checks other than the rows
    lines += ["### Goals and checks", ""]
    lines += goal_lines(config, report, pending)
    lines += table(("configuration", "check", "status", "items"),
                   check_rows("leyphase", report) + check_rows("phasegen", drawn_report))
    lines.append("")

    # Closed loop on transistors
    lines += ["### Closed loop on transistors", ""]
    lines += loop_table(loop)
    lines.append("")

    # Cold start and retune
    cold, steps = lock_tables(leyphase)
    lines += ["### Cold start by N", "",
              "Time from the release of reset until the phase error at the pfd stays within 87 ps, in the model "
              "with the Verilated logic, with the band and pump code that the logic chose.", ""]
    lines += cold_table(cold) if cold else ["No lock table was found in the model runs."]
    lines += ["", "### Retune", "", "Time from the write of the new N until the phase error stays within 87 ps, "
              "in the same runs.", ""]
    lines += step_table(steps) if steps else ["No lock table was found in the model runs."]
    lines.append("")

    # Jitter, power and area
    jitter, noise_floor = jitter_table(model)
    lines += ["### Jitter", "", "Estimate at a phase output, 10 kHz to 16 MHz, VCO at 992 MHz, N = 31, tt, from the "
              "model bench on the schematic.", ""]
    lines += jitter
    if noise_floor is not None:
        lines += ["", f"The free-running VCO gives {noise_floor:.1f} dBc/Hz at 1 MHz in the same run."]
    lines += ["", "### Power by block", ""]
    lines += power_table(power_rows(leyphase, loop))
    goal = goal_value(report, "ip_power_mw")
    lines += ["", "The whole IP, analog blocks and routed logic: " +
              (f"{goal:.2f} mW." if goal is not None else "no figure, because the routed logic has no power yet.")]
    lines += ["", "### Area", ""]
    lines += area_table(leyphase, values)

    # Plots of the same run
    lines += ["", "### Plots", "", f"benches/plots.sh draws these from the same run ({run}).", ""]
    for image, title, caption in PLOTS:
        lines += [f"![{title}](plots/{image})", "", caption + ".", ""]

    # Open items as the pending list words them
    lines += ["", "### Pending list", "",
              "The project's pending list (signoff/pending) as it stood when this part was generated.", ""]
    lines += table(("item", "reason"), sorted(pending.items()))
    return lines


def rewrite(path, lines):
    try:
        with open(path) as file:
            text = file.read()
    except OSError:
        raise Failure(f"cannot read {path}")
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise Failure(f"{path} needs one '{BEGIN}' line before one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(path, "w") as file:
        file.write(head + BEGIN + "\n" + "\n".join(lines) + "\n" + END + tail)


def main():
    parser = argparse.ArgumentParser(description="Rewrite the generated part of the datasheet from a sign-off run")
    parser.add_argument("--build", default="build/signoff", help="sign-off folder with leyphase/ and phasegen/")
    parser.add_argument("--run", help="the run, as it should be named in the datasheet (commit and kind)")
    parser.add_argument("--doc", default="doc/datasheet.md", help="datasheet to rewrite")
    parser.add_argument("--power-table", help="write the power by block as label<TAB>mW lines here instead")
    args = parser.parse_args()
    repository = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        if args.power_table:
            leyphase = os.path.join(args.build, "leyphase")
            rows = [row for row in power_rows(leyphase, loop_runs(leyphase)) if row[1] is not None]
            if not rows:
                raise Failure(f"no power figure in {leyphase}")
            with open(args.power_table, "w") as file:
                for label, value, condition, source, _ in rows:
                    file.write(f"{label}, {source}\t{value:.4f}\n")
            say(f"wrote {len(rows)} blocks to {args.power_table}")
            return 0
        if not args.run:
            raise Failure("--run is needed to name the run in the datasheet")
        lines = generate(args.build, args.run, repository)
        rewrite(args.doc, lines)
        say(f"rewrote the generated part of {args.doc}, {len(lines)} lines")
        return 0
    except Failure as error:
        say(str(error))
        return 1


if __name__ == "__main__":
    sys.exit(main())

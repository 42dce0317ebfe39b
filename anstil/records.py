import argparse
import csv
import hashlib
import json
import math
import os
import re
import sys
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from anstil import model
from anstil.model_bench import BenchError, failures, figure, fit_transfer, read_table, simulate
from anstil.spice import NetlistError, subcircuits
from anstil.thd import harmonics, thd_db
from anstil.waveform import WaveformError, read_columns

MODEL_CORNERS = ("tt", "slow", "cold", "fast")
THD_CORNERS = ("tt", "slow", "cold")
THD_SWINGS = (10e-6, 20e-6, 40e-6, 60e-6, 80e-6)  # peak to peak
THD_VDD = 1.08
THD_TEMP = -20.0
# The thd row's 1.08 V and -20 C, and slow at its own 85 C, where the model's range is shortest.
THD_CONDITIONS = {"tt": (THD_VDD, THD_TEMP), "slow": (THD_VDD, 85.0), "cold": (THD_VDD, THD_TEMP)}
THD_PERIODS = 4  # as the thd bench's post
DARK_CURRENTS = (0.0, 0.5e-6, 1e-6, 1.5e-6, 2e-6)
DARK_RANGE = (0.0, 2e-6)
MODEL_DARK_POINTS = 201
MODEL_SWING_POINTS = 41
SMALLEST_SWING = 1e-6
ZT_POINTS_A_DECADE = 20  # of the transistor .ac's 100
NOISE_DECK = Path("benches/noise.sp")
NOISE_DENSITY = "noise_density.txt"
CORE_PATH = "xdut.xblocks.xcore."  # tia_core as the noise bench flattens it
DAC_PATH = "xdut.xblocks.xdac."
DAC_CAPACITANCE_AT = 100e6  # Hz, where the op-amp's noise across the input capacitance is largest

VIEW_MODEL = "model"
VIEW_CORE = "extracted"
VIEW_LOGIC = "extracted with the logic"
CORE = "extracted tia_core, bias_mirror, trim_dac and comparator"
LOGIC = CORE + ", cal_sar in d_cosim"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RecordError(ValueError):
    pass


# READERS OF THE RUN FOLDERS
def spice_number(text):
    """A SPICE number with its scale suffix: 40u, 1meg, 2.5e-6, -20.0."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise RecordError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def run_settings(path):
    """Process, vdd, temperature and parameters of a signoff run deck; a later .param overrides an earlier one."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    title = re.fullmatch(r"\* run at (\w+), (\S+) V, (\S+) C(, .*)?", lines[0].strip()) if lines else None
    if not title:
        raise RecordError(f"{path}: no title line '* run at PROCESS, VDD V, TEMP C'")
    parameters = {}
    for line in lines[1:]:
        match = re.match(r"\s*\.param\s+([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match and not match[2].startswith("{"):
            parameters[match[1].lower()] = spice_number(match[2])
    return {"process": title[1], "vdd": spice_number(title[2]), "temp": spice_number(title[3]),
            "parameters": parameters}


def corner_of(folder, corners):
    """The corner whose name, alone or with its --at settings, names the run folder."""
    found = [corner for corner in corners if folder.name == corner or folder.name.startswith(corner + "_")]
    if len(found) != 1:
        raise RecordError(f"run folder {folder.name} is of none of the corners {', '.join(corners)}")
    return found[0]


def printed(log, names):
    """The values printed as "name = number"; a name printed twice must give one value."""
    errors = failures(log)
    if errors:
        raise RecordError(f"ngspice failed: {errors[0]}")
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RecordError(f"unreadable value in line {line.strip()!r}") from None
        if match[1] in found and found[match[1]] != value:
            raise RecordError(f"{match[1]} printed as {found[match[1]]:g} and as {value:g}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"ngspice printed no {missing[0]}")
    return found


def read_log(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None


def thd_point(folder):
    """HD2, HD3 and THD (dBc) of a thd run, from its waveform as the bench's post reads it."""
    folder = Path(folder)
    errors = failures(read_log(folder / "run.log"))
    if errors:
        raise RecordError(f"ngspice failed: {errors[0]}")
    try:
        amplitudes = harmonics(*read_columns(folder / "thd.txt"), model.TONE_FREQUENCY, THD_PERIODS)
        total = thd_db(amplitudes)
    except WaveformError as error:
        raise RecordError(str(error)) from None
    second, third = 20 * np.log10(amplitudes[1:3] / amplitudes[0])
    return float(second), float(third), float(total)


def parameter(settings, name, folder):
    if name not in settings["parameters"]:
        raise RecordError(f"{folder}/run.sp sets no {name}")
    return settings["parameters"][name]


def cal_point(folder):
    """offset_mv after trim, untrimmed_mv and trim_code of a cal run."""
    return printed(read_log(Path(folder) / "run.log"), ("offset_mv", "untrimmed_mv", "trim_code"))


def model_run(folder):
    """Parameters and record of a model bench run; a run without its JSON failed, and its log says why."""
    folder = Path(folder)
    path = folder / "model_parameters.json"
    if not path.exists():
        log = folder / "command.log"
        last = [line for line in read_log(log).splitlines() if line.strip()] if log.exists() else []
        raise RecordError(f"no model_parameters.json in {folder}" + (f": {last[-1].strip()}" if last else ""))
    try:
        record = json.loads(path.read_text())
        return model.Parameters.from_dict(record["parameters"]), record
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: unreadable parameters ({error})") from None


def run_folders(out, bench):
    """Every run folder that a signoff sim with --out out left for bench."""
    root = Path(out) / "spec" / bench
    return sorted(path for path in root.iterdir() if path.is_dir()) if root.is_dir() else []


def one_run(out, bench, name):
    """The run folder of one corner (with its --at settings after its name)."""
    found = [path for path in run_folders(out, bench) if path.name == name or path.name.startswith(name + "_")]
    if len(found) != 1:
        raise RecordError(f"{len(found)} run folders of {bench} at {name} under {out}, not one")
    return found[0]


def signoff_samples(values_path):
    """{(corner, dark current, sample): untrimmed_mv} from the sign-off's values.csv."""
    try:
        text = Path(values_path).read_text()
    except OSError as error:
        raise RecordError(f"cannot read {values_path}: {error.strerror}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise RecordError(f"{values_path}: no header row,where,value")
    samples = {}
    for row in rows[1:]:
        if len(row) < 3:
            raise RecordError(f"{values_path}: short row {row}")
        if row[0] != "untrimmed":
            continue
        where = re.fullmatch(r"(\S+) idark=(\S+) sample (\d+)", row[1])
        if not where:
            raise RecordError(f"{values_path}: unreadable place {row[1]!r}")
        try:
            value = float(row[2])
        except ValueError:
            raise RecordError(f"{values_path}: unreadable value {row[2]!r}") from None
        samples[where[1], spice_number(where[2]), int(where[3])] = value
    if not samples:
        raise RecordError(f"{values_path}: no untrimmed samples")
    return samples


# MODEL RECORDS
def tone_mean(swing):
    """The photocurrent can't go below zero, so past twice the mean the mean follows the swing."""
    return max(model.TONE_MEAN, swing / 2)


def range_end(p):
    """Largest swing whose upper peak, mean + swing / 2, keeps the output inside its headroom."""
    headroom = model.headroom(p)
    if headroom <= 2 * model.TONE_MEAN:
        return headroom
    return model.TONE_MEAN + headroom / 2


def swing_grid(end, points=MODEL_SWING_POINTS):
    grid = np.geomspace(SMALLEST_SWING, end, points)
    if 2 * model.TONE_MEAN < end:
        grid = np.union1d(grid, [2 * model.TONE_MEAN])
    return grid


def at_mean(p, table, mean):
    """The model about another mean photocurrent: the transfer refitted from the corner's sweep, and the op-amp's
    gain scaled with the new a1, since the loop gain is a1 times the feedback."""
    if mean == model.TONE_MEAN:
        return p
    current, (inverting, output, reference) = table
    transfer, output_mean, _, _ = fit_transfer(current, inverting, output, reference, mean_current=mean)
    return replace(p, gain=p.gain * transfer[0] / p.transfer[0], transfer=transfer, output_mean=output_mean)


def model_distortion(p, table, swing):
    """HD2, HD3 and THD (dBc) of the model at a swing, on the mean that the swing needs."""
    return model.distortion(at_mean(p, table, tone_mean(swing)), swing)


def crossing(swings, levels, level):
    """First swing at which the THD rises through level, interpolated in log swing; None if it never does."""
    for k in range(1, len(swings)):
        if levels[k - 1] < level <= levels[k]:
            share = (level - levels[k - 1]) / (levels[k] - levels[k - 1])
            return math.exp(math.log(swings[k - 1]) + share * math.log(swings[k] / swings[k - 1]))
    return None


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise RecordError("no values")
    return max(values, key=abs)


# CSV
def fixed(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def write_record(path, header, columns, rows):
    """The CSV with its comment lines first; failed rows stay in, and the count of them is returned."""
    lines = [f"# {line}" for line in header]
    text = "\n".join(lines) + "\n"
    body = [columns] + [[row.get(name, "") for name in columns] for row in rows]
    with open(f"{path}.part", "w", newline="") as file:
        file.write(text)
        csv.writer(file, lineterminator="\n").writerows(body)
    os.replace(f"{path}.part", path)
    return sum(row.get("status") == "failed" for row in rows)


def read_record(path):
    """(header {key: [values]}, rows as dicts) of a record written by write_record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    header, body = {}, []
    for line in lines:
        if line.startswith("#"):
            key, _, value = line[1:].strip().partition(": ")
            header.setdefault(key, []).append(value)
        else:
            body.append(line)
    rows = list(csv.DictReader(body))
    if not rows or "made by" not in header or "date" not in header:
        raise RecordError(f"{path}: no rows, or no 'made by' and 'date' lines")
    return header, rows


def header_lines(target, views, ran, notes, runs=()):
    """Comment lines of a record; runs names the run folder of each curve, whose rows then carry none."""
    return ([f"made by: make {target}", f"date: {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC"]
            + [f"view: {view}" for view in views] + [f"ran: {command}" for command in ran]
            + [f"run: {run}" for run in runs] + [f"note: {note}" for note in notes])


def failed(reason, **fields):
    return dict(fields, status="failed", reason=reason)


def model_corner(out, corner):
    """(folder, parameters, record) of a model run, or a RecordError."""
    folder = one_run(out, "model", corner)
    p, record = model_run(folder)
    if record.get("corner") != corner:
        raise RecordError(f"{folder}: parameters of corner {record.get('corner')}, not {corner}")
    return folder, p, record


# DYNAMIC RANGE
def dynamic_range(records, out, ran):
    rows, summary, runs = [], [], []
    models = {}
    sets = [(corner, Path(records) / "model", None) for corner in MODEL_CORNERS]
    sets.append(("tt", Path(records) / "model_low", (THD_VDD, THD_TEMP)))
    for corner, folder, conditions in sets:
        key = (corner, conditions)
        try:
            run, p, record = model_corner(folder, corner)
            vdd, temp = float(record["vdd"]), float(record["temp"])
            if conditions and (abs(vdd - conditions[0]) > 1e-9 or abs(temp - conditions[1]) > 1e-9):
                raise RecordError(f"{run}: fitted at {vdd} V, {temp} C, not at {conditions[0]} V, {conditions[1]} C")
            table = read_table(run / "transfer.txt", 3, False)
            end = range_end(p)
            models[key] = (p, table, end, vdd, temp, run)
            runs.append(f"model at {corner}, {vdd} V, {temp} C: {run}")
            levels = []
            for swing in swing_grid(end):
                hd2, hd3, thd = model_distortion(p, table, swing)
                levels.append(thd)
                rows.append(dict(view=VIEW_MODEL, corner=corner, vdd_v=vdd, temp_c=temp, swing_ua=fixed(swing * 1e6, 3),
                                 mean_ua=fixed(tone_mean(swing) * 1e6, 3), hd2_dbc=fixed(hd2, 2),
                                 hd3_dbc=fixed(hd3, 2), thd_dbc=fixed(thd, 2), headroom="within", status="ok"))
            grid = swing_grid(end)
            summary.append((corner, vdd, temp, end, model_distortion(p, table, model.TONE_AMPLITUDE)[2],
                            crossing(grid, levels, -50), crossing(grid, levels, -40)))
        except (RecordError, BenchError, ValueError) as error:
            vdd, temp = conditions or ("", "")
            rows.append(failed(str(error), view=VIEW_MODEL, corner=corner, vdd_v=vdd, temp_c=temp, run=str(folder)))

    # TRANSISTOR POINTS
    expected = {(corner, round(swing * 1e9)): swing for corner in THD_CORNERS for swing in THD_SWINGS}
    points = []
    for run in [run for folder in sorted(Path(records).glob("thd_*")) for run in run_folders(folder, "thd")]:
        try:
            corner = corner_of(run, THD_CORNERS)
            settings = run_settings(run / "run.sp")
            swing, mean = parameter(settings, "swing", run), parameter(settings, "mean", run)
        except RecordError as error:
            points.append(failed(str(error), view=VIEW_CORE, corner=run.name, run=str(run)))
            continue
        expected.pop((corner, round(swing * 1e9)), None)
        row = dict(view=VIEW_CORE, corner=corner, vdd_v=settings["vdd"], temp_c=settings["temp"],
                   swing_ua=fixed(swing * 1e6, 3), mean_ua=fixed(mean * 1e6, 3), status="ok", run=str(run))
        conditions = None if corner != "tt" else (THD_VDD, THD_TEMP)
        fitted = models.get((corner, conditions))
        if fitted and (abs(fitted[3] - settings["vdd"]) > 1e-9 or abs(fitted[4] - settings["temp"]) > 1e-9):
            fitted = None
        if fitted:
            p, table, end = fitted[:3]
            model_values = model_distortion(p, table, swing)
            row.update(model_hd2_dbc=fixed(model_values[0], 2), model_hd3_dbc=fixed(model_values[1], 2),
                       model_thd_dbc=fixed(model_values[2], 2), headroom="within" if swing <= end else "beyond")
        try:
            values = thd_point(run)
        except RecordError as error:
            points.append(dict(row, status="failed", reason=str(error)))
            continue
        row.update(hd2_dbc=fixed(values[0], 2), hd3_dbc=fixed(values[1], 2), thd_dbc=fixed(values[2], 2))
        if fitted:
            row.update(thd_difference_db=fixed(values[2] - model_values[2], 2))
        if abs(mean - tone_mean(swing)) > 1e-12:
            row.update(status="failed", reason=f"mean {mean * 1e6:g} uA, not the {tone_mean(swing) * 1e6:g} uA "
                                               "that the swing needs")
        elif not fitted:
            row.update(status="failed", reason="no model fitted at the same corner, supply and temperature")
        points.append(row)
    rows += sorted(points, key=point_order)
    for (corner, _), swing in sorted(expected.items()):
        rows.append(failed(f"no thd run folder under {records}/thd_*; the signoff log beside it says why",
                           view=VIEW_CORE, corner=corner, vdd_v=THD_CONDITIONS[corner][0], temp_c=THD_CONDITIONS[corner][1],
                           swing_ua=fixed(swing * 1e6, 3), mean_ua=fixed(tone_mean(swing) * 1e6, 3)))

    header = header_lines("dynamic_range", [
        f"{VIEW_MODEL}: parameters fitted by the model bench at each corner from block runs on the {CORE}",
        f"{VIEW_CORE}: {CORE}, thd bench (.tran, THD over the last {THD_PERIODS} periods)"], ran, [
        "10 MHz tone; swing is the photocurrent peak to peak, mean its average",
        "the photocurrent can't go below zero, so mean = max(30 uA, swing / 2)",
        "above 60 uA p-p the model's transfer is refitted about the higher mean from the same corner's transfer "
        "sweep, and its loop gain scaled with the new a1",
        "the model's range ends where the upper peak of the output reaches the level at which its gain halves",
        "transistor rows carry the model at the same corner, supply and temperature beside them; headroom says "
        "whether the swing lies inside the model's range"], runs)
    columns = ["view", "corner", "vdd_v", "temp_c", "swing_ua", "mean_ua", "hd2_dbc", "hd3_dbc", "thd_dbc",
               "model_hd2_dbc", "model_hd3_dbc", "model_thd_dbc", "thd_difference_db", "headroom", "status",
               "reason", "run"]
    for corner, vdd, temp, end, thd, first, second in summary:
        print(f"model {corner} {vdd} V {temp} C: range to {end * 1e6:.1f} uA p-p, THD {thd:.2f} dBc at 40 uA, "
              f"-50 dBc at {describe(first, end)}, -40 dBc at {describe(second, end)}")
    for corner in THD_CORNERS:
        points = sorted((float(row["swing_ua"]) * 1e-6, float(row["thd_dbc"])) for row in rows
                        if row["view"] == VIEW_CORE and row["corner"] == corner and row.get("thd_dbc"))
        if points:
            swings, levels = zip(*points)
            print(f"{VIEW_CORE} {corner} {THD_CONDITIONS[corner][0]} V {THD_CONDITIONS[corner][1]} C: -50 dBc at {describe(crossing(swings, levels, -50), swings[-1])}, "
                  f"-40 dBc at {describe(crossing(swings, levels, -40), swings[-1])}")
    return write_record(out, header, columns, rows)


def point_order(row):
    """Transistor rows by corner, then by swing or dark current; a failed run without either goes last."""
    value = row.get("swing_ua") or row.get("dark_ua")
    return (row["corner"], float(value) if value else math.inf)


def describe(swing, last):
    return f"none up to {last * 1e6:.1f} uA p-p" if swing is None else f"{swing * 1e6:.1f} uA p-p"


# CALIBRATION
def calibration(records, out, ran):
    rows, models, runs = [], {}, []
    for corner in MODEL_CORNERS:
        folder = Path(records) / "model"
        try:
            run, p, record = model_corner(folder, corner)
            models[corner] = (p, record, run)
            runs.append(f"model at {corner}: {run}")
            residues = []
            for dark in np.linspace(*DARK_RANGE, MODEL_DARK_POINTS):
                residue = model.residue(p, dark)
                residues.append(residue)
                rows.append(dict(view=VIEW_MODEL, corner=corner, vdd_v=record["vdd"], temp_c=record["temp"],
                                 dark_ua=fixed(dark * 1e6, 3), offset_mv=fixed(residue * 1e3, 4),
                                 code=model.search(p, dark), status="ok"))
            worst = largest(residues)
            print(f"model {corner}: largest residue {worst * 1e3:.3f} mV over 0 to 2 uA")
        except (RecordError, BenchError, ValueError) as error:
            rows.append(failed(str(error), view=VIEW_MODEL, corner=corner, run=str(folder)))

    # TRANSISTOR POINTS
    expected = {round(dark * 1e12): dark for dark in DARK_CURRENTS}
    points = []
    for run in run_folders(Path(records) / "cal", "cal"):
        try:
            corner = corner_of(run, MODEL_CORNERS)
            settings = run_settings(run / "run.sp")
            dark = parameter(settings, "idark", run)
        except RecordError as error:
            points.append(failed(str(error), view=VIEW_LOGIC, corner=run.name, run=str(run)))
            continue
        expected.pop(round(dark * 1e12), None)
        row = dict(view=VIEW_LOGIC, corner=corner, vdd_v=settings["vdd"], temp_c=settings["temp"],
                   dark_ua=fixed(dark * 1e6, 3), status="ok", run=str(run))
        fitted = models.get(corner)
        if fitted:
            p, record, _ = fitted
            if abs(float(record["vdd"]) - settings["vdd"]) > 1e-9 or abs(float(record["temp"]) - settings["temp"]) > 1e-9:
                fitted = None
            else:
                residue = model.residue(p, dark) * 1e3
                row.update(model_offset_mv=fixed(residue, 4), model_code=model.search(p, dark))
        try:
            found = cal_point(run)
        except RecordError as error:
            points.append(dict(row, status="failed", reason=str(error)))
            continue
        row.update(offset_mv=fixed(found["offset_mv"], 4), untrimmed_mv=fixed(found["untrimmed_mv"], 4),
                   code=int(round(found["trim_code"])))
        if fitted:
            row.update(offset_difference_mv=fixed(found["offset_mv"] - residue, 4))
        else:
            row.update(status="failed", reason=f"no model fitted at {corner} at the same supply and temperature")
        points.append(row)
    rows += sorted(points, key=point_order)
    for dark in sorted(expected.values()):
        rows.append(failed(f"no cal run folder under {records}/cal; the signoff log beside it says why",
                           view=VIEW_LOGIC, corner="tt", dark_ua=fixed(dark * 1e6, 3)))

    header = header_lines("calibration", [
        f"{VIEW_MODEL}: parameters fitted by the model bench at each corner from block runs on the {CORE}; "
        "the search and its residue are the model's",
        f"{VIEW_LOGIC}: {LOGIC}, cal bench, read 1 us after en"], ran, [
        "offset is out - ref after the trim search; untrimmed is out - ref at the reset code in the last settling "
        "cycle",
        "transistor rows carry the model at the same corner beside them; no mismatch in either"], runs)
    columns = ["view", "corner", "vdd_v", "temp_c", "dark_ua", "offset_mv", "code", "untrimmed_mv",
               "model_offset_mv", "model_code", "offset_difference_mv", "status", "reason", "run"]
    return write_record(out, header, columns, rows)


# CURVES
def decimate(frequency, keep_a_decade):
    """Indices of about keep_a_decade points a decade, the last point included."""
    decades = math.log10(frequency[-1] / frequency[0])
    step = max(1, round((len(frequency) - 1) / decades / keep_a_decade))
    return sorted(set(range(0, len(frequency), step)) | {len(frequency) - 1})


def zt_curves(records, out, ran):
    rows, runs = [], []
    for corner in MODEL_CORNERS:
        folder = Path(records) / "model"
        try:
            run = one_run(folder, "model", corner)
            frequency, (transistor,) = read_table(run / "zt_transistor.txt", 1, True)
            model_frequency, (fitted,) = read_table(run / "zt_model.txt", 1, True)
            if not np.allclose(frequency, model_frequency, rtol=1e-6):
                raise RecordError(f"{run}: the model's curve is not at the transistor's frequencies")
        except (RecordError, BenchError) as error:
            rows.append(failed(str(error), corner=corner, run=str(folder)))
            continue
        runs.append(f"{corner}: {run}")
        for k in decimate(frequency, ZT_POINTS_A_DECADE):
            rows.append(dict(corner=corner, frequency_hz=f"{frequency[k]:.0f}",
                             model_zt_dbohm=fixed(20 * math.log10(abs(fitted[k])), 3),
                             transistor_zt_dbohm=fixed(20 * math.log10(abs(transistor[k])), 3), status="ok"))
    header = header_lines("curves", [
        f"{VIEW_MODEL}: parameters fitted by the model bench at each corner",
        f"{VIEW_CORE}: {CORE}, the ac bench's .ac as the model bench runs it"], ran, [
        "|out| for 1 A of photocurrent, code 100000, 300 fF diode and 100 fF slicer"], runs)
    columns = ["corner", "frequency_hz", "model_zt_dbohm", "transistor_zt_dbohm", "status", "reason", "run"]
    return write_record(out, header, columns, rows)


def noise_curves(records, out, ran):
    rows, runs = [], []
    for corner in MODEL_CORNERS:
        try:
            run = one_run(Path(records) / "noise_density", "noise_density", corner)
            frequency, (density,) = read_table(run / NOISE_DENSITY, 1, False)
            model_folder, p, _ = model_corner(Path(records) / "model", corner)
        except (RecordError, BenchError) as error:
            rows.append(failed(str(error), corner=corner))
            continue
        runs.append(f"{corner}: {run} and {model_folder}")
        fitted = model.input_noise(p, frequency)
        for k in range(len(frequency)):
            rows.append(dict(corner=corner, frequency_hz=f"{frequency[k]:.0f}",
                             model_pa_rthz=fixed(fitted[k] * 1e12, 4), transistor_pa_rthz=fixed(density[k] * 1e12, 4),
                             status="ok"))
    header = header_lines("curves", [
        f"{VIEW_MODEL}: parameters fitted by the model bench at each corner",
        f"{VIEW_CORE}: {CORE}, the noise bench's .noise with its spectrum written out"], ran, [
        "input-referred noise current density, referred to the diode current"], runs)
    columns = ["corner", "frequency_hz", "model_pa_rthz", "transistor_pa_rthz", "status", "reason", "run"]
    return write_record(out, header, columns, rows)


def curves(records, zt_out, noise_out, ran):
    return zt_curves(records, zt_out, ran) + noise_curves(records, noise_out, ran)


# RANGE MODE
MODE_CORNERS = ("tt", "slow", "cold", "fast")


def mode_curve(records, out, ran):
    """out's mean above ref and rssi against the mean photocurrent with the range mode on, at each corner."""
    rows, runs = [], []
    for corner in MODE_CORNERS:
        folder = Path(records) / "mode_curve"
        try:
            run = one_run(folder, "mode_curve", corner)
            current, (rssi, offset) = read_table(run / "mode_curve.txt", 2, False)
            if current[0] > 1e-9 or current[-1] < 100e-6:
                raise RecordError(f"{run}: the sweep runs from {current[0] * 1e6:g} to {current[-1] * 1e6:g} uA, not 0 to 100")
        except (RecordError, BenchError) as error:
            rows.append(failed(str(error), corner=corner))
            continue
        runs.append(f"{corner}: {run}")
        for k in range(len(current)):
            rows.append(dict(corner=corner, mean_ua=fixed(current[k] * 1e6, 2), rssi_ua=fixed(rssi[k] * 1e6, 4),
                             out_above_ref_mv=fixed(offset[k] * 1e3, 3), status="ok"))
    header = header_lines("mode_curve", [
        "extracted: every leaf, mean_cancel included, from its extracted layout, with cancel_on high"], ran, [
        "a .dc of the mean photocurrent with the cancelling loop closed, code 100000, rssi held at 0.5 V"], runs)
    columns = ["corner", "mean_ua", "rssi_ua", "out_above_ref_mv", "status", "reason"]
    return write_record(out, header, columns, rows)


# SIGN-OFF OFFSET SAMPLES
def signoff_values(signoff, out):
    """Untrimmed samples from values.csv and trimmed ones from the run logs of the last signoff run."""
    signoff = Path(signoff)
    samples = signoff_samples(signoff / "spec" / "values.csv")
    report = signoff / "report.json"
    try:
        verdict = json.loads(report.read_text())
    except (OSError, ValueError) as error:
        raise RecordError(f"cannot read {report}: {error}") from None
    rows = []
    for (corner, dark, sample), untrimmed in sorted(samples.items()):
        name = f"{corner}_idark_{dark:g}_sample_{sample}"
        row = dict(corner=corner, dark_ua=fixed(dark * 1e6, 3), sample=sample, untrimmed_mv=fixed(untrimmed, 4),
                   run=str(signoff / "spec" / "cal" / name))
        try:
            found = cal_point(signoff / "spec" / "cal" / name)
            if abs(found["untrimmed_mv"] - untrimmed) > 1e-4 * max(1.0, abs(untrimmed)):
                raise RecordError(f"the run log's untrimmed_mv {found['untrimmed_mv']:g} is not values.csv's "
                                  f"{untrimmed:g}, so the log is of another run")
            row.update(trimmed_mv=fixed(found["offset_mv"], 4), code=int(round(found["trim_code"])), status="ok")
        except RecordError as error:
            row.update(status="failed", reason=str(error))
        rows.append(row)
    when = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
    header = header_lines("signoff_record", [
        f"{VIEW_LOGIC}: {LOGIC}, cal bench under mismatch with the sign-off's fixed seeds"], [
        f"signoff run signoff/anstil.toml, as make check runs it, finished {when:%Y-%m-%d %H:%M} UTC, "
        f"signoff {verdict.get('version')}, verdict {verdict.get('verdict')}"], [
        "untrimmed_mv from spec/values.csv, trimmed_mv (offset_mv) and code from each sample's run.log",
        f"sources changed since that run: {changed_inputs(verdict.get('inputs', {})) or 'none'}"])
    columns = ["corner", "dark_ua", "sample", "untrimmed_mv", "trimmed_mv", "code", "status", "reason", "run"]
    return write_record(out, header, columns, rows)


def changed_inputs(inputs):
    changed = []
    for name, digest in sorted(inputs.items()):
        path = Path(name)
        if not path.exists() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(os.path.normpath(name))
    return ", ".join(changed)


# NOISE DENSITY BENCH
def noise_bench():
    """The noise bench's own deck at one corner, with its spectrum written out."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = simulate(NOISE_DECK, folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   ["setplot noise1", f"wrdata {NOISE_DENSITY} inoise_spectrum"])
    frequency, (density,) = read_table(folder / NOISE_DENSITY, 1, False)
    print(f"density_points = {len(frequency)}")
    print(f"in_rms_na = {figure(log, 'in_rms_na'):.4f}")


# NOISE SPLIT BENCH
def feedback_strips(netlist_text):
    """The rppd strips of Rf from in to fb below tia_core, as ngspice names their resistors."""
    cells = subcircuits(netlist_text)

    def strips(name, prefix, nets):
        ports, instances = cells[name]
        local = dict(zip(ports, nets))
        found = []
        for instance, nodes, master in instances:
            actual = [local.get(node, prefix + node) for node in nodes]
            if master == "rppd":
                found.append((prefix + instance, actual[:2]))
            elif master in cells:
                found += strips(master, f"{prefix}{instance}.", actual)
        return found

    resistors = strips("tia_core", "", cells["tia_core"][0])
    chain, net = [], "in"
    while net != "fb":
        step = [(name, ends) for name, ends in resistors if net in ends and name not in chain]
        if len(step) != 1:
            raise NetlistError(f"{len(step)} strips of Rf at {net} in tia_core")
        chain.append(step[0][0])
        net = step[0][1][1] if step[0][1][0] == net else step[0][1][0]
    return [f"n.{CORE_PATH}{name}.nr1" for name in chain]


def with_dac(netlist_text, body):
    """The netlist with trim_dac renamed trim_dac_source and a trim_dac of its ports around body."""
    ports = subcircuits(netlist_text)["trim_dac"][0]
    text = re.sub(r"^(\.subckt\s+)trim_dac(\s)", r"\1trim_dac_source\2", netlist_text, flags=re.I | re.M)
    text = re.sub(r"^(\.ends\s+)trim_dac\s*$", r"\1trim_dac_source", text, flags=re.I | re.M)
    return text + f"\n.subckt trim_dac {' '.join(ports)}\n{body}\n.ends\n"


def noise_split():
    """The noise bench's deck at one corner, with Rf, the DAC and both swapped in turn for noiseless equivalents.

    Rf's strips keep their resistance and capacitance with the kit's noise switch off. The DAC with its fixed
    source and bias becomes a noiseless current of its own value at the corner, with its capacitance on in.
    """
    folder, header = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"])
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    sweep = re.search(r"^\s*(noise\s.*)$", NOISE_DECK.read_text(), re.M)[1]
    quiet_rf = [f"alter {strip} sw_noise=0" for strip in feedback_strips(netlist_text)]
    dac_ports = subcircuits(netlist_text)["trim_dac"][0]
    measured, quiet = folder / "measured", folder / "quiet"
    measured.mkdir(exist_ok=True)
    quiet.mkdir(exist_ok=True)
    sensed = measured / "cells_dac_sensed.spice"
    sensed.write_text(with_dac(netlist_text, f"vsense {dac_ports[0]} source 0\nxsource source "
                                             f"{' '.join(dac_ports[1:])} trim_dac_source"))
    sense = f"i(v.{DAC_PATH}vsense)"
    log = simulate(NOISE_DECK, measured, header, sensed, quiet_rf + [
        sweep, "let quiet_rf_na = noise4.inoise_total * 1e9", "print quiet_rf_na",
        "op", f"let dac_ua = {sense} * 1e6", "print dac_ua",
        f"ac lin 1 {DAC_CAPACITANCE_AT:g} {DAC_CAPACITANCE_AT:g}",
        f"let dac_ff = imag({sense} / v(in)) / (2 * pi * {DAC_CAPACITANCE_AT:g}) * 1e15", "print dac_ff"])
    total, quiet_rf_na, dac_ua, dac_ff = (figure(log, name) for name in ("in_rms_na", "quiet_rf_na", "dac_ua", "dac_ff"))
    noiseless = quiet / "cells_dac_noiseless.spice"
    noiseless.write_text(with_dac(netlist_text, f"idac {dac_ports[0]} vss dc {dac_ua:.6g}u\n"
                                                f"cdac {dac_ports[0]} vss {dac_ff:.6g}f"))
    log = simulate(NOISE_DECK, quiet, header, noiseless, quiet_rf + [
        sweep, "let quiet_both_na = noise4.inoise_total * 1e9", "print quiet_both_na"])
    quiet_dac_na, quiet_both_na = figure(log, "in_rms_na"), figure(log, "quiet_both_na")
    rf_na = math.sqrt(max(total ** 2 - quiet_rf_na ** 2, 0.0))
    dac_na = math.sqrt(max(total ** 2 - quiet_dac_na ** 2, 0.0))
    print(f"dac_ua = {dac_ua:.4f}")
    print(f"dac_ff = {dac_ff:.3f}")
    print(f"in_rms_na = {total:.3f}")
    print(f"rf_na = {rf_na:.3f}")
    print(f"dac_na = {dac_na:.3f}")
    print(f"opamp_na = {math.sqrt(max(total ** 2 - rf_na ** 2 - dac_na ** 2, 0.0)):.3f}")
    print(f"without_dac_na = {quiet_dac_na:.3f}")
    print(f"without_rf_and_dac_na = {quiet_both_na:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="records of the make targets")
    parser.add_argument("record", choices=["dynamic_range", "calibration", "curves", "signoff_values",
                                           "noise_bench", "noise_split", "mode_curve"])
    parser.add_argument("folder", nargs="?", help="the records' run folders, or the sign-off's")
    parser.add_argument("--out", nargs="*", default=[], help="CSV files to write")
    parser.add_argument("--ran", action="append", default=[], help="a command whose runs the record reads")
    args = parser.parse_args(argv)
    try:
        if args.record == "noise_bench":
            noise_bench()
            return
        if args.record == "noise_split":
            noise_split()
            return
        outputs = {"curves": 2}.get(args.record, 1)
        if not args.folder or len(args.out) != outputs:
            parser.error(f"{args.record} needs a folder and {outputs} files after --out")
        if args.record == "dynamic_range":
            count = dynamic_range(args.folder, args.out[0], args.ran)
        elif args.record == "calibration":
            count = calibration(args.folder, args.out[0], args.ran)
        elif args.record == "curves":
            count = curves(args.folder, *args.out, args.ran)
        elif args.record == "mode_curve":
            count = mode_curve(args.folder, args.out[0], args.ran)
        else:
            count = signoff_values(args.folder, args.out[0])
    except (RecordError, BenchError, NetlistError, KeyError, OSError) as error:
        sys.exit(f"records: {error}")
    if count:
        sys.exit(f"records: {count} failed rows in {', '.join(args.out)}")


if __name__ == "__main__":
    main()

import re
import sys
import tomllib
from pathlib import Path

CONFIG = Path("crossings/anstil.toml")
LIMITS = Path("signoff/anstil.limits.toml")
FRONT_END_LOG = Path("build/crossings/front_end.log")
CALIBRATION_LOG = Path("build/crossings/cal.log")
DARK_CURRENTS = (0.0, 2e-6)

# FIGURES
FRONT_END = [
    ("loop", "pm_deg", "pm (deg)"),
    ("ac", "zt_db", "zt (dBohm)"),
    ("ac", "bw_mhz", "bw (MHz)"),
    ("noise", "in_rms_na", "noise (nA)"),
    ("thd", "thd_db", "THD (dBc)"),
    ("sat", "margin_mv", "saturation margin (mV)"),
    ("powerdown", "idd_ua", "power-down (uA)"),
]
CALIBRATION = [
    ("offset_mv", "offset (mV)"),
    ("untrimmed_mv", "untrimmed (mV)"),
    ("trim_code", "code"),
    ("done_ns", "done (ns)"),
]
BLOCKS = [
    ("dac", "settle_ns", "DAC settling (ns)"),
    ("comparator", "decision_pos", "decision 1 mV above"),
    ("comparator", "decision_neg", "decision 1 mV below"),
    ("comparator", "offset_mv", "comparator offset (mV)"),
    ("comparator", "hysteresis_mv", "hysteresis (mV)"),
    ("comparator", "resolve_ns", "resolve (ns)"),
    ("comparator", "kick_inp_mv", "kick on inp (mV)"),
]
RANGE_MODE = [
    ("extend_dark", "shift_mv", "shift at dark (mV)"),
    ("extend_dark", "parked_na", "parked source (nA)"),
    ("extend_thd", "thd_db", "THD, 140 uA p-p on 80 uA (dBc)"),
    ("extend_thd", "mean_offset_mv", "out's mean above ref (mV)"),
]
TRIM_DAC = [
    ("settle_from_enable_ns", "settling (ns)"),
    ("source_ua", "source (uA)"),
    ("fullscale_ua", "full scale (uA)"),
    ("dnl_worst_lsb", "worst DNL (LSB)"),
    ("margin_mv", "margin (mV)"),
    ("switch_margin_mv", "switch margin (mV)"),
    ("noise_rms_code63_na", "noise at 63 (nA)"),
]
# LIMITS OUTSIDE THE SPECIFICATION
# The first evaluation that the search uses starts 325 ns after enable at the earliest, and the bias
# must have settled 100 ns before it.
OWN_LIMITS = {
    "loop.pm_deg": (48, None, "48 degrees at every crossing"),
    "noise.in_rms_na": (None, 50, "the design's noise margin, as the row noise_margin"),
    "cal.done_ns": (None, 800, "done within 800 ns of enable"),
    "dac.settle_ns": (None, 225, "the DAC settled 100 ns before the first evaluation, as dac_settle_budget"),
    "trim_dac.settle_from_enable_ns": (None, 225, "bias settled 100 ns before the first evaluation"),
    "trim_dac.margin_mv": (0, None, "every biased DAC device saturated"),
    "comparator.decision_pos": (1, 1, "decision 1 at 1 mV above the rising trip point"),
    "comparator.decision_neg": (0, 0, "decision 0 at 1 mV below the falling trip point"),
    "extend_dark.shift_mv": (-0.5, 0.5, "as the row extend_dark"),
    "extend_dark.parked_na": (None, 47, "a quarter LSB of parked leakage"),
    "extend_thd.thd_db": (None, -40, "as the row extend_thd"),
}


def specification_limits():
    """Binding and stretch limits of each figure, from the specification's rows."""
    limits = {}
    for row in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if row.get("min") is None and row.get("max") is None:
            continue
        kind = "stretch" if row.get("stretch") else "binding"
        limits.setdefault(row["figure"], []).append((row.get("min"), row.get("max"), kind, row["name"]))
    for figure, (low, high, reason) in OWN_LIMITS.items():
        limits.setdefault(figure, []).append((low, high, "binding", reason))
    return limits


def number(text):
    """A printed figure as a float; a vector, which signoff sim prints as its range, stays text."""
    try:
        return float(text)
    except ValueError:
        return text


def signoff_results(log):
    """{(bench, corner, point): figures or an error text} from the lines that signoff sim prints."""
    results = {}
    if not log.exists():
        return results
    for line in log.read_text().splitlines():
        match = re.match(r"(\w+) (\w+)((?: [\w.]+=[-\w.+]+)*): (.*)$", line)
        if not match:
            continue
        bench, corner, body = match[1], match[2], match[4]
        point = tuple(sorted((name, float(value)) for name, value in re.findall(r"(\w+)=([-+\w.]+)", match[3])))
        if re.fullmatch(r"\w+=[-+\w.]+(, \w+=[-+\w.]+)*", body):
            results[bench, corner, point] = {name: number(value) for name, value in re.findall(r"(\w+)=([-+\w.]+)", body)}
        else:
            results[bench, corner, point] = body
    return results


def block_results(log):
    """Figures that a block bench prints as name = value, or None when it left no log."""
    if not log.exists():
        return None
    figures = {}
    for line in log.read_text().splitlines():
        match = re.match(r"([a-z_0-9]+)\s+=\s+(\S+)\s*$", line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def cell(figures, name, key, limits):
    """One table cell: the figure, marked where it breaks a limit, or why it is missing."""
    if figures is None:
        return "failed (no result)"
    if isinstance(figures, str):
        return f"failed: {figures}"
    if name not in figures:
        return "failed (not printed)"
    value = figures[name]
    if isinstance(value, str):
        return f"failed (not a number: {value})"
    text = f"{value:.4g}" if abs(value) > 1e-9 else "0"
    for low, high, kind, _ in limits.get(key, []):
        if (low is not None and value < low) or (high is not None and value > high):
            text = f"**{text} miss**" if kind == "binding" else f"{text} (stretch missed)"
            if kind == "binding":
                break
    return text


def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g}" if low == high else f"{low:g} to {high:g}"
    return f"{low:g} or more" if low is not None else f"{high:g} or less"


def views(log):
    """The front end's views as signoff sim names them: the cells it lists are schematics, the rest extracted."""
    if log.exists():
        for line in log.read_text().splitlines():
            if line.startswith("Not a sign-off."):
                listed = line.removeprefix("Not a sign-off.").split(";")[0].strip()
                return f"{listed}; every other cell from its extracted layout."
    return "The front end did not report its views."


def main():
    corners = tomllib.loads(CONFIG.read_text())["corner"]
    limits = specification_limits()
    front_end = signoff_results(FRONT_END_LOG)
    calibration = signoff_results(CALIBRATION_LOG)

    out = [f"Made by `make crossings`. {views(FRONT_END_LOG)} **Bold** marks a figure that breaks a binding limit "
           "(the limits are listed at the end).", ""]

    out += ["## Corners", ""]
    rows = [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c["res"], c["cap"], c["hbt"]] for c in corners]
    out += [table(["corner", "process", "vdd (V)", "temp (C)", "res", "cap", "hbt"], rows), ""]

    out += ["## Front end", "", "ac, loop, noise, thd and sat of `anstil_analog`, and powerdown of `anstil` with the logic, each once at the corner's own supply and temperature. The 2 uA of the row powerdown binds at the locked corners only; here it is recorded.", ""]
    rows = []
    for c in corners:
        rows.append([c["name"]] + [cell(front_end.get((bench, c["name"], ())), name, f"{bench}.{name}", limits)
                                   for bench, name, _ in FRONT_END])
    out += [table(["corner"] + [heading for _, _, heading in FRONT_END], rows), ""]

    out += ["## Calibration", "", "cal of `anstil` with the logic, at 0 and 2 uA of dark current.", ""]
    rows = []
    for c in corners:
        for dark in DARK_CURRENTS:
            figures = calibration.get(("cal", c["name"], (("idark", dark),)))
            rows.append([c["name"], f"{dark * 1e6:g}"] + [cell(figures, name, f"cal.{name}", limits) for name, _ in CALIBRATION])
    out += [table(["corner", "dark (uA)"] + [heading for _, heading in CALIBRATION], rows), ""]

    out += ["## Blocks", "", "dac (the DAC alone from enable) and comparator (its trip points without mismatch), each on its "
            "extracted layout once at the corner's own supply and temperature.", ""]
    rows = []
    for c in corners:
        rows.append([c["name"]] + [cell(front_end.get((bench, c["name"], ())), name, f"{bench}.{name}", limits)
                                   for bench, name, _ in BLOCKS])
    out += [table(["corner"] + [heading for _, _, heading in BLOCKS], rows), ""]

    out += ["## Range mode", "", "extend_dark (out at dark with cancel_on high against low, and the parked source's current "
            "read on rssi) and extend_thd (140 uA p-p on an 80 uA mean with the mean cancelled) of `anstil_analog`, each "
            "once at the corner's own supply and temperature.", ""]
    rows = []
    for c in corners:
        rows.append([c["name"]] + [cell(front_end.get((bench, c["name"], ())), name, f"{bench}.{name}", limits)
                                   for bench, name, _ in RANGE_MODE])
    out += [table(["corner"] + [heading for _, _, heading in RANGE_MODE], rows), ""]

    out += ["## Trim DAC", "", "`make trim_dac-CORNER`, the DAC's transfer bench with bias_mirror, on their schematics: it "
            "reads the saturation of named devices, which the extraction renumbers.", ""]
    rows = []
    for c in corners:
        figures = block_results(Path(f"build/trim_dac/{c['name']}/run.log"))
        rows.append([c["name"]] + [cell(figures, name, f"trim_dac.{name}", limits) for name, _ in TRIM_DAC])
    out += [table(["corner"] + [heading for _, heading in TRIM_DAC], rows), ""]

    out += ["## Limits", ""]
    shown = [f"{bench}.{name}" for bench, name, _ in FRONT_END] + [f"cal.{name}" for name, _ in CALIBRATION]
    shown += [f"{bench}.{name}" for bench, name, _ in BLOCKS] + [f"{bench}.{name}" for bench, name, _ in RANGE_MODE]
    shown += [f"trim_dac.{name}" for name, _ in TRIM_DAC]
    rows = []
    for key in shown:
        for low, high, kind, source in limits.get(key, []):
            rows.append([key, limit_text(low, high), kind, source])
    out += [table(["figure", "limit", "kind", "row or reason"], rows)]
    print("\n".join(out))


if __name__ == "__main__":
    sys.exit(main())

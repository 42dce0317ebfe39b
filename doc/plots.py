import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from anstil.records import RecordError, read_record  # noqa: E402

RUNS = ROOT / "runs"
DOC = ROOT / "doc"
SIZE = (8, 4.5)  # inches at 100 dpi, 800 px wide
DPI = 100
CORNERS = {"tt": "tab:blue", "slow": "tab:red", "cold": "tab:purple", "fast": "tab:green"}
OFFSET_LIMIT = 12  # mV
THD_LIMIT, THD_STRETCH = -40, -50  # dBc


def number(row, name):
    return float(row[name])


def conditions(row):
    return f"{float(row['vdd_v']):g} V, {float(row['temp_c']):g} C"


def good(rows, **match):
    return [row for row in rows if row["status"] == "ok" and all(row[key] == value for key, value in match.items())]


def source(header, rows, views):
    """The caption's second line: the views, the command and date of the run, and any failed rows."""
    failed = sum(row["status"] == "failed" for row in rows)
    line = f"{views}; {header['made by'][0]}, {header['date'][0]}"
    return line + (f"; {failed} failed runs not drawn" if failed else "")


def finish(figure, axes, title, caption, name):
    figure.suptitle(f"{title}\n{caption}", fontsize=9)
    for each in getattr(axes, "flat", [axes]):
        each.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size // 1024} kB")


# TRANSIMPEDANCE
def transimpedance():
    header, rows = read_record(RUNS / "zt_curves.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in CORNERS.items():
        points = good(rows, corner=corner)
        frequency = [number(row, "frequency_hz") for row in points]
        axes.semilogx(frequency, [number(row, "model_zt_dbohm") for row in points], color=colour, label=f"{corner} model")
        axes.semilogx(frequency[::3], [number(row, "transistor_zt_dbohm") for row in points][::3], "o", color=colour,
                      markersize=3, label=f"{corner} extracted")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("Zt (dBohm)")
    axes.set_xlim(1e5, 2e9)
    axes.set_ylim(50, 80)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    finish(figure, axes, "Transimpedance against frequency, 300 fF diode, 100 fF slicer",
           source(header, rows, "model (lines) and extracted core with schematic blocks (points)"), "zt_corners.png")


# DISTORTION
def distortion():
    header, rows = read_record(RUNS / "dynamic_range.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in CORNERS.items():
        lines = good(rows, view="model", corner=corner)
        for vdd in sorted({row["vdd_v"] for row in lines}, reverse=True):
            line = [row for row in lines if row["vdd_v"] == vdd]
            own = corner != "tt" or float(vdd) == 1.2
            axes.semilogx([number(row, "swing_ua") for row in line], [number(row, "thd_dbc") for row in line],
                          "-" if own else "--", color=colour,
                          label=f"{corner} model" + ("" if own else f", {conditions(line[0])}"))
        points = good(rows, view="extracted", corner=corner)
        if points:
            axes.semilogx([number(row, "swing_ua") for row in points], [number(row, "thd_dbc") for row in points], "o",
                          color=colour, label=f"{corner} extracted, {conditions(points[0])}")
    axes.axhline(THD_LIMIT, color="black", linewidth=0.8)
    axes.axhline(THD_STRETCH, color="black", linewidth=0.8, linestyle=":")
    axes.text(1.05, THD_LIMIT + 1, "limit", fontsize=7)
    axes.text(1.05, THD_STRETCH + 1, "stretch", fontsize=7)
    axes.set_xlabel("photocurrent swing (uA p-p), on a mean of max(30 uA, swing / 2)")
    axes.set_ylabel("THD at 10 MHz (dBc)")
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    finish(figure, axes, "THD against amplitude; each model line ends at the output's headroom",
           source(header, rows, "model (lines) and extracted core with schematic blocks (points)"), "thd_amplitude.png")


# NOISE
def noise():
    header, rows = read_record(RUNS / "noise_density.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, colour in CORNERS.items():
        points = good(rows, corner=corner)
        frequency = [number(row, "frequency_hz") for row in points]
        axes.semilogx(frequency, [number(row, "model_pa_rthz") for row in points], color=colour,
                      label=f"{corner} model")
        axes.semilogx(frequency[::4], [number(row, "transistor_pa_rthz") for row in points][::4], "o", color=colour,
                      markersize=3, label=f"{corner} extracted")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise current (pA/rtHz)")
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    finish(figure, axes, "Input-referred noise current density, 1 to 120 MHz",
           source(header, rows, "model (lines) and extracted core with schematic blocks (points, .noise)"),
           "noise_density.png")


# OFFSET UNDER MISMATCH
def offset():
    header, rows = read_record(RUNS / "signoff_values.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    darks = sorted({row["dark_ua"] for row in rows}, key=float)
    ticks = []
    for index, dark in enumerate(darks):
        samples = good(rows, dark_ua=dark)
        for shift, name, colour in ((0, "untrimmed_mv", "tab:gray"), (1, "trimmed_mv", "tab:blue")):
            place = 3 * index + shift
            axes.plot([place] * len(samples), [number(row, name) for row in samples], "o", color=colour,
                      markersize=4, alpha=0.7)
            ticks.append((place, f"{'before' if shift == 0 else 'after'} trim\n{float(dark):g} uA dark"))
    for level in (-OFFSET_LIMIT, OFFSET_LIMIT):
        axes.axhline(level, color="black", linewidth=0.8)
    axes.text(-0.9, OFFSET_LIMIT - 1, "limit after trim", fontsize=7)
    axes.set_xticks(*zip(*ticks))
    axes.set_xlim(-1, 3 * len(darks) - 1)
    axes.set_ylabel("out - ref (mV)")
    run = header["ran"][0].split(", signoff ")[0].replace(", as make check runs it", "")
    count = len(good(rows)) // max(1, len(darks))
    failed = sum(row["status"] == "failed" for row in rows)
    finish(figure, axes, f"Offset before and after trim at tt, {count} mismatch samples",
           f"extracted core with the logic; {run}" + (f"; {failed} failed runs not drawn" if failed else ""),
           "offset_trim.png")


# CALIBRATION RESIDUE
def calibration():
    header, rows = read_record(RUNS / "calibration.csv")
    figure, panels = plt.subplots(2, 2, figsize=SIZE, sharex=True, sharey=True)
    for (corner, colour), axes in zip(CORNERS.items(), panels.flat):
        line = good(rows, view="model", corner=corner)
        axes.plot([number(row, "dark_ua") for row in line], [number(row, "offset_mv") for row in line], color=colour,
                  linewidth=0.8, label="model")
        points = good(rows, view="extracted with the logic", corner=corner)
        if points:
            axes.plot([number(row, "dark_ua") for row in points], [number(row, "offset_mv") for row in points], "o",
                      color="black", markersize=4, label="extracted with the logic")
        axes.set_title(f"{corner}, {conditions(line[0])}" if line else corner, fontsize=8)
        axes.legend(fontsize=6, loc="lower right")
    for axes in panels[1]:
        axes.set_xlabel("dark current (uA)")
    for axes in panels[:, 0]:
        axes.set_ylabel("offset after trim (mV)")
    finish(figure, panels, "Calibration residue against dark current, no mismatch",
           source(header, rows, "model (lines) and extracted core with the logic (points)"), "calibration_residue.png")


# RANGE MODE
def mode():
    header, rows = read_record(RUNS / "mode_curve.csv")
    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    for corner, colour in CORNERS.items():
        points = good(rows, corner=corner)
        mean = [number(row, "mean_ua") for row in points]
        panels[0].plot(mean, [number(row, "out_above_ref_mv") for row in points], color=colour, label=corner)
        panels[1].plot(mean, [number(row, "rssi_ua") for row in points], color=colour, label=corner)
    panels[0].set_ylabel("out's mean above ref (mV)")
    panels[1].set_ylabel("rssi (uA)")
    for axes in panels:
        axes.set_xlabel("mean photocurrent (uA)")
        axes.legend(fontsize=7, loc="lower right")
    finish(figure, panels, "Range mode: out's mean and rssi against the mean photocurrent, rssi at 0.5 V",
           source(header, rows, "extracted leaves, mean_cancel included"), "mode_curve.png")


def main():
    try:
        for plot in (transimpedance, distortion, noise, offset, calibration, mode):
            plot()
    except (RecordError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()

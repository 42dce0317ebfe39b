import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_report", ROOT / "crossings" / "report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)

LOG = ROOT / "tests" / "cases" / "crossings_front_end.log"


def results():
    return report.signoff_results(LOG)


def test_figures_by_bench_corner_and_point():
    found = results()
    assert found["comparator", "ss_low_hot_bcs", ()]["offset_mv"] == -0.62
    assert found["loop", "ff_high_cold_wcs", ()]["pm_deg"] == 58.2
    assert found["cal", "ss_low_hot_bcs", (("idark", 2e-6),)]["trim_code"] == 23


def test_a_vector_is_kept_as_text_and_fails_its_cell():
    figures = results()["comparator", "ss_low_hot_bcs", ()]
    assert figures["final"] == "5.0111e-07..1.08"
    assert report.cell(figures, "final", "comparator.final", {}).startswith("failed (not a number")


def test_limits_mark_a_miss_on_either_side():
    limits = {"loop.pm_deg": [(60, None, "binding", "pm")]}
    figures = results()["loop", "ff_high_cold_wcs", ()]
    assert report.cell(figures, "pm_deg", "loop.pm_deg", limits) == "**58.2 miss**"
    limits = {"loop.pm_deg": [(None, 50, "binding", "pm")]}
    assert report.cell(figures, "pm_deg", "loop.pm_deg", limits) == "**58.2 miss**"
    limits = {"loop.pm_deg": [(50, 60, "binding", "pm")]}
    assert report.cell(figures, "pm_deg", "loop.pm_deg", limits) == "58.2"


def test_a_failed_run_and_a_missing_log(tmp_path):
    assert report.cell(results()["ac", "fs_low_cold_typ", ()], "bw_mhz", "ac.bw_mhz", {}).startswith("failed: ")
    assert report.cell(None, "bw_mhz", "ac.bw_mhz", {}) == "failed (no result)"
    assert report.signoff_results(tmp_path / "none.log") == {}

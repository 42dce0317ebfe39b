import subprocess
import sys
from pathlib import Path

import pytest

from anstil.logic_bench import LogicBenchError, bench_failures, count, main, reset_unknown, run

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def read(name):
    return (CASES / f"logic_{name}.txt").read_text()


def test_known_counts():
    assert bench_failures(read("bench_clean")) == 0
    assert bench_failures(read("bench_decision_inverted")) == 720
    assert reset_unknown(read("reset_clean")) == 0
    assert reset_unknown(read("reset_done_not_reset")) == 28


def test_failure_lines_are_not_the_count():
    assert count("FAIL case 3: failures = 7\nfailures = 2\n", "failures") == 2


def test_run_cut_short_fails():
    with pytest.raises(LogicBenchError, match="no line"):
        bench_failures(read("bench_cut_short"))


def test_missing_count_fails():
    with pytest.raises(LogicBenchError, match="no line 'unknown = N'"):
        reset_unknown(read("reset_missing"))


@pytest.mark.parametrize("name, parse", [("bench_garbled", bench_failures), ("reset_garbled", reset_unknown)])
def test_garbled_count_fails(name, parse):
    with pytest.raises(LogicBenchError, match="unreadable count"):
        parse(read(name))


def test_negative_count_fails():
    with pytest.raises(LogicBenchError, match="unreadable count"):
        bench_failures(read("bench_clean").replace("failures = 0", "failures = -3"))


def test_two_runs_in_one_output_fail():
    with pytest.raises(LogicBenchError, match="2 lines"):
        bench_failures(read("bench_clean") + read("bench_decision_inverted"))


def test_bench_without_cases_fails():
    with pytest.raises(LogicBenchError, match="0 cases"):
        bench_failures(read("bench_clean").replace("cases = 400", "cases = 0"))


def test_more_unknown_bits_than_outputs_fails():
    with pytest.raises(LogicBenchError, match="unknown bits"):
        reset_unknown(read("reset_clean").replace("unknown = 0", "unknown = 190"))


def test_crash_after_a_count_fails(tmp_path):
    crash = [sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(-11)"]
    with pytest.raises(LogicBenchError, match="exited with code"):
        run(crash, tmp_path / "crash.log", "the bench")


def test_missing_tool_prints_no_count():
    result = subprocess.run([sys.executable, "-m", "anstil.logic_bench"], cwd=ROOT, env={"PATH": ""},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing tool" in result.stderr
    assert "failures" not in result.stdout


def test_failed_build_prints_no_count(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    broken = tmp_path / "broken_bench.sv"
    broken.write_text("module cal_sar_bench;\n  cal_sar sar (.clk(1'b0)\nendmodule\n")
    with pytest.raises(LogicBenchError, match="Verilator build"):
        main(build=tmp_path / "logic", bench_source=broken)
    assert "failures" not in capsys.readouterr().out

import re
import shutil
import subprocess
import sys
from pathlib import Path

BUILD = Path("build/logic")
RTL = Path("rtl/cal_sar.sv")
BENCH = Path("benches/logic/cal_sar_bench.sv")
RESET = Path("benches/logic/cal_sar_reset.sv")
TOOLS = ("verilator", "iverilog", "vvp")
OUTPUT_BITS = 9  # code[5:0], en_cmp, done, cancel_on


class LogicBenchError(Exception):
    pass


def count(output, name):
    """The count printed once as 'name = N'."""
    values = re.findall(rf"^\s*{name}\s*=(.*)$", output, re.MULTILINE)
    if not values:
        raise LogicBenchError(f"no line '{name} = N'")
    if len(values) > 1:
        raise LogicBenchError(f"{len(values)} lines '{name} = N'")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicBenchError(f"unreadable count in '{name} = {value}'")
    return int(value)


def bench_failures(output):
    """Failed checks of the Verilator bench, which must have run cases and checks."""
    cases, checks, failures = (count(output, name) for name in ("cases", "checks", "failures"))
    if cases == 0 or checks == 0:
        raise LogicBenchError(f"the bench ran {cases} cases and {checks} checks")
    if failures > checks:
        raise LogicBenchError(f"{failures} failures in {checks} checks")
    return failures


def reset_unknown(output):
    """Unknown or floating output bits at the check points of the Icarus reset test."""
    points, unknown = count(output, "points"), count(output, "unknown")
    if points == 0:
        raise LogicBenchError("the reset test checked no point")
    if unknown > OUTPUT_BITS * points:
        raise LogicBenchError(f"{unknown} unknown bits at {points} points of {OUTPUT_BITS} bits")
    return unknown


def verilator(build, bench):
    # The bench runs in milliseconds, so its C++ is built without optimisation to save build time.
    return [
        "verilator", "--binary", "--timing", "-j", "2",
        "--timescale", "1ns/1ps",
        "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
        "--top-module", "cal_sar_bench",
        "--Mdir", str(build / "verilator"),
        "-o", "cal_sar_bench",
        str(RTL), str(bench),
    ]


def icarus(build, reset):
    # cal_sar holds no delay, so it carries no timescale of its own.
    return ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(build / "cal_sar_reset.vvp"), str(RTL), str(reset)]


def run(command, log, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicBenchError(f"{what}: {error}") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode:
        raise LogicBenchError(f"{what} exited with code {result.returncode}, see {log}")
    if "%Error" in output:
        raise LogicBenchError(f"{what} reported an error, see {log}")
    return output


def main(build=BUILD, bench_source=BENCH, reset_source=RESET):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicBenchError(f"missing tool: {', '.join(missing)}")
    for source in (RTL, bench_source, reset_source):
        if not source.is_file():
            raise LogicBenchError(f"missing file: {source}")

    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)

    # SELF-CHECKING BENCH
    run(verilator(build, bench_source), build / "verilator.log", "the Verilator build")
    bench = run([str(build / "verilator" / "cal_sar_bench")], build / "bench.log", "the bench")
    failures = bench_failures(bench)

    # RESET TEST
    run(icarus(build, reset_source), build / "iverilog.log", "the Icarus build")
    reset = run(["vvp", "-n", str(build / "cal_sar_reset.vvp")], build / "reset.log", "the reset test")
    unknown = reset_unknown(reset)

    for line in (bench + reset).splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "extend changed", "cancel_on rose", "final codes")):
            print(line)
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        sys.exit(f"logic: {error}")

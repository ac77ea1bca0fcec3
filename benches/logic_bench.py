import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/lna_selftest.sv"
BENCH = "tb/lna_selftest_tb.sv"
RESET_TEST = "tb/lna_selftest_reset_tb.sv"
WORK = Path("build/logic")

# Fewer checks than this means that the bench stopped early.
MIN_BENCH_CHECKS = 5000
MIN_RESET_CHECKS = 400


def read_counts(text, names):
    """The integer NAME = N lines of a simulation log, each exactly once."""
    counts = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise ValueError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise ValueError(f"{name} is not a count: {value}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise ValueError(f"log lacks {', '.join(missing)}")
    return counts


def report_misses(text):
    misses = [line for line in text.splitlines()
              if line.startswith(("MISMATCH", "VERDICT", "MODEL", "UNKNOWN"))]
    for line in misses[:20]:
        sys.stderr.write(line + "\n")


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    WORK.mkdir(parents=True, exist_ok=True)

    # SELF-CHECKING BENCH
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-Wall",
         "-Wno-DECLFILENAME", "-Wno-SYNCASYNCNET", "--top-module", "lna_selftest_tb",
         "--Mdir", str(WORK / "verilator"), "-o", "lna_selftest_tb", BENCH, RTL],
        WORK / "verilator_build.log")
    bench_log = run([str(WORK / "verilator" / "lna_selftest_tb")], WORK / "bench.log")
    report_misses(bench_log)
    bench = read_counts(bench_log, ["checks", "failures"])
    if bench["checks"] < MIN_BENCH_CHECKS:
        raise ValueError(f"bench made {bench['checks']} checks, fewer than {MIN_BENCH_CHECKS}")

    # RESET TEST
    run(["iverilog", "-g2012", "-Wall", "-o", str(WORK / "reset_tb.vvp"), RESET_TEST, RTL],
        WORK / "icarus_build.log")
    reset_log = run(["vvp", "-N", str(WORK / "reset_tb.vvp")], WORK / "reset.log")
    report_misses(reset_log)
    reset = read_counts(reset_log, ["reset_checks", "unknown_outputs"])
    if reset["reset_checks"] < MIN_RESET_CHECKS:
        raise ValueError(f"reset test made {reset['reset_checks']} checks, fewer than {MIN_RESET_CHECKS}")

    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"logic bench: {error}")

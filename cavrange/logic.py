# =============================================================================
# cavrange/logic.py
# Icarus bench and reset test of the exponent assembly
# =============================================================================

"""python3 -m cavrange.logic [FOLDER]: compiles the exponent assembly with its
testbench, runs the bench and the reset test in FOLDER (default $SIGNOFF_DIR,
else build/logic) and prints failures and unknown_outputs."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/logic/exponent_tb.sv", ROOT / "rtl/exponent.sv"]
TOP = "exponent_tb"
END_LINE = "exponent_tb end"
FIGURES = ("checks", "valid_checks", "failures", "unknown_outputs")
RUNS = {"function": [], "reset": ["+reset"]}
LINE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def parse(text):
    """Counts printed by one run; a run that stops short or prints a garbled count fails."""
    lines = text.splitlines()
    if END_LINE not in lines:
        raise BenchError("the bench did not reach its end line")
    counts = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        try:
            value = int(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable count: {line.strip()}") from None
        if value < 0 or match.group(1) in counts:
            raise BenchError(f"unexpected count: {line.strip()}")
        counts[match.group(1)] = value
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise BenchError("no count for " + ", ".join(missing))
    if counts["valid_checks"] == 0 or counts["valid_checks"] > counts["checks"]:
        raise BenchError(f"{counts['valid_checks']} of {counts['checks']} checks saw a valid sample")
    return counts


def combine(function, reset):
    """Mismatches and unknown output samples of both runs."""
    return {"failures": function["failures"] + reset["failures"],
            "unknown_outputs": function["unknown_outputs"] + reset["unknown_outputs"]}


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"error: {tool} not found")

    try:
        image = folder / "exponent_tb.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)] + [str(path) for path in SOURCES],
            folder)
        counts = {}
        for name, plusargs in RUNS.items():
            text = run(["vvp", "-n", str(image)] + plusargs, folder)
            (folder / f"logic_{name}.log").write_text(text)
            counts[name] = parse(text)
            for line in text.splitlines():
                if line.startswith("mismatch"):
                    print(f"{name} run: {line}")
            print(f"{name} run: {counts[name]['checks']} checks, {counts[name]['valid_checks']} on valid samples,"
                  f" {counts[name]['failures']} failed, {counts[name]['unknown_outputs']} unknown output samples")
    except (BenchError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"error: {error}") from None

    for name, value in combine(counts["function"], counts["reset"]).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)

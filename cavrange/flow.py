# =============================================================================
# cavrange/flow.py
# Figures of the exponent assembly after the stock flow
# =============================================================================

"""python3 -m cavrange.flow WORK: reads the stock flow's results under WORK,
runs OpenSTA on the final database at each corner alone, and prints route
violations, derate, slack and cell area as 'name = value'."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
TIMING = ROOT / "flow/timing.tcl"
DESIGN = "ihp-sg13g2/exponent/base"
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "late_derate", "early_derate")
ROUTE_KEY = "detailedroute__route__drc_errors"
AREA_KEY = "finish__design__instance__area__stdcell"


class FlowError(Exception):
    pass


def parse_timing(text):
    """Figures of one corner's timing run; a run cut short or a garbled line fails."""
    lines = [line.strip() for line in text.splitlines()]
    if "timing end" not in lines:
        raise FlowError("the timing run did not reach its end line")
    figures = {}
    for line in lines:
        if not line.startswith("timing ") or line == "timing end":
            continue
        fields = line.split()
        if fields[1] not in TIMING_NAMES:
            continue
        try:
            value = float(fields[2])
        except (IndexError, ValueError):
            raise FlowError(f"unreadable timing line: {line}") from None
        if len(fields) != 3 or value != value:
            raise FlowError(f"unreadable timing line: {line}")
        figures[fields[1]] = value
    missing = [name for name in TIMING_NAMES if name not in figures]
    if missing:
        raise FlowError("no timing figure for " + ", ".join(missing))
    return figures


def derate_pct(corners):
    """Smallest derate, late or early, over every corner, in percent to 0.01%.

    The ratios are good to about 1e-6 (single-precision arrivals), far below
    the rounding."""
    if not corners:
        raise FlowError("no corner to read the derate from")
    smallest = min(min(figures["late_derate"] - 1.0, 1.0 - figures["early_derate"])
                   for figures in corners.values())
    return round(100.0 * smallest, 2)


def metric(path, key):
    """One number from the flow's own metrics file."""
    try:
        value = json.loads(Path(path).read_text())[key]
    except FileNotFoundError:
        raise FlowError(f"{path} is missing") from None
    except json.JSONDecodeError:
        raise FlowError(f"{path} is not JSON") from None
    except KeyError:
        raise FlowError(f"{path} has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number")
    return value


def corner_libraries(work):
    """Liberty files of each corner, as the flow itself sets them."""
    result = subprocess.run(
        ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={work}"] + [f"print-{variable}" for variable in CORNERS.values()],
        capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"make print failed:\n{result.stderr}")
    printed = dict(re.findall(r"^(\w+): (.+)$", result.stdout, re.M))
    libraries = {}
    for corner, variable in CORNERS.items():
        files = printed.get(variable, "").split()
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError(f"{variable} is not one Liberty file: {printed.get(variable)}")
        libraries[corner] = files[0]
    return libraries


def corner_timing(results, library, log):
    environment = dict(os.environ, RESULTS=str(results), LIBERTY=library)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                            env=environment, capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode}, see {log}")
    return parse_timing(result.stdout)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m cavrange.flow WORK")
    work = Path(argv[1]).resolve()
    results = work / "results" / DESIGN
    logs = work / "logs" / DESIGN

    try:
        if not (results / "6_final.odb").is_file():
            raise FlowError(f"no final database in {results}")
        corners = {corner: corner_timing(results, library, work / f"timing_{corner}.log")
                   for corner, library in corner_libraries(work).items()}
        figures = {
            "route_violations": int(metric(logs / "5_2_route.json", ROUTE_KEY)),
            "derate_pct": derate_pct(corners),
        }
        for corner, timing in corners.items():
            figures[f"setup_slack_{corner}_ns"] = round(timing["setup_slack_ns"], 4)
            figures[f"hold_slack_{corner}_ns"] = round(timing["hold_slack_ns"], 4)
        figures["cell_area_um2"] = round(metric(logs / "6_report.json", AREA_KEY), 2)
    except (FlowError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"error: {error}") from None

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)

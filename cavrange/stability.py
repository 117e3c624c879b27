# =============================================================================
# cavrange/stability.py
# Loop gain of each OTA inside its own stage
# =============================================================================

"""python3 -m cavrange.stability: the stability command bench. It builds the
three stages of benches/stability.sp with their loops opened, stage 1 from the
netlist that signoff gives (the extracted layout), stages 2 and 3 from their
schematics, runs each of the deck's six cases alone in $SIGNOFF_DIR with its
analyses, and prints their figures and the worst margins as 'name = value'.
It exits non-zero when a simulation or a figure fails."""

import os
import re
import sys
from pathlib import Path

from .modelbench import BenchError, Context, printed, subcircuits

DECK = "benches/stability.sp"
STAGE_FILES = {"stage2": "spice/stage2.spice", "stage3": "spice/stage3.spice"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
BREAK = {"sump": "sump_g", "sumn": "sumn_g"}
DECISION = ("hi", "hib", "lo", "lob")
CASES = ("1h", "1l", "2h", "2l", "3h", "3l")
CASE_FIGURES = ("pm_dm", "f_dm_mhz", "pm_tv", "pm_cm", "f_cm_mhz", "cm_step_mv", "cm_overshoot_pct", "cm_settle_ns")


def opened(name, ports, lines):
    """A copy of stage NAME as NAME_loop: the OTA's input gates move from the
    summing nodes to sump_g and sumn_g, and the decision block's drivers of
    hi, hib, lo and lob to nets of their own, so that the deck breaks the loop
    and sets the gain. Works on a schematic stage (instances xota and xdec) and
    on a flat extraction (every transistor)."""
    gates = 0
    drivers = 0
    body = []
    for line in lines:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower() if nodes else ""
        if words[0][0].lower() == "x" and model in MOS and len(nodes) == 5:
            drain, gate, source = (node.lower() for node in nodes[:3])
            if gate in BREAK:
                nodes[1] = BREAK[gate]
                gates += 1
            for index, node in ((0, drain), (2, source)):
                if node in DECISION:
                    nodes[index] = f"{node}_drive"
                    drivers += 1
        elif words[0][0].lower() == "x" and model.startswith("ota"):
            nodes[0:2] = [BREAK[node.lower()] for node in nodes[0:2]]
            gates += 2
        elif words[0][0].lower() == "x" and model == "decision":
            nodes[4:8] = [f"{node.lower()}_drive" for node in nodes[4:8]]
            drivers += 4
        else:
            body.append(line)
            continue
        parameters = [word for word in words[1:] if "=" in word]
        body.append(" ".join([words[0]] + nodes + parameters))
    if gates < 2 or drivers < 4:
        raise BenchError(f"{name} has {gates} OTA gates on its summing nodes and {drivers} decision drivers, "
                         "too few to open its loop")
    return "\n".join([f".subckt {name}_loop {' '.join(ports)}"] + body + [f".ends {name}_loop", ""])


def stages(context):
    """stage1_loop to stage3_loop, and whether stage 1 is flat."""
    cells = subcircuits(context.netlist.read_text(errors="replace"))
    if "stage1" not in cells:
        raise BenchError(f"{context.netlist} holds no stage1")
    flat = not any(line.split()[0].lower() == "xota" for line in cells["stage1"][1])
    text = [opened("stage1", *cells["stage1"])]
    for name, path in STAGE_FILES.items():
        found = subcircuits((context.root / path).read_text())
        if name not in found:
            raise BenchError(f"{path} holds no {name}")
        text.append(opened(name, *found[name]))
    return "\n".join(text), flat


GAIN_LETTER = {"high": "h", "unity": "l"}
CASE_LINE = re.compile(r"^\* ota([123]), (high|unity) gain$", re.MULTILINE)
SWEEP = "ac dec 40 1k 3g"


def cases(source):
    """The deck's common lines, its case blocks by name (1h ... 3l) and its options."""
    starts = list(CASE_LINE.finditer(source))
    if [f"{m.group(1)}{GAIN_LETTER[m.group(2)]}" for m in starts] != list(CASES):
        raise BenchError(f"{DECK} does not hold the cases {', '.join(CASES)} in that order")
    options = source.find(".options", starts[-1].start())
    if options < 0:
        raise BenchError(f"{DECK} has no .options line after its cases")
    ends = [m.start() for m in starts[1:]] + [source.rfind("\n*", 0, options)]
    blocks = {case: source[m.start():end] for case, m, end in zip(CASES, starts, ends)}
    tail = source[ends[-1]:source.index("\n", options) + 1]
    return source[:starts[0].start()], blocks, tail


def margin(kind, case, loop):
    """Lines that measure a loop gain's crossing and phase margin as
    pm_KIND_CASE and f_KIND_mhz_CASE."""
    return f"""let loop = {loop}
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac crossing_{kind} when loop_db=0 fall=1
meas ac phase_{kind} find loop_deg when loop_db=0 fall=1
let pm_{kind}_{case} = 180 + phase_{kind} - 360*floor((phase_{kind}+180)/360)
let f_{kind}_mhz_{case} = crossing_{kind}/1e6
"""


def analyses(case):
    """The .control section of one case: operating point, double injection,
    common-mode injection, common-mode step."""
    reference = "vcr2" if case.startswith("2") else "vcr1"
    stage = f"x{case}"
    return f"""
.control
set num_threads=1
op
let sump_{case} = v({stage}.sump)
let sumn_{case} = v({stage}.sumn)
print sump_{case} sumn_{case}

{SWEEP}
let tv = -(v({stage}.sump)-v({stage}.sumn))/(v({stage}.sump_g)-v({stage}.sumn_g))
alter vbp{case} acmag = 0
alter vbn{case} acmag = 0
alter iip{case} acmag = 1
alter iin{case} acmag = -1
{SWEEP}
let tv = ac1.tv
let ti = (i(vbp{case})-i(vbn{case}))/(2-i(vbp{case})+i(vbn{case}))
{margin("dm", case, "(tv*ti - 1)/(tv + ti + 2)")}{margin("tv", case, "tv")}print pm_dm_{case} f_dm_mhz_{case} pm_tv_{case}

alter iip{case} acmag = 0
alter iin{case} acmag = 0
alter icm{case} acmag = 1
{SWEEP}
let admittance = -4*i({reference})
let common = (v(op{case})+v(on{case}))/2
{margin("cm", case, "-admittance*common/(1+admittance*common)")}print pm_cm_{case} f_cm_mhz_{case}

reset
tran 0.1n 220n 0 0.2n
let common = (v(op{case})+v(on{case}))/2
meas tran before find common at=19n
meas tran after find common at=220n
let relative = (common - before)/(after - before)
let error = abs(relative - 1)
meas tran settle when error=0.01 cross=last
let cm_step_mv_{case} = 1000*(after - before)
let cm_overshoot_pct_{case} = 100*(vecmax(relative) - 1)
let cm_settle_ns_{case} = 1e9*(settle - 20n)
print cm_step_mv_{case} cm_overshoot_pct_{case} cm_settle_ns_{case}
.endc
.end
"""


def decks(context):
    """One deck for each case, by name."""
    if not re.search(r"^\.param\s+vdd\s*=", context.header.read_text(), re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{context.header} sets no vdd")
    loops, flat = stages(context)
    source = (context.root / DECK).read_text()
    if re.search(r"^\.param\s+vdd\s*=", source, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{DECK} sets vdd itself, over the corner's")
    title, source = source.split("\n", 1)
    if flat:
        # Magic names stage 1's inner nets after their instance, xota_cmc
        source = re.sub(r"\b(x1[hl])\.xota\.", r"\1.xota_", source)
    common, blocks, options = cases(source)
    preamble = f"{title}\n.include {context.header}\n.include {context.netlist}\n{loops}\n{common}"
    return {case: f"{preamble}{block}{options}{analyses(case)}" for case, block in blocks.items()}


def main():
    context = Context(os.environ)
    values = {}
    for case, text in decks(context).items():
        names = [f"{kind}_{case}" for kind in CASE_FIGURES]
        values.update(printed(context.run(f"stability_{case}", text), names, f"the stability deck of case {case}"))
    values["dm_phase_margin_deg"] = min(values[f"pm_dm_{case}"] for case in CASES)
    values["cm_phase_margin_deg"] = min(values[f"pm_cm_{case}"] for case in CASES)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stability bench failed: {error}", file=sys.stderr)
        sys.exit(1)

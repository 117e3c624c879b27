# =============================================================================
# cavrange/modelbench.py
# Block simulations that feed the error and noise model
# =============================================================================

"""python3 -m cavrange.modelbench: the model command bench. It writes its decks
in $SIGNOFF_DIR, runs them with ngspice, fits the model and prints its figures
as 'name = value'. It exits non-zero when a simulation or a figure fails."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import FULL_SCALE, OUTPUT_EDGE, PERIOD, measure, model, post, records, stimulus

EDGE = 1e-9
STRETCH = 400e-9            # added to a stretched amplify phase
# breakpoints from 1.4 to 5.2 ns after each phase starts to fall, and from 1.2
# to 3.4 ns after each starts to rise, as in benches/comb.spice
COMB_START = 1.4e-9
COMB_STEP = 0.2e-9
COMB_POINTS = 20
RISE_COMB_START = 1.2e-9
RISE_COMB_POINTS = 12
OTA_SWING = 0.55            # V differential, past the 0.5 V of full scale
OTA_STEP = 0.01
NOISE_BAND = ("1k", "10g")

# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------


class BenchError(RuntimeError):
    """A simulation that failed, or a result that cannot be read."""


class Context:
    def __init__(self, environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set, so there is nothing to simulate")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.root = Path.cwd()
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ.get("SIGNOFF_VDD", "1.2"))
        self.temperature = float(environ.get("SIGNOFF_TEMP", "27"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.spiceinit()

    def preamble(self, title):
        return (f"* {title}\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".param fs={FULL_SCALE}\n")

    def spiceinit(self):
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        lines = []
        for model in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            if not (kit / model).is_file():
                raise BenchError(f"the kit's compiled model {kit / model} is missing")
            lines.append(f"osdi '{kit / model}'")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=self.folder,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True)
        output = log.read_text(errors="replace") if log.is_file() else ""
        if result.returncode != 0:
            raise BenchError(f"ngspice stopped on {deck.name} with code {result.returncode}, see {log}")
        fatal = [line for line in output.splitlines()
                 if re.search(r"^\s*error|fatal|aborted|timestep too small|singular matrix", line, re.IGNORECASE)]
        if fatal:
            raise BenchError(f"ngspice reported '{fatal[0].strip()}' in {deck.name}")
        return output


def printed(output, names, source):
    """Scalars that a deck printed as 'name = value'."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
        if not found:
            raise BenchError(f"{source} printed no {name}")
        try:
            value = float(found[-1])
        except ValueError:
            raise BenchError(f"{source} printed {name} as '{found[-1]}'") from None
        if not np.isfinite(value):
            raise BenchError(f"{source} printed {name} as {value}")
        values[name] = value
    return values


# -----------------------------------------------------------------------------
# Clock and input waveforms
# -----------------------------------------------------------------------------


def clock_points(cycles, stretch_phase=None, stretched=()):
    """PWL points of phi1, phi2 and the cycle start times.

    The phase named by stretch_phase stays high STRETCH longer in the cycles
    listed in stretched, which lengthens those cycles by as much."""
    phi = {1: [(0.0, 0.0)], 2: [(0.0, 0.0)]}
    starts, rises = [], []
    start = 0.0
    for cycle in range(cycles):
        extra = {1: 0.0, 2: 0.0}
        if stretch_phase and cycle in stretched:
            extra[stretch_phase] = STRETCH
        starts.append(start)
        rise1 = start + 2e-9
        fall1 = rise1 + EDGE + 119e-9 + extra[1]
        rise2 = fall1 + EDGE + 4e-9
        fall2 = rise2 + EDGE + 119e-9 + extra[2]
        phi[1] += [(rise1, 0.0), (rise1 + EDGE, 1.0), (fall1, 1.0), (fall1 + EDGE, 0.0)]
        phi[2] += [(rise2, 0.0), (rise2 + EDGE, 1.0), (fall2, 1.0), (fall2 + EDGE, 0.0)]
        rises.append((rise1, rise2))
        start = fall2 + EDGE + 2e-9
    starts.append(start)
    rises.append((start + 2e-9, start + 2e-9))
    return phi, starts, rises


def pwl(name, node, points, scale="vdd"):
    """PWL source, each value a fraction of the parameter scale, or in volts with no scale."""
    if scale:
        body = " ".join(f"{time:.5e} {{{value:.7g}*{scale}}}" for time, value in points)
    else:
        body = " ".join(f"{time:.5e} {value:.7g}" for time, value in points)
    return f"{name} {node} 0 pwl({body})\n"


def comb_points(phi):
    """Breakpoints every COMB_STEP across the strobes that follow each falling
    phase, and across the clock generator's enable that follows each rising one.

    Without the first the stage decks stepped across latch regenerations at
    ss_cold and ff_hot and took a level inside the window as outside it.
    Without the second a stage 3 deck at ss_hot stopped on a time step of
    1.25e-20 s in the enable gate of the first phase."""
    edges = [(start, COMB_START, COMB_POINTS)
             for points in phi.values()
             for (start, high), (_, low) in zip(points, points[1:]) if high == 1.0 and low == 0.0]
    edges += [(start, RISE_COMB_START, RISE_COMB_POINTS)
              for points in phi.values()
              for (start, low), (_, high) in zip(points, points[1:]) if low == 0.0 and high == 1.0]
    times = sorted(edge + offset + step * COMB_STEP for edge, offset, count in edges for step in range(count))
    if any(later - earlier < COMB_STEP / 2 for earlier, later in zip(times, times[1:])):
        raise BenchError("two breakpoint combs overlap")
    return [(0.0, 0.0)] + [(time, float(index % 2)) for index, time in enumerate(times)]


def level_points(levels, windows):
    """Steps of a differential level, held over each (start, end) window and zero elsewhere.

    Where a window starts as the one before it ends, the level steps straight
    to the next, as the benches' own stimulus does at each cycle start."""
    points = [(0.0, 0.0)]
    for level, (start, end) in zip(levels, windows):
        if points[-1][0] > start:
            points.pop()
        elif points[-1][0] < start:
            points.append((start, 0.0))
        points += [(start + EDGE, level), (end, level), (end + EDGE, 0.0)]
    return points


# -----------------------------------------------------------------------------
# Whole circuit on the gain-32 pair
# -----------------------------------------------------------------------------

PAIR_LEVEL = dict((label, magnitude) for label, _, magnitude in stimulus.GAIN_PLAN)["e5"]
# At ss_cold the stage 1 output offset read 0.37, 0.22 and 0.14 mV over the
# first zero cycles and 0.08 mV at the sixth, and after three zero cycles the
# gain-32 slope read 0.09% lower than after six, so the pair follows six.
PAIR_FIRST = 6
PAIR_CYCLES = [0.0] * PAIR_FIRST + [PAIR_LEVEL, 0.0, -PAIR_LEVEL, 0.0]


def pipeline_deck(context):
    """Whole circuit, six zero cycles, then +L, 0, -L and 0, at the step control of the function bench."""
    top = (context.root / "spice" / "cavrange.spice").read_text()
    # The extracted stage 1 comes with the cells, so the schematic is not included.
    top = re.sub(r"^\.include\s+stage1\.spice\s*$", "", top, flags=re.MULTILINE | re.IGNORECASE)
    top = re.sub(r"^\.include\s+(stage[23]\.spice)\s*$", lambda match: f".include {context.root / 'spice' / match.group(1)}",
                 top, flags=re.MULTILINE | re.IGNORECASE)
    top = top.replace("$ROOT", str(context.root))
    (context.folder / "cavrange_top.spice").write_text(top)
    harness = (context.root / "benches" / "harness.spice").read_text()
    harness = re.sub(r"^\.include\s+\.\./spice/cavrange\.spice\s*$", ".include cavrange_top.spice", harness,
                     flags=re.MULTILINE | re.IGNORECASE)
    harness = re.sub(r"^\.include\s+comb\.spice\s*$", f".include {context.root / 'benches' / 'comb.spice'}", harness,
                     flags=re.MULTILINE | re.IGNORECASE)
    (context.folder / "harness.spice").write_text(harness)
    stimulus_text = stimulus.pwl(PAIR_CYCLES)
    end = (len(PAIR_CYCLES) - 1) * PERIOD + OUTPUT_EDGE + post.EXPONENT_DELAY + 2e-9
    columns = " ".join(post.COLUMNS + post.DECISION_COLUMNS)
    return (context.preamble("cavrange model bench: whole circuit on the gain-32 pair")
            + ".include harness.spice\n"
            + stimulus_text
            + ".param rst_release=850n\n"
            + "vsup vdda 0 dc {vdd}\n"
            + ".options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12 num_threads=1\n"
            + f".tran 1n {end:.4e} 0 10n\n"
            + f".save {columns}\n"
            + ".control\nset rshunt=1e12 num_threads=1\n"
            + "optran 1 1 1 10n 2u 1u\n"
            + "set wr_singlescale\nset wr_vecnames\nrun\nrusage tranpoints traniter trantime\n"
            + f"wrdata pipeline.txt {columns}\n.endc\n.end\n")


def pipeline(context):
    """Signed gain-32 segment error of the transistors, from the held outputs of the pair."""
    context.run("pipeline", pipeline_deck(context))
    record = records.read(context.folder / "pipeline.txt", post.COLUMNS + post.DECISION_COLUMNS)
    samples = post.valid_only(post.held_samples(record))
    by_cycle = dict(zip(samples.cycle.tolist(), range(len(samples.cycle))))
    pair = [by_cycle.get(PAIR_FIRST), by_cycle.get(PAIR_FIRST + 2)]
    if None in pair:
        raise BenchError("the whole-circuit record lacks a sample of the gain-32 pair")
    for index in pair:
        if int(samples.exponent[index]) != 5:
            raise BenchError(f"the whole circuit gave exponent {int(samples.exponent[index])} to "
                             f"{1e3 * samples.level[index]:+.3f} mV, so it has no gain-32 slope")
        path = post.decisions(record, int(samples.cycle[index]))
        if path != (True, True, True):
            raise BenchError(f"the stage decisions of {1e3 * samples.level[index]:+.3f} mV are {path}, not all high")
    first, second = ((samples.level[index], samples.output[index]) for index in pair)
    return {"error_pct": measure.segment_gain_error_pct(first, second, 5),
            "levels": [float(first[0]), float(second[0])],
            "outputs": [float(first[1]), float(second[1])]}


# -----------------------------------------------------------------------------
# Capacitors on the summing nodes, from the netlist simulated
# -----------------------------------------------------------------------------

SIDES = {"sump": "p", "sumn": "n"}
ROLES = {"bs": "sampling", "bf": "feedback", "out": "output", "in": "input"}


def subcircuits(text):
    """Ports and element lines of every subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        lines = [line.split("$")[0].strip() for line in match.group(3).splitlines()]
        found[match.group(1).lower()] = ([port.lower() for port in match.group(2).split()],
                                          [line for line in lines if line and not line.startswith("*")])
    return found


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise BenchError(f"'{word}' is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def capacitors(cells, name, nets=None, prefix=""):
    """Every capacitor of a subcircuit, flattened, as (node, node, value or (w, l) of a cap_cmim).

    Inner nets of an instance take the instance name as prefix, as Magic
    names them in the extracted stage 1 (xcap_bsp)."""
    if name not in cells:
        raise BenchError(f"the netlist has no subcircuit {name}")
    ports, lines = cells[name]
    nets = nets or {}

    def net(node):
        node = node.lower()
        return nets.get(node, f"{prefix}{node}" if prefix else node)

    found = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "c" and len(words) >= 4:
            found.append((net(words[1]), net(words[2]), spice_number(words[3])))
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1].lower()
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if model == "cap_cmim":
                found.append((net(nodes[0]), net(nodes[1]), (parameters["w"], parameters["l"])))
            elif model in cells and model.startswith("capnet"):
                inner_ports = cells[model][0]
                mapping = {port: net(node) for port, node in zip(inner_ports, nodes[:-1])}
                found += capacitors(cells, model, mapping, f"{prefix}{words[0].lower()}_")
    return found


def summing_caps(found, unit_values):
    """Roles of the capacitance on each summing node, F, each side's own less the other side's."""
    per_side = {}
    coupling = 0.0
    for side_net, side in SIDES.items():
        other = "n" if side == "p" else "p"
        roles = {role: 0.0 for role in ROLES.values()}
        total = 0.0
        for first, second, value in found:
            if side_net not in (first, second) or first == second:
                continue
            far = second if first == side_net else first
            value = unit_values[value] if isinstance(value, tuple) else value
            total += value
            if far in SIDES:
                coupling = value
                continue
            for stem, role in ROLES.items():
                for suffix, sign in ((side, 1), (other, -1)):
                    if re.fullmatch(rf"(.*_)?{stem}{suffix}", far):
                        roles[role] += sign * value
        per_side[side] = (roles, total)
    averaged = {role: sum(per_side[side][0][role] for side in "pn") / 2 for role in ROLES.values()}
    averaged["node"] = sum(per_side[side][1] for side in "pn") / 2
    averaged["total"] = averaged["node"] + coupling
    return averaged


def stage_capacitors(context, cells):
    """Capacitors on each stage's summing nodes: stage 1 as extracted, stages 2 and 3 from their schematics."""
    stage_files = subcircuits((context.root / "spice" / "stage2.spice").read_text()
                              + (context.root / "spice" / "stage3.spice").read_text())
    every = dict(cells)
    every.update(stage_files)
    found = []
    for index, name in enumerate(("stage1", "stage2", "stage3")):
        if name == "stage1" and "stage1" not in cells:
            raise BenchError("the cells hold no stage1, so its extracted capacitors cannot be read")
        caps = capacitors(every, name)
        if not any("sump" in pair[:2] for pair in caps):
            raise BenchError(f"no capacitor of {name} touches its summing node sump")
        found.append(caps)
    return found


# -----------------------------------------------------------------------------
# Static blocks: unit capacitors, ladder taps, OTA gate capacitance
# -----------------------------------------------------------------------------


def static_deck(context, units):
    lines = [context.preamble("cavrange model bench: unit capacitors, ladder taps and OTA gates"),
             "vdda vdda 0 dc {vdd}\nvcm vcm 0 dc {vdd/2}\n"]
    for index, (width, length) in enumerate(units):
        lines.append(f"xunit{index} unit{index} 0 cap_cmim w={width} l={length}\nvunit{index} unit{index} 0 dc 0 ac 1\n")
    lines.append("vrefp vrefp_src 0 dc {vdd/2+fs/2}\nvrefn vrefn_src 0 dc {vdd/2-fs/2}\n"
                 "rrefp vrefp_src vrefp 100\nrrefn vrefn_src vrefn 100\n"
                 "xref vrefp vrefn t1p t1n t2p t2n t3p t3n ladder_cm 0 thresholds\n")
    for ota in (1, 2, 3):
        lines.append(f"vgp{ota} gp{ota} 0 dc 0.3 ac 0.5\nvgn{ota} gn{ota} 0 dc 0.3 ac -0.5\n"
                     f"xg{ota} gn{ota} gp{ota} gop{ota} gon{ota} vcm ibg{ota} vdda 0 0 vdda vdda 0 ota{ota}\n"
                     f"iibg{ota} ibg{ota} 0 10u\nrgo{ota} gop{ota} gon{ota} 2k\n"
                     f"bsvg{ota} svg{ota} 0 v='(v(gop{ota})+v(gon{ota}))/2-v(vcm)+v(xg{ota}.vbn1)'\n"
                     f"rsvg{ota} svg{ota} xg{ota}.cmc 10meg\n")
    lines.append(".options num_threads=1 rshunt=1e12\n.control\nset num_threads=1\nop\n")
    for tap in (1, 2, 3):
        lines.append(f"let tap_{tap} = v(t{tap}p) - v(t{tap}n)\nprint tap_{tap}\n")
    lines.append("ac lin 1 1meg 1meg\n")
    for index in range(len(units)):
        lines.append(f"let unit_{index} = abs(imag(i(vunit{index})))/(2*pi*1e6)\nprint unit_{index}\n")
    for ota in (1, 2, 3):
        lines.append(f"let gate_{ota} = abs(imag(i(vgp{ota})))/(2*pi*1e6)/0.5\nprint gate_{ota}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def static_blocks(context, units):
    output = context.run("static", static_deck(context, units))
    names = [f"tap_{tap}" for tap in (1, 2, 3)] + [f"unit_{index}" for index in range(len(units))] + [
        f"gate_{ota}" for ota in (1, 2, 3)]
    values = printed(output, names, "static.sp")
    return ([values[f"tap_{tap}"] for tap in (1, 2, 3)],
            {unit: values[f"unit_{index}"] for index, unit in enumerate(units)},
            [values[f"gate_{ota}"] for ota in (1, 2, 3)])


# -----------------------------------------------------------------------------
# OTA static transfer over the output swing
# -----------------------------------------------------------------------------


def ota_deck(context):
    """Each OTA in amplify, closed at DC through 1 MOhm to a differential source, swept over the swing."""
    lines = [context.preamble("cavrange model bench: OTA static transfer"),
             "vdda vdda 0 dc {vdd}\nvcm vcm 0 dc {vdd/2}\nvdm dm 0 dc 0\n"
             "bsrcp srcp 0 v=-v(dm)/2\nbsrcn srcn 0 v=v(dm)/2\n"]
    for ota in (1, 2, 3):
        lines.append(f"xo{ota} ip{ota} in{ota} op{ota} on{ota} vcm ib{ota} 0 vdda vdda 0 vdda 0 ota{ota}\n"
                     f"iib{ota} ib{ota} 0 10u\n"
                     f"bsv{ota} sv{ota} 0 v='(v(op{ota})+v(on{ota}))/2-v(vcm)+v(xo{ota}.vbn1)'\n"
                     f"rsv{ota} sv{ota} xo{ota}.cmc 10meg\n"
                     f"rfp{ota} op{ota} in{ota} 1meg\nrsp{ota} srcp in{ota} 1meg\n"
                     f"rfn{ota} on{ota} ip{ota} 1meg\nrsn{ota} srcn ip{ota} 1meg\n")
    lines.append(".options num_threads=1 rshunt=1e12\n.control\nset num_threads=1\n"
                 f"dc vdm {-OTA_SWING} {OTA_SWING} {OTA_STEP}\n")
    for ota in (1, 2, 3):
        lines.append(f"let out_{ota} = v(op{ota}) - v(on{ota})\nlet in_{ota} = v(ip{ota}) - v(in{ota})\n")
    lines.append("set wr_singlescale\nset wr_vecnames\nwrdata ota.txt out_1 in_1 out_2 in_2 out_3 in_3\n.endc\n.end\n")
    return "".join(lines)


def table(path, names):
    """Columns of a wrdata file, by name."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no table")
    header = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BenchError(f"{path} has an unreadable line") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} is not a full table of {len(header)} columns")
    columns = dict(zip(header, rows.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name] for name in names}


def ota_transfers(context):
    context.run("ota", ota_deck(context))
    columns = table(context.folder / "ota.txt", [f"{kind}_{ota}" for ota in (1, 2, 3) for kind in ("out", "in")])
    transfers = []
    for ota in (1, 2, 3):
        output, held = columns[f"out_{ota}"], columns[f"in_{ota}"]
        if np.any(np.diff(output) <= 0) or output[0] > -0.5 or output[-1] < 0.5:
            raise BenchError(f"ota{ota} does not swing monotonically over +/-0.5 V in its DC loop")
        transfers.append(model.Amplifier(tuple(output.tolist()), tuple(held.tolist())))
    return transfers


# -----------------------------------------------------------------------------
# Noise of each stage in amplify, both gains
# -----------------------------------------------------------------------------

NOISE_LOADS = {
    1: "xl{tag} op{tag} on{tag} lsp{tag} lsn{tag} vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet2\n"
       "xkh{tag} op{tag} on{tag} vcm vcm vsum vdda 0 qh{tag} qhb{tag} vdda 0 comparator\n"
       "xkl{tag} op{tag} on{tag} vcm vcm vsum vdda 0 ql{tag} qlb{tag} vdda 0 comparator\n"
       "cwp{tag} op{tag} 0 60f\ncwn{tag} on{tag} 0 60f\n",
    2: "xl{tag} op{tag} on{tag} lsp{tag} lsn{tag} vcm vcm vcm vsum vdda 0 vdda 0 vdda 0 vdda 0 vdda vdda 0 capnet3\n"
       "xkh{tag} op{tag} on{tag} vcm vcm vsum vdda 0 qh{tag} qhb{tag} vdda 0 comparator\n"
       "xkl{tag} op{tag} on{tag} vcm vcm vsum vdda 0 ql{tag} qlb{tag} vdda 0 comparator\n"
       "cwp{tag} op{tag} 0 60f\ncwn{tag} on{tag} 0 60f\n",
    3: "clp{tag} op{tag} 0 1p\ncln{tag} on{tag} 0 1p\ncwp{tag} op{tag} 0 40f\ncwn{tag} on{tag} 0 40f\n",
}


def noise_deck(context, stage, setting):
    """One stage held in amplify by DC levels, with the loads of the noise bench, .noise at its output.

    Each stage and gain has a deck of its own, because .noise evaluates every
    device of the deck at each frequency."""
    tag = f"{stage}{setting}"
    high = setting == "h"
    hi, hib = ("{vdd}", "0") if high else ("0", "{vdd}")
    return (context.preamble(f"cavrange model bench: amplify-phase noise of stage {stage}, {'high gain' if high else 'gain 1'}")
            + "vdda vdda 0 dc {vdd}\nvcm vcm 0 dc {vdd/2}\nvsum vsum 0 dc 0.3\nvtv tv 0 dc 0.3 ac 1\nrtv tv 0 1meg\n"
            + f"vhi{tag} hi{tag} 0 dc {hi}\nvhib{tag} hib{tag} 0 dc {hib}\n"
            + f"vlo{tag} lo{tag} 0 dc {hib}\nvlob{tag} lob{tag} 0 dc {hi}\n"
            + f"xc{tag} vcm vcm sp{tag} sn{tag} op{tag} on{tag} vcm vsum 0 vdda 0 vdda 0 hi{tag} hib{tag} lo{tag} lob{tag} vdda 0 capnet{stage}\n"
            + f"lsp{tag} sp{tag} vsum 1g\nlsn{tag} sn{tag} vsum 1g\n"
            + f"xo{tag} sn{tag} sp{tag} op{tag} on{tag} vcm ib{tag} 0 vdda vdda 0 vdda 0 ota{stage}\n"
            + f"iib{tag} ib{tag} 0 10u\n"
            + f"bsv{tag} sv{tag} 0 v='(v(op{tag})+v(on{tag}))/2-v(vcm)+v(xo{tag}.vbn1)'\n"
            + f"rsv{tag} sv{tag} xo{tag}.cmc 10meg\n"
            + NOISE_LOADS[stage].format(tag=tag)
            + ".options num_threads=1 rshunt=1e12\n.control\nset num_threads=1\n"
            + f"noise v(op{tag},on{tag}) vtv dec 20 {NOISE_BAND[0]} {NOISE_BAND[1]}\n"
            + f"setplot const\nlet amplify_{tag} = noise2.onoise_total\nprint amplify_{tag}\n.endc\n.end\n")


def stage_noise(context):
    found = []
    for stage in (1, 2, 3):
        pair = []
        for setting in "hl":
            name = f"noise{stage}{setting}"
            output = context.run(name, noise_deck(context, stage, setting))
            pair.append(printed(output, [f"amplify_{stage}{setting}"], f"{name}.sp")[f"amplify_{stage}{setting}"] ** 2)
        found.append(tuple(pair))
    return found


# -----------------------------------------------------------------------------
# Each stage in its own feedback network, transient
# -----------------------------------------------------------------------------

# Each stage sees three samples, +V, 0 and -V, after five zero cycles, at its
# nominal gain-32 input. The amplify phase of each is held STRETCH longer, so
# that one run gives the held output at the normal end of the phase and the
# settled output at the stretched end. After two zero cycles the stage 1 slope
# at ss_cold read 0.27% low, against 0.006% high after five.
STAGE_WARMUP = 5
STAGE_LEVELS = [0.0] * STAGE_WARMUP + [1.0, 0.0, -1.0]
STAGE_SAMPLED = [STAGE_WARMUP, STAGE_WARMUP + 1, STAGE_WARMUP + 2]
# The zero sample gives the offset only, so its amplify phase keeps its length.
STAGE_STRETCHED = [STAGE_WARMUP, STAGE_WARMUP + 2]
STAGE_WIRING = {
    1: ("xdut vinp vinn o1p o1n vcm vsum t1p t1n ib1 p1 p1b p1e p2 p2b s1 g1 vdda 0 stage1\n"
        "xnext o1p o1n o2p o2n vcm vsum t2p t2n ib2 p2 p2b p2e p1 p1b s2 g2 vdda 0 stage2\n"
        "cwo1p o1p 0 30f\ncwo1n o1n 0 30f\n"),
    2: ("xdut vinp vinn o2p o2n vcm vsum t2p t2n ib2 p2 p2b p2e p1 p1b s2 g2 vdda 0 p1 p1b lo lob forced2\n"
        "xnext o2p o2n o3p o3n vcm vsum t3p t3n ib3 p1 p1b p1e p2 p2b s1 g3 vdda 0 stage3\n"
        "cwo2p o2p 0 30f\ncwo2n o2n 0 30f\nclp o3p 0 1p\ncln o3n 0 1p\n"),
    3: ("xdut vinp vinn o3p o3n vcm vsum t3p t3n ib3 p1 p1b p1e p2 p2b s1 g3 vdda 0 p2 p2b lo lob forced3\n"
        "clp o3p 0 1p\ncln o3n 0 1p\n"),
}
# phase that amplifies, node read as the held output, clock edge that holds it
STAGE_READ = {1: (2, ("xnext.xcap.bsp", "xnext.xcap.bsn"), "p2e"),
              2: (1, ("xnext.xcap.bsp", "xnext.xcap.bsn"), "p1e"),
              3: (2, ("o3p", "o3n"), "p2")}
READ_LEAD = 1e-9
# At ss_hot the phase that holds a stage 3 output falls after the next cycle
# starts, so each holding edge is looked for from mid-cycle to mid-cycle.
HOLD_SEARCH = 60e-9
END_MARGIN = 10e-9
STAGE_DECISION = {1: "g1", 2: "lob", 3: "lob"}
# Stages 2 and 3 are fed from a stiff source. The previous stage's own bench
# carries the kick of their sampling on its output.
STAGE_SOURCE = {1: "1k", 2: "10", 3: "10"}


def forced_stage(context, stage):
    """Stage 2 or 3 held at high gain, its window comparators kept as input load.

    C_S goes to vcm on the amplify phase itself, as the decision block would
    switch it, and never to the output.

    In these benches the lower comparator of stages 2 and 3 took -38 and
    -153 mV as outside its window, where the whole circuit keeps them inside,
    so the stage gain is held rather than decided here."""
    text = (context.root / "spice" / f"stage{stage}.spice").read_text()
    match = re.search(rf"^\.subckt\s+stage{stage}\s+([^\n]*)\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"spice/stage{stage}.spice holds no subcircuit stage{stage}")
    body = [line for line in match.group(2).splitlines() if not re.match(r"\s*xdec\b", line)]
    body = [re.sub(r"\s(q[a-z]+)\s", r" \1_load ", line) if re.match(r"\s*xcmp", line) else line for line in body]
    return (f".subckt forced{stage} {match.group(1).strip()} hi hib lo lob\n" + "\n".join(body) + f"\n.ends forced{stage}\n")


def stage_deck(context, stage, level):
    phase = STAGE_READ[stage][0]
    # stage 2 amplifies on phi1 of the cycle after its sample
    stretched = [cycle + (1 if stage == 2 else 0) for cycle in STAGE_SAMPLED if cycle in STAGE_STRETCHED]
    cycles = len(STAGE_LEVELS) + (1 if stage == 2 else 0)
    phi, starts, rises = clock_points(cycles, phase, stretched)
    # stage 1 sees the input of a whole cycle, stages 2 and 3 a previous
    # output that is reset while they amplify
    windows = []
    for cycle in range(len(STAGE_LEVELS)):
        if stage == 1:
            windows.append((starts[cycle], starts[cycle + 1]))
        elif stage == 2:
            windows.append((rises[cycle][1], rises[cycle + 1][0]))
        else:
            windows.append((rises[cycle][0], rises[cycle][1]))
    levels = [value * level for value in STAGE_LEVELS]
    end = (starts[-1] if stage != 2 else rises[-2][1]) + END_MARGIN
    nodes = " ".join(f"v({node})" for node in (*STAGE_READ[stage][1], STAGE_READ[stage][2], f"{STAGE_DECISION[stage]}",
                                               "vinp", "vinn", "vdda"))
    cells = "".join(f".include {context.root / 'spice' / name}\n" for name in ("stage2.spice", "stage3.spice"))
    if stage > 1:
        cells += forced_stage(context, stage)
        cells += "vlo lo 0 dc 0\nvlob lob 0 dc {vdd}\n"
    return (context.preamble(f"cavrange model bench: stage {stage} in its own feedback network")
            + cells
            + "vdda vdda 0 dc {vdd}\n"
            + pwl("vphi1", "phi1_src", phi[1]) + pwl("vphi2", "phi2_src", phi[2])
            + "rphi1 phi1_src phi1 1k\nrphi2 phi2_src phi2 1k\n"
            + pwl("vcomb", "comb", comb_points(phi), scale=None) + "rcomb comb 0 1meg\n"
            + "xclk phi1 phi2 p1 p1b p1e s1 p2 p2b p2e s2 vdda 0 clockgen\n"
            + "iref vdda ibias dc 10u\nxbias ibias ib1 ib2 ib3 vsum vdda 0 bias\n"
            + "vrefp vrefp_src 0 dc {vdd/2+fs/2}\nvrefn vrefn_src 0 dc {vdd/2-fs/2}\n"
            + "rrefp vrefp_src vrefp 100\nrrefn vrefn_src vrefn 100\n"
            + "xref vrefp vrefn t1p t1n t2p t2n t3p t3n vcm 0 thresholds\n"
            + pwl("vstim", "vd", level_points(levels, windows), scale=None)
            + "vicm icm 0 dc {vdd/2}\neinp inp_src icm vd 0 0.5\neinn inn_src icm vd 0 -0.5\n"
            + f"rinp inp_src vinp {STAGE_SOURCE[stage]}\nrinn inn_src vinn {STAGE_SOURCE[stage]}\n"
            + STAGE_WIRING[stage]
            + ".options method=gear itl4=100 reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-13 rshunt=1e12 num_threads=1\n"
            + f".tran 1n {end:.5e} 0 10n\n.save {nodes}\n"
            + ".control\nset rshunt=1e12 num_threads=1\noptran 1 1 1 10n 2u 1u\n"
            + f"set wr_singlescale\nset wr_vecnames\nrun\nwrdata stage{stage}.txt {nodes}\n.endc\n.end\n"), starts


def stage_transient(context, stage, level):
    """Held and settled outputs of one stage for +V, 0 and -V, with the decision it took."""
    text, starts = stage_deck(context, stage, level)
    context.run(f"stage{stage}", text)
    positive, negative = STAGE_READ[stage][1]
    edge = STAGE_READ[stage][2]
    decision = STAGE_DECISION[stage]
    record = records.read(context.folder / f"stage{stage}.txt",
                          [f"v({positive})", f"v({negative})", f"v({edge})", f"v({decision})", "v(vdda)"])
    vdd = float(np.median(record["v(vdda)"]))
    holds = records.falling_edges(record, f"v({edge})", vdd / 2)
    # The next stage's early phase kicks its own bottom plates as it falls, so
    # stages 1 and 2 are read just before that edge.
    holds = holds - (post.OUTPUT_LEAD if stage == 3 else READ_LEAD)
    held, settled = [], []
    for sample in STAGE_SAMPLED:
        cycle = sample + (1 if stage == 2 else 0)
        inside = holds[(holds > starts[cycle] + HOLD_SEARCH) & (holds < starts[cycle + 1] + HOLD_SEARCH)]
        if len(inside) != 1:
            raise BenchError(f"stage {stage} bench: no single holding edge in cycle {cycle}")
        moment = inside[0]
        if records.at(record, f"v({decision})", moment - 20e-9)[0] < vdd / 2:
            raise BenchError(f"stage {stage} bench: the stage took gain 1 for sample {sample}")

        def differential(time):
            return float(records.at(record, f"v({positive})", time)[0] - records.at(record, f"v({negative})", time)[0])

        stretch = STRETCH if sample in STAGE_STRETCHED else 0.0
        held.append(differential(moment - stretch))
        settled.append(differential(moment))
    return {"level": level, "held": held, "settled": settled}


# -----------------------------------------------------------------------------
# Fit and figures
# -----------------------------------------------------------------------------


def stage_figures(context):
    """Block figures of the three stages, as model.from_figures reads them."""
    cells = subcircuits(context.netlist.read_text())
    found = stage_capacitors(context, cells)
    units = sorted({value for caps in found for _, _, value in caps if isinstance(value, tuple)})
    taps, unit_values, gates = static_blocks(context, units)
    transfers = ota_transfers(context)
    noise = stage_noise(context)
    kelvin = context.temperature + 273.15
    stages = []
    for index in range(3):
        caps = summing_caps(found[index], unit_values)
        node = caps.pop("node")
        caps["total"] += gates[index]
        sampled = node
        stages.append({
            "capacitances": caps,
            "amplifier": {"output": list(transfers[index].output), "input": list(transfers[index].input)},
            "threshold": taps[index],
            "settling": 0.0, "injection": 0.0, "output_offset": 0.0,
            "sampling_noise": 2 * model.BOLTZMANN * kelvin * (sampled + gates[index]) / sampled**2,
            "amplify_noise_high": noise[index][0], "amplify_noise_low": noise[index][1],
            "gate": gates[index], "node": node,
        })
    return stages


def fit_transients(context, stages):
    """Settling, injection and offset of each stage from its transient in its own network."""
    for index, entry in enumerate(stages):
        level = PAIR_LEVEL * 4 ** index
        result = stage_transient(context, index + 1, level)
        held, settled = result["held"], result["settled"]
        if settled[0] == settled[2]:
            raise BenchError(f"stage {index + 1} bench: the settled outputs of +V and -V are equal")
        static = model.Stage(f"stage {index + 1}",
                             model.Capacitances(**entry["capacitances"]),
                             model.Amplifier(tuple(entry["amplifier"]["output"]), tuple(entry["amplifier"]["input"])),
                             entry["threshold"])
        equation = model.slope(static, level)
        entry["settling"] = (held[0] - held[2]) / (settled[0] - settled[2]) - 1
        entry["injection"] = (settled[0] - settled[2]) / (2 * level) / equation - 1
        entry["output_offset"] = held[1]
        entry["transient"] = result


def figures(context):
    stages = stage_figures(context)
    fit_transients(context, stages)
    transistors = pipeline(context)
    record = {"corner": context.corner, "temperature": context.temperature + 273.15,
              "source": {"folder": str(context.folder), "corner": context.corner},
              "stages": stages, "transistors": transistors, "pair_level": PAIR_LEVEL}
    pipe = model.from_figures(record)
    error = pipe.gain32_error_pct(PAIR_LEVEL)
    values = {"gain32_delta_pp": abs(error - transistors["error_pct"]),
              "gain32_signed_delta_pp": error - transistors["error_pct"],
              "dynamic_range_db": pipe.dynamic_range_db(),
              "gain32_error_pct": abs(error),
              "gain32_signed_error_pct": error,
              "transistor_gain32_error_pct": transistors["error_pct"],
              "input_noise_uvrms": 1e6 * math.sqrt(pipe.noise_v2((True, True, True)))}
    for label, exponent, magnitude in stimulus.GAIN_PLAN:
        _, chosen, path = pipe.run(magnitude)
        if chosen == exponent:
            values[f"model_{label}_pct"] = pipe.segment_error_pct(magnitude, exponent, path)
    for index, stage in enumerate(pipe.stages):
        number = index + 1
        for name, value in model.terms(stage, PAIR_LEVEL * 4 ** index).items():
            values[f"stage{number}_{name}_pct"] = value
        caps = stage.capacitances
        values[f"stage{number}_sampling_ff"] = 1e15 * caps.sampling
        values[f"stage{number}_feedback_ff"] = 1e15 * caps.feedback
        values[f"stage{number}_total_ff"] = 1e15 * caps.total
        values[f"stage{number}_gate_ff"] = 1e15 * stages[index]["gate"]
        values[f"stage{number}_beta"] = model.feedback_factor(stage)
        values[f"stage{number}_offset_mv"] = 1e3 * stage.output_offset
        values[f"stage{number}_sampling_noise_uvrms"] = 1e6 * math.sqrt(stage.sampling_noise)
        values[f"stage{number}_amplify_noise_uvrms"] = 1e6 * math.sqrt(stage.amplify_noise_high)
        values[f"ota{number}_a0_db"] = 20 * math.log10(stage.amplifier.gain_at(0.0))
        values[f"ota{number}_amin_db"] = 20 * math.log10(min(stage.amplifier.gain_at(output)
                                                            for output in np.linspace(-0.5, 0.5, 21)))
        values[f"tap_t{number}_mv"] = 1e3 * stage.threshold
    record["figures"] = values
    (context.folder / "model.json").write_text(json.dumps(record, indent=1))
    return values


def main():
    context = Context(os.environ)
    values = figures(context)
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, records.RecordError, measure.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

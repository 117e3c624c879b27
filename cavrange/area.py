# =============================================================================
# cavrange/area.py
# Area of the drawn stage 1 and estimates of the rest
# =============================================================================

import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

# Drawn MOS take this many times their gate area once diffusion, contacts,
# wells and spacing are counted. Capacitors and resistors count at w times l.
MOS_LAYOUT_FACTOR = 4.0

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class AreaError(RuntimeError):
    """A netlist or layout that the area cannot be read from."""


@dataclass
class Devices:
    mos_um2: float = 0.0
    cap_um2: float = 0.0
    res_um2: float = 0.0
    count: int = 0

    def add(self, other, times=1):
        self.mos_um2 += times * other.mos_um2
        self.cap_um2 += times * other.cap_um2
        self.res_um2 += times * other.res_um2
        self.count += times * other.count

    @property
    def estimate_um2(self):
        return MOS_LAYOUT_FACTOR * self.mos_um2 + self.cap_um2 + self.res_um2


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise AreaError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_netlists(folder):
    """Devices of each subcircuit and the subcircuits it instantiates, by name."""
    own, children = defaultdict(Devices), defaultdict(list)
    files = sorted(Path(folder).glob("*.spice"))
    if not files:
        raise AreaError(f"{folder} holds no .spice netlist")
    for path in files:
        current = None
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                own[current]
                continue
            if keyword == ".ends":
                current = None
                continue
            if current is None or not keyword.startswith("x"):
                continue
            parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1].lower()
            times = int(number(parameters.get("m", "1")))
            if model in MOS_MODELS or model in ("cap_cmim", "rppd"):
                try:
                    area = number(parameters["w"]) * number(parameters["l"]) * 1e12 * times
                except KeyError:
                    raise AreaError(f"{path.name}: {words[0]} has no w or l") from None
                field = "mos_um2" if model in MOS_MODELS else "cap_um2" if model == "cap_cmim" else "res_um2"
                setattr(own[current], field, getattr(own[current], field) + area)
                own[current].count += times
            else:
                children[current].append((model, times))
    return own, children


def block_devices(name, own, children, seen=()):
    if name not in own:
        raise AreaError(f"no subcircuit {name} in the netlists")
    if name in seen:
        raise AreaError(f"subcircuit {name} instantiates itself")
    total = Devices()
    total.add(own[name])
    for child, times in children[name]:
        total.add(block_devices(child, own, children, (*seen, name)), times)
    return total


def top_instances(top, children):
    """Blocks instantiated by the top cell, with their counts."""
    counts = defaultdict(int)
    for child, times in children[top]:
        counts[child] += times
    return dict(counts)


def drawn_area_um2(gds, cell="stage1"):
    """Bounding box area of a cell in a GDS file."""
    import gdstk

    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"layout {gds} is missing: run make layout")
    library = gdstk.read_gds(str(gds))
    cells = {entry.name: entry for entry in library.cells}
    if cell not in cells:
        raise AreaError(f"layout {gds} has no cell {cell}")
    box = cells[cell].bounding_box()
    if box is None:
        raise AreaError(f"cell {cell} of {gds} is empty")
    (left, bottom), (right, top) = box
    scale = library.unit / 1e-6
    return (right - left) * (top - bottom) * scale * scale, (right - left) * scale, (top - bottom) * scale

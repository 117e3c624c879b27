# =============================================================================
# cavrange/coupling.py
# Cross-coupling onto the stage 1 summing nodes
# =============================================================================

"""python3 -m cavrange.coupling [NETLIST]: reads the extracted stage 1 netlist
(default $SIGNOFF_NETLIST) and prints cross_ff, the larger side's sum of the
capacitances from one side's bottom plates to the other side's summing node."""

import os
import re
import sys
from pathlib import Path

# each fF here moves the stage 1 gain by -0.1%
CROSS_PAIRS = {"sumn": ("xcap_bsp", "xcap_bfp"), "sump": ("xcap_bsn", "xcap_bfn")}
SCALE_FF = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3}
VALUE = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fap]?)$", re.IGNORECASE)


class NetlistError(RuntimeError):
    """An extracted netlist that lacks the nets or values asked for."""


def cross_coupling_ff(text):
    total = {node: 0.0 for node in CROSS_PAIRS}
    seen = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or words[0][0] not in "cC":
            continue
        nets = {words[1].lower(), words[2].lower()}
        seen |= nets
        for node, plates in CROSS_PAIRS.items():
            if node in nets and nets & set(plates):
                value = VALUE.match(words[3])
                if not value:
                    raise NetlistError(f"unreadable capacitance {words[3]!r}")
                total[node] += float(value.group(1)) * SCALE_FF[value.group(2).lower()]
    missing = [net for net in CROSS_PAIRS if net not in seen]
    if missing:
        raise NetlistError(f"the netlist has no capacitance on {', '.join(missing)}")
    return max(total.values())


if __name__ == "__main__":
    path = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", ""))
    if not path.is_file():
        raise SystemExit(f"extracted netlist {path} is missing")
    print(f"cross_ff = {cross_coupling_ff(path.read_text()):.6g}")

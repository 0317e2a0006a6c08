"""Extracted coupling onto the first integrator's summing nodes: the gres bench's post script.

Reads the cells that signoff simulated in this run ($SIGNOFF_DIR/cells.spice), takes the
subcircuit int1_caps, which must be Magic's extraction of the drawn array, and sums its coupling
capacitors from the nets that a signal drives onto each summing node (sump, sumn):
  v2  : v2p, v2n and Cg's bottom plates bgp, bgn (they follow v2 in Phi1)
  x   : xp, xn
  dac : dacp, dacn
  cs1 : Cs1's bottom plates bsp, bsn (x in Phi1, the DAC level in Phi2)
Prints cpl_<group>_<node>_ff = value (fF). 1 fF from a v2-driven net moves charge like 4 % of
Cg. A netlist without an extracted int1_caps, or without these nets, is an error.
"""

import os
import re
import sys

GROUPS = {"v2": ("v2p", "v2n", "bgp", "bgn"), "x": ("xp", "xn"), "dac": ("dacp", "dacn"),
          "cs1": ("bsp", "bsn")}
NODES = ("sump", "sumn")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def value(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"unparsed capacitance {text!r}")
    return float(m.group(1)) * SCALE[m.group(2).lower()[:1]]


def int1_caps_lines(path):
    """The ports and lines of subcircuit int1_caps, which must follow an 'extracted by Magic'
    header."""
    lines = open(path).read().splitlines()
    for k, line in enumerate(lines):
        if line.lower().startswith(".subckt int1_caps "):
            if "extracted" not in lines[k - 1]:
                raise SystemExit(f"coupling: int1_caps in {path} is not the extracted array")
            end = next(j for j in range(k, len(lines)) if lines[j].lower().startswith(".ends"))
            return line.split()[2:], lines[k + 1:end]
    raise SystemExit(f"coupling: no subcircuit int1_caps in {path}")


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice")
    pair = {}
    ports, body = int1_caps_lines(path)
    nets = set(ports)
    for line in body:
        t = line.split()
        if not t:
            continue
        nets.update(tok for tok in t[1:] if "=" not in tok)
        if t[0][0] in "Cc" and len(t) >= 4:
            key = frozenset(t[1:3])
            pair[key] = pair.get(key, 0.0) + value(t[3])
    missing = sorted(set(NODES).union(*GROUPS.values()) - nets)
    if missing:
        raise SystemExit(f"coupling: nets {missing} are not in the extracted int1_caps")
    for g, drivers in GROUPS.items():
        for n in NODES:
            c = sum(pair.get(frozenset((d, n)), 0.0) for d in drivers)
            print(f"cpl_{g}_{n}_ff = {c * 1e15:.4f}")


if __name__ == "__main__":
    sys.exit(main())

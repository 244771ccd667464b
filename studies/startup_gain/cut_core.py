#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cut_core.py  core and RF section with the negative-conductance loop cut
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
SPICE  = ROOT / "spice"
OUTPUT = ROOT / "build" / "studies"

# gate node of each device group, and the node that replaces it
GATES = {
    "XMna": ("n", "gna"),    "XMnb": ("p", "gnb"),
    "XMpa": ("gpp", "gpa"),  "XMpb": ("gpn", "gpb"),
    "XMca": ("gcnp", "gca"), "XMcb": ("gcnn", "gcb"),
    "XMcc": ("gcpp", "gcc"), "XMcd": ("gcpn", "gcd"),
}
CELLS = r"\b(qvco_(?:core|osc|bank_bit[012]|switch_driver))\b"


def cut_core(text):
    """Rename the core's subcircuits and give every pair and coupling gate
    its own node, tied to the old one by a DC path. With cut=1 the new node
    is grounded for AC and the old one left open, so the tank sees every
    loss of the devices but none of their transconductance."""
    text = re.sub(CELLS, r"\1_cut", text)
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][:4] in GATES and len(fields[0]) == 5:
            old, new = GATES[fields[0][:4]]
            if fields[2] != old:
                sys.exit(f"unexpected gate in: {line}")
            fields[2] = new
            line = "  ".join(fields)
        if line.startswith(".ends qvco_osc_cut"):
            for old, new in GATES.values():
                lines.append(f"Lcut_{new}  {old}  {new}  1")
                lines.append(f"Ccut_{new}  {new}  vss  {{cut + 1e-21}}")
                lines.append(f"Rcut_{new}  {old}  {new}  {{1e-3 + cut*1e12}}")
        lines.append(line)
    return "\n".join(lines) + "\n"


def cut_rf(text):
    text = text.replace(".subckt qvco_rf ", ".subckt qvco_rf_cut ")
    text = text.replace(".ends qvco_rf", ".ends qvco_rf_cut")
    return re.sub(r"\bqvco_core\b", "qvco_core_cut", text)


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    core = cut_core((SPICE / "qvco_core.spice").read_text())
    if core.count("Lcut_") != len(GATES) or "_cut" not in core:
        sys.exit("the core's device names have changed; update GATES")
    (OUTPUT / "qvco_core_cut.spice").write_text(core)
    (OUTPUT / "qvco_rf_cut.spice").write_text(cut_rf((SPICE / "qvco_rf.spice").read_text()))


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  join the extracted core's fingers into its units
# ---------------------------------------------------------------------------
"""Write Magic's netlist of the core with its fingers joined into units.

Magic gives every finger of a multi-finger transistor its own instance, which
makes the drawn core 1186 transistors against 170 in its schematic and every
bench several times slower. Fingers on the same four nets, model and length
are joined and then split into as many instances as the schematic has on
those nets, so each instance draws its own mismatch as the schematic's units
do. The kit's models give every instance a length error that does not scale
with its area, so one instance for a whole group would overstate the pair's
mismatch. Fingers that the schematic lacks (dummies) become one instance.
Every other line, the wiring capacitors among them, is kept. Inner nets get
their schematic paths back (xi_t becomes xi.t), so that a bench probes the
same vector in the schematic and in the extracted core.

    merge_fingers.py EXTRACTED SCHEMATIC OUT
"""

import re
import sys
from collections import Counter

UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpfa]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def group_key(model, drain, gate, source, bulk, length):
    """Drain and source are interchangeable, so the pair is put in order."""
    first, second = sorted((drain, source))
    return (model, first, gate, second, bulk, round(value(length) * 1e9))


# ---------------------------------------------------------------------------
# Schematic units
# ---------------------------------------------------------------------------

def units(schematic_lines, top):
    """Count the schematic's transistors on each set of flattened nets.

    Also returns each inner net's flat name with its dotted schematic path.
    """
    cells, body = {}, None
    for raw in schematic_lines:
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.lower().split()
        if fields[0] == ".subckt":
            body = cells[fields[1]] = {"ports": fields[2:], "lines": []}
        elif fields[0] == ".ends":
            body = None
        elif body is not None:
            body["lines"].append(fields)
    if top not in cells:
        raise ValueError(f"no subcircuit {top} in the schematic")

    count, paths = Counter(), {}

    def expand(cell, nets, path):
        for fields in cell["lines"]:
            if not fields[0].startswith("x"):
                continue
            pins = [f for f in fields[1:] if "=" not in f]
            model, pins = pins[-1], pins[:-1]
            mapped = []
            for pin in pins:
                if pin not in nets:
                    nets[pin] = ".".join(path + [pin])
                    paths["_".join(path + [pin])] = nets[pin]
                mapped.append(nets[pin])
            if model.startswith("sg13_") and model.endswith(("nmos", "pmos")):
                params = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
                count[group_key(model, *mapped, params["l"])] += 1
            elif model in cells:
                child = cells[model]
                expand(child, dict(zip(child["ports"], mapped)), path + [fields[0]])

    expand(cells[top], {p: p for p in cells[top]["ports"]}, [])
    return count, paths


# ---------------------------------------------------------------------------
# Extracted fingers
# ---------------------------------------------------------------------------

def merge(lines, schematic_units, paths=None):
    """Return the merged netlist lines, and the transistor counts before and after."""
    groups, out = {}, []
    before = 0
    paths = paths or {}
    for line in lines:
        fields = line.split()
        if fields and not fields[0].startswith((".", "*")):
            fields[1:] = [paths.get(f, f) for f in fields[1:]]
            line = " ".join(fields)
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 \
                or not fields[5].startswith("sg13_"):
            out.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(f.split("=", 1) for f in fields[6:])
        if "m" in params or "ng" in params:
            raise ValueError(f"{name}: m or ng in an extracted transistor")
        before += 1
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = group_key(model, drain, gate, source, bulk, params["l"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "l": params["l"],
                           "pre_layout": params.get("pre_layout"), "ng": 0,
                           **{p: 0.0 for p in SUMMED}}
            out.append(key)
        group = groups[key]
        group["ng"] += 1
        for p in SUMMED:
            group[p] += value(params.get(p, "0"))

    merged, after = [], 0
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model = item[0]
        pieces = schematic_units.get(item, 1)
        if group["ng"] % pieces:
            raise ValueError(f"{group['name']}: {group['ng']} fingers do not split into "
                             f"the schematic's {pieces} units")
        for piece in range(pieces):
            share = {p: group[p] / pieces for p in SUMMED}
            text = (f"{group['name']}_{piece} {' '.join(group['nets'])} {model}"
                    f" w={share['w'] * 1e6:.4g}u l={group['l']} ng={group['ng'] // pieces}"
                    f" ad={share['ad'] * 1e12:.6g}p as={share['as'] * 1e12:.6g}p"
                    f" pd={share['pd'] * 1e6:.6g}u ps={share['ps'] * 1e6:.6g}u")
            if group["pre_layout"]:
                text += f" pre_layout={group['pre_layout']}"
            merged.append(text)
            after += 1
    return merged, before, after


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    with open(sys.argv[1]) as handle:
        lines = handle.readlines()
    top = next(l.split()[1] for l in lines if l.lower().startswith(".subckt"))
    with open(sys.argv[2]) as handle:
        schematic_units, paths = units(handle.readlines(), top.lower())
    merged, before, after = merge(lines, schematic_units, paths)
    with open(sys.argv[3], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    print(f"{sys.argv[3]}: {before} fingers joined into {after} transistors")


if __name__ == "__main__":
    main()

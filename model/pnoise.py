# ---------------------------------------------------------------------------
# pnoise.py  Leeson estimate of phase noise from the model
# ---------------------------------------------------------------------------
# The figure is a Leeson estimate from the model ("A Simple Model of Feedback
# Oscillator Noise Spectrum"), not a periodic noise analysis, which ngspice
# lacks. Device noise comes from .noise at the core's bias point, the tank
# from the stored parameters. Flicker noise upconversion is not estimated.

import argparse
import json
import os
import re
import resource
from pathlib import Path

import numpy as np

from model import blocks, qvco

BOLTZMANN = qvco.BOLTZMANN
CELSIUS   = 273.15

TARGET_FREQ = 2.44e9
VTUNE       = 0.55
VTUNE_STEP  = 0.01
OFFSET      = 1e6
SPAN        = 0.02
POINTS      = 5

OFFSET_LOW         = 1e4
OFFSET_HIGH        = 1e7
OFFSETS_PER_DECADE = 10
OFFSET_FILE        = "pn_offsets.txt"

RESISTOR_NODE  = "xdut.xcore.xi.gvp"
VARACTOR_GATES = ("xdut.xcore.xi.gvp", "xdut.xcore.xi.gvn", "xdut.xcore.xq.gvp", "xdut.xcore.xq.gvn")
PAIR_GATES     = ("xdut.xcore.xi.gpp", "xdut.xcore.xi.gpn", "xdut.xcore.xi.gcpp", "xdut.xcore.xi.gcpn")


# ---------------------------------------------------------------------------
# Formulas
# ---------------------------------------------------------------------------

def noise_factor(current_density, conductance, temperature):
    """F of a tank whose equivalent noise current is current_density (A^2/Hz)."""
    return current_density/(4.0*BOLTZMANN*temperature*conductance)


def leeson(factor, conductance, amplitude, f0, q, offset, temperature):
    """Single-sideband phase noise of one tank (1/Hz), with P = G A^2/2."""
    power = conductance*amplitude**2/2.0
    return 2.0*factor*BOLTZMANN*temperature/power*(1.0 + (f0/(2.0*q*offset))**2)


def frequency_noise(gain, voltage_density, offset):
    """Phase noise (1/Hz) of a node whose noise voltage (V/sqrt(Hz)) moves
    the frequency by gain (Hz/V)."""
    return gain**2*voltage_density**2/(2.0*offset**2)


def averaged_tanks(single, count=2):
    """The two tanks run locked as one oscillation. Their noise is taken as
    uncorrelated and the quadrature output's phase as their mean, so the
    tank term is one tank's over the count."""
    return single/count


def varactor_gate_gain(kvco):
    """A rise of a gate's DC level lowers the voltage across the varactor
    on one side of one tank, so it acts as a quarter of vtune with the
    opposite sign."""
    return -kvco/4.0


def dbc(term):
    return 10.0*np.log10(term)


def total_dbc(terms):
    """Terms taken as uncorrelated, so they add in power."""
    terms = np.asarray(list(terms), dtype=float)
    if terms.size == 0 or not np.all(np.isfinite(terms)) or np.any(terms <= 0):
        raise ValueError(f"phase-noise terms must be positive and finite, got {terms.tolist()}")
    return dbc(terms.sum())


def estimate_terms(one_tank, gain, voltage, offset):
    """Terms at one offset: the tank's Leeson term, given as a function of
    the offset, and the frequency noise of vtune and each varactor gate from
    their noise voltages at that offset."""
    terms = {"tank, two tanks averaged": averaged_tanks(one_tank(offset))}
    terms["vtune through 1 kohm"] = frequency_noise(gain, voltage["vtune"], offset)
    for node in VARACTOR_GATES:
        terms[f"varactor gate {short(node)}"] = frequency_noise(varactor_gate_gain(gain), voltage[node], offset)
    return terms


# ---------------------------------------------------------------------------
# Model operating point
# ---------------------------------------------------------------------------

def load_parameters(path, corner):
    data = json.loads(Path(path).read_text())
    if corner not in data:
        raise ValueError(f"corner {corner!r} is not in {path} (it holds {', '.join(sorted(data))})")
    return qvco.from_json(data[corner])


def nearest_code(params, target=TARGET_FREQ, vtune=VTUNE):
    running = {code: qvco.oscillation(params, code, vtune) for code in range(8)}
    code = min(running, key=lambda code: abs(running[code]["freq"] - target))
    return code, running[code]


def kvco(params, code, vtune=VTUNE, step=VTUNE_STEP):
    high = qvco.oscillation(params, code, vtune + step)["freq"]
    low = qvco.oscillation(params, code, vtune - step)["freq"]
    return (high - low)/(2.0*step)


def loaded_tank(params, code, vtune, f0, amplitude):
    """Capacitance, loss conductance and Q of one tank as it runs."""
    omega = 2.0*np.pi*f0
    capacitance, loss = qvco.tank(params, code, vtune, omega, amplitude)
    inductor = qvco.inductor_admittance(omega, params["inductor"]).real
    conductance = inductor + loss
    return {"capacitance": capacitance, "inductor": inductor, "loss": loss,
            "conductance": conductance, "q": omega*capacitance/conductance}


# ---------------------------------------------------------------------------
# Noise runs
# ---------------------------------------------------------------------------

def gate_resistor(netlist, node="xi.gvp"):
    """ngspice path of the rppd that holds a varactor gate at vss. The kit's
    rppd is a subcircuit around one r3_cmc device, NR1."""
    cells = {}
    name = None
    for line in netlist.lower().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"] and len(fields) > 1:
            name = fields[1]
            cells[name] = []
        elif fields[:1] == [".ends"]:
            name = None
        elif name and fields:
            cells[name].append(fields)

    def find(cell, gate):
        for fields in cells.get(cell, []):
            if len(fields) > 4 and fields[4] == "rppd" and sorted(fields[1:3]) == sorted([gate, "vss"]):
                return fields[0]
        return None

    # extracted core, flat, or schematic, through qvco_osc
    flat = find("qvco_core", node)
    if flat:
        return f"n.xdut.xcore.{flat}.nr1"
    side, gate = node.split(".")
    inner = find("qvco_osc", gate)
    if inner and any(fields[0] == side and fields[-1] == "qvco_osc" for fields in cells.get("qvco_core", [])):
        return f"n.xdut.xcore.{side}.{inner}.nr1"
    raise ValueError(f"no rppd from {node} to vss in qvco_core")


def read_noise(text, nodes, points):
    """Tank spectrum, gate resistor and node noise voltages from the log.
    A missing, garbled, non-positive or non-finite value fails."""
    if not re.search(r"^Using SPARSE", text, re.M) or re.search(r"^Using KLU", text, re.M):
        raise ValueError("the noise runs did not use the Sparse solver")

    def positive(rows, what):
        if not np.all(np.isfinite(rows)) or np.any(rows <= 0):
            raise ValueError(f"{what} from .noise is not positive and finite: {rows.tolist()}")
        return rows

    tank = positive(blocks.read_records(text, "tank", 3), "tank noise")
    if tank.shape[0] != points:
        raise ValueError(f"expected {points} tank noise points, found {tank.shape[0]}")
    resistor = positive(blocks.read_records(text, "resistor", 2), "gate resistor noise")
    if resistor.shape[0] != 1:
        raise ValueError("expected one gate resistor line")
    voltages = {}
    for node in nodes:
        rows = positive(blocks.read_records(text, f"vn_{node}", 1), f"noise voltage of {node}")
        if rows.shape[0] != 1:
            raise ValueError(f"expected one noise voltage of {node}, found {rows.shape[0]}")
        voltages[node] = rows[0, 0]
    return {"freq": tank[:, 0], "current": tank[:, 1], "output": tank[:, 2],
            "own": resistor[0, 0], "ohms": resistor[0, 1], "voltage": voltages}


def read_offsets(text, nodes, points):
    """Noise voltage of each node over the offset sweep. Every node must
    hold the same rising offsets, and every value must be positive."""
    offsets = None
    voltages = {}
    for node in nodes:
        rows = blocks.read_records(text, f"offset_{node}", 2)
        if rows.shape[0] != points:
            raise ValueError(f"expected {points} offsets for {node}, found {rows.shape[0]}")
        if not np.all(np.isfinite(rows)) or np.any(rows <= 0):
            raise ValueError(f"noise voltage of {node} over offset is not positive and finite")
        if offsets is None:
            offsets = rows[:, 0]
            if np.any(np.diff(offsets) <= 0):
                raise ValueError("the offset sweep does not rise")
        elif not np.allclose(rows[:, 0], offsets, rtol=1e-9, atol=0):
            raise ValueError(f"the offsets of {node} differ from those of {nodes[0]}")
        voltages[node] = rows[:, 1]
    return {"offset": offsets, "voltage": voltages}


def offset_index(offsets, offset=OFFSET):
    """Index of the swept offset that is the spot offset."""
    index = int(np.argmin(np.abs(offsets/offset - 1.0)))
    if abs(offsets[index]/offset - 1.0) > 1e-6:
        raise ValueError(f"the offset sweep holds no point at {offset:g} Hz")
    return index


def offset_points(low=OFFSET_LOW, high=OFFSET_HIGH, per_decade=OFFSETS_PER_DECADE):
    return int(round(per_decade*np.log10(high/low))) + 1


def short(node):
    return node.replace("xdut.xcore.", "")


# ---------------------------------------------------------------------------
# Offset sweep
# ---------------------------------------------------------------------------
# The spot runs of noise.sp stay as they are, so the 1 MHz figure is read
# exactly as before. The sweep is added to the same deck, at the same bias
# point, and its 1 MHz point must match the spot run's.

OFFSET_SWEEP = """\
* bias-node noise over the offsets of the phase-noise curve
foreach node {nodes}
  noise v($node) Iac dec {per_decade} {low} {high}
  setplot noise1
  let k = 0
  while k < length(frequency)
    let f = frequency[k]
    let vn = onoise_spectrum[k]
    echo "offset_$node $&f $&vn"
    let k = k + 1
  end
  destroy all
end
"""


def sweep_template(template, nodes, low=OFFSET_LOW, high=OFFSET_HIGH, per_decade=OFFSETS_PER_DECADE):
    """noise.sp with the offset sweep placed before its .endc."""
    lines = template.splitlines(keepends=True)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise ValueError(f"expected one .endc in the noise deck, found {len(ends)}")
    sweep = OFFSET_SWEEP.format(nodes=" ".join(nodes), per_decade=per_decade, low=f"{low:g}", high=f"{high:g}")
    return "".join(lines[:ends[0]]) + sweep + "".join(lines[ends[0]:])


def write_offsets(path, corner, offsets, rows):
    """Total and terms in dBc/Hz at each offset, rows being term dicts."""
    names = list(rows[0])
    header = [
        "# " + "-"*75,
        f"# {OFFSET_FILE}  Leeson estimate against offset at {corner}",
        "# " + "-"*75,
        "# Generated by model/pnoise.py from the model's stored parameters and .noise.",
        "# Every column but the first is in dBc/Hz. Terms add in power to the total.",
        "#",
        "# columns: offset_hz  total  " + "  ".join(name.replace(" ", "_").replace(",", "") for name in names),
    ]
    body = []
    for offset, terms in zip(offsets, rows):
        values = [total_dbc(terms.values())] + [dbc(terms[name]) for name in names]
        body.append(f"{offset:12.6e}  " + "  ".join(f"{value:9.3f}" for value in values))
    Path(path).write_text("\n".join(header + body) + "\n")


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.pnoise")
    parser.add_argument("--parameters", default=str(blocks.ROOT / "model" / "parameters.json"))
    args = parser.parse_args(argv)

    corner = os.environ["SIGNOFF_CORNER"]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + CELSIUS
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    params = load_parameters(args.parameters, corner)

    # model operating point
    code, running = nearest_code(params)
    f0, amplitude = running["freq"], running["amplitude"]
    tank = loaded_tank(params, code, VTUNE, f0, amplitude)
    gain = kvco(params, code)

    # noise runs
    resistor = gate_resistor(netlist.read_text(), short(RESISTOR_NODE))
    nodes = ("vtune",) + tuple(node for node in VARACTOR_GATES + PAIR_GATES if node != RESISTOR_NODE)
    bits = qvco.bits(code)
    swept = ("vtune",) + VARACTOR_GATES
    template = folder / "noise_template.sp"
    template.write_text(sweep_template((blocks.DECKS / "noise.sp").read_text(), swept))
    deck = blocks.write_deck("noise", folder, netlist, template=template,
                             bit0=bits[0], bit1=bits[1], bit2=bits[2],
                             vtune=VTUNE, points=POINTS, f_low=f0*(1.0 - SPAN), f_high=f0*(1.0 + SPAN),
                             offset=OFFSET, resistor=resistor, resistor_node=RESISTOR_NODE,
                             nodes=" ".join(nodes))
    text = blocks.run_deck(deck)
    noise = read_noise(text, nodes + (RESISTOR_NODE,), POINTS)
    voltage = noise["voltage"]
    sweep = read_offsets(text, swept, offset_points())
    spot = offset_index(sweep["offset"])
    for node in swept:
        if abs(sweep["voltage"][node][spot]/voltage[node] - 1.0) > 1e-4:
            raise ValueError(f"the offset sweep gives {sweep['voltage'][node][spot]:.5e} V/sqrt(Hz) at "
                             f"{node} at {OFFSET:g} Hz against {voltage[node]:.5e} from the spot run")

    # resistor noise against 4kTR
    # A silent rppd would drop every frequency-noise term, so it fails.
    thermal = np.sqrt(4.0*BOLTZMANN*temperature*noise["ohms"])
    if not 0.5 < noise["own"]/thermal < 1.5:
        raise ValueError(f"{resistor} gives {noise['own']:.3e} V/sqrt(Hz) at its gate against "
                         f"{thermal:.3e} for 4kTR, so the poly resistors' noise is not in the runs")

    # tank term
    density = float(np.mean(noise["current"]**2))
    factor = noise_factor(density, tank["conductance"], temperature)

    def one_tank_at(offset):
        return leeson(factor, tank["conductance"], amplitude, f0, tank["q"], offset, temperature)

    # terms at the spot offset and over the sweep
    one_tank = one_tank_at(OFFSET)
    terms = estimate_terms(one_tank_at, gain, voltage, OFFSET)
    total = total_dbc(terms.values())
    curve = [estimate_terms(one_tank_at, gain, {node: sweep["voltage"][node][index] for node in swept}, offset)
             for index, offset in enumerate(sweep["offset"])]
    write_offsets(folder / OFFSET_FILE, corner, sweep["offset"], curve)

    # log
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime

    print(f"Leeson estimate from the model at {corner}, {temperature - CELSIUS:g} C")
    print(f"bank code {code} at vtune {VTUNE} V, nearest {TARGET_FREQ/1e9:.2f} GHz in the model")
    print(f"  f0 {f0/1e9:.4f} GHz, A {amplitude:.3f} V differential peak, start-up gain {running['startup_gain']:.2f}")
    print(f"  C {tank['capacitance']*1e12:.3f} pF, G {tank['conductance']*1e3:.3f} mS "
          f"(inductor {tank['inductor']*1e3:.3f} mS, loss {tank['loss']*1e3:.3f} mS), Q {tank['q']:.2f}")
    print(f"  P {tank['conductance']*amplitude**2/2*1e3:.3f} mW in one tank")
    print(f"  Kvco {gain/1e6:.2f} MHz/V from vtune {VTUNE - VTUNE_STEP:.2f} to {VTUNE + VTUNE_STEP:.2f} V")
    print("tank noise from .noise, input-referred to a current across the I tank")
    print("  f (GHz)     i_n (A/sqrt(Hz))   v(ip,in) (V/sqrt(Hz))")
    for f, current, output in zip(noise["freq"], noise["current"], noise["output"]):
        print(f"  {f/1e9:.4f}    {current:.4e}         {output:.4e}")
    print(f"  mean i_n^2 {density:.4e} A^2/Hz against 4kTG {4*BOLTZMANN*temperature*tank['conductance']:.4e} A^2/Hz")
    print(f"  F {factor:.3f} ({10*np.log10(factor):.2f} dB)")
    print(f"noise voltages at {OFFSET/1e6:g} MHz from .noise, output at each node")
    print("  node          v_n (V/sqrt(Hz))   K (MHz/V)")
    print(f"  vtune         {voltage['vtune']:.4e}         {gain/1e6:8.2f}")
    for node in VARACTOR_GATES:
        print(f"  {short(node):<12}  {voltage[node]:.4e}         {varactor_gate_gain(gain)/1e6:8.2f}")
    for node in PAIR_GATES:
        print(f"  {short(node):<12}  {voltage[node]:.4e}         not estimated")
    print("  The PMOS pair and coupling gate bias nodes add no term. Their DC level moves the")
    print("  frequency through the tail current's split between main and coupling pairs, the")
    print("  amplitude and the device capacitance, and the stored parameters hold the pairs at")
    print("  one bias point, so the model gives no K for them.")
    print(f"gate resistor {resistor} (rppd from {short(RESISTOR_NODE)} to vss)")
    print(f"  own noise at its gate {noise['own']:.4e} V/sqrt(Hz), R {noise['ohms']:.1f} ohm, "
          f"sqrt(4kTR) {thermal:.4e} V/sqrt(Hz)")
    print("The two tanks are taken as uncorrelated and the quadrature output's phase as their")
    print("mean, so the tank term is 3 dB below one tank's.")
    print(f"terms at {OFFSET/1e6:g} MHz offset, added in power (dBc/Hz)")
    print(f"  one tank alone                  {dbc(one_tank):8.2f}")
    for name, term in terms.items():
        print(f"  {name:<30}  {dbc(term):8.2f}")
    print("Flicker noise upconversion is not in this estimate.")
    print(f"estimate from {sweep['offset'][0]/1e3:g} kHz to {sweep['offset'][-1]/1e6:g} MHz offset "
          f"in {OFFSET_FILE}, {total_dbc(curve[spot].values()):.2f} dBc/Hz at {OFFSET/1e6:g} MHz")
    print(f"CPU time {cpu:.1f} s, Python and ngspice")
    print(f"phase noise at {OFFSET/1e6:g} MHz, Leeson estimate from the model")
    print(f"pn_1mhz_dbc = {total:.2f}")


if __name__ == "__main__":
    main()

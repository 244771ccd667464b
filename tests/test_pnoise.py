# ---------------------------------------------------------------------------
# test_pnoise.py  phase-noise formulas and .noise log reading
# ---------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from model import pnoise, qvco

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

BOLTZMANN = 1.380649e-23
NODES     = ("vtune",) + pnoise.VARACTOR_GATES + pnoise.PAIR_GATES


def near(expected, rel=1e-9):
    # pytest.approx alone passes anything within 1e-12, which hides every
    # phase-noise term, so the absolute tolerance is taken away.
    return pytest.approx(expected, rel=rel, abs=0)


# ---------------------------------------------------------------------------
# Formulas
# ---------------------------------------------------------------------------

def test_leeson_by_hand():
    # F 1, G 2.5 mS, A 1 V, f0 2.44 GHz, Q 10, fm 1 MHz, 300 K
    power = 2.5e-3*1.0**2/2
    expected = 2*1.0*BOLTZMANN*300.0/power*(1 + (2.44e9/(2*10*1e6))**2)
    value = pnoise.leeson(1.0, 2.5e-3, 1.0, 2.44e9, 10.0, 1e6, 300.0)
    assert value == near(expected)
    assert 10*math.log10(value) == pytest.approx(-130.059, abs=0.005)


def test_leeson_scales_with_noise_factor_and_amplitude():
    base = pnoise.leeson(1.0, 2.5e-3, 1.0, 2.44e9, 10.0, 1e6, 300.0)
    assert pnoise.leeson(2.0, 2.5e-3, 1.0, 2.44e9, 10.0, 1e6, 300.0) == near(2*base)
    assert pnoise.leeson(1.0, 2.5e-3, 2.0, 2.44e9, 10.0, 1e6, 300.0) == near(base/4)


def test_two_tanks_are_3_db_below_one():
    assert 10*math.log10(pnoise.averaged_tanks(1e-11)) == near(-110 - 10*math.log10(2))


def test_noise_factor_of_a_bare_conductance():
    density = 4*BOLTZMANN*300.0*2.5e-3
    assert pnoise.noise_factor(density, 2.5e-3, 300.0) == near(1.0)
    assert pnoise.noise_factor(3*density, 2.5e-3, 300.0) == near(3.0)


def test_frequency_noise_by_hand():
    # 100 MHz/V, 4 nV/sqrt(Hz), 1 MHz: (0.4 Hz)^2/(2 (1 MHz)^2)
    value = pnoise.frequency_noise(100e6, 4e-9, 1e6)
    assert value == near((100e6*4e-9)**2/(2*1e6**2))
    assert value == near(8e-14)
    assert pnoise.frequency_noise(-100e6, 4e-9, 1e6) == near(value)


def test_varactor_gates_make_the_eighth():
    kvco, voltage, offset = -130e6, 4.1e-9, 1e6
    gain = pnoise.varactor_gate_gain(kvco)
    assert gain == near(32.5e6)
    four = 4*pnoise.frequency_noise(gain, voltage, offset)
    assert four == near(kvco**2*voltage**2/(8*offset**2))


def test_terms_add_in_power():
    assert pnoise.total_dbc([1e-13, 1e-13, 2e-13]) == near(10*math.log10(4e-13))
    assert pnoise.total_dbc([1e-13, 1e-13]) == near(-130 + 10*math.log10(2))


@pytest.mark.parametrize("terms", [[], [1e-13, 0.0], [1e-13, -1e-14], [1e-13, float("nan")]])
def test_terms_must_be_positive(terms):
    with pytest.raises(ValueError):
        pnoise.total_dbc(terms)


# ---------------------------------------------------------------------------
# Model operating point
# ---------------------------------------------------------------------------

def linear_vco(params, code, vtune):
    return {"freq": 2.60e9 - 0.06e9*code - 130e6*(vtune - 0.55), "amplitude": 0.6, "startup_gain": 1.5}


def test_kvco_sign_and_step(monkeypatch):
    monkeypatch.setattr(qvco, "oscillation", linear_vco)
    assert pnoise.kvco({}, 2) == near(-130e6, rel=1e-6)


def test_nearest_code(monkeypatch):
    monkeypatch.setattr(qvco, "oscillation", linear_vco)
    code, running = pnoise.nearest_code({})
    assert code == 3
    assert running["freq"] == near(2.42e9)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pnoise.load_parameters(tmp_path / "parameters.json", "tt")


def test_missing_corner_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"tt": {"tail_current": 1e-3}}))
    with pytest.raises(ValueError, match="ss_hot"):
        pnoise.load_parameters(path, "ss_hot")


# ---------------------------------------------------------------------------
# Gate resistor
# ---------------------------------------------------------------------------

FLAT = """.subckt qvco_core ip in qp qn vtune band0 band1 band2 vtail vpg en vdd vss
X147 xi.gvn vss vss rppd l=3.75u w=1u b=0
X231 xq.gpn vpg vss rppd l=7.5u w=0.5u b=0
X621 xi.gvp vss vss rppd l=3.75u w=1u b=0
.ends qvco_core
"""

SCHEMATIC = """.subckt qvco_core ip in qp qn vtune band0 band1 band2 vtail vpg en vdd vss
XI  ip  in  qp  qn  vtail  vpg  vtune  band0  band1  band2  en_b  vdd  vss  qvco_osc
XQ  qp  qn  in  ip  vtail  vpg  vtune  band0  band1  band2  en_b  vdd  vss  qvco_osc
.ends qvco_core
.subckt qvco_osc p n cp cn vtail vpg vtune b0 b1 b2 en_b vdd vss
XRpp   gpp  vpg  vss  rppd  w=0.5u  l=7.5u  b=0
XRvp   gvp  vss  vss  rppd  w=1u  l=3.75u  b=0
.ends qvco_osc
"""


def test_gate_resistor_of_extracted_core():
    assert pnoise.gate_resistor(FLAT) == "n.xdut.xcore.x621.nr1"


def test_gate_resistor_of_schematic():
    assert pnoise.gate_resistor(SCHEMATIC) == "n.xdut.xcore.xi.xrvp.nr1"


def test_gate_resistor_missing_fails():
    with pytest.raises(ValueError):
        pnoise.gate_resistor(FLAT.replace("X621 xi.gvp", "X621 xi.gvx"))


# ---------------------------------------------------------------------------
# .noise log
# ---------------------------------------------------------------------------

def test_reads_noise_case():
    noise = pnoise.read_noise((CASES / "pnoise_noise.txt").read_text(), NODES, 5)
    assert noise["freq"][2] == near(2.44572e9)
    assert noise["current"][2] == near(2.37322e-11)
    assert noise["voltage"]["vtune"] == near(4.07016e-9)
    assert noise["voltage"]["xdut.xcore.xi.gcpn"] == near(6.80827e-8)
    assert noise["own"] == near(4.13835e-9)
    assert noise["ohms"] == near(1033.44)

    # thermal noise of the 1 kohm rppd at 27 C
    assert noise["own"] == near(math.sqrt(4*BOLTZMANN*300.15*noise["ohms"]), rel=1e-3)


@pytest.mark.parametrize("case", ["pnoise_noise_garbled.txt", "pnoise_noise_missing.txt"])
def test_bad_noise_case_fails(case):
    with pytest.raises(ValueError):
        pnoise.read_noise((CASES / case).read_text(), NODES, 5)


@pytest.mark.parametrize("old, new", [
    ("vn_xdut.xcore.xi.gcpn 6.80827E-08", "vn_xdut.xcore.xi.gcpn "),
    ("vn_vtune 4.07016E-09", "vn_vtune nan"),
    ("vn_vtune 4.07016E-09", "vn_vtune 0"),
    ("tank 2.49463E+09 2.0289E-11 8.02285E-09\n", ""),
    ("resistor 4.13835E-09 1033.44", "resistor 4.13835E-09"),
    ("Using SPARSE 1.3", "Using KLU"),
])
def test_damaged_noise_output_fails(old, new):
    text = (CASES / "pnoise_noise.txt").read_text()
    assert old in text
    with pytest.raises(ValueError):
        pnoise.read_noise(text.replace(old, new), NODES, 5)


def test_empty_noise_output_fails():
    with pytest.raises(ValueError):
        pnoise.read_noise("", NODES, 5)

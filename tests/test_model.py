# ---------------------------------------------------------------------------
# test_model.py  frequency, I/Q error and bench helpers of the model
# ---------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import bench, blocks, qvco, table  # noqa: E402

FREQ        = np.array([2.0e9, 3.0e9])
VTUNE_GRID  = np.linspace(-0.3, 1.3, 17)
VTUNE       = 0.55
INDUCTANCE  = 2.0e-9
C_ZERO      = 2.0e-12
C_COUPLE    = 1.2e-12
C_VARACTOR  = 0.6e-12
BANK_STEP   = 0.1e-12


# ---------------------------------------------------------------------------
# Synthetic parameters
# ---------------------------------------------------------------------------

def series(first, second):
    return first*second/(first + second)


def make_params(inductance=INDUCTANCE, resistance=0.0, shunt=0.0, c_zero=C_ZERO,
                c_couple=C_COUPLE, cv=C_VARACTOR, bank_step=BANK_STEP, g_loss=3.0e-3,
                g_main=10.0e-3, coupling=0.0, feedthrough=0.0, tail_current=1.0e-3,
                tail_node=1.0):
    """Parameter dict with every value flat over frequency and vtune."""
    flat = np.ones(FREQ.size)
    return {
        "freq":         FREQ.copy(),
        "inductor":     {"l": inductance, "r": resistance, "c": shunt},
        "c_zero":       c_zero*flat,
        "c_couple":     c_couple*flat,
        "vtune":        VTUNE_GRID.copy(),
        "cv":           np.full((FREQ.size, VTUNE_GRID.size), cv),
        "varactor_g":   np.zeros((FREQ.size, VTUNE_GRID.size)),
        "bank_c":       np.outer(bank_step*np.arange(8), flat),
        "bank_g":       np.zeros((8, FREQ.size)),
        "g_loss":       g_loss*flat,
        "g_main":       g_main*flat,
        "coupling":     np.full(FREQ.size, coupling, dtype=complex),
        "feedthrough":  np.full(FREQ.size, feedthrough, dtype=complex),
        "tail_current": tail_current,
        "tail_node":    tail_node,
    }


def tank_capacitance(code, shunt=0.0):
    return C_ZERO + 0.5*series(C_COUPLE, C_VARACTOR) + BANK_STEP*code + shunt


# coupled tanks, m = 0.5, 55 deg lag, Q = 10 at code 0
COUPLED_C     = tank_capacitance(0)
COUPLED_W0    = 1.0/np.sqrt(INDUCTANCE*COUPLED_C)
COUPLED_Q     = 10.0
COUPLED_G     = COUPLED_W0*COUPLED_C/COUPLED_Q
COUPLED_MAIN  = 10.0e-3
COUPLED_RATIO = 0.5
COUPLED_GC    = COUPLED_RATIO*COUPLED_MAIN
COUPLED_LAG   = np.radians(55.0)


def coupled_params():
    return make_params(g_loss=COUPLED_G, g_main=COUPLED_MAIN,
                       coupling=-COUPLED_GC*np.exp(-1j*COUPLED_LAG))


@pytest.fixture(scope="module")
def coupled():
    return qvco.oscillation(coupled_params(), 0, VTUNE)


# ---------------------------------------------------------------------------
# Oscillation
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("code", [0, 5])
def test_uncoupled_tank_runs_at_lc_resonance(code):
    inductance, resistance, shunt = INDUCTANCE, 1.0, 50e-15
    params = make_params(resistance=resistance, shunt=shunt)
    result = qvco.oscillation(params, code, VTUNE)

    total = tank_capacitance(code, shunt)
    omega = np.sqrt(1.0/(inductance*total) - (resistance/inductance)**2)
    assert result["freq"] == pytest.approx(omega/(2.0*np.pi), rel=1e-6)


def test_coupled_frequency_solves_the_quadratic(coupled):
    scale = COUPLED_G/(COUPLED_MAIN + COUPLED_GC*np.sin(COUPLED_LAG))
    excess = scale*COUPLED_GC*np.cos(COUPLED_LAG)
    omega = (excess + np.sqrt(excess**2 + 4.0*COUPLED_C/INDUCTANCE))/(2.0*COUPLED_C)
    assert coupled["freq"] == pytest.approx(omega/(2.0*np.pi), rel=1e-6)


def test_i_leading_mode_runs_above_the_tank(coupled):
    assert coupled["freq"] > COUPLED_W0/(2.0*np.pi)


def test_coupled_offset_matches_the_textbook_size(coupled):
    offset = coupled["freq"]/(COUPLED_W0/(2.0*np.pi)) - 1.0
    textbook = (COUPLED_RATIO*np.cos(COUPLED_LAG)/(1.0 + COUPLED_RATIO*np.sin(COUPLED_LAG))
                / (2.0*COUPLED_Q))
    assert textbook == pytest.approx(0.0102, abs=0.0001)
    assert abs(offset - textbook) <= 0.03*offset


def test_startup_gain_is_the_inverse_scale(coupled):
    gain = (COUPLED_MAIN + COUPLED_GC*np.sin(COUPLED_LAG))/COUPLED_G
    assert coupled["startup_gain"] == pytest.approx(gain, rel=1e-9)


def test_weak_pair_fails_to_start():
    params = make_params(g_main=2.0e-3)
    with pytest.raises(ValueError, match="start-up gain"):
        qvco.oscillation(params, 0, VTUNE)


def test_resonance_outside_the_band_fails():
    params = make_params(inductance=0.5e-9)
    with pytest.raises(ValueError, match="no oscillation"):
        qvco.oscillation(params, 0, VTUNE)


def test_bank_bits():
    assert qvco.bits(0) == [0, 0, 0]
    assert qvco.bits(5) == [1, 0, 1]
    assert qvco.bits(6) == [0, 1, 1]
    for code in (-1, 8):
        with pytest.raises(ValueError):
            qvco.bits(code)


# ---------------------------------------------------------------------------
# Varactor branch
# ---------------------------------------------------------------------------

def varactor(cv):
    return {"vtune": VTUNE_GRID, "cv": np.asarray(cv, dtype=float), "c_couple": C_COUPLE}


SPAN = (VTUNE_GRID + 0.3)/1.6
SLOPED  = 0.3e-12 + 0.4e-12*SPAN
CONVEX  = 0.3e-12 + 0.6e-12*SPAN**2
CONCAVE = 0.3e-12 + 0.6e-12*(1.0 - (1.0 - SPAN)**2)


@pytest.mark.parametrize("vtune", [0.2, 0.55, 0.9])
def test_branch_at_zero_swing_is_the_series_value(vtune):
    cv = np.interp(vtune, VTUNE_GRID, SLOPED)
    branch = qvco.branch_capacitance(varactor(SLOPED), vtune, 0.0)
    assert branch == pytest.approx(series(C_COUPLE, cv), rel=1e-12)


def test_branch_at_small_swing_is_the_series_value():
    # 1 mV runs the large-signal path, whose deviation is second order in the swing
    cv = np.interp(VTUNE, VTUNE_GRID, SLOPED)
    branch = qvco.branch_capacitance(varactor(SLOPED), VTUNE, 1e-3)
    assert branch == pytest.approx(series(C_COUPLE, cv), rel=1e-6)


@pytest.mark.parametrize("amplitude", [0.05, 0.2, 0.4])
def test_flat_branch_keeps_the_series_value(amplitude):
    branch = qvco.branch_capacitance(varactor(np.full(VTUNE_GRID.size, C_VARACTOR)), VTUNE, amplitude)
    assert branch == pytest.approx(series(C_COUPLE, C_VARACTOR), rel=1e-9)


@pytest.mark.parametrize("curve, sign", [(CONVEX, 1.0), (CONCAVE, -1.0)])
def test_branch_follows_the_curvature(curve, sign):
    # The swing averages Cv over vtune minus the gate excursion, so a convex
    # curve (positive second derivative) raises the mean and a concave one
    # lowers it. Both curves rise in vtune.
    small = series(C_COUPLE, np.interp(VTUNE, VTUNE_GRID, curve))
    middle = qvco.branch_capacitance(varactor(curve), VTUNE, 0.2)
    large = qvco.branch_capacitance(varactor(curve), VTUNE, 0.4)
    assert sign*(middle - small) > 0
    assert sign*(large - middle) > 0
    assert sign*(large - small) > 1e-3*small


def test_branch_swing_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="swept range"):
        qvco.branch_capacitance(varactor(SLOPED), VTUNE, 3.0)


# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

def test_inductor_fit_recovers_l_r_c():
    inductance, resistance, shunt = 2.1e-9, 1.7, 45e-15
    freq = np.linspace(1.5e9, 3.5e9, 9)
    omega = 2.0*np.pi*freq
    admittance = 1.0/(resistance + 1j*omega*inductance) + 1j*omega*shunt

    fit = qvco.fit_inductor(freq, admittance)
    assert fit["l"] == pytest.approx(inductance, rel=1e-6)
    assert fit["r"] == pytest.approx(resistance, rel=1e-6)
    assert fit["c"] == pytest.approx(shunt, rel=1e-6)


def test_inductor_fit_needs_three_points():
    freq = np.array([2.0e9, 3.0e9])
    omega = 2.0*np.pi*freq
    with pytest.raises(ValueError):
        qvco.fit_inductor(freq, 1.0/(1.0 + 1j*omega*2e-9))


def varactor_sweep(count=9):
    vtune = np.linspace(-0.3, 1.3, count)
    cv = 0.3e-12 + 0.7e-12/(1.0 + np.exp(-(vtune - 0.5)/0.2))
    ratio = C_COUPLE/(C_COUPLE + cv)
    capacitance = C_ZERO + 0.5*C_COUPLE*(1.0 - ratio)
    return vtune, capacitance, ratio, cv


def test_varactor_fit_recovers_the_branch():
    vtune, capacitance, ratio, cv = varactor_sweep()
    fit = qvco.fit_varactor(vtune, capacitance, ratio)
    assert fit["c_zero"] == pytest.approx(C_ZERO, rel=1e-6)
    assert fit["c_couple"] == pytest.approx(C_COUPLE, rel=1e-6)
    np.testing.assert_allclose(fit["cv"], cv, rtol=1e-6)
    assert fit["residual"] < 1e-6*C_ZERO


def test_varactor_fit_needs_five_points():
    vtune, capacitance, ratio, _ = varactor_sweep(4)
    with pytest.raises(ValueError, match="five"):
        qvco.fit_varactor(vtune, capacitance, ratio)


def test_varactor_fit_needs_a_rising_sweep():
    vtune, capacitance, ratio, _ = varactor_sweep()
    vtune[[3, 4]] = vtune[[4, 3]]
    with pytest.raises(ValueError, match="rise"):
        qvco.fit_varactor(vtune, capacitance, ratio)


# ---------------------------------------------------------------------------
# Parameters from block records
# ---------------------------------------------------------------------------

RECORD_INDUCTOR = {"l": 2.0e-9, "r": 1.5, "c": 40e-15}
RECORD_SWEEP    = np.linspace(0.0, 1.2, 7)
RECORD_BANK_C   = np.array([0.0, 0.09, 0.18, 0.27, 0.36, 0.45, 0.54, 0.64])*1e-12
RECORD_BANK_G   = np.arange(8)*0.05e-3
RECORD_LOSS     = 3.0e-3
RECORD_MAIN     = 9.0e-3
RECORD_COUPLING = -4.0e-3*np.exp(-1j*np.radians(50.0))
RECORD_FEED     = 0.2e-3 + 0.1e-3j


def record_cv(vtune):
    return 0.35e-12 + 0.5e-12*vtune/1.2


def record_ratio(vtune):
    return C_COUPLE/(C_COUPLE + record_cv(vtune))


def record_capacitance(vtune):
    return C_ZERO + 0.5*C_COUPLE*(1.0 - record_ratio(vtune))


def record_varactor_loss(vtune):
    return 0.2e-3*vtune


def synthetic_records():
    rows = []
    for freq in FREQ:
        omega = 2.0*np.pi*freq
        inductor = (1.0/(RECORD_INDUCTOR["r"] + 1j*omega*RECORD_INDUCTOR["l"])
                    + 1j*omega*RECORD_INDUCTOR["c"])

        def row(code, vtune, cut, own, coupling):
            return [code, vtune, cut, freq, own.real, own.imag, coupling.real, coupling.imag,
                    record_ratio(vtune), 0.0]

        # bank codes at the reference vtune
        for code in range(8):
            own = (inductor + RECORD_LOSS - RECORD_MAIN + RECORD_BANK_G[code]
                   + 1j*omega*(record_capacitance(VTUNE) + RECORD_BANK_C[code]))
            rows.append(row(code, VTUNE, 0, own, RECORD_COUPLING + RECORD_FEED))

        # pairs cut
        own = inductor + RECORD_LOSS + 1j*omega*record_capacitance(VTUNE)
        rows.append(row(0, VTUNE, 1, own, RECORD_FEED))

        # varactor sweep
        for vtune in RECORD_SWEEP:
            own = (inductor + RECORD_LOSS - RECORD_MAIN + record_varactor_loss(vtune)
                   + 1j*omega*record_capacitance(vtune))
            rows.append(row(0, vtune, 0, own, RECORD_COUPLING + RECORD_FEED))
    return np.array(rows)


def test_parameters_recover_the_records():
    bias = {"tail_current": 2.0e-3, "tail_node": 0.6}
    params = qvco.parameters(RECORD_INDUCTOR, synthetic_records(), bias)

    np.testing.assert_allclose(params["freq"], FREQ)
    np.testing.assert_allclose(params["vtune"], RECORD_SWEEP)
    np.testing.assert_allclose(params["c_zero"], C_ZERO, rtol=1e-6)
    np.testing.assert_allclose(params["c_couple"], C_COUPLE, rtol=1e-6)
    for row in params["cv"]:
        np.testing.assert_allclose(row, record_cv(RECORD_SWEEP), rtol=1e-6)
    for row in params["varactor_g"]:
        np.testing.assert_allclose(row, record_varactor_loss(RECORD_SWEEP), rtol=1e-6, atol=1e-12)
    for code in range(8):
        np.testing.assert_allclose(params["bank_c"][code], RECORD_BANK_C[code], rtol=1e-6, atol=1e-20)
        np.testing.assert_allclose(params["bank_g"][code], RECORD_BANK_G[code], rtol=1e-6, atol=1e-12)
    np.testing.assert_allclose(params["g_loss"], RECORD_LOSS, rtol=1e-6)
    np.testing.assert_allclose(params["g_main"], RECORD_MAIN, rtol=1e-6)
    np.testing.assert_allclose(params["coupling"], RECORD_COUPLING, rtol=1e-6)
    np.testing.assert_allclose(params["feedthrough"], RECORD_FEED, rtol=1e-6)
    assert (params["tail_current"], params["tail_node"]) == (2.0e-3, 0.6)


def test_parameters_missing_run_fails():
    records = synthetic_records()
    records = records[~((records[:, 0] == 5) & (records[:, 3] == FREQ[1]))]
    with pytest.raises(ValueError, match="missing admittance run"):
        qvco.parameters(RECORD_INDUCTOR, records, {"tail_current": 2.0e-3, "tail_node": 0.6})


# ---------------------------------------------------------------------------
# I/Q error
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def capacitance_mismatch():
    params = coupled_params()
    return {sign: qvco.iq_error(params, 0, VTUNE, {"capacitance": sign*0.01}) for sign in (1, -1)}


def test_matched_tanks_have_no_iq_error():
    result = qvco.iq_error(coupled_params(), 0, VTUNE, {})
    assert result["gain_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["phase_error_deg"] == pytest.approx(0.0, abs=1e-6)


def test_opposite_mismatch_gives_opposite_phase_error(capacitance_mismatch):
    plus = capacitance_mismatch[1]["phase_error_deg"]
    minus = capacitance_mismatch[-1]["phase_error_deg"]
    assert plus != 0.0
    assert np.sign(plus) == -np.sign(minus)
    assert abs(minus) == pytest.approx(abs(plus), rel=0.02)


def test_opposite_mismatch_gives_opposite_gain_error(capacitance_mismatch):
    plus = capacitance_mismatch[1]["gain_error"]
    minus = capacitance_mismatch[-1]["gain_error"]
    assert plus != 0.0
    assert np.sign(plus) == -np.sign(minus)
    # equal in log ratio, since A_Q/A_I - 1 differs by the factor 1/(1 + g)
    assert abs(np.log1p(minus)) == pytest.approx(abs(np.log1p(plus)), rel=0.02)


def test_opposite_mismatch_gives_reciprocal_amplitude_ratio(capacitance_mismatch):
    # Swapping the tanks maps v_Q/v_I to -v_I/v_Q, so the ratios are reciprocal
    plus = 1.0 + capacitance_mismatch[1]["gain_error"]
    minus = 1.0 + capacitance_mismatch[-1]["gain_error"]
    assert plus*minus == pytest.approx(1.0, abs=1e-6)


def test_unknown_mismatch_fails():
    with pytest.raises(ValueError, match="unknown mismatch"):
        qvco.iq_error(coupled_params(), 0, VTUNE, {"inductance": 0.01})


# ---------------------------------------------------------------------------
# Image rejection
# ---------------------------------------------------------------------------

def test_image_rejection_of_a_gain_error():
    assert qvco.image_rejection_db(0.1, 0.0) == pytest.approx(10.0*np.log10(4.41/0.01), abs=1e-9)
    assert qvco.image_rejection_db(0.1, 0.0) == pytest.approx(26.444, abs=1e-3)


def test_image_rejection_of_a_phase_error():
    expected = 20.0*np.log10(1.0/np.tan(np.radians(5.0)))
    assert qvco.image_rejection_db(0.0, 10.0) == pytest.approx(expected, abs=1e-9)
    assert qvco.image_rejection_db(0.0, 10.0) == pytest.approx(21.16, abs=0.01)
    assert qvco.image_rejection_db(0.0, -10.0) == pytest.approx(expected, abs=1e-9)


def test_image_rejection_of_a_negative_gain_error():
    # ratio 0.9 gives (1.9/0.1)^2 rather than (2.1/0.1)^2
    assert qvco.image_rejection_db(-0.1, 0.0) == pytest.approx(10.0*np.log10(1.9**2/0.1**2), abs=1e-9)
    assert qvco.image_rejection_db(-0.1, 0.0) < qvco.image_rejection_db(0.1, 0.0)


@pytest.mark.parametrize("gain, phase_deg", [(0.01, 0.0), (0.0, 1.0), (0.01, 1.0), (-0.005, 0.5), (0.002, -2.0)])
def test_small_errors_follow_the_approximation(gain, phase_deg):
    approximate = 10.0*np.log10(4.0/(gain**2 + np.radians(phase_deg)**2))
    assert qvco.image_rejection_db(gain, phase_deg) == pytest.approx(approximate, abs=0.05)


def test_perfect_quadrature_rejects_everything():
    assert qvco.image_rejection_db(0.0, 0.0) == float("inf")


# ---------------------------------------------------------------------------
# Bench comparisons
# ---------------------------------------------------------------------------

LOW_POINT  = ((0, 0.2), (0.98e9, 1.0e9))
HIGH_POINT = ((7, 0.9), (2.02e9, 2.0e9))


@pytest.mark.parametrize("order", [(LOW_POINT, HIGH_POINT), (HIGH_POINT, LOW_POINT)])
def test_largest_error_keeps_sign_and_place(order):
    key, error = bench.largest_error(dict(order))
    assert key == (0, 0.2)
    assert error == pytest.approx(-2.0, abs=1e-9)


def test_largest_error_picks_the_positive_one_too():
    pairs = {(0, 0.2): (0.995e9, 1.0e9), (3, 0.55): (2.06e9, 2.0e9)}
    key, error = bench.largest_error(pairs)
    assert key == (3, 0.55)
    assert error == pytest.approx(3.0, abs=1e-9)


def test_largest_error_needs_points():
    with pytest.raises(ValueError):
        bench.largest_error({})


def test_largest_error_rejects_zero_transistor_frequency():
    with pytest.raises(ValueError, match="unusable"):
        bench.largest_error({(0, 0.2): (1.0e9, 1.0e9), (3, 0.55): (2.0e9, 0.0)})


def committed_table():
    return [2.4e9*(1.0 - 0.028*code) for code in range(8)]


@pytest.mark.parametrize("low_code, high_code", [(1, 6), (6, 1)])
def test_table_error_picks_the_largest_difference(low_code, high_code):
    committed = committed_table()
    own = list(committed)
    own[low_code] = committed[low_code]*0.98
    own[high_code] = committed[high_code]*1.01
    assert bench.table_error_pct(own, committed) == pytest.approx(2.0, abs=1e-9)


def test_table_error_rejects_zero_and_short_tables():
    committed = committed_table()
    with pytest.raises(ValueError):
        bench.table_error_pct(committed, committed[:7])
    with pytest.raises(ValueError):
        bench.table_error_pct(committed, committed[:7] + [0.0])


# ---------------------------------------------------------------------------
# Simulation records
# ---------------------------------------------------------------------------

INDUCTOR_LOG = """\
Circuit: inductor
ind 2.0e9 1.25e-3 -3.9e-2
note ind lines follow the sweep
ind 2.5e9 1.02e-3 -3.1e-2
ind 3.0e9 0.88e-3 -2.6e-2
"""


def test_records_are_read_by_tag():
    rows = blocks.read_records(INDUCTOR_LOG, "ind", 3)
    assert rows.shape == (3, 3)
    np.testing.assert_allclose(rows[:, 0], [2.0e9, 2.5e9, 3.0e9])
    assert rows[1, 2] == pytest.approx(-3.1e-2)


@pytest.mark.parametrize("text, message", [
    ("Circuit: inductor\nadm 1 2 3\n", "no ind lines"),
    (INDUCTOR_LOG + "ind 3.5e9 0.7e-3\n", "garbled"),
    (INDUCTOR_LOG + "ind 3.5e9 0.7e-3 -2.1e-2 4\n", "garbled"),
    (INDUCTOR_LOG + "ind 3.5e9 nan(ind) -2.1e-2\n", "garbled"),
    (INDUCTOR_LOG + "ind 3.5e9 0.7e-3 -2.1e-2x\n", "garbled"),
])
def test_bad_records_fail(text, message):
    with pytest.raises(ValueError, match=message):
        blocks.read_records(text, "ind", 3)


POINT_ORDER = [(0, 0.2), (0, 0.55), (0, 0.9), (3, 0.9), (3, 0.55), (3, 0.2), (7, 0.2), (7, 0.55), (7, 0.9)]


def points_log(changes=None, skip=None, missing=None):
    """Points in the deck's order, settled unless changes says otherwise."""
    changes = changes or {}
    lines = ["Circuit: points", "Doing analysis at TEMP = 27.000000"]
    for code, vtune in POINT_ORDER:
        if (code, vtune) == skip:
            continue
        if (code, vtune) == missing:
            lines.append(f"missing {code} {vtune}")
            continue
        values = {"freq": 2.4e9*(1.0 - 0.028*code) + 0.3e9*(vtune - 0.55),
                  "drift": 0.01, "amp": 0.82, "amp_move": 0.2, "bias_mv": 0.4, "q_amp": 0.80}
        values.update(changes.get((code, vtune), {}))
        lines.append("point {} {} {freq:.6e} {drift} {amp} {amp_move} {bias_mv} {q_amp}"
                     .format(code, vtune, **values))
    return "\n".join(lines) + "\n"


def test_settled_points_are_read():
    points = bench.read_points(points_log())
    assert set(points) == set(POINT_ORDER)
    assert points[(3, 0.55)]["freq"] == pytest.approx(2.4e9*(1.0 - 0.028*3))
    assert points[(7, 0.9)]["amplitude"] == pytest.approx(0.82)
    assert points[(7, 0.9)]["q_amplitude"] == pytest.approx(0.80)


@pytest.mark.parametrize("field, inside, outside", [
    ("drift", 0.049, 0.06),
    ("bias_mv", 1.9, 2.5),
])
def test_points_must_be_settled(field, inside, outside):
    points = bench.read_points(points_log({(3, 0.55): {field: inside}}))
    assert (3, 0.55) in points
    with pytest.raises(ValueError, match="not settled"):
        bench.read_points(points_log({(3, 0.55): {field: outside}}))


def test_amplitude_move_is_logged_not_judged():
    points = bench.read_points(points_log({(7, 0.2): {"amp_move": 9.9}}))
    assert points[(7, 0.2)]["amplitude_move"] == pytest.approx(9.9)


def test_missing_point_line_fails():
    with pytest.raises(ValueError, match="no oscillation"):
        bench.read_points(points_log(missing=(7, 0.2)))


def test_absent_point_fails():
    with pytest.raises(ValueError, match="comparison points missing"):
        bench.read_points(points_log(skip=(0, 0.9)))


# ---------------------------------------------------------------------------
# Frequency table
# ---------------------------------------------------------------------------

def test_table_reads_one_corner():
    freq = table.read(CASES / "model_table.txt", "ss_hot")
    np.testing.assert_allclose(freq, [2310.0e6*(1.0 - 0.028*code) for code in range(8)], rtol=1e-6)


def test_garbled_table_fails():
    with pytest.raises(ValueError, match="garbled"):
        table.read(CASES / "model_table_garbled.txt", "tt")


def test_table_corner_without_every_code_fails():
    assert len(table.read(CASES / "model_table_short.txt", "tt")) == 8
    with pytest.raises(ValueError, match="ss_hot"):
        table.read(CASES / "model_table_short.txt", "ss_hot")


def test_table_without_the_corner_fails():
    with pytest.raises(ValueError):
        table.read(CASES / "model_table.txt", "ff_hot")


def test_table_write_needs_every_corner(tmp_path):
    # tt goes first, so the check fires before any oscillation is solved
    stored = qvco.to_json(coupled_params())
    parameters = {corner: stored for corner in ("ss_cold", "ss_hot", "ff_cold")}
    target = tmp_path / "frequency_table.txt"
    with pytest.raises(ValueError, match="tt"):
        table.write(parameters, target)
    assert not target.exists()


# ---------------------------------------------------------------------------
# Core netlist cut
# ---------------------------------------------------------------------------

CORE_GATES = ("in", "ip", "qn", "qp") + tuple(
    f"{side}.{name}" for side in ("xi", "xq") for name in ("gpp", "gpn", "gcnp", "gcnn", "gcpp", "gcpn"))

CUT_DEVICES = {
    "XXI.MPA":  "cut_xi_gpp",
    "XXI.MPB":  "cut_xi_gpn",
    "XXI.MNA1": "cut_in",
    "XXI.MNA2": "cut_in",
    "XXI.MNB":  "cut_ip",
    "XXI.MCA":  "cut_xi_gcnp",
    "XXI.MCB":  "cut_xi_gcnn",
    "XXI.MCC":  "cut_xi_gcpp",
    "XXI.MCD":  "cut_xi_gcpn",
    "XXQ.MPA":  "cut_xq_gpp",
    "XXQ.MPB":  "cut_xq_gpn",
    "XXQ.MNA":  "cut_qn",
    "XXQ.MNB":  "cut_qp",
    "XXQ.MCA":  "cut_xq_gcnp",
    "XXQ.MCB":  "cut_xq_gcnn",
    "XXQ.MCC":  "cut_xq_gcpp",
    "XXQ.MCD":  "cut_xq_gcpn",
}

CUT_PREFIXES = ("Lcut_", "Ccut_", "Rcut_")


def core_netlist():
    return (CASES / "model_core_cut.spice").read_text()


def cut_value(fields, cut):
    text = " ".join(fields[3:]).strip()
    if text.startswith("{"):
        return eval(text.strip("{}"), {"__builtins__": {}}, {"cut": cut})
    return float(text)


def test_cut_moves_only_pair_and_coupling_gates():
    source = core_netlist().splitlines()
    output = blocks.cut_core(core_netlist()).splitlines()
    kept = [line for line in output if not line.startswith(CUT_PREFIXES)]
    assert len(kept) == len(source)

    for before, after in zip(source, kept):
        fields = before.split()
        if fields and fields[0] in CUT_DEVICES:
            expected = fields[:2] + [CUT_DEVICES[fields[0]]] + fields[3:]
            assert after.split() == expected
        else:
            assert after == before
    assert len(output) == len(source) + 3*16


def test_cut_swapped_device_keeps_its_channel():
    lines = blocks.cut_core(core_netlist()).splitlines()
    device, = [line.split() for line in lines if line.startswith("XXQ.MCD ")]
    assert device[1:5] == ["xq.t", "cut_xq_gcpn", "qn", "vdd"]


def test_cut_ties_each_gate_inside_the_core():
    lines = blocks.cut_core(core_netlist()).splitlines()
    start = lines.index(".subckt qvco_core ip in qp qn vtune band0 band1 band2 vtail vpg en vdd vss")
    end = lines.index(".ends qvco_core")
    added = {line.split()[0]: (index, line.split()) for index, line in enumerate(lines)
             if line.startswith(CUT_PREFIXES)}
    assert len(added) == 3*16

    for gate in CORE_GATES:
        node = "cut_" + gate.replace(".", "_")
        inductor = added[f"Lcut_{node}"]
        capacitor = added[f"Ccut_{node}"]
        resistor = added[f"Rcut_{node}"]
        for index, _ in (inductor, capacitor, resistor):
            assert start < index < end
        assert inductor[1][1:3] == [gate, node]
        assert capacitor[1][1:3] == [node, "vss"]
        assert resistor[1][1:3] == [gate, node]

        # cut=0 ties the gate through, cut=1 holds the new node for AC
        assert cut_value(inductor[1], 0) == 1.0
        assert cut_value(resistor[1], 0) <= 1.0
        assert cut_value(capacitor[1], 0) <= 1e-18
        assert cut_value(resistor[1], 1) >= 1e9
        assert cut_value(capacitor[1], 1) >= 1e-3


def test_cut_with_a_missing_gate_net_fails():
    netlist = "\n".join(line for line in core_netlist().splitlines() if not line.startswith("XXQ.MCD "))
    with pytest.raises(ValueError, match="16"):
        blocks.cut_core(netlist)


def test_tail_devices_of_each_side():
    netlist = core_netlist()
    for side in ("xi", "xq"):
        names = blocks.tail_devices(netlist, side)
        assert names == [f"@n.xdut.xcore.x{side}.mt{unit}.nsg13_lv_pmos[ids]" for unit in range(1, 5)]


def test_tail_devices_need_four():
    netlist = "\n".join(line for line in core_netlist().splitlines() if not line.startswith("XXI.MT4 "))
    with pytest.raises(ValueError, match="tail"):
        blocks.tail_devices(netlist, "xi")


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------

def assert_same(first, second):
    assert set(first) == set(second)
    for key, value in first.items():
        if isinstance(value, dict):
            assert isinstance(second[key], dict)
            assert_same(value, second[key])
        elif np.ndim(value):
            assert np.iscomplexobj(second[key]) == np.iscomplexobj(value), key
            assert np.shape(second[key]) == np.shape(value), key
            np.testing.assert_allclose(second[key], value, rtol=1e-9, atol=0, err_msg=key)
        else:
            assert isinstance(second[key], float), key
            assert second[key] == value, key


def test_json_round_trip_keeps_complex_and_nested_values():
    params = make_params(resistance=1.2, shunt=45e-15, coupling=-5e-3*np.exp(-1j*COUPLED_LAG),
                         feedthrough=2e-5 + 3e-5j)
    params["inductor"]["extra"] = {"ports": 2.0}
    text = json.dumps(qvco.to_json(params))
    back = qvco.from_json(json.loads(text))
    assert_same(params, back)

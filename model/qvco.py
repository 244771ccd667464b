# ---------------------------------------------------------------------------
# qvco.py  coupled-tank equations of the POWQO quadrature core
# ---------------------------------------------------------------------------

import numpy as np

BOLTZMANN = 1.380649e-23
ANGLES    = np.linspace(0.0, 2.0*np.pi, 256, endpoint=False)


# ---------------------------------------------------------------------------
# Inductor
# ---------------------------------------------------------------------------
# Y(w) = 1/(R + jwL) + jwC, with C the shunt capacitance of both ports in
# series. Multiplied out, y R + jw y L - jw (CR) + w^2 (CL) = 1 is linear in
# R, L, CR and CL, so one least-squares solve fits it.

def fit_inductor(freq, admittance):
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size < 3 or freq.size != admittance.size:
        raise ValueError("the inductor fit needs three or more frequencies")
    omega = 2.0*np.pi*freq
    columns = np.stack([admittance, 1j*omega*admittance, -1j*omega, omega**2], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([np.ones(freq.size), np.zeros(freq.size)])
    scale = np.linalg.norm(matrix, axis=0)
    solution = np.linalg.lstsq(matrix/scale, target, rcond=None)[0]/scale
    resistance, inductance, cr, cl = solution
    if inductance <= 0 or resistance <= 0:
        raise ValueError("the inductor fit gave a non-physical L or R")
    return {"l": inductance, "r": resistance, "c": cl/inductance}


def inductor_admittance(omega, inductor):
    return 1.0/(inductor["r"] + 1j*omega*inductor["l"]) + 1j*omega*inductor["c"]


# ---------------------------------------------------------------------------
# Varactor branch
# ---------------------------------------------------------------------------
# Each side holds a coupling cap Cc in series with the varactor, whose gate
# is held at 0 V DC by its bias resistor. With k the AC divider ratio from
# the tank to the varactor gate, the branch is Cc (1 - k) a side and the
# differential tank sees half of it, so C(vtune) = C0 + Cc (1 - k)/2 is a
# straight line in k. The varactor follows as Cv = Cc (1 - k)/k.

def fit_varactor(vtune, capacitance, ratio):
    vtune = np.asarray(vtune, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    if vtune.size < 5 or not (vtune.size == capacitance.size == ratio.size):
        raise ValueError("the varactor fit needs five or more vtune points")
    if np.any(np.diff(vtune) <= 0):
        raise ValueError("the varactor sweep must rise in vtune")
    slope, c_zero = np.polyfit(1.0 - ratio, capacitance, 1)
    c_couple = 2.0*slope
    residual = capacitance - (c_zero + slope*(1.0 - ratio))
    if c_couple <= 0:
        raise ValueError("the varactor fit gave a negative coupling capacitor")
    return {"vtune": vtune, "cv": c_couple*(1.0 - ratio)/ratio,
            "c_couple": c_couple, "c_zero": c_zero,
            "residual": float(np.max(np.abs(residual)))}


def varactor_capacitance(varactor, x):
    # Cv as a function of vtune minus the gate's excursion
    if np.any(x < varactor["vtune"][0]) or np.any(x > varactor["vtune"][-1]):
        raise ValueError("the gate swing leaves the varactor's swept range")
    return np.interp(x, varactor["vtune"], varactor["cv"])


def branch_capacitance(varactor, vtune, amplitude):
    """Large-signal capacitance of one side's coupling cap and varactor for
    a tank node swinging amplitude*cos(theta). Each instant balances the
    charge on Cc against the varactor's charge at its gate voltage u, and
    the gate's mean is 0 V because its bias resistor carries no DC."""
    c_couple = varactor["c_couple"]
    if amplitude <= 1e-6:
        cv = varactor_capacitance(varactor, np.array([vtune]))[0]
        return c_couple*cv/(c_couple + cv)

    # varactor charge against gate voltage
    span = 0.999*min(vtune - varactor["vtune"][0], varactor["vtune"][-1] - vtune)
    gate = np.linspace(-span, span, 801)
    cv = varactor_capacitance(varactor, vtune - gate)
    charge = np.concatenate([[0.0], np.cumsum(0.5*(cv[1:] + cv[:-1])*np.diff(gate))])
    charge -= np.interp(0.0, gate, charge)
    balance = charge + c_couple*gate

    drive = c_couple*amplitude*np.cos(ANGLES)

    def gate_voltage(offset):
        level = drive - offset
        if level.min() < balance[0] or level.max() > balance[-1]:
            raise ValueError("the gate swing leaves the varactor's swept range")
        return np.interp(level, balance, gate)

    low, high = -0.5*c_couple*amplitude, 0.5*c_couple*amplitude
    for _ in range(60):
        offset = 0.5*(low + high)
        if gate_voltage(offset).mean() > 0:
            low = offset
        else:
            high = offset
    branch_charge = c_couple*(amplitude*np.cos(ANGLES) - gate_voltage(0.5*(low + high)))
    return 2.0*np.mean(branch_charge*np.cos(ANGLES))/amplitude


# ---------------------------------------------------------------------------
# Parameters from the block runs
# ---------------------------------------------------------------------------
# Records are rows of code, vtune, cut, f, Re and Im of the I tank's own
# admittance, Re and Im of the coupling admittance into Q, and Re and Im of
# the varactor gate's divider ratio.

REFERENCE_VTUNE = 0.55


def parameters(inductor, records, bias):
    records = np.asarray(records, dtype=float)
    freq = np.unique(records[:, 3])
    if freq.size < 2:
        raise ValueError("the admittance runs need two or more frequencies")

    def pick(code, vtune, cut):
        rows = records[(records[:, 0] == code) & np.isclose(records[:, 1], vtune)
                       & (records[:, 2] == cut)]
        if rows.shape[0] != freq.size or np.any(rows[:, 3] != freq):
            raise ValueError(f"missing admittance run: code {code}, vtune {vtune}, cut {cut}")
        omega = 2.0*np.pi*rows[:, 3]
        own = rows[:, 4] + 1j*rows[:, 5] - inductor_admittance(omega, inductor)
        return own, rows[:, 6] + 1j*rows[:, 7], rows[:, 8]

    omega = 2.0*np.pi*freq
    base, coupling, _ = pick(0, REFERENCE_VTUNE, 0)
    cut, feed, _ = pick(0, REFERENCE_VTUNE, 1)

    # bank, every code against code 0
    # Bits measured one at a time overstated code 7 by 10 fF, so each code
    # keeps its own run.
    bank_c, bank_g = [], []
    for code in range(8):
        own, _, _ = pick(code, REFERENCE_VTUNE, 0)
        bank_c.append((own - base).imag/omega)
        bank_g.append((own - base).real)

    # varactor sweep at code 0, one fit per frequency
    sweep = records[(records[:, 0] == 0) & (records[:, 2] == 0)
                    & ~np.isclose(records[:, 1], REFERENCE_VTUNE)]
    vtune = np.unique(sweep[:, 1])
    c_zero, c_couple, cv, loss = [], [], [], []
    for index, f in enumerate(freq):
        rows = sweep[sweep[:, 3] == f]
        rows = rows[np.argsort(rows[:, 1])]
        if rows.shape[0] != vtune.size:
            raise ValueError("the varactor sweep is incomplete")
        own = rows[:, 4] + 1j*rows[:, 5] - inductor_admittance(omega[index], inductor)
        fit = fit_varactor(rows[:, 1], own.imag/omega[index], rows[:, 8])
        c_zero.append(fit["c_zero"])
        c_couple.append(fit["c_couple"])
        cv.append(fit["cv"])
        loss.append(own.real - base[index].real)

    return {
        "freq":         freq,
        "inductor":     inductor,
        "c_zero":       np.array(c_zero),
        "c_couple":     np.array(c_couple),
        "vtune":        vtune,
        "cv":           np.array(cv),
        "varactor_g":   np.array(loss),
        "bank_c":       np.array(bank_c),
        "bank_g":       np.array(bank_g),
        "g_loss":       cut.real,
        "g_main":       cut.real - base.real,
        "coupling":     coupling - feed,
        "feedthrough":  feed,
        "tail_current": float(bias["tail_current"]),
        "tail_node":    float(bias["tail_node"]),
    }


# ---------------------------------------------------------------------------
# Coupled oscillator
# ---------------------------------------------------------------------------
# With the I tank voltage v and Q = -j v (I leading), each tank obeys
#   Y_L + G + jwC - k gm + j (k Yc + Yf) = 0
# where k scales every transconductance from its small-signal value to the
# running one. The real part fixes k, the imaginary part the frequency.

def _at(params, key, omega):
    values = params[key]
    w = 2.0*np.pi*params["freq"]
    if np.iscomplexobj(values):
        return np.interp(omega, w, values.real) + 1j*np.interp(omega, w, values.imag)
    return np.interp(omega, w, values)


def bits(code):
    if not 0 <= code <= 7:
        raise ValueError(f"bank code {code} is outside 0 to 7")
    return [(code >> bit) & 1 for bit in range(3)]


_BRANCH_CACHE = {}


def branch_by_frequency(params, vtune, amplitude):
    """Varactor branch capacitance at each measured frequency. The frequency
    search calls this at one amplitude many times, so results are kept."""
    key = (params["cv"].tobytes(), params["c_couple"].tobytes(), params["vtune"].tobytes(),
           float(vtune), float(amplitude))
    if key not in _BRANCH_CACHE:
        if len(_BRANCH_CACHE) > 4096:
            _BRANCH_CACHE.clear()
        _BRANCH_CACHE[key] = np.array([
            branch_capacitance({"vtune": params["vtune"], "c_couple": c_couple, "cv": cv},
                               vtune, 0.5*amplitude)
            for c_couple, cv in zip(params["c_couple"], params["cv"])])
    return _BRANCH_CACHE[key]


def tank(params, code, vtune, omega, amplitude):
    """Capacitance and loss of one tank at a running amplitude (differential
    peak), everything but the inductor and the transconductance."""
    bits(code)
    w = 2.0*np.pi*params["freq"]
    capacitance = np.interp(omega, w, params["c_zero"] + 0.5*branch_by_frequency(params, vtune, amplitude)
                            + params["bank_c"][code])
    loss = np.interp(omega, w, params["g_loss"] + params["bank_g"][code]
                     + np.array([np.interp(vtune, params["vtune"], row) for row in params["varactor_g"]]))
    return capacitance, loss


def balance(params, code, vtune, omega, amplitude):
    """Scale k that balances the loss, and the remaining susceptance."""
    capacitance, loss = tank(params, code, vtune, omega, amplitude)
    inductor = inductor_admittance(omega, params["inductor"])
    coupling = _at(params, "coupling", omega)
    feed = _at(params, "feedthrough", omega)
    scale = (inductor.real + loss - feed.imag)/(_at(params, "g_main", omega) + coupling.imag)
    susceptance = inductor.imag + omega*capacitance + scale*coupling.real + feed.real
    return scale, susceptance


def oscillation(params, code, vtune, iterations=8):
    """Frequency, differential amplitude and start-up gain of the I-leading
    mode. A pair's running transconductance falls as
    g/sqrt(1 + (pi g A/(4 I))^2), which holds both its small-signal value
    and the (4/pi) I/A of a stage commutating its whole tail current."""
    amplitude = 0.0
    for _ in range(iterations):
        low, high = 2.0*np.pi*params["freq"][0], 2.0*np.pi*params["freq"][-1]
        b_low = balance(params, code, vtune, low, amplitude)[1]
        b_high = balance(params, code, vtune, high, amplitude)[1]
        if b_low*b_high > 0:
            raise ValueError(f"code {code}, vtune {vtune}: no oscillation inside the measured band")
        for _ in range(60):
            middle = 0.5*(low + high)
            b_middle = balance(params, code, vtune, middle, amplitude)[1]
            if b_middle*b_low > 0:
                low, b_low = middle, b_middle
            else:
                high = middle
        omega = 0.5*(low + high)
        scale, _ = balance(params, code, vtune, omega, amplitude)
        if scale >= 1.0:
            raise ValueError(f"code {code}, vtune {vtune}: start-up gain {1.0/scale:.2f} is below 1")
        drive = abs(_at(params, "g_main", omega) + 1j*_at(params, "coupling", omega))
        amplitude = 4.0*params["tail_current"]/(np.pi*drive)*np.sqrt(1.0/scale**2 - 1.0)
        amplitude = min(amplitude, params["tail_node"])
    return {"freq": omega/(2.0*np.pi), "amplitude": amplitude, "startup_gain": 1.0/scale}


# ---------------------------------------------------------------------------
# I/Q error
# ---------------------------------------------------------------------------
# Mismatch is the Q oscillator's fractional excess over the I oscillator in
# tank capacitance, tank loss, main-pair and coupling transconductance. Each
# oscillator runs at its own amplitude and transconductance scale, so the
# two tanks are solved together:
#   Y_I v_I - Yc_I v_Q = 0,   Yc_Q v_I + Y_Q v_Q = 0
# with v_I = A_I and v_Q = A_Q exp(j psi). I leads Q by 90 deg at psi = -90.

MISMATCH_KEYS = ("capacitance", "loss", "main", "coupling")


def _running_scale(params, gain, amplitude):
    return 1.0/np.sqrt(1.0 + (np.pi*abs(gain)*amplitude/(4.0*params["tail_current"]))**2)


def _residual(params, code, vtune, share, state):
    omega, amp_i, amp_q, psi = state
    inductor = inductor_admittance(omega, params["inductor"])
    g_main = _at(params, "g_main", omega)
    coupling = _at(params, "coupling", omega)
    feed = _at(params, "feedthrough", omega)
    rows = []
    for side, amplitude in (("i", amp_i), ("q", amp_q)):
        part = {key: 1.0 + share[side]*share[key] for key in MISMATCH_KEYS}
        capacitance, loss = tank(params, code, vtune, omega, amplitude)
        main = g_main*part["main"]
        couple = coupling*part["coupling"]
        scale = _running_scale(params, main + 1j*couple, amplitude)
        own = inductor + loss*part["loss"] + 1j*omega*capacitance*part["capacitance"] - scale*main
        rows.append((own, scale*couple + feed))
    (own_i, couple_i), (own_q, couple_q) = rows
    v_q = amp_q/amp_i*np.exp(1j*psi)
    first = own_i - couple_i*v_q
    second = couple_q + own_q*v_q
    return np.array([first.real, first.imag, second.real, second.imag])/abs(own_i.imag + 1e-3)


def iq_error(params, code, vtune, mismatch):
    """Gain error (A_Q/A_I - 1) and phase error in degrees (positive when I
    leads by more than 90) of the tanks for a given mismatch."""
    for key in mismatch:
        if key not in MISMATCH_KEYS:
            raise ValueError(f"unknown mismatch {key!r}")
    share = {"i": -0.5, "q": 0.5}
    share.update({key: float(mismatch.get(key, 0.0)) for key in MISMATCH_KEYS})
    start = oscillation(params, code, vtune)
    state = np.array([2.0*np.pi*start["freq"], start["amplitude"], start["amplitude"], -0.5*np.pi])
    steps = np.array([1e-6*state[0], 1e-6, 1e-6, 1e-6])
    for _ in range(30):
        residual = _residual(params, code, vtune, share, state)
        jacobian = np.empty((4, 4))
        for column in range(4):
            moved = state.copy()
            moved[column] += steps[column]
            jacobian[:, column] = (_residual(params, code, vtune, share, moved) - residual)/steps[column]
        update = np.linalg.solve(jacobian, -residual)
        state += update
        if np.all(np.abs(update/np.maximum(np.abs(state), 1e-3)) < 1e-10):
            break
    else:
        raise ValueError("the I/Q error solve did not converge")
    omega, amp_i, amp_q, psi = state
    phase = -np.degrees(psi) - 90.0
    phase = (phase + 180.0) % 360.0 - 180.0
    return {"freq": omega/(2.0*np.pi), "gain_error": amp_q/amp_i - 1.0, "phase_error_deg": phase}


def image_rejection_db(gain_error, phase_error_deg):
    ratio = 1.0 + gain_error
    cosine = np.cos(np.radians(phase_error_deg))
    wanted = 1.0 + 2.0*ratio*cosine + ratio**2
    image = 1.0 - 2.0*ratio*cosine + ratio**2
    if image <= 0:
        return float("inf")
    return 10.0*np.log10(wanted/image)


# ---------------------------------------------------------------------------
# Parameter files
# ---------------------------------------------------------------------------
# Complex arrays are stored as separate real and imaginary lists.

def to_json(params):
    out = {}
    for key, value in params.items():
        if isinstance(value, dict):
            out[key] = to_json(value)
        elif np.iscomplexobj(value):
            out[key] = {"real": np.real(value).tolist(), "imag": np.imag(value).tolist()}
        else:
            out[key] = np.asarray(value, dtype=float).tolist() if np.ndim(value) else float(value)
    return out


def from_json(data):
    out = {}
    for key, value in data.items():
        if isinstance(value, dict) and set(value) == {"real", "imag"}:
            out[key] = np.array(value["real"]) + 1j*np.array(value["imag"])
        elif isinstance(value, dict):
            out[key] = from_json(value)
        elif isinstance(value, list):
            out[key] = np.array(value, dtype=float)
        else:
            out[key] = float(value)
    return out


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def describe(params, freq=2.44e9):
    omega = 2.0*np.pi*freq
    w = 2.0*np.pi*params["freq"]
    inductor = params["inductor"]
    coupling = _at(params, "coupling", omega)
    g_main = _at(params, "g_main", omega)
    lines = [
        f"inductor: L {inductor['l']*1e9:.4f} nH, R {inductor['r']:.3f} ohm, C {inductor['c']*1e15:.2f} fF, "
        f"Q {omega*inductor['l']/inductor['r']:.2f} at {freq/1e9:.2f} GHz",
        f"fixed capacitance with wiring and loads: {np.interp(omega, w, params['c_zero'])*1e15:.1f} fF differential",
        f"varactor: coupling cap {np.interp(omega, w, params['c_couple'])*1e15:.1f} fF, "
        f"Cv {params['cv'].min()*1e15:.1f} to {params['cv'].max()*1e15:.1f} fF a side",
        "bank over code 0: " + ", ".join(
            f"{np.interp(omega, w, params['bank_c'][code])*1e15:.1f}" for code in range(8)) + " fF",
        f"transconductance: main pairs {g_main*1e3:.3f} mS, tank loss {np.interp(omega, w, params['g_loss'])*1e3:.3f} mS "
        f"without the inductor",
        f"coupling: ratio {abs(coupling)/g_main:.3f}, lag {-np.degrees(np.angle(-coupling)):.1f} deg",
        f"tail: {params['tail_current']*1e3:.3f} mA, tail node {params['tail_node']:.3f} V",
    ]
    return lines

# ==============================================================================
# model.py   describing-function model of the quadrature VCO
# ==============================================================================
"""First-harmonic model of two LC tanks coupled through one shared tail.

Symbols follow the datasheet (Section 5):

    v_I(t) = A_I cos(w t)             differential voltage of the I tank
    v_Q(t) = A_Q cos(w t - phi)       Q tank, so I leads Q by phi
    Y(w)   = G + j (w C - 1 / (w L))  differential tank admittance
    Y(w) V + I_1 = 0                  balance of each tank at the fundamental

I_1 is the fundamental of (i_p - i_n) / 2, where i_p and i_n are the drain
currents that the core draws from the two tank nodes. The core's currents
come from tables of drain current against gate, drain and source voltage
(body at vss). In the shared tail, the tail node voltage v_T over the period
is the one at which the eight devices together draw the tail current plus
the current C_T dv_T/dt of the tail node's capacitance, so the current
divides by gate and drain voltage. The coupling gates follow the other tank
through a first-order lag 1 / (a + j w tau), in which a > 1 is the divider
that the gate-drain charge adds.
IMRR follows equation (1) of the letter on the IQ accuracy of a
quadrature-coupled LC-VCO whose I and Q cores share the current-source
transistor (Section 4.1).
"""

import cmath
import json
import math
from dataclasses import dataclass

import numpy as np

from qvco import measure
from qvco.ripple import Modulation

BOLTZMANN = 1.380649e-23
SAMPLES = 128
TAIL_ITERATIONS = 30


class ModelError(Exception):
    """The parameters are missing or garbled, or the equations have no solution."""


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

@dataclass
class Tank:
    l_h: float                  # differential coil inductance
    c_f: float                  # differential capacitance
    g_s: float                  # differential loss conductance at w_ref
    g_slope: float = 0.0        # dG / d(w / w_ref)
    w_ref: float = 2 * math.pi * 2.44e9

    def admittance(self, w):
        g = self.g_s + self.g_slope * (w / self.w_ref - 1.0)
        return complex(g, w * self.c_f - 1.0 / (w * self.l_h))

    def shifted(self, dc_f=0.0, dg_s=0.0):
        return Tank(self.l_h, self.c_f + dc_f, self.g_s + dg_s, self.g_slope, self.w_ref)

    @property
    def w0(self):
        return 1.0 / math.sqrt(self.l_h * self.c_f)


def resonance_hz(l_h, c_f):
    """f = 1 / (2 pi sqrt(L C))."""
    return 1.0 / (2.0 * math.pi * math.sqrt(l_h * c_f))


# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

class DeviceTable:
    """Drain current against absolute gate, drain and source voltage, body at vss."""

    def __init__(self, vg, vd, vs, current):
        self.vg = np.asarray(vg, float)
        self.vd = np.asarray(vd, float)
        self.vs = np.asarray(vs, float)
        self.current = np.asarray(current, float)
        shape = (len(self.vs), len(self.vg), len(self.vd))
        if self.current.shape != shape:
            raise ModelError(f"device table is {self.current.shape}, axes give {shape}")
        for name, axis in (("vg", self.vg), ("vd", self.vd), ("vs", self.vs)):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"device table axis {name} is not rising")
        if not np.all(np.isfinite(self.current)):
            raise ModelError("device table holds values that are not finite")

    @staticmethod
    def _locate(axis, values):
        index = np.clip(np.searchsorted(axis, values) - 1, 0, len(axis) - 2)
        weight = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, weight

    def __call__(self, vg, vd, vs):
        vg, vd, vs = np.broadcast_arrays(np.asarray(vg, float), np.asarray(vd, float),
                                         np.asarray(vs, float))
        ig, wg = self._locate(self.vg, vg)
        idr, wd = self._locate(self.vd, vd)
        isr, ws = self._locate(self.vs, vs)
        table = self.current
        result = 0.0
        for ds, fs in ((0, 1 - ws), (1, ws)):
            for dg, fg in ((0, 1 - wg), (1, wg)):
                for dd, fd in ((0, 1 - wd), (1, wd)):
                    result = result + fs * fg * fd * table[isr + ds, ig + dg, idr + dd]
        return result


class TailTable:
    """Tail current against the tail node voltage, for a few tail gate offsets."""

    def __init__(self, vt, offsets, current):
        self.vt = np.asarray(vt, float)
        self.offsets = np.asarray(offsets, float)
        self.current = np.asarray(current, float)
        if self.current.shape != (len(self.offsets), len(self.vt)):
            raise ModelError("tail table does not match its axes")
        if np.any(np.diff(self.vt) <= 0) or np.any(np.diff(self.offsets) <= 0) or len(self.vt) < 2:
            raise ModelError("tail table axes are not rising")
        if not np.all(np.isfinite(self.current)):
            raise ModelError("tail table holds values that are not finite")

    def __call__(self, vt, offset=0.0):
        k = int(np.clip(np.searchsorted(self.offsets, offset) - 1, 0, max(len(self.offsets) - 2, 0)))
        low = np.interp(vt, self.vt, self.current[k])
        if len(self.offsets) == 1:
            return low
        high = np.interp(vt, self.vt, self.current[k + 1])
        weight = (offset - self.offsets[k]) / (self.offsets[k + 1] - self.offsets[k])
        return (1 - weight) * low + weight * high


# ------------------------------------------------------------------------------
# Cores
# ------------------------------------------------------------------------------

@dataclass
class Waves:
    """Node voltages of both tanks over one period, at SAMPLES phases."""
    ip: np.ndarray
    in_: np.ndarray
    qp: np.ndarray
    qn: np.ndarray


def lagged(wave, mean, h):
    """A sinusoid about mean, scaled and delayed by the complex gain h."""
    samples = len(wave)
    spectrum = np.fft.rfft(wave - mean)
    spectrum[1] *= h
    spectrum[2:] = 0.0
    return mean + np.fft.irfft(spectrum, samples)


class SharedTailCore:
    """Eight devices on one tail node (split=False) or two tails of half size each."""

    def __init__(self, switch, coupling, tail, tau_s, v_dc, split=False, lag_a=1.0, tail_c=0.0):
        self.switch = switch
        self.coupling = coupling
        self.tail = tail
        self.tau_s = tau_s
        self.v_dc = v_dc
        self.split = split
        self.lag_a = lag_a
        self.tail_c = tail_c
        self.tail_node = None

    def _balance(self, branches, share, extra):
        """v_T at each phase where the branches draw the tail current plus extra."""
        shape = np.shape(branches[0][1])
        low = np.full(shape, float(self.tail.vt[0]))
        high = np.full(shape, float(self.tail.vt[-1]))
        for _ in range(40):
            middle = 0.5 * (low + high)
            drawn = sum(table(gate, drain, middle) for table, gate, drain in branches)
            supplied = share * self.tail(middle) + extra
            excess = drawn > supplied
            low = np.where(excess, middle, low)
            high = np.where(excess, high, middle)
        return 0.5 * (low + high)

    def _solve_tail(self, branches, share, w=None):
        """v_T at each phase; with a tail capacitance, C_T dv_T/dt is drawn as well.

        The periodic balance drawn(v_T) = I_T(v_T) + C_T D v_T, with D the
        spectral derivative over one period, is solved by Newton's method
        from the balance without the capacitor.
        """
        vt = self._balance(branches, share, 0.0)
        if not self.tail_c or w is None:
            return vt
        count = len(vt)
        harmonics = np.fft.fftfreq(count, 1.0 / count)
        derivative = np.real(np.fft.ifft(1j * w * harmonics[:, None] * np.fft.fft(np.eye(count), axis=0), axis=0))
        capacitance = share * self.tail_c

        def mismatch(v):
            drawn = sum(table(gate, drain, v) for table, gate, drain in branches)
            return drawn - share * self.tail(v) - capacitance * derivative @ v

        for _ in range(TAIL_ITERATIONS):
            error = mismatch(vt)
            if np.max(np.abs(error)) < 1e-9:
                return vt
            step = 1e-5
            slope = (mismatch(vt + step) - error + capacitance * derivative @ np.full(count, step)) / step
            jacobian = np.diag(slope) - capacitance * derivative
            vt = vt - np.linalg.solve(jacobian, error)
        raise ModelError("the tail node does not settle with its capacitance")

    def lag(self, w):
        """Coupling gate over its drive, 1 / (a + j w tau)."""
        return 1.0 / (self.lag_a + 1j * w * self.tau_s)

    def currents(self, waves, w):
        h = self.lag(w)
        v = self.v_dc
        gates = {"ip": lagged(waves.qp, v, h), "in": lagged(waves.qn, v, h),
                 "qp": lagged(waves.in_, v, h), "qn": lagged(waves.ip, v, h)}
        nodes = {"ip": waves.ip, "in": waves.in_, "qp": waves.qp, "qn": waves.qn}
        opposite = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
        branches = {node: [(self.switch, nodes[opposite[node]], nodes[node]),
                           (self.coupling, gates[node], nodes[node])] for node in nodes}
        if self.split:
            groups = [("ip", "in"), ("qp", "qn")]
            share = 0.5
        else:
            groups = [("ip", "in", "qp", "qn")]
            share = 1.0
        drawn = {}
        self.tail_node = {}
        for group in groups:
            members = [branch for node in group for branch in branches[node]]
            vt = self._solve_tail(members, share, w)
            for node in group:
                drawn[node] = sum(table(gate, drain, vt) for table, gate, drain in branches[node])
                self.tail_node[node] = vt
        return drawn


# ------------------------------------------------------------------------------
# Describing-function solution
# ------------------------------------------------------------------------------

@dataclass
class Solution:
    f_hz: float
    amp_i: float
    amp_q: float
    phase_deg: float            # I leads Q
    waves: Waves
    drawn: dict

    @property
    def ratio(self):
        return self.amp_q / self.amp_i

    @property
    def imrr_db(self):
        return measure.imrr_db(self.ratio, self.phase_deg - 90.0)


def fundamental(samples):
    """Complex amplitude X of x(t) = Re(X exp(j w t)) over one period."""
    count = len(samples)
    return 2.0 * np.fft.fft(samples)[1] / count


def node_waves(amp_i, amp_q, phi, v_dc):
    theta = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    v_i = amp_i * np.cos(theta)
    v_q = amp_q * np.cos(theta - phi)
    return Waves(v_dc + v_i / 2, v_dc - v_i / 2, v_dc + v_q / 2, v_dc - v_q / 2)


def residual(x, tank_i, tank_q, core):
    """Tank balance Y V + I_1 at the fundamental, scaled by G A."""
    w, amp_i, amp_q, phi = x
    waves = node_waves(amp_i, amp_q, phi, core.v_dc)
    drawn = core.currents(waves, w)
    current_i = fundamental((drawn["ip"] - drawn["in"]) / 2)
    current_q = fundamental((drawn["qp"] - drawn["qn"]) / 2)
    balance_i = tank_i.admittance(w) * amp_i + current_i
    balance_q = tank_q.admittance(w) * amp_q * cmath.exp(-1j * phi) + current_q
    scale = tank_i.g_s * 0.5 * (amp_i + amp_q)
    return np.array([balance_i.real, balance_i.imag, balance_q.real, balance_q.imag]) / scale


def solve(tank_i, tank_q, core, guess=None, iterations=60):
    """Frequency, amplitudes and phase of the I-leading mode."""
    if guess is None:
        w = tank_i.w0
        guess = (w, 0.6, 0.6, math.pi / 2)
    x = np.array(guess, float)
    steps = np.array([1e-5 * x[0], 1e-4, 1e-4, 1e-5])
    for _ in range(iterations):
        f0 = residual(x, tank_i, tank_q, core)
        if np.max(np.abs(f0)) < 1e-9:
            break
        jacobian = np.empty((4, 4))
        for k in range(4):
            probe = x.copy()
            probe[k] += steps[k]
            jacobian[:, k] = (residual(probe, tank_i, tank_q, core) - f0) / steps[k]
        try:
            delta = np.linalg.solve(jacobian, -f0)
        except np.linalg.LinAlgError as error:
            raise ModelError("singular tank balance") from error
        # keep each step within 2 % of frequency, 0.1 V and 0.2 rad
        limit = max(abs(delta[0]) / (0.02 * x[0]), abs(delta[1]) / 0.1, abs(delta[2]) / 0.1,
                    abs(delta[3]) / 0.2, 1.0)
        x = x + delta / limit
        if x[1] <= 0 or x[2] <= 0:
            raise ModelError("the amplitude went negative: no oscillation")
    else:
        raise ModelError(f"no solution after {iterations} steps (residual {np.max(np.abs(f0)):.2e})")
    waves = node_waves(x[1], x[2], x[3], core.v_dc)
    drawn = core.currents(waves, x[0])
    return Solution(x[0] / (2 * math.pi), x[1], x[2], math.degrees(x[3]), waves, drawn)


# ------------------------------------------------------------------------------
# Output buffers
# ------------------------------------------------------------------------------

class Buffer:
    """Static differential transfer of one CML buffer behind its input divider k.

    The I and Q buffers are alike, so they add the same phase, and only
    their compression changes the amplitude ratio:
    B(A) = |fundamental of T(k A cos(theta))|.
    """

    def __init__(self, v_in, v_out, divider, moved=None, step_v=None):
        self.v_in = np.asarray(v_in, float)
        self.v_out = np.asarray(v_out, float)
        self.divider = float(divider)
        self.moved = {name: np.asarray(curve, float) for name, curve in (moved or {}).items()}
        self.step_v = step_v
        if len(self.v_in) < 3 or np.any(np.diff(self.v_in) <= 0) or len(self.v_out) != len(self.v_in):
            raise ModelError("the buffer transfer needs three or more rising input points")
        if any(len(curve) != len(self.v_in) for curve in self.moved.values()):
            raise ModelError("a moved buffer transfer does not match its input points")
        if not 0 < self.divider <= 1.5:
            raise ModelError(f"buffer input divider {self.divider} out of range")

    def amplitude(self, tank_amplitude, curve=None):
        theta = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
        output = np.interp(self.divider * tank_amplitude * np.cos(theta), self.v_in,
                           self.v_out if curve is None else curve)
        return abs(fundamental(output))

    def compression(self, tank_amplitude, step=1e-3):
        """d ln B / d ln A: the share of the tank's AM that reaches the output."""
        low = self.amplitude(tank_amplitude * (1 - step))
        high = self.amplitude(tank_amplitude * (1 + step))
        return math.log(high / low) / math.log((1 + step) / (1 - step))

    def modulation(self, name, tank_amplitude):
        """d ln B / dV of the output amplitude for a bias node of the buffer."""
        if name not in self.moved or not self.step_v:
            raise ModelError(f"the buffer transfer was not moved by {name}")
        base = self.amplitude(tank_amplitude)
        return (self.amplitude(tank_amplitude, self.moved[name]) - base) / base / self.step_v

    def imrr_db(self, solution):
        ratio = self.amplitude(solution.amp_q) / self.amplitude(solution.amp_i)
        return measure.imrr_db(ratio, solution.phase_deg - 90.0)


# ------------------------------------------------------------------------------
# Supply spur
# ------------------------------------------------------------------------------

def thevenin_transfer(h_short, h_open, h_test, r_test, r_source):
    """Supply transfer to a node for any tuning source resistance.

    The network is linear, so each node is h_short plus a share of
    (h_open - h_short) set by the vtune pin's voltage. The pin's Thevenin
    impedance Z follows from the run with the test resistance,
    h_test - h_short = (h_open - h_short) r_test / (r_test + Z).
    """
    span = h_open - h_short
    if abs(span) < 1e-15:
        return h_short
    z = r_test * (span / (h_test - h_short) - 1.0)
    return h_short + span * r_source / (r_source + z)


def sidebands_dbc(carrier_hz, deviation, depth, ripple_hz):
    """The larger of the two sidebands from complex FM and AM phasors."""
    phase = cmath.phase(deviation) - cmath.phase(depth) if abs(depth) > 0 else 0.0
    modulation = Modulation(carrier_hz, abs(deviation), abs(depth), phase)
    return max(modulation.sidebands_dbc(ripple_hz))


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def leeson_dbc_hz(f0_hz, offset_hz, q_loaded, noise_factor, amplitude_v, g_s, temp_c):
    """L(df) = 10 log10(2 F k T / P (1 + (f0 / (2 Q df))^2)), P = A^2 G / 2."""
    if min(f0_hz, offset_hz, q_loaded, noise_factor, amplitude_v, g_s) <= 0:
        raise ModelError("Leeson's formula needs positive inputs")
    power = amplitude_v ** 2 * g_s / 2.0
    kt = BOLTZMANN * (temp_c + 273.15)
    return 10.0 * math.log10(2.0 * noise_factor * kt / power * (1.0 + (f0_hz / (2.0 * q_loaded * offset_hz)) ** 2))


# ------------------------------------------------------------------------------
# Parameter table
# ------------------------------------------------------------------------------

REQUIRED = {
    "corner": str, "temp_c": float, "v_tank_dc": float, "tau_s": float,
    "tank": dict, "extra_c_f": float, "switch": dict, "coupling": dict, "tail": dict,
}


def load_parameters(path):
    """The parameter table that the block simulations wrote, checked for every field."""
    try:
        with open(path) as handle:
            table = json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not a parameter table: {error}") from error
    check_parameters(table, path)
    return table


def check_parameters(table, path="parameters"):
    if not isinstance(table, dict):
        raise ModelError(f"{path}: not a parameter table")
    for key, kind in REQUIRED.items():
        if key not in table:
            raise ModelError(f"{path}: no {key}")
        value = table[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: {key} is not a number")
        elif not isinstance(value, kind):
            raise ModelError(f"{path}: {key} is not a {kind.__name__}")
    for key in ("l_h", "c_f", "g_s"):
        value = table["tank"].get(key)
        if not isinstance(value, (int, float)) or not value > 0:
            raise ModelError(f"{path}: tank {key} is missing or not positive")
    return table


def tank_from(table, extra=0.0):
    tank = table["tank"]
    return Tank(tank["l_h"], tank["c_f"] + extra, tank["g_s"], tank.get("g_slope", 0.0),
                tank.get("w_ref", 2 * math.pi * 2.44e9))


def buffer_from(table):
    entry = table.get("buffer")
    if not isinstance(entry, dict):
        raise ModelError("the parameter table has no buffer transfer")
    moved = {key[len("v_out_"):]: value for key, value in entry.items() if key.startswith("v_out_")}
    try:
        return Buffer(entry["v_in"], entry["v_out"], entry["divider"], moved, entry.get("step_v"))
    except (KeyError, TypeError) as error:
        raise ModelError(f"buffer transfer incomplete: {error}") from error


def core_from(table, split=False):
    def device(name):
        entry = table[name]
        try:
            return DeviceTable(entry["vg"], entry["vd"], entry["vs"], entry["current"])
        except KeyError as error:
            raise ModelError(f"{name} table has no {error}") from error

    tail = table["tail"]
    try:
        tail_table = TailTable(tail["vt"], tail["offsets"], tail["current"])
    except KeyError as error:
        raise ModelError(f"tail table has no {error}") from error
    return SharedTailCore(device("switch"), device("coupling"), tail_table, table["tau_s"],
                          table["v_tank_dc"], split, table.get("lag_a", 1.0), table.get("tail_c_f", 0.0))

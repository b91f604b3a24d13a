# ==============================================================================
# model.py   describing-function model of the quadrature VCO
# ==============================================================================
"""First-harmonic model of two LC tanks coupled through one shared tail.

Symbols follow the datasheet (Section 5):

    v_I(t) = A_I cos(w t)             differential voltage of the I tank
    v_Q(t) = A_Q cos(w t - phi)       Q tank, so I leads Q by phi
    Y(w)   = G + j (w C - 1 / (w L))  differential tank admittance
    Y(w) V + I_1 = 0                  balance of each tank at the fundamental

I_1 is the fundamental of (i_p - i_n) / 2, where i_p and i_n are the
currents that the core draws from the two tank nodes. The core's conduction
currents come from tables of drain current against gate, drain and source
voltage (body at vss), and its displacement currents dQ/dt from tables of
gate, drain and source charge on the same axes. Each tank node carries the
drains of its switching and coupling devices, the gate of the opposite
switching device and, through the gate resistor, the gate of one coupling
device of the other core. The tank's C comes from .ac with en low, so the
core's capacitance at that bias is taken out of the charge term. In the
shared tail, the tail node voltage v_T over the period is the one at which
the eight devices together draw the tail current, the current C_T dv_T/dt
of the rest of the node and their own source charge current. The coupling
gates follow the other tank through a first-order lag 1 / (a + j w tau), in
which a > 1 is the divider that the gate-drain charge adds.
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

def _axis_array(values, name, what):
    try:
        return np.asarray(values, float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{what} {name} is not a list of numbers") from error


class DeviceTable:
    """Drain current against absolute gate, drain and source voltage, body at vss.

    The values may carry a last axis of several quantities on the same grid,
    which are then interpolated together.
    """

    def __init__(self, vg, vd, vs, current, what="device table"):
        self.vg = _axis_array(vg, "vg", what)
        self.vd = _axis_array(vd, "vd", what)
        self.vs = _axis_array(vs, "vs", what)
        self.current = _axis_array(current, "values", what)
        for name, axis in (("vg", self.vg), ("vd", self.vd), ("vs", self.vs)):
            if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"{what} axis {name} is not rising")
        shape = (len(self.vs), len(self.vg), len(self.vd))
        if self.current.shape[:3] != shape or self.current.ndim > 4:
            raise ModelError(f"{what} is {self.current.shape}, axes give {shape}")
        if not np.all(np.isfinite(self.current)):
            raise ModelError(f"{what} holds values that are not finite")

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
        if table.ndim == 4:
            wg, wd, ws = wg[..., None], wd[..., None], ws[..., None]
        result = 0.0
        for ds, fs in ((0, 1 - ws), (1, ws)):
            for dg, fg in ((0, 1 - wg), (1, wg)):
                for dd, fd in ((0, 1 - wd), (1, wd)):
                    result = result + fs * fg * fd * table[isr + ds, ig + dg, idr + dd]
        return result


class ChargeTable:
    """Gate, drain and source charge against absolute gate, drain and source voltage, body at vss."""

    def __init__(self, vg, vd, vs, gate, drain, source):
        parts = [_axis_array(values, name, "charge table")
                 for name, values in (("gate", gate), ("drain", drain), ("source", source))]
        if len({part.shape for part in parts}) != 1:
            raise ModelError("the gate, drain and source charge tables differ in shape")
        self.table = DeviceTable(vg, vd, vs, np.stack(parts, axis=-1), "charge table")

    def __call__(self, vg, vd, vs):
        """Gate, drain and source charge, each shaped as the broadcast voltages."""
        values = self.table(vg, vd, vs)
        return values[..., 0], values[..., 1], values[..., 2]


class TailTable:
    """Tail current against the tail node voltage, for a few tail gate offsets."""

    def __init__(self, vt, offsets, current):
        self.vt = _axis_array(vt, "vt", "tail table")
        self.offsets = _axis_array(offsets, "offsets", "tail table")
        self.current = _axis_array(current, "current", "tail table")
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


def lagged(wave, mean, h, h2=0.0):
    """The fundamental about mean scaled and delayed by h, and the second harmonic by h2."""
    samples = len(wave)
    spectrum = np.fft.rfft(wave - mean)
    spectrum[1] *= h
    spectrum[2] *= h2
    spectrum[3:] = 0.0
    return mean + np.fft.irfft(spectrum, samples)


def derivative(samples, w):
    """d/dt of a periodic waveform sampled evenly over one period of angular frequency w."""
    count = np.shape(samples)[-1]
    harmonics = np.arange(count // 2 + 1)
    return np.fft.irfft(1j * w * harmonics * np.fft.rfft(samples), count)


OPPOSITE = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
# the tank node that drives each coupling gate through its resistor
DRIVER = {"ip": "qp", "in": "qn", "qp": "in", "qn": "ip"}
REST_SWING_V = 0.02
REST_W = 2 * math.pi * 2.44e9
VARACTOR_ITERATIONS = 50


class VaractorBranch:
    """A varactor behind its coupling capacitor on each tank node, gate held at v_bias on average.

    The charge through the capacitor, C_m (v_node - v_g), is the varactor's
    gate charge Q(v_g) at the channel voltage plus a constant, which the
    gate's bias resistor sets so that v_g averages v_bias.
    """

    def __init__(self, vg, vsd, gate_charge, coupling_c, v_bias, v_channel):
        self.vg = _axis_array(vg, "vg", "varactor table")
        vsd = _axis_array(vsd, "vsd", "varactor table")
        charge = _axis_array(gate_charge, "gate_charge", "varactor table")
        for name, axis in (("vg", self.vg), ("vsd", vsd)):
            if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
                raise ModelError(f"varactor table axis {name} is not rising")
        if charge.shape != (len(vsd), len(self.vg)) or not np.all(np.isfinite(charge)):
            raise ModelError(f"varactor table is {charge.shape} or not finite, axes give {(len(vsd), len(self.vg))}")
        if not coupling_c > 0:
            raise ModelError("the varactor's coupling capacitor is not positive")
        if not self.vg[0] < v_bias < self.vg[-1] or not vsd[0] <= v_channel <= vsd[-1]:
            raise ModelError(f"varactor bias {v_bias:.3f} V or channel {v_channel:.3f} V outside its table")
        row = np.clip(np.searchsorted(vsd, v_channel) - 1, 0, len(vsd) - 2)
        weight = (v_channel - vsd[row]) / (vsd[row + 1] - vsd[row])
        self.charge_curve = (1 - weight) * charge[row] + weight * charge[row + 1]
        if np.any(np.diff(self.charge_curve) <= 0):
            raise ModelError("the varactor's gate charge does not rise with its gate voltage")
        self.coupling_c = coupling_c
        self.v_bias = v_bias
        self.v_channel = v_channel
        self.held = coupling_c * self.vg + self.charge_curve

    def gate(self, v_node):
        """Gate voltage over the period for one tank node's waveform."""
        drive = self.coupling_c * np.asarray(v_node, float)
        low, high = np.min(drive) - self.held[-1], np.max(drive) - self.held[0]
        for _ in range(VARACTOR_ITERATIONS):
            middle = 0.5 * (low + high)
            gate = np.interp(drive - middle, self.held, self.vg)
            if np.mean(gate) > self.v_bias:
                low = middle
            else:
                high = middle
        return np.interp(drive - 0.5 * (low + high), self.held, self.vg)

    def charge(self, v_node):
        """Charge drawn through the coupling capacitor, up to a constant."""
        return self.coupling_c * (np.asarray(v_node, float) - self.gate(v_node))


@dataclass
class CoreCharge:
    """Charge tables of the switching and coupling devices and the bias at which the tank was fitted.

    gate_c is the wiring capacitance of one coupling gate. rest_tank_v and
    rest_tail_v are the tank and tail node voltages with en low, where the
    tank's C was fitted.
    """
    switch: ChargeTable
    coupling: ChargeTable
    gate_c: float
    rest_tank_v: float
    rest_tail_v: float
    varactor: VaractorBranch = None
    gate_r: float = 0.0

    def node_charges(self, nodes, gates, tail_node):
        """Charge on each tank node over the period, coupling gate included."""
        charge = {node: 0.0 for node in nodes}
        for node in nodes:
            vt = tail_node[node]
            gate_sw, drain_sw, _ = self.switch(nodes[OPPOSITE[node]], nodes[node], vt)
            gate_cpl, drain_cpl, _ = self.coupling(gates[node], nodes[node], vt)
            charge[node] = charge[node] + drain_sw + drain_cpl
            charge[OPPOSITE[node]] = charge[OPPOSITE[node]] + gate_sw
            # the gate resistor carries the gate's charging current from its driver
            charge[DRIVER[node]] = charge[DRIVER[node]] + gate_cpl + self.gate_c * gates[node]
        if self.varactor is not None:
            for node in nodes:
                charge[node] = charge[node] + self.varactor.charge(nodes[node])
        return charge

    def rest_gate_lag(self, w):
        """Coupling gate over its drive at rest, through the gate resistor into the gate's own capacitance."""
        step = 1e-3
        high, _, _ = self.coupling(self.rest_tank_v + step, self.rest_tank_v, self.rest_tail_v)
        low, _, _ = self.coupling(self.rest_tank_v - step, self.rest_tank_v, self.rest_tail_v)
        capacitance = float(high - low) / (2 * step) + self.gate_c
        return 1.0 / (1.0 + 1j * w * self.gate_r * capacitance)

    def rest_capacitance(self, common=False, w=REST_W):
        """Capacitance of the core at the bias of the tank fit, which the tank's fit already holds.

        The I tank is driven alone across its nodes, as in the fit, or
        (common=True, per node) both nodes of the I tank alike and those of
        the Q tank in opposition, as the second harmonic of the oscillation
        does. The coupling gates follow their drivers through the gate
        resistor. The tail node stays at its rest voltage, as it does by
        symmetry in the fits. The result is complex, C' + j C'' for a
        charge C' v + C'' v_90 with v_90 the voltage 90 degrees ahead, and
        C'' holds the gate resistors' loss.
        """
        theta = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
        swing = REST_SWING_V * np.cos(theta)
        rest = np.full(SAMPLES, self.rest_tank_v)
        if common:
            nodes = {"ip": rest + swing / 2, "in": rest + swing / 2, "qp": rest - swing / 2, "qn": rest - swing / 2}
        else:
            nodes = {"ip": rest + swing / 2, "in": rest - swing / 2, "qp": rest, "qn": rest}
        lag = self.rest_gate_lag(2 * w if common else w)
        gates = {node: lagged(nodes[DRIVER[node]], self.rest_tank_v, lag, lag) for node in nodes}
        tail_node = {node: np.full(SAMPLES, self.rest_tail_v) for node in nodes}
        charge = self.node_charges(nodes, gates, tail_node)
        if common:
            return complex(fundamental((charge["ip"] + charge["in"]) / 2) / (REST_SWING_V / 2))
        return complex(fundamental((charge["ip"] - charge["in"]) / 2) / REST_SWING_V)


class SharedTailCore:
    """Eight devices on one tail node (split=False) or two tails of half size each.

    With charge (a CoreCharge), the tank nodes draw the displacement current
    of the devices' charge less that of the core's capacitance at rest, and
    the tail node carries the devices' source charge. tail_c is then the
    rest of the tail node's capacitance. dynamics=False solves the tail node
    without any capacitance or charge.
    """

    def __init__(self, switch, coupling, tail, tau_s, v_dc, split=False, lag_a=1.0, tail_c=0.0,
                 charge=None, dynamics=True):
        self.switch = switch
        self.coupling = coupling
        self.tail = tail
        self.tau_s = tau_s
        self.v_dc = v_dc
        self.split = split
        self.lag_a = lag_a
        self.tail_c = tail_c
        self.charge = charge
        self.dynamics = dynamics
        rest = charge.rest_capacitance() if charge is not None else 0j
        self.rest_c, self.rest_loss_c = rest.real, rest.imag
        self.rest_common_c = charge.rest_capacitance(common=True).real if charge is not None else 0.0
        self.tail_node = None
        self.gates = None

    def _balance(self, branches, share, extra):
        """v_T at each phase where the branches draw the tail current plus extra."""
        shape = np.shape(branches[0][2])
        low = np.full(shape, float(self.tail.vt[0]))
        high = np.full(shape, float(self.tail.vt[-1]))
        for _ in range(40):
            middle = 0.5 * (low + high)
            drawn = sum(table(gate, drain, middle) for table, _, gate, drain in branches)
            supplied = share * self.tail(middle) + extra
            excess = drawn > supplied
            low = np.where(excess, middle, low)
            high = np.where(excess, high, middle)
        return 0.5 * (low + high)

    def _solve_tail(self, branches, share, w=None):
        """v_T at each phase, with the tail node's capacitance and the devices' source charge.

        The periodic balance drawn(v_T) = I_T(v_T) + C_T D v_T + D Q_s(v_T),
        with D the spectral derivative over one period, is solved by
        Newton's method from the balance without capacitance.
        """
        vt = self._balance(branches, share, 0.0)
        with_charge = self.charge is not None
        if w is None or not self.dynamics or not (self.tail_c or with_charge):
            return vt
        count = len(vt)
        derivative_matrix = np.array([derivative(row, w) for row in np.eye(count)]).T
        capacitance = share * self.tail_c

        def parts(v):
            drawn = sum(table(gate, drain, v) for table, _, gate, drain in branches) - share * self.tail(v)
            source = sum(charge(gate, drain, v)[2] for _, charge, gate, drain in branches) if with_charge else 0.0
            return drawn, source + capacitance * v

        step = 1e-5
        for _ in range(TAIL_ITERATIONS):
            drawn, held = parts(vt)
            error = drawn - derivative_matrix @ held
            if np.max(np.abs(error)) < 1e-9:
                return vt
            drawn_up, held_up = parts(vt + step)
            jacobian = np.diag((drawn_up - drawn) / step) - derivative_matrix * ((held_up - held) / step)
            vt = vt - np.linalg.solve(jacobian, error)
        raise ModelError("the tail node does not settle with its capacitance")

    def lag(self, w):
        """Coupling gate over its drive, 1 / (a + j w tau)."""
        return 1.0 / (self.lag_a + 1j * w * self.tau_s)

    def currents(self, waves, w):
        """Conduction current that the devices draw from each tank node."""
        h, h2 = self.lag(w), self.lag(2 * w)
        v = self.v_dc
        nodes = {"ip": waves.ip, "in": waves.in_, "qp": waves.qp, "qn": waves.qn}
        gates = {node: lagged(nodes[DRIVER[node]], v, h, h2) for node in nodes}
        charge = self.charge
        branches = {node: [(self.switch, charge and charge.switch, nodes[OPPOSITE[node]], nodes[node]),
                           (self.coupling, charge and charge.coupling, gates[node], nodes[node])]
                    for node in nodes}
        if self.split:
            groups = [("ip", "in"), ("qp", "qn")]
            share = 0.5
        else:
            groups = [("ip", "in", "qp", "qn")]
            share = 1.0
        drawn = {}
        self.tail_node = {}
        self.gates = gates
        for group in groups:
            members = [branch for node in group for branch in branches[node]]
            vt = self._solve_tail(members, share, w)
            for node in group:
                drawn[node] = sum(table(gate, drain, vt) for table, _, gate, drain in branches[node])
                self.tail_node[node] = vt
        return drawn

    def node_currents(self, waves, w):
        """Conduction and displacement current drawn from each tank node."""
        drawn = self.currents(waves, w)
        if self.charge is None:
            return drawn
        nodes = {"ip": waves.ip, "in": waves.in_, "qp": waves.qp, "qn": waves.qn}
        charge = self.charge.node_charges(nodes, self.gates, self.tail_node)
        # the rest capacitance is a floating capacitor across each tank and one from each node to ground
        for node, other in (("ip", "in"), ("qp", "qn")):
            across = nodes[node] - nodes[other]
            # the loss part of the rest charge is in quadrature with the voltage
            held = self.rest_c * across + self.rest_loss_c * lagged(across, 0.0, 1j)
            common = self.rest_common_c * ((nodes[node] + nodes[other]) / 2 - self.v_dc)
            charge[node] = charge[node] - held - common
            charge[other] = charge[other] + held - common
        return {node: drawn[node] + derivative(charge[node], w) for node in drawn}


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
    common_i: complex = 0j      # second harmonic on both nodes of each tank
    common_q: complex = 0j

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


def harmonic(samples, order):
    """Complex amplitude of the harmonic of the given order over one period."""
    count = len(samples)
    return 2.0 * np.fft.fft(samples)[order] / count


def node_waves(amp_i, amp_q, phi, v_dc, common_i=0j, common_q=0j):
    """Tank node voltages, with Re(common exp(2 j w t)) on both nodes of a tank."""
    theta = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    v_i = amp_i * np.cos(theta)
    v_q = amp_q * np.cos(theta - phi)
    c_i = np.real(common_i * np.exp(2j * theta))
    c_q = np.real(common_q * np.exp(2j * theta))
    return Waves(v_dc + c_i + v_i / 2, v_dc + c_i - v_i / 2, v_dc + c_q + v_q / 2, v_dc + c_q - v_q / 2)


def residual(x, tank_i, tank_q, core, common=None):
    """Tank balance Y V + I_1 at the fundamental, scaled by G A.

    With common (the admittance of one tank node driven together with its
    partner), x also holds the second harmonic on both nodes of each tank,
    and the balance Y_c(2 w) V_c + I_c = 0 of each tank is added, where I_c
    is the second harmonic of (i_p + i_n) / 2.
    """
    w, amp_i, amp_q, phi = x[:4]
    common_i, common_q = (complex(x[4], x[5]), complex(x[6], x[7])) if common is not None else (0j, 0j)
    waves = node_waves(amp_i, amp_q, phi, core.v_dc, common_i, common_q)
    drawn = core.node_currents(waves, w) if hasattr(core, "node_currents") else core.currents(waves, w)
    current_i = fundamental((drawn["ip"] - drawn["in"]) / 2)
    current_q = fundamental((drawn["qp"] - drawn["qn"]) / 2)
    balance_i = tank_i.admittance(w) * amp_i + current_i
    balance_q = tank_q.admittance(w) * amp_q * cmath.exp(-1j * phi) + current_q
    scale = tank_i.g_s * 0.5 * (amp_i + amp_q)
    parts = [balance_i.real, balance_i.imag, balance_q.real, balance_q.imag]
    if common is not None:
        y = common.admittance(2 * w)
        for value, plus, minus in ((common_i, "ip", "in"), (common_q, "qp", "qn")):
            balance = y * value + harmonic((drawn[plus] + drawn[minus]) / 2, 2)
            parts += [balance.real, balance.imag]
    return np.array(parts) / scale


def solve(tank_i, tank_q, core, guess=None, iterations=60, common=None):
    """Frequency, amplitudes and phase of the I-leading mode, and with common the second harmonics."""
    if guess is None:
        w = tank_i.w0
        guess = (w, 0.6, 0.6, math.pi / 2)
    unknowns = 8 if common is not None else 4
    x = np.zeros(unknowns)
    x[:min(len(guess), unknowns)] = np.array(guess, float)[:unknowns]
    steps = np.array([1e-5 * x[0], 1e-4, 1e-4, 1e-5, 1e-5, 1e-5, 1e-5, 1e-5])[:unknowns]
    # keep each step within 2 % of frequency, 0.1 V, 0.2 rad and 0.05 V
    bounds = np.array([0.02 * x[0], 0.1, 0.1, 0.2, 0.05, 0.05, 0.05, 0.05])[:unknowns]
    for _ in range(iterations):
        f0 = residual(x, tank_i, tank_q, core, common)
        if np.max(np.abs(f0)) < 1e-9:
            break
        jacobian = np.empty((unknowns, unknowns))
        for k in range(unknowns):
            probe = x.copy()
            probe[k] += steps[k]
            jacobian[:, k] = (residual(probe, tank_i, tank_q, core, common) - f0) / steps[k]
        try:
            delta = np.linalg.solve(jacobian, -f0)
        except np.linalg.LinAlgError as error:
            raise ModelError("singular tank balance") from error
        x = x + delta / max(float(np.max(np.abs(delta) / bounds)), 1.0)
        if x[1] <= 0 or x[2] <= 0:
            raise ModelError("the amplitude went negative: no oscillation")
    else:
        raise ModelError(f"no solution after {iterations} steps (residual {np.max(np.abs(f0)):.2e})")
    common_i, common_q = (complex(x[4], x[5]), complex(x[6], x[7])) if common is not None else (0j, 0j)
    waves = node_waves(x[1], x[2], x[3], core.v_dc, common_i, common_q)
    drawn = core.currents(waves, x[0])
    return Solution(x[0] / (2 * math.pi), x[1], x[2], math.degrees(x[3]), waves, drawn, common_i, common_q)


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
    # a node that the pin does not reach (the supply itself) can read the same
    # transfer with the short and the test source to the last digit
    if abs(span) < 1e-15 or abs(h_test - h_short) <= 1e-12 * max(1.0, abs(h_short)):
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


def number(table, key, what="the parameter table"):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what} has no number {key}")
    return float(value)


def common_from(table):
    """Admittance of one I tank node driven together with its partner, or None without it."""
    entry = table.get("tank_common")
    if entry is None:
        return None
    if not isinstance(entry, dict):
        raise ModelError("the common-mode tank is not a table")
    values = {key: number(entry, key, "the common-mode tank") for key in ("l_h", "c_f", "g_s", "g_slope", "w_ref")}
    if not values["l_h"] > 0 or not values["c_f"] > 0:
        raise ModelError("the common-mode tank has no positive L and C")
    return Tank(values["l_h"], values["c_f"], values["g_s"], values["g_slope"], values["w_ref"])


def varactor_bias(table):
    """The varactor gates' DC level, given alone or in the operating point."""
    if "vvar_v" in table:
        return number(table, "vvar_v")
    return number(table.get("operating"), "vvar", "the operating point")


def core_from(table, split=False, dynamics=True):
    """The core from the parameter table; the charge tables are required."""
    def built(name, make):
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise ModelError(f"the parameter table has no {name} table")
        try:
            return make(entry)
        except KeyError as error:
            raise ModelError(f"{name} table has no {error}") from error

    def device(entry):
        return DeviceTable(entry["vg"], entry["vd"], entry["vs"], entry["current"])

    def charge(entry):
        return ChargeTable(entry["vg"], entry["vd"], entry["vs"], entry["gate_charge"], entry["drain_charge"],
                           entry["source_charge"])

    tail = built("tail", lambda entry: TailTable(entry["vt"], entry["offsets"], entry["current"]))
    branch = built("varactor", lambda entry: VaractorBranch(
        entry["vg"], entry["vsd"], entry["gate_charge"], number(entry, "coupling_c_f", "the varactor table"),
        varactor_bias(table), number(table, "vtune_v")))
    core_charge = CoreCharge(built("switch", charge), built("coupling", charge), number(table, "gate_c_f"),
                             number(table, "rest_tank_v"), number(table, "rest_tail_v"), branch,
                             number(table, "gate_r_ohm"))
    return SharedTailCore(built("switch", device), built("coupling", device), tail, number(table, "tau_s"),
                          number(table, "v_tank_dc"), split, table.get("lag_a", 1.0),
                          number(table, "tail_c_f"), core_charge, dynamics)

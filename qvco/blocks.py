# ==============================================================================
# blocks.py   block simulations behind the model's parameter table
# ==============================================================================
"""Parameters of the describing-function model from block simulations.

Every deck includes the corner's header and the cell netlists that signoff
writes, so the tables come from the extracted cells where they are drawn. The
core's own device lines are copied out of the cell netlist, so the .dc and
.noise runs see the same devices, fingers and junction areas as the core.
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from qvco import measure, model, search

TANK_NODES = ("ip", "in", "qp", "qn")
OTHER_TANK = {"ip": "qp", "in": "qn", "qp": "in", "qn": "ip"}
SUPPLY_NODES = {
    "gate": "xdut.xcore.var_ip",
    "channel": "xdut.xcore.var_sd",
    "vvar": "xdut.vvar",
    "vtail": "xdut.vtail",
    "voff": "xdut.voff",
    **{f"bank{bit}": f"xdut.xbank_i.na{bit}" for bit in range(5)},
    "tail": "xdut.xcore.tail",
    "tank": "xdut.ip",
    "pin": "vtune",
    "vbuf": "xdut.vbuf",
    "vcmb": "xdut.vcmb",
    "vdd": "vdd",
}
SOURCE_TEST_OHM = 1e3
# At 1e12 the varactors' leakage moved the channel node by 0.3 V in the open
# case, and its operating point then failed at ss_cold. 1e9 is still open
# against the pin's few kohm at 20 MHz.
SOURCE_OPEN_OHM = 1e9
SOURCE_SHORT_OHM = 1e-3
STEP_V = 0.02                   # perturbation of each bias node
AC_BAND = (2.0e9, 3.0e9, 21)
TABLE_VG = (0.3, 1.9, 0.025)
TABLE_VD = (0.3, 1.9, 0.05)
TABLE_VS = (0.0, 1.4, 0.05)
TAIL_VT = (0.0, 1.2, 0.01)
VARACTOR_VG = (0.0, 1.9, 0.025)
VARACTOR_VSD = (0.0, 1.4, 0.05)
CM_MISFIT = 0.05
TAIL_OFFSETS = (-STEP_V, 0.0, STEP_V)
LAG_SWING_V = 0.3
LAG_PHASES = 8
NOISE_PHASES = 16
OFFSET_HZ = 1e6
VARACTOR_STEP_V = 0.01
# codes at 0.55 V, and tuning voltages of code 16 close enough that the
# varactor's S-shaped C(V) is followed between them
CODE_TABLE = ((8, 0.55), (24, 0.55)) + tuple((16, round(0.2 + 0.05 * k, 2)) for k in range(15))


# ------------------------------------------------------------------------------
# Core netlist
# ------------------------------------------------------------------------------

def core_lines(netlist):
    """Device and capacitor lines of qvco_core in a netlist file, keyed by their role."""
    lines = Path(netlist).read_text().splitlines()
    start, end = search.core_span(lines)
    roles = {f"switch_{node}": [] for node in TANK_NODES}
    roles.update({f"coupling_{node}": [] for node in TANK_NODES})
    roles.update({f"gate_resistor_{node}": [] for node in TANK_NODES})
    roles.update({f"varactor_{node}": [] for node in TANK_NODES})
    roles.update({"tail": [], "enable": [], "gate_wiring_ip": [], "tail_wiring": [], "varactor_cap_ip": []})
    opposite = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        kind = fields[0][0].lower()
        if kind == "x" and len(fields) > 5 and fields[5].startswith("sg13_lv_nmos"):
            drain, gate, source = fields[1:4]
            if drain in TANK_NODES and source == "tail" and gate == opposite[drain]:
                roles[f"switch_{drain}"].append(fields)
            elif drain in TANK_NODES and source == "tail" and gate == f"cg_{drain}":
                roles[f"coupling_{drain}"].append(fields)
            elif drain == "tail" and gate == "vtail":
                roles["tail"].append(fields)
            elif drain == "tail_source" and gate == "en":
                roles["enable"].append(fields)
            elif drain == source == "var_sd" and gate in (f"var_{node}" for node in TANK_NODES):
                roles[f"varactor_{gate[4:]}"].append(fields)
        elif kind == "x" and len(fields) > 3 and fields[3] == "cap_cmim" and set(fields[1:3]) == {"ip", "var_ip"}:
            roles["varactor_cap_ip"].append(fields)
        elif kind == "x" and len(fields) > 4 and fields[4] == "rppd":
            for node in TANK_NODES:
                if set(fields[1:3]) == {OTHER_TANK[node], f"cg_{node}"}:
                    roles[f"gate_resistor_{node}"].append(fields)
        elif kind == "c" and len(fields) >= 4 and "cg_ip" in fields[1:3]:
            roles["gate_wiring_ip"].append(fields)
        if kind == "c" and len(fields) >= 4 and "tail" in fields[1:3]:
            roles["tail_wiring"].append(fields)
    missing = [role for role, found in roles.items() if not found and "wiring" not in role]
    if missing:
        raise search.RunError(f"qvco_core lacks {', '.join(missing)}")
    return roles


def capacitance(text):
    """A SPICE capacitance such as 1.2f or 3.1e-15, in farads."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError) as error:
        raise search.RunError(f"capacitance {text!r} not understood") from error


def renamed(fields, mapping, prefix):
    """One instance line with its nodes mapped and its name suffixed."""
    kind = fields[0][0].lower()
    if kind == "c":
        count = 2
    elif fields[4:5] == ["rppd"] or fields[3:4] == ["cap_cmim"]:
        count = 3 if fields[4:5] == ["rppd"] else 2
    else:
        count = 4
    nodes = [mapping.get(node, node) for node in fields[1:1 + count]]
    return " ".join([f"{fields[0]}_{prefix}"] + nodes + fields[1 + count:])


def instance_lines(role_lines, mapping, prefix):
    return [renamed(fields, mapping, f"{prefix}{k}") for k, fields in enumerate(role_lines)]


# ------------------------------------------------------------------------------
# Output of the control sections
# ------------------------------------------------------------------------------

VALUE = re.compile(r"^model_value\s+(\S+)\s+(\S+)\s*$")


def read_values(folder):
    """The 'model_value NAME NUMBER' lines that a deck echoed."""
    values = {}
    for line in (folder / "run.log").read_text().splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise search.RunError(f"{folder}: unparsed value line {line!r}") from error
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise search.RunError(f"the block run printed no {', '.join(missing)}")
    return [values[name] for name in names]


def echo(name, expression):
    return f"let model_x = {expression}\necho \"model_value {name} $&model_x\""


def admittance_rows(path):
    """Frequency, real and imaginary columns of an admittance that an .ac wrote, five rows or more."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise search.RunError(f"{path}: {error}") from error
    if rows.shape[0] < 5 or rows.shape[1] != 3:
        raise search.RunError(f"{path}: expected frequency, real and imaginary columns")
    return rows


def fit_lc(path, w_ref, what):
    """C, L, G and dG/d(w/w_ref) of an admittance G + j(wC - 1/(wL)) that an .ac wrote, and its misfit."""
    rows = admittance_rows(path)
    x = 2 * math.pi * rows[:, 0] / w_ref
    (a, b), *_ = np.linalg.lstsq(np.column_stack([x, -1 / x]), rows[:, 2], rcond=None)
    slope, intercept = np.polyfit(x - 1.0, rows[:, 1], 1)
    if not a > 0 or not b > 0:
        raise search.RunError(f"{path}: the {what} fit gives no positive L and C")
    misfit = np.max(np.abs(a * x - b / x - rows[:, 2])) / np.max(np.abs(rows[:, 2]))
    return {"c_f": float(a / w_ref), "l_h": float(1 / (b * w_ref)), "g_s": float(intercept),
            "g_slope": float(slope), "w_ref": w_ref}, misfit


def fit_admittance(path):
    """The differential tank from an .ac of 1/(v(ip)-v(in))."""
    tank, _ = fit_lc(path, 2 * math.pi * 2.44e9, "tank")
    if not 0.9 * search.COIL_NH * 1e-9 < tank["l_h"] < 1.1 * search.COIL_NH * 1e-9:
        raise search.RunError(f"{path}: fitted coil {tank['l_h'] * 1e9:.3f} nH, not {search.COIL_NH} nH")
    return tank


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

AC_TANK = f"ac lin {AC_BAND[2]} {AC_BAND[0]:g} {AC_BAND[1]:g}" + """
let ydiff = 1/(v(xdut.ip)-v(xdut.in))
let yreal = real(ydiff)
let yimag = imag(ydiff)
wrdata {name}.txt yreal yimag"""


def tank_codes(corner):
    """Tank admittance with en low at a few codes and tuning voltages, in one run."""
    control = ["set wr_singlescale", "set wr_vecnames", "op",
               echo("vvar", "v(xdut.vvar)"), echo("voff", "v(xdut.voff)"), echo("vtail", "v(xdut.vtail)")]
    for code, vtune in CODE_TABLE:
        control += [f"alterparam code = {code}", f"alterparam vtune_v = {vtune}", "reset",
                    AC_TANK.format(name=f"code{code}_vt{vtune:g}")]
    text = corner.deck("tank admittance at several codes", 16, 0.55, "\n".join(control), en_low=1,
                       extra_lines=["Itest xdut.in xdut.ip dc 0 ac 1"])
    folder = corner.run(text, "model_tank_codes")
    tanks = {(code, vtune): fit_admittance(folder / f"code{code}_vt{vtune:g}.txt")
             for code, vtune in CODE_TABLE}
    values = read_values(folder)
    return tanks, dict(zip(("vvar", "voff", "vtail"), need(values, "vvar", "voff", "vtail")))


def tank_point(corner, code, vtune, side_um):
    """Tank at one code and tuning voltage with en low, without and with the IQ capacitor."""
    extra = ["Itest xdut.in xdut.ip dc 0 ac 1",
             search.mim_line("XCextra", "xdut.ip", "extra_node", side_um),
             "Rextra extra_node xdut.in 1e12"]
    control = ["set wr_singlescale", "set wr_vecnames", "op", echo("vtail", "v(xdut.vtail)"),
               AC_TANK.format(name="nominal"), "alter rextra = 1e-3", AC_TANK.format(name="extra")]
    text = corner.deck(f"tank at code {code}", code, vtune, "\n".join(control), en_low=1, extra_lines=extra)
    folder = corner.run(text, f"model_tank_code{code}")
    nominal = fit_admittance(folder / "nominal.txt")
    loaded = fit_admittance(folder / "extra.txt")
    vtail = need(read_values(folder), "vtail")[0]
    return nominal, loaded["c_f"] - nominal["c_f"], vtail


CM_BAND = (3.5e9, 6.5e9, 31)
CM_REFERENCE_HZ = 4.88e9
AC_COMMON = """ac lin {points} {start:g} {stop:g}
let ycommon = 1/v(xdut.ip)
let yreal = real(ycommon)
let yimag = imag(ycommon)
wrdata common.txt yreal yimag"""


def fit_common_mode(path):
    """One I tank node driven together with its partner, about twice the carrier."""
    common, misfit = fit_lc(path, 2 * math.pi * CM_REFERENCE_HZ, "common-mode")
    if misfit > CM_MISFIT:
        raise search.RunError(f"{path}: the common-mode admittance departs from G + j(wC - 1/(wL)) by {misfit:.3f}")
    return common


def tank_common_mode(corner, code, vtune):
    """Admittance of one I tank node near twice the carrier, en low, with both nodes driven alike.

    The Q tank is driven in opposition, as the second harmonic of the
    oscillation drives it, so that the tail and the varactors' channel node
    stay quiet.
    """
    control = ["set wr_singlescale", "set wr_vecnames",
               AC_COMMON.format(points=CM_BAND[2], start=CM_BAND[0], stop=CM_BAND[1])]
    sources = [f"Icommon_{node} 0 xdut.{node} dc 0 ac 1 {0 if node[0] == 'i' else 180}" for node in TANK_NODES]
    text = corner.deck(f"tank common mode at code {code}", code, vtune, "\n".join(control), en_low=1,
                       extra_lines=sources)
    folder = corner.run(text, f"model_common_code{code}")
    return fit_common_mode(folder / "common.txt")


def grid(spec):
    start, stop, step = spec
    return np.round(np.arange(start, stop + step / 2, step), 6)


# Terminal capacitances dQx/dVy of one device from the kit model's operating
# point values, as sums of (value, sign). The intrinsic off-diagonal values
# are given as -dQx/dVy, and the overlap and junction parts come apart.
CAPACITANCE_TERMS = {
    "gg": (("cgg", 1), ("cgsol", 1), ("cgdol", 1)),
    "gd": (("cgd", -1), ("cgdol", -1)),
    "gs": (("cgs", -1), ("cgsol", -1)),
    "dg": (("cdg", -1), ("cgdol", -1)),
    "dd": (("cdd", 1), ("cgdol", 1), ("cjd", 1)),
    "ds": (("cds", -1),),
    "sg": (("csg", -1), ("cgsol", -1)),
    "sd": (("csd", -1),),
    "ss": (("css", 1), ("cgsol", 1), ("cjs", 1)),
}
TERMINALS = {"g": "gate", "d": "drain", "s": "source"}
CHARGE_MISMATCH = 0.05
CHARGE_CHECK_V = 0.1
AC_CHECK_TOLERANCE = 0.03
AC_CHECK_SOURCES = {"g": "vg_dev", "d": "vd_sw", "s": "vs_dev"}
CHECK_POINTS = {"on": lambda vdd: vdd, "off": lambda vdd: 0.3}


def device_path(fields, prefix):
    """The kit model's device inside one renamed instance, for its operating point values."""
    return f"@n.{fields[0].lower()}_{prefix}.nsg13_lv_nmos"


def capacitance_lines(role_lines, prefix, role):
    """Lines that sum the terminal capacitances of a role's instances into c_ROLE_XY vectors."""
    paths = [device_path(fields, f"{prefix}{k}") for k, fields in enumerate(role_lines)]
    saved = [f"{path}[{name}]" for path in paths for name in sorted({n for terms in CAPACITANCE_TERMS.values()
                                                                       for n, _ in terms})]
    lines = []
    for pair, terms in CAPACITANCE_TERMS.items():
        parts = [f"{'+' if sign > 0 else '-'} {path}[{name}]" for path in paths for name, sign in terms]
        lines.append(f"let c_{role}_{pair} = 0 {' '.join(parts)}")
    return saved, lines


def cumulative(values, axis, along):
    """Trapezoidal integral of values along one axis of the grid, zero at its first point."""
    steps = np.diff(axis)
    moved = np.moveaxis(values, along, -1)
    areas = 0.5 * (moved[..., 1:] + moved[..., :-1]) * steps
    total = np.concatenate([np.zeros(moved.shape[:-1] + (1,)), np.cumsum(areas, axis=-1)], axis=-1)
    return np.moveaxis(total, -1, along)


def capacitance_check(vdd, sums):
    """Control lines that echo the capacitances from the kit's values and from .ac at two bias points.

    The .ac rows are the drain of each device and the two gates together,
    driven from each terminal in turn at 2.44 GHz, with the devices on and
    with them off.
    """
    control = []
    for point, gate in CHECK_POINTS.items():
        control += [f"alter vg_dev dc = {gate(vdd):.6f}", f"alter vd_sw dc = {vdd:.6f}", "alter vs_dev dc = 0.3",
                    "op"] + sums
        for y in AC_CHECK_SOURCES:
            control += [echo(f"op_{point}_switch_d{y}", f"c_switch_d{y}"),
                        echo(f"op_{point}_coupling_d{y}", f"c_coupling_d{y}"),
                        echo(f"op_{point}_gate_g{y}", f"c_switch_g{y} + c_coupling_g{y}")]
        control.append("destroy")
        for y, source in AC_CHECK_SOURCES.items():
            w = "(2*pi*2.44e9)"
            control += [f"alter {source} ac = 1", "ac lin 1 2.44e9 2.44e9",
                        echo(f"ac_{point}_switch_d{y}", f"imag(i(vm_sw))/{w}"),
                        echo(f"ac_{point}_coupling_d{y}", f"imag(i(vm_cpl))/{w}"),
                        echo(f"ac_{point}_gate_g{y}", f"-imag(i(vg_dev))/{w}"), "destroy", f"alter {source} ac = 0"]
    return control


def check_capacitances(values):
    """The kit's capacitances must match .ac at the check points.

    The gate resistance delays the drain current of a conducting device,
    which .ac shows as a capacitance of up to a fifth of the drain's own
    from each terminal. That part sums to zero over the terminals, so with
    the devices on only the gate row and the drain row's sum are compared,
    and the drain row entry by entry with the devices off.
    """
    def row(point, name):
        return ({y: need(values, f"ac_{point}_{name}{y}")[0] for y in AC_CHECK_SOURCES},
                {y: need(values, f"op_{point}_{name}{y}")[0] for y in AC_CHECK_SOURCES})

    def compare(label, composed, measured, scale):
        if not abs(composed - measured) <= AC_CHECK_TOLERANCE * scale:
            raise search.RunError(f"capacitance {label}: {composed * 1e15:.2f} fF from the model's values, "
                                  f"{measured * 1e15:.2f} fF from .ac")

    for point in CHECK_POINTS:
        for name in ("switch_d", "coupling_d", "gate_g"):
            measured, composed = row(point, name)
            scale = max(abs(value) for value in measured.values())
            if name == "gate_g" or point == "off":
                for y in AC_CHECK_SOURCES:
                    compare(f"{point} {name}{y}", composed[y], measured[y], scale)
            else:
                compare(f"{point} {name} sum", sum(composed.values()), sum(measured.values()), scale)


def charge_tables(vg, vd, vs, caps):
    """Gate, drain and source charge on the (vs, vg, vd) grid from the terminal capacitances.

    Each charge is integrated from the corner of lowest vs and vg and highest
    vd, along vs, then vg, then down vd. The path keeps the drain above the
    source, because the kit model gives the values of a reversed device for
    its swapped terminals. The charge's slope along vg and vs must then match
    the capacitances everywhere with the drain above the source, or the
    capacitances are not those of one charge and the tables are refused.
    """
    charges, worst = {}, 0.0
    region = (vd[None, None, :] >= vs[:, None, None] + CHARGE_CHECK_V) & np.ones((1, len(vg), 1), bool)
    for x, name in TERMINALS.items():
        down = cumulative(caps[f"{x}d"], vd, 2)
        charge = (cumulative(caps[f"{x}s"][:, 0, -1], vs, 0)[:, None, None]
                  + cumulative(caps[f"{x}g"][:, :, -1], vg, 1)[:, :, None]
                  + down - down[:, :, -1:])
        for y, axis, along in (("g", vg, 1), ("s", vs, 0)):
            slope = np.gradient(charge, axis, axis=along, edge_order=2)
            wanted = caps[f"{x}{y}"]
            scale = np.sqrt(np.mean(wanted[region] ** 2)) + 1e-18
            worst = max(worst, float(np.sqrt(np.mean((slope - wanted)[region] ** 2)) / scale))
        charges[f"{name}_charge"] = charge
    if worst > CHARGE_MISMATCH:
        raise search.RunError(f"the device capacitances are not those of one charge (mismatch {worst:.3f})")
    return charges, worst


def device_tables(corner, roles, vtail):
    """Current and charge tables of one switching and one coupling device, the tail current and the gate lag."""
    vdd = corner.vdd
    lines = []
    # switching and coupling devices of node ip, drains on one swept source
    lines += instance_lines(roles["switch_ip"], {"ip": "d_sw", "in": "g_dev", "tail": "s_dev", "vss": "0"}, "sw")
    lines += instance_lines(roles["coupling_ip"], {"ip": "d_cpl", "cg_ip": "g_dev", "tail": "s_dev", "vss": "0"},
                            "cpl")
    lines += ["Vd_sw d_sw_source 0 dc 1.2", "Vm_sw d_sw_source d_sw dc 0",
              "Ed_cpl d_cpl_source 0 d_sw_source 0 1", "Vm_cpl d_cpl_source d_cpl dc 0",
              "Vg_dev g_dev 0 dc 1.2", "Vs_dev s_dev 0 dc 0"]
    # tail and its enable switch
    lines += instance_lines(roles["tail"], {"tail": "t_drain", "vtail": "t_gate", "tail_source": "t_source",
                                            "vss": "0"}, "tail")
    lines += instance_lines(roles["enable"], {"tail_source": "t_source", "en": "t_enable", "vss": "0"}, "en")
    lines += [f"Vt_gate t_gate 0 dc {vtail:.6f}", f"Vt_enable t_enable 0 dc {vdd:.6f}",
              "Vt_drain t_drain 0 dc 0.3 ac 1"]
    # balanced core for the tail node at rest, with en high and with en low
    for tag, enable in (("b", "t_enable"), ("r", "r_enable")):
        balanced = {"ip": "b_tank", "in": "b_tank", "qp": "b_tank", "qn": "b_tank", "cg_ip": "b_tank",
                    "tail": f"{tag}_tail", "vtail": "t_gate", "tail_source": f"{tag}_source", "en": enable,
                    "vss": "0"}
        for copy, node in enumerate(TANK_NODES):
            lines += instance_lines(roles["switch_ip"], balanced, f"{tag}sw{copy}")
            lines += instance_lines(roles["coupling_ip"], balanced, f"{tag}cpl{copy}")
        lines += instance_lines(roles["tail"], balanced, f"{tag}tail")
        lines += instance_lines(roles["enable"], balanced, f"{tag}en")
    lines += [f"Vb_tank b_tank 0 dc {vdd:.6f}", "Ib_tail 0 b_tail dc 0 ac 1", "Vr_enable r_enable 0 dc 0"]
    # gate lag: the coupling gate resistor and device of node ip, with the gate's wiring
    lag = {"qp": "l_drive", "cg_ip": "l_gate", "ip": "l_drain", "tail": "l_source", "vss": "0"}
    lines += instance_lines(roles["gate_resistor_ip"], lag, "lr")
    lines += instance_lines(roles["coupling_ip"], lag, "lcpl")
    lines += [f"Clag{k} l_gate 0 {fields[3]}" for k, fields in enumerate(roles["gate_wiring_ip"])]
    # the drain is the other tank, 90 degrees ahead of the drive in the I-leading mode
    lines += [f"Vl_drive l_drive 0 dc {vdd:.6f} ac 1", f"Vl_drain l_drain 0 dc {vdd:.6f} ac 1 90",
              "Vl_source l_source 0 dc 0.3"]
    # varactor of node ip on swept sources, and its coupling capacitor alone
    lines += instance_lines(roles["varactor_ip"], {"var_sd": "v_channel", "var_ip": "v_gate", "vss": "0"}, "var")
    lines += instance_lines(roles["varactor_cap_ip"], {"ip": "m_drive", "var_ip": "0"}, "mim")
    lines += ["Vv_gate v_gate 0 dc 0.7", "Vv_channel v_channel 0 dc 0.5", "Vm_drive m_drive 0 dc 0 ac 1"]
    # coupling gate resistor alone
    lines += instance_lines(roles["gate_resistor_ip"], {"qp": "r_drive", "cg_ip": "r_end", "vss": "0"}, "res")
    lines += [f"Vr_drive r_drive 0 dc {vdd:.6f} ac 1", f"Vr_end r_end 0 dc {vdd:.6f}"]
    varactor_paths = [device_path(fields, f"var{k}") for k, fields in enumerate(roles["varactor_ip"])]
    saved_var = [f"{path}[{name}]" for path in varactor_paths for name in ("cgg", "cgsol", "cgdol")]
    varactor_sum = "let c_varactor = 0 " + " ".join(f"+ {path}[{name}]" for path in varactor_paths
                                                   for name in ("cgg", "cgsol", "cgdol"))

    saved_sw, caps_sw = capacitance_lines(roles["switch_ip"], "sw", "switch")
    saved_cpl, caps_cpl = capacitance_lines(roles["coupling_ip"], "cpl", "coupling")
    columns = [f"c_{role}_{pair}" for role in ("switch", "coupling") for pair in CAPACITANCE_TERMS]
    vs_values = grid(TABLE_VS)
    control = ["set wr_singlescale", "set wr_vecnames", "save all " + " ".join(saved_sw + saved_cpl + saved_var), "op",
               echo("tail_rest", "v(b_tail)"), echo("rest_tail", "v(r_tail)"),
               "let rest = v(b_tail)", "alter vl_source dc = $&rest", "alter vt_drain dc = $&rest",
               # the tail node's capacitance at twice the carrier, where it swings
               "ac lin 1 4.88e9 4.88e9", echo("tail_c", "imag(1/v(b_tail))/(2*pi*4.88e9)"),
               echo("tail_own_c", "-imag(i(vt_drain))/(2*pi*4.88e9)"), "destroy"]
    control += capacitance_check(vdd, caps_sw + caps_cpl)
    control += ["ac lin 1 2.44e9 2.44e9", echo("varactor_cap", "-imag(i(vm_drive))/(2*pi*2.44e9)"),
                echo("gate_r", "1/real(i(vr_end))"), "destroy",
                f"dc vv_gate {VARACTOR_VG[0]} {VARACTOR_VG[1]} {VARACTOR_VG[2]} "
                f"vv_channel {VARACTOR_VSD[0]} {VARACTOR_VSD[1]} {VARACTOR_VSD[2]}",
                "let gate = v(v_gate)", "let channel = v(v_channel)", varactor_sum,
                "wrdata varactor.txt gate channel c_varactor", "destroy"]
    for k, vs in enumerate(vs_values):
        control += [f"alter vs_dev dc = {vs:g}",
                    f"dc vg_dev {TABLE_VG[0]} {TABLE_VG[1]} {TABLE_VG[2]} vd_sw {TABLE_VD[0]} {TABLE_VD[1]} {TABLE_VD[2]}",
                    "let i_switch = i(vm_sw)", "let i_coupling = i(vm_cpl)",
                    "let gate = v(g_dev)", "let drain = v(d_sw)"] + caps_sw + caps_cpl + [
                    f"wrdata devices_{k}.txt gate drain i_switch i_coupling {' '.join(columns)}", "destroy"]
    for k, offset in enumerate(TAIL_OFFSETS):
        control += [f"alter vt_gate dc = {vtail + offset:.6f}",
                    f"dc vt_drain {TAIL_VT[0]} {TAIL_VT[1]} {TAIL_VT[2]}",
                    "let i_tail = -i(vt_drain)", f"wrdata tail_{k}.txt i_tail", "destroy"]
    for k in range(LAG_PHASES):
        bias = vdd + LAG_SWING_V * math.cos(2 * math.pi * k / LAG_PHASES)
        control += [f"alter vl_drive dc = {bias:.6f}", "ac lin 1 2.44e9 2.44e9",
                    echo(f"lag_re_{k}", "real(v(l_gate))"), echo(f"lag_im_{k}", "imag(v(l_gate))"), "destroy"]
    text = "\n".join(["core device tables", f".include {corner.header}"] + lines
                     + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])
    folder = corner.run(text, "model_devices")
    values = read_values(folder)
    check_capacitances(values)

    vg, vd = grid(TABLE_VG), grid(TABLE_VD)
    shape3 = (len(vs_values), len(vg), len(vd))
    switch = np.empty(shape3)
    coupling = np.empty_like(switch)
    caps = {column: np.empty(shape3) for column in columns}
    for k in range(len(vs_values)):
        data = measure_table(folder / f"devices_{k}.txt", ("gate", "drain", "i_switch", "i_coupling") + tuple(columns))
        if len(data["gate"]) != len(vg) * len(vd):
            raise search.RunError(f"device table {k} has {len(data['gate'])} points, not {len(vg) * len(vd)}")
        # the first source (gate) sweeps fastest
        shape = (len(vd), len(vg))
        if not np.allclose(data["gate"].reshape(shape)[0], vg, atol=1e-6):
            raise search.RunError("device table gate axis out of order")
        switch[k] = data["i_switch"].reshape(shape).T
        coupling[k] = data["i_coupling"].reshape(shape).T
        for column in columns:
            caps[column][k] = data[column].reshape(shape).T
    entries = {}
    for role, current in (("switch", switch), ("coupling", coupling)):
        role_caps = {pair: caps[f"c_{role}_{pair}"] for pair in CAPACITANCE_TERMS}
        charges, _ = charge_tables(vg, vd, vs_values, role_caps)
        entries[role] = {"vg": vg.tolist(), "vd": vd.tolist(), "vs": vs_values.tolist(), "current": current.tolist()}
        entries[role].update({name: charge.tolist() for name, charge in charges.items()})
    vt = grid(TAIL_VT)
    tail = np.array([measure_table(folder / f"tail_{k}.txt", ("i_tail",))["i_tail"]
                     for k in range(len(TAIL_OFFSETS))])
    if tail.shape[1] != len(vt):
        raise search.RunError("tail table length does not match its sweep")
    gains = [complex(*need(values, f"lag_re_{k}", f"lag_im_{k}")) for k in range(LAG_PHASES)]
    inverse = 1 / complex(np.mean(gains))
    tau = inverse.imag / (2 * math.pi * 2.44e9)
    wiring = sum(capacitance(fields[3]) for fields in roles["tail_wiring"])
    varactor = varactor_table(folder / "varactor.txt", need(values, "varactor_cap")[0])
    return dict(entries, **{
        "tail": {"vt": vt.tolist(), "offsets": list(TAIL_OFFSETS), "current": tail.tolist()},
        "tau_s": tau,
        "lag_a": inverse.real,
        "tail_rest_v": need(values, "tail_rest")[0],
        # the eight core devices' share of the tail node is in their charge tables
        "tail_c_f": need(values, "tail_own_c")[0] + wiring,
        "tail_node_c_f": need(values, "tail_c")[0] + wiring,
        "gate_c_f": sum(capacitance(fields[3]) for fields in roles["gate_wiring_ip"]),
        "gate_r_ohm": need(values, "gate_r")[0],
        "rest_tank_v": vdd,
        "rest_tail_v": need(values, "rest_tail")[0],
        "varactor": varactor,
    })


def varactor_table(path, coupling_c):
    """Gate charge of one varactor against gate and channel voltage, with its coupling capacitor."""
    data = measure_table(path, ("gate", "channel", "c_varactor"))
    gate, channel = grid(VARACTOR_VG), grid(VARACTOR_VSD)
    if len(data["gate"]) != len(gate) * len(channel):
        raise search.RunError(f"varactor table has {len(data['gate'])} points, not {len(gate) * len(channel)}")
    shape = (len(channel), len(gate))
    if not np.allclose(data["gate"].reshape(shape)[0], gate, atol=1e-6):
        raise search.RunError("varactor table gate axis out of order")
    capacitance_table = data["c_varactor"].reshape(shape)
    if not np.all(capacitance_table > 0) or not coupling_c > 0:
        raise search.RunError("the varactor or its coupling capacitor has no positive capacitance")
    charge = cumulative(capacitance_table, gate, 1)
    return {"vg": gate.tolist(), "vsd": channel.tolist(), "gate_charge": charge.tolist(), "coupling_c_f": coupling_c}


def measure_table(path, names):
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
        header = path.read_text().split("\n", 1)[0].split()
    except (OSError, ValueError) as error:
        raise search.RunError(f"{path}: {error}") from error
    result = {}
    for name in names:
        if name not in header:
            raise search.RunError(f"{path}: no column {name}")
        result[name] = rows[:, header.index(name)]
    return result


BUFFER_SWEEP = (-1.0, 1.0, 0.01)
BUFFER_CASES = ("nominal", "vdd", "bias", "cm")


def supply_transfer(corner, code, vtune, correction=()):
    """Operating point with en high, the 20 MHz transfer from vdd to each node, and a buffer's transfer.

    A copy of the buffer on copies of vcmb and vbuf gives the divider from
    its input pins to its gates at 2.44 GHz, and buffer_transfer the static
    transfer from its gates at the operating point.
    """
    extra = ["Vbuf_dvdd buf_dvdd 0 dc 0", "Vbuf_dbias buf_dbias 0 dc 0", "Vbuf_dcm buf_dcm 0 dc 0",
             "Bbuf_vdd buf_vdd 0 v = v(vdd) + v(buf_dvdd)",
             "Bbuf_bias buf_bias 0 v = v(xdut.vbuf) + v(buf_dbias)",
             "Bbuf_cm buf_cm 0 v = v(xdut.vcmb) + v(buf_dcm)",
             "xbuf_ac div_inp div_inn div_outp div_outn buf_cm buf_bias buf_vdd 0 qvco_buffer",
             "Vdiv_inp div_inp 0 dc 1.2 ac 0", "Vdiv_inn div_inn 0 dc 1.2 ac 0"] + list(correction)
    control = ["op"]
    for name, node in SUPPLY_NODES.items():
        control.append(echo(f"dc_{name}", f"v({node})"))
    control.append("alter @vsupply[acmag] = 1")
    for label, ohm in (("short", SOURCE_SHORT_OHM), ("test", SOURCE_TEST_OHM), ("open", SOURCE_OPEN_OHM)):
        control += [f"alter rtune = {ohm:g}", f"ac lin 1 {search.RIPPLE_HZ:g} {search.RIPPLE_HZ:g}"]
        for name, node in SUPPLY_NODES.items():
            control += [echo(f"h_{label}_{name}_re", f"real(v({node}))"),
                        echo(f"h_{label}_{name}_im", f"imag(v({node}))")]
        control.append("destroy")
    control += [f"alter rtune = {SOURCE_TEST_OHM:g}", "alter @vsupply[acmag] = 0",
                "alter @vdiv_inp[acmag] = 0.5", "alter @vdiv_inn[acmag] = -0.5",
                "ac lin 1 2.44e9 2.44e9",
                echo("divider", "abs(v(xbuf_ac.gp) - v(xbuf_ac.gn))"), "destroy"]
    text = corner.deck(f"supply transfer at code {code}", code, vtune, "\n".join(control), extra_lines=extra)
    folder = corner.run(text, f"model_supply_code{code}")
    values = read_values(folder)
    transfers = {}
    for name in SUPPLY_NODES:
        transfers[name] = {label: list(need(values, f"h_{label}_{name}_re", f"h_{label}_{name}_im"))
                           for label in ("short", "test", "open")}
    operating = {name: need(values, f"dc_{name}")[0] for name in SUPPLY_NODES}
    buffer = buffer_transfer(corner, code, operating)
    buffer["divider"] = need(values, "divider")[0]
    return transfers, operating, buffer


def buffer_transfer(corner, code, operating):
    """Static transfer of a buffer from its forced gates, nominal and with vdd, vbuf and vcmb moved.

    The buffer runs alone on the operating point's bias voltages. Swept in
    the whole circuit, every point solved the oscillator's operating point
    again, which found no solution with the varactor gates at vdd.
    """
    lines = ["buffer transfer", f".include {corner.header}", f".include {corner.netlist}",
             "Vbuf_dvdd buf_dvdd 0 dc 0", "Vbuf_dbias buf_dbias 0 dc 0", "Vbuf_dcm buf_dcm 0 dc 0",
             f"Bbuf_vdd buf_vdd 0 v = {operating['vdd']:.9g} + v(buf_dvdd)",
             f"Bbuf_bias buf_bias 0 v = {operating['vbuf']:.9g} + v(buf_dbias)",
             f"Bbuf_cm buf_cm 0 v = {operating['vcmb']:.9g} + v(buf_dcm)",
             "xbuf_static buf_inp buf_inn buf_outp buf_outn buf_cm buf_bias buf_vdd 0 qvco_buffer",
             "Vbuf_inp buf_inp 0 dc 1.2", "Vbuf_inn buf_inn 0 dc 1.2", "Vbuf_diff buf_diff 0 dc 0",
             "Bbuf_gp xbuf_static.gp 0 v = v(buf_cm) + v(buf_diff) / 2",
             "Bbuf_gn xbuf_static.gn 0 v = v(buf_cm) - v(buf_diff) / 2",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for name in BUFFER_CASES:
        if name != "nominal":
            lines.append(f"alter vbuf_d{name} dc = {STEP_V}")
        lines += [f"dc vbuf_diff {BUFFER_SWEEP[0]} {BUFFER_SWEEP[1]} {BUFFER_SWEEP[2]}",
                  "let out = v(buf_outp) - v(buf_outn)", f"wrdata buffer_{name}.txt out", "destroy"]
        if name != "nominal":
            lines.append(f"alter vbuf_d{name} dc = 0")
    folder = corner.run("\n".join(lines + [".endc", ".end", ""]), f"model_buffer_code{code}")
    sweep = grid(BUFFER_SWEEP)
    buffer = {"v_in": sweep.tolist(), "step_v": STEP_V}
    for name in BUFFER_CASES:
        output = measure_table(folder / f"buffer_{name}.txt", ("out",))["out"]
        if len(output) != len(sweep):
            raise search.RunError(f"buffer transfer has {len(output)} points, not {len(sweep)}")
        buffer["v_out" if name == "nominal" else f"v_out_{name}"] = output.tolist()
    return buffer


VARACTOR_PHASES = 16


def varactor_average(corner, roles, gate_v, channel_v, swing_v):
    """Change of one varactor's 20 MHz capacitance matrix from rest to its oscillating average.

    A bias move far slower than the carrier changes the mean charge by the
    small-signal capacitance averaged over the carrier's swing, which an .ac
    at the operating point does not see. The matrix holds the gate and
    channel rows and columns, C[i][j] = dQ_i / dV_j, body at vss.
    """
    lines = instance_lines(roles["varactor_ip"], {"var_sd": "va_s", "var_ip": "va_g", "vss": "0"}, "va")
    lines += [f"Vva_g va_g 0 dc {gate_v:.6f} ac 0", f"Vva_s va_s 0 dc {channel_v:.6f} ac 0"]
    omega = 2 * math.pi * search.RIPPLE_HZ
    control = []
    biases = [("rest", gate_v)] + [(str(k), gate_v + swing_v * math.cos(2 * math.pi * k / VARACTOR_PHASES))
                                   for k in range(VARACTOR_PHASES)]
    for label, bias in biases:
        control.append(f"alter vva_g dc = {bias:.6f}")
        for drive, other in (("g", "s"), ("s", "g")):
            control += [f"alter @vva_{drive}[acmag] = 1", f"alter @vva_{other}[acmag] = 0",
                        f"ac lin 1 {search.RIPPLE_HZ:g} {search.RIPPLE_HZ:g}",
                        echo(f"c_g{drive}_{label}", f"imag(-i(vva_g))/{omega:.6e}"),
                        echo(f"c_s{drive}_{label}", f"imag(-i(vva_s))/{omega:.6e}"), "destroy"]
    text = "\n".join(["varactor average capacitance", f".include {corner.header}"] + lines
                     + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])
    values = read_values(corner.run(text, "model_varactor"))

    def matrix(label):
        return np.array([[need(values, f"c_{row}{column}_{label}")[0] for column in "gs"] for row in "gs"])

    average = np.mean([matrix(str(k)) for k in range(VARACTOR_PHASES)], axis=0)
    return (average - matrix("rest")).tolist()


def varactor_correction(delta):
    """Lines that add a capacitance matrix change to each varactor of the top level.

    The symmetric part is three capacitors. The rest, d = (C_gs - C_sg) / 2,
    is a transcapacitance made of a copy of the controlling node, a
    capacitor into a sensing source and a current-controlled current source.
    """
    (c_gg, c_gs), (c_sg, c_ss) = delta
    across = -(c_gs + c_sg) / 2
    odd = (c_gs - c_sg) / 2
    channel = "xdut.xcore.var_sd"
    lines = []
    for node in TANK_NODES:
        gate = f"xdut.xcore.var_{node}"
        lines += [f"Cvc_a_{node} {gate} {channel} {across:.6e}",
                  f"Cvc_g_{node} {gate} 0 {c_gg - across:.6e}",
                  f"Cvc_s_{node} {channel} 0 {c_ss - across:.6e}"]
        if odd:
            sign = 1 if odd > 0 else -1
            for into, source, tag in ((gate, channel, "g"), (channel, gate, "s")):
                lines += [f"Evc_{tag}_{node} vc_{tag}_{node} 0 {source} 0 1",
                          f"Cvc_t{tag}_{node} vc_{tag}_{node} vc_m{tag}_{node} {abs(odd):.6e}",
                          f"Vvc_m{tag}_{node} vc_m{tag}_{node} 0 dc 0",
                          f"Fvc_{tag}_{node} {into} 0 Vvc_m{tag}_{node} {sign if tag == 'g' else -sign}"]
    return lines


def device_noise(corner, roles, solution, core, vtail, f_hz):
    """Drain noise current density of the ip switching and coupling devices and the tail, over one period."""
    lines = []
    lines += instance_lines(roles["switch_ip"], {"ip": "d_sw", "in": "g_sw", "tail": "s_sw", "vss": "0"}, "sw")
    lines += instance_lines(roles["coupling_ip"], {"ip": "d_cpl", "cg_ip": "g_cpl", "tail": "s_cpl", "vss": "0"},
                            "cpl")
    lines += instance_lines(roles["tail"], {"tail": "d_tail", "vtail": "g_tail", "tail_source": "s_tail",
                                            "vss": "0"}, "tail")
    lines += instance_lines(roles["enable"], {"tail_source": "s_tail", "en": "e_tail", "vss": "0"}, "en")
    for device in ("sw", "cpl", "tail"):
        lines += [f"V{device}_drain {device}_supply 0 dc 1.2", f"V{device}_sense {device}_supply d_{device} dc 0",
                  f"H{device}_out {device}_out 0 V{device}_sense 1"]
    lines += ["Vsw_gate g_sw 0 dc 1.2 ac 1", "Vsw_source s_sw 0 dc 0.3",
              "Vcpl_gate g_cpl 0 dc 1.2 ac 1", "Vcpl_source s_cpl 0 dc 0.3",
              f"Vtail_gate g_tail 0 dc {vtail:.6f} ac 1", f"Vtail_enable e_tail 0 dc {corner.vdd:.6f}"]

    w = 2 * math.pi * solution.f_hz
    gates = model.lagged(solution.waves.qp, core.v_dc, core.lag(w))
    step = model.SAMPLES // NOISE_PHASES
    control = []
    for k in range(NOISE_PHASES):
        n = k * step
        tail_v = float(core.tail_node["ip"][n])
        bias = {"sw": (solution.waves.in_[n], solution.waves.ip[n], tail_v),
                "cpl": (gates[n], solution.waves.ip[n], tail_v)}
        for device, (gate, drain, source) in bias.items():
            control += [f"alter v{device}_gate dc = {gate:.6f}", f"alter v{device}_drain dc = {drain:.6f}",
                        f"alter v{device}_source dc = {source:.6f}",
                        f"noise v({device}_out) v{device}_gate lin 1 {f_hz:.6g} {f_hz:.6g}",
                        echo(f"noise_{device}_{k}", "mean(onoise_spectrum)"), "destroy"]
        control += [f"alter vtail_drain dc = {tail_v:.6f}",
                    f"noise v(tail_out) vtail_gate lin 1 {f_hz:.6g} {f_hz:.6g}",
                    echo(f"noise_tail_{k}", "mean(onoise_spectrum)"), "destroy"]
    text = "\n".join(["core device noise", f".include {corner.header}"] + lines
                     + [".control", "set num_threads=1"] + control + [".endc", ".end", ""])
    folder = corner.run(text, "model_noise")
    values = read_values(folder)
    density = {device: np.array([need(values, f"noise_{device}_{k}")[0] ** 2 for k in range(NOISE_PHASES)])
               for device in ("sw", "cpl", "tail")}
    return density, np.arange(NOISE_PHASES) * step


def noise_factor(density, phases, solution, tank_g, temp_c):
    """F = 1 + (core noise into the I tank's differential port) / (4 k T G).

    A noise current drawn at one tank node reaches the differential port as
    half its value, and ip and in take turns, so the devices add
    mean(S_sw + S_cpl) / 2. The tail's noise divides among the conducting
    devices by their current, so the I tank sees ((i_ip - i_in) / 2 / I_T)^2
    of it. The average over the period ignores where in the cycle the noise
    falls, so F is an estimate.
    """
    devices = float(np.mean(density["sw"] + density["cpl"])) / 2
    drawn = solution.drawn
    total = sum(drawn[node] for node in TANK_NODES)
    weight = ((drawn["ip"] - drawn["in"]) / 2 / total)[phases]
    tail = float(np.mean(weight ** 2 * density["tail"]))
    thermal = 4 * model.BOLTZMANN * (temp_c + 273.15) * tank_g
    return 1.0 + (devices + tail) / thermal


# The burst brings each case near its full swing within a few ns, so an 8 ns
# settle reads the spur within 0.5 dB of a 16 ns one. The start-up noise is
# left out, because its 10 ps samples are breakpoints that double the steps.
# Without them the step limit sets gear's frequency error, -0.06 % at 3 ps
# and -0.18 % at 5 ps against a 1 ps run (tt, code 13).
SENSITIVITY_NS = 18
SENSITIVITY_SETTLE_NS = 8
SENSITIVITY_STEP_PS = 3
# moved node, the held sources it moves, and the step
# A supply ripple moves both varactor terminals by nearly the same amount, so
# the varactor is moved across itself (gates alone) and as a whole (gates
# and channel together), each both ways. Its C(V) bends within a few mV: one-
# sided 10 mV steps of the gates and of the channel alone read sensitivities
# 10 to 20 % apart with the step's sign at tt, and their difference is what
# the ripple sees.
GATES = ("gate0", "gate1", "gate2", "gate3")
SENSITIVITY_CASES = (
    ("base", (), 0.0),
    ("gate", GATES, VARACTOR_STEP_V),
    ("gate_down", GATES, -VARACTOR_STEP_V),
    ("common", GATES + ("channel",), VARACTOR_STEP_V),
    ("common_down", GATES + ("channel",), -VARACTOR_STEP_V),
    ("vtail", ("vtail",), STEP_V),
    ("voff", ("voff",), STEP_V),
    ("vdd", (), STEP_V),
)
# the nodes whose cycle means the sensitivities are solved on
SENSITIVITY_NODES = {
    "gate": [f"xdut.xcore.var_{node}" for node in TANK_NODES],
    "channel": ["xdut.xcore.var_sd"],
    "vtail": ["xdut.vtail"],
    "voff": ["xdut.voff"],
    "vdd": ["vdd"],
}
# A decaying burst in the I-leading sequence starts every case alike and near
# its full swing, where the tanks' own noise took 10 to 15 ns to build it.
KICK = tuple(f"Ikick_{node} 0 xdut.{node} SIN(0 {sign * 4e-3:g} 2.44e9 0 1e9 {phase})"
             for node, sign, phase in (("ip", 1, 0), ("in", -1, 0), ("qp", 1, -90), ("qn", -1, -90)))
# series resistance and choke of each hold
HOLD_GATE = (2.5e3, 3e-6)
HOLD_CHANNEL = (500.0, 0.5e-6)
HOLD_BIAS = (1e-3, 1e-3)


def cycle_mean(time, carrier, signals):
    """Mean of the signals over the whole carrier cycles of the window."""
    edges = measure.rising_crossings(time, carrier)
    if len(edges) < 3:
        raise measure.MeasureError("fewer than two whole cycles for a cycle mean")
    window = (time >= edges[0]) & (time <= edges[-1])
    span = edges[-1] - edges[0]
    values = [np.trapezoid(np.interp(np.concatenate([[edges[0]], time[window], [edges[-1]]]), time, signal),
                           np.concatenate([[edges[0]], time[window], [edges[-1]]])) / span
              for signal in signals]
    return float(np.mean(values))


def solve_sensitivities(results, means):
    """Frequency and amplitude sensitivity to each node from the measured moves of every case.

    Each case moves its own nodes, and the others drift a little with them,
    so the sensitivities K are the least-squares solution of df = M K, with
    M the cycle-mean moves of all nodes in all cases against the base run.
    Moves of both signs cancel the curvature of f(V) at the bias point.
    """
    cases = [case for case in results if case != "base"]
    names = list(SENSITIVITY_NODES)
    if len(cases) < len(names) or any(case not in means for case in ["base"] + cases):
        raise model.ModelError(f"sensitivity cases {cases} cannot give the nodes {names}")
    base = results["base"]
    moves = np.array([[means[case][name] - means["base"][name] for name in names] for case in cases])
    frequency = np.array([results[case]["f_hz"] - base["f_hz"] for case in cases])
    amplitude = np.array([(results[case]["amp_v"] - base["amp_v"]) / base["amp_v"] for case in cases])
    singular = np.linalg.svd(moves, compute_uv=False)
    if singular[-1] < 1e-3 * singular[0]:
        raise model.ModelError("the sensitivity cases do not move their nodes apart")
    hz_per_v = np.linalg.lstsq(moves, frequency, rcond=None)[0]
    am_per_v = np.linalg.lstsq(moves, amplitude, rcond=None)[0]
    return {name: {"hz_per_v": float(hz_per_v[k]), "am_per_v": float(am_per_v[k]),
                   "move_v": float(np.max(np.abs(moves[:, k])))} for k, name in enumerate(names)}


def held_nodes():
    """Node, series resistance and choke of every held bias node."""
    gates = {f"gate{k}": (f"xdut.xcore.var_{node}", *HOLD_GATE) for k, node in enumerate(TANK_NODES)}
    bias = {name: (f"xdut.{name}", *HOLD_BIAS) for name in ("voff", "vtail", "vbuf", "vcmb")}
    return dict(gates, channel=("xdut.xcore.var_sd", *HOLD_CHANNEL), **bias)


def sensitivity_control(nodes, vdd, saved):
    """Control lines: the operating point, the holds, and one transient per case.

    Each case's moved level gets a variable of its own, taken from the
    operating point before any hold is applied.
    """
    control = ["set wr_singlescale", "set wr_vecnames", "op"]
    for name, (node, resistance, _) in nodes.items():
        control += [f"let {name}_rest = v({node})", f"set {name}_rest = $&{name}_rest"]
        for case, moved, step in SENSITIVITY_CASES:
            if name in moved:
                control += [f"let {name}_{case} = v({node}) + {step}", f"set {name}_{case} = $&{name}_{case}"]
        control += [f"alter vforce_{name} dc = ${name}_rest", f"alter rforce_{name} = {resistance:g}"]
    for case, moved, step in SENSITIVITY_CASES:
        apply, undo = [f"alter vforce_{name} dc = ${name}_{case}" for name in moved], \
            [f"alter vforce_{name} dc = ${name}_rest" for name in moved]
        if case == "vdd":
            apply = [f"alter @vsupply[sin] = [ {vdd + step:.6f} 0 {search.RIPPLE_HZ:g} 0 0 0 ]"]
            undo = [f"alter @vsupply[sin] = [ {vdd:.6f} 0 {search.RIPPLE_HZ:g} 0 0 0 ]"]
        control += apply + [f"save {saved}", f"tran {SENSITIVITY_STEP_PS}p {SENSITIVITY_NS}n",
                            f"wrdata {case}.txt {saved}", "destroy"] + undo
    return control


def sensitivity_deck(corner, code, vtune):
    """Frequency and tank amplitude of the transistors with each bias node moved alone.

    Every bias node is held at its operating point by a source behind a
    series resistor and choke, which leave the node free at the tank's
    frequency. The varactor gates and the channel node are held by damped
    chokes (2.5 kohm and 3 uH, 500 ohm and 0.5 uH) that settle them within a
    few ns: when the oscillation starts, the varactors' rectified charge
    pulls both sides 10 mV off their bias, which their own 35 to 50 ns time
    constants would leave in place for the whole run. The other nodes keep a
    1 mH choke; a 10 uH choke without damping rang within the run, and a 1 H
    choke stalled the transient at its first step. The supply case runs
    last, because its offset is restored by altering the source. Each
    transient moves one node or one group of nodes, so each figure is a
    static sensitivity of the oscillating circuit, varactor swing and all.
    """
    nodes = held_nodes()
    extra = list(KICK)
    for name, (node, _, choke) in nodes.items():
        extra += [f"Vforce_{name} force_{name} 0 dc 0", f"Rforce_{name} force_{name} choke_{name} 1e12",
                  f"Lforce_{name} choke_{name} {node} {choke:g}"]
    saved = " ".join(["xdut.ip", "xdut.in", "xdut.qp", "xdut.qn", "vdd"]
                     + sorted({node for node, _, _ in nodes.values()}))
    control = sensitivity_control(nodes, corner.vdd, saved)
    text = corner.deck(f"sensitivities at code {code}", code, vtune, "\n".join(control), extra_lines=extra,
                       start_noise=False)
    return text, f"model_sensitivity_code{code}"


def sensitivity_results(folder):
    """Sensitivities and the base run's figures from the waves of a sensitivity deck."""
    results, means = {}, {}
    for case, moved, step in SENSITIVITY_CASES:
        waves = measure.read_wrdata(folder / f"{case}.txt")
        time = waves["time"]
        mask = time >= SENSITIVITY_SETTLE_NS * 1e-9
        i_signal = measure.differential(waves, "xdut.ip", "xdut.in")[mask]
        q_signal = measure.differential(waves, "xdut.qp", "xdut.qn")[mask]
        result = measure.quadrature(time[mask], i_signal, q_signal)
        entry = {"f_hz": result.f_hz, "amp_v": 0.5 * (result.amp_i + result.amp_q)}
        if case == "base":
            varactor = measure.differential(waves, "xdut.xcore.var_ip", "xdut.xcore.var_sd")[mask]
            entry["swing_v"] = min(result.amp_i, result.amp_q)
            entry["varactor_v"] = measure.quadrature(time[mask], i_signal, varactor).amp_q
        results[case] = entry
        means[case] = {name: cycle_mean(time[mask], i_signal, [waves[node][mask] for node in group])
                       for name, group in SENSITIVITY_NODES.items()}
    sensitivity = solve_sensitivities(results, means)
    base = results["base"]
    base["bias_v"] = means["base"]
    return sensitivity, base


# ------------------------------------------------------------------------------
# Parameter table
# ------------------------------------------------------------------------------

def interpolate_tank(tanks, code, vtune):
    """Tank C at any code and tuning voltage from the code table (linear in both)."""
    codes = sorted(c for c, v in tanks if v == 0.55)
    c_code = np.interp(code, codes, [tanks[(c, 0.55)]["c_f"] for c in codes])
    vtunes = sorted(v for c, v in tanks if c == 16)
    c_vtune = np.interp(vtune, vtunes, [tanks[(16, v)]["c_f"] for v in vtunes])
    base = dict(tanks[(16, 0.55)])
    base["c_f"] = float(c_code + c_vtune - tanks[(16, 0.55)]["c_f"])
    return base


def build_table(corner, code, vtune, side_um, roles, devices=None, sensitivities=None):
    """Parameter table at one code and tuning voltage.

    It holds the tank with and without the IQ capacitor, the device tables
    and gate lag, the supply transfers and the buffer, and with the results
    of a sensitivity deck the transistors' frequency and amplitude
    sensitivities to each bias node.
    """
    tank, extra_c, vtail = tank_point(corner, code, vtune, side_um)
    if devices is None:
        devices = device_tables(corner, roles, vtail)
    correction = ()
    if sensitivities:
        sensitivity, transistor = sensitivities
        bias = transistor["bias_v"]
        delta = varactor_average(corner, roles, bias["gate"], bias["channel"], transistor["varactor_v"])
        correction = varactor_correction(delta)
    transfers, operating, buffer = supply_transfer(corner, code, vtune, correction)
    table = {"corner": corner.name, "temp_c": float(corner.temp), "vdd": corner.vdd, "code": code,
             "vtune_v": vtune, "v_tank_dc": operating["tank"], "v_tail_gate": vtail, "tank": tank,
             "extra_c_f": extra_c, "supply": transfers, "operating": operating, "buffer": buffer}
    if sensitivities:
        table.update(sensitivity=sensitivity, transistor=transistor, varactor_delta_f=delta)
    table.update(devices)
    model.check_parameters(table)
    (corner.folder / f"parameters_code{code}_vt{vtune:.4f}.json").write_text(json.dumps(table))
    return table


def with_common_mode(corner, table):
    """The parameter table with the tank's common-mode admittance at its point, written again."""
    table = dict(table, tank_common=tank_common_mode(corner, table["code"], table["vtune_v"]))
    (corner.folder / f"parameters_code{table['code']}_vt{table['vtune_v']:.4f}.json").write_text(json.dumps(table))
    return table


def code_table(corner, roles):
    """Tank table over the codes and the device tables: all that the model needs to place a point."""
    tanks, bias = tank_codes(corner)
    first = {"corner": corner.name, "temp_c": float(corner.temp), "v_tank_dc": corner.vdd, "tank": tanks[(16, 0.55)],
             "extra_c_f": 0.0, "vvar_v": bias["vvar"]}
    devices = device_tables(corner, roles, bias["vtail"])
    first.update(devices)
    (corner.folder / "parameters_codes.json").write_text(json.dumps({"table": first, "tanks": [
        [code, vtune, tank] for (code, vtune), tank in tanks.items()]}))
    return first, tanks, devices


# When Newton, gmin and source stepping all fail, ngspice falls back to a
# transient operating point of 10 us, which never ends on a circuit that
# oscillates, so it is switched off. Every analysis is also held to a count of
# output points, which a transient of these benches (about 15000 points for
# 30 ns) stays well inside and a dc sweep (at most 2145 points) never reaches.
POINT_LIMIT = 60000
RUN_BOUND = ("optran 1 1 1 0 10u 0", f"stop after {POINT_LIMIT}")


class BenchCorner(search.Corner):
    def __init__(self, environ=None):
        import os
        environ = os.environ if environ is None else environ
        super().__init__(environ)
        try:
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.code = int(float(environ["SIGNOFF_CODE"])) if "SIGNOFF_CODE" in environ else None
        except (KeyError, ValueError) as error:
            raise search.RunError(f"signoff environment incomplete: {error}") from error

    def run_many(self, decks):
        bounded = []
        for text, name in decks:
            lines = text.split("\n")
            if ".control" not in lines:
                raise search.RunError(f"{name}: the deck has no control section to bound")
            start = lines.index(".control") + 1
            bounded.append(("\n".join(lines[:start] + list(RUN_BOUND) + lines[start:]), name))
        folders = super().run_many(bounded)
        for folder in folders:
            if "simulation interrupted" in (folder / "run.log").read_text():
                raise search.RunError(f"{folder.name}: an analysis reached {POINT_LIMIT} points before its end "
                                      f"(see {folder})")
        return folders


def report(**figures):
    """Print each figure as 'name = value', with the decimals given beside its value."""
    for name, (value, decimals) in figures.items():
        print(f"{name} = {value:.{decimals}f}")


def run(bench, name, argv=None):
    """One bench at the corner that signoff set; --jobs N runs its long transients side by side."""
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and not (len(argv) == 2 and argv[0] == "--jobs" and argv[1].isdigit() and int(argv[1]) >= 1):
        print(f"usage: python3 -m qvco.{name} [--jobs N]", file=sys.stderr)
        return 2
    try:
        corner = BenchCorner()
        corner.jobs = max(corner.jobs, int(argv[1]) if argv else 1)
        bench(corner)
    except (search.RunError, measure.MeasureError, model.ModelError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0

# ==============================================================================
# noise.py   FM noise of the varactor bias network
# ==============================================================================
"""Phase noise at 1 MHz from the noise on the varactors' bias nodes.

A bias node x with the noise density v_x and the frequency sensitivity K_x
frequency-modulates the carrier, which gives

    L(f_m) = (K_x v_x)^2 / (2 f_m^2)

beside the Leeson term of the core's devices. The gate and channel nodes
of the varactors are summed into one frequency output by noiseless
controlled sources, so .noise of the whole circuit gives each device's share
of the frequency noise with the gate and channel paths added coherently.
"""

import math
import re
from pathlib import Path

from qvco import measure, model, search

OFFSET_HZ = 1e6
TANK_NODES = ("ip", "in", "qp", "qn")
CHANNEL = "var_sd"
SOURCES = (("0", search.SOURCE_RANGE_OHM[0]), ("1k", search.SOURCE_RANGE_OHM[1]))
CHECK_CURRENT_A = 1e-6
THERMAL_TOLERANCE = 0.03
SUM_TOLERANCE = 0.01
PARTS = tuple(f"gate_{node}" for node in TANK_NODES) + ("tune_resistor", "tune_source", "vvar", "other")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def thermal_density(r_ohm, temp_c):
    """sqrt(4 k T R) in V/rtHz."""
    if not r_ohm > 0 or not temp_c > -273.15:
        raise model.ModelError("thermal noise needs a positive resistance and temperature")
    return math.sqrt(4 * model.BOLTZMANN * (temp_c + 273.15) * r_ohm)


def fm_dbc_hz(density_hz, offset_hz=OFFSET_HZ):
    """L = S_f / (2 f_m^2) for a frequency noise density in Hz/rtHz."""
    if not offset_hz > 0:
        raise model.ModelError("the offset frequency must be positive")
    if not density_hz >= 0 or not math.isfinite(density_hz):
        raise model.ModelError(f"frequency noise density {density_hz!r} is not a number of 0 or more")
    if density_hz == 0:
        return -math.inf
    return 10 * math.log10(density_hz ** 2 / (2 * offset_hz ** 2))


def node_dbc_hz(hz_per_v, v_density, offset_hz=OFFSET_HZ):
    """(K v)^2 / (2 f_m^2) for one node, in dBc/Hz."""
    return fm_dbc_hz(abs(hz_per_v) * v_density, offset_hz)


def power_sum_dbc(values):
    """Uncorrelated terms in dBc/Hz added as powers."""
    values = list(values)
    if not values:
        raise model.ModelError("no noise terms to add")
    total = sum(10 ** (value / 10) for value in values if value != -math.inf)
    return 10 * math.log10(total) if total > 0 else -math.inf


def check_thermal(r_ohm, density, temp_c, name):
    expected = thermal_density(r_ohm, temp_c)
    if abs(density / expected - 1) > THERMAL_TOLERANCE:
        raise model.ModelError(f"{name}: {density * 1e9:.2f} nV/rtHz, not the 4kTR of "
                               f"{r_ohm:.0f} ohm ({expected * 1e9:.2f} nV/rtHz)")


# ------------------------------------------------------------------------------
# Sensitivities and resistors
# ------------------------------------------------------------------------------

def gains(sensitivity):
    """Frequency gain of each varactor bias node, Hz/V.

    The gate sensitivity was measured with the four gates moved together. One
    gate moves its own tank half as far as the tank's two gates together, and
    the coupled cores follow the mean of their two tanks, so each gate takes
    a quarter of it.
    """
    result = {}
    for name in ("gate", "channel"):
        try:
            value = sensitivity[name]["hz_per_v"]
        except (KeyError, TypeError) as error:
            raise model.ModelError(f"the parameter table has no {name} sensitivity") from error
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise model.ModelError(f"the {name} sensitivity is not a number")
        result[name] = float(value)
    gates = {f"gate_{node}": result["gate"] / len(TANK_NODES) for node in TANK_NODES}
    return dict(gates, channel=result["channel"])


def bias_resistors(text):
    """Instance lines of the four gate resistors and the tuning resistor of qvco_core."""
    lines = text.splitlines()
    start, end = search.core_span(lines)
    found = {}
    for line in lines[start + 1:end]:
        fields = line.split()
        if len(fields) < 5 or fields[4] != "rppd":
            continue
        ends = set(fields[1:3])
        for node in TANK_NODES:
            if ends == {f"var_{node}", "vvar"}:
                found.setdefault(f"gate_{node}", []).append(fields)
        if ends == {"vtune", CHANNEL}:
            found.setdefault("tune_resistor", []).append(fields)
    for name in [f"gate_{node}" for node in TANK_NODES] + ["tune_resistor"]:
        if len(found.get(name, [])) != 1:
            raise search.RunError(f"qvco_core holds {len(found.get(name, []))} {name.replace('_', ' ')}s, not one")
    return {name: entries[0] for name, entries in found.items()}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_lines(node_gains, resistors):
    """Frequency output fm = sum K_x v(x), and a lone copy of each resistor size for the 4kTR check."""
    nodes = {f"gate_{node}": f"xdut.xcore.var_{node}" for node in TANK_NODES}
    nodes["channel"] = f"xdut.xcore.{CHANNEL}"
    lines, previous = [], "0"
    for name, node in nodes.items():
        lines.append(f"Efm_{name} fm_{name} {previous} {node} 0 {node_gains[name]:.6e}")
        previous = f"fm_{name}"
    for name in ("gate_ip", "tune_resistor"):
        fields = resistors[name]
        lines += [f"{fields[0]}_check check_{name} 0 0 " + " ".join(fields[4:]),
                  f"Icheck_{name} 0 check_{name} dc {CHECK_CURRENT_A:g} ac 0"]
    return lines, previous


def control_lines(output):
    frequency = f"lin 1 {OFFSET_HZ:g} {OFFSET_HZ:g}"
    control = ["op"]
    for name in ("gate_ip", "tune_resistor"):
        control += [f"let check_r = v(check_{name}) / {CHECK_CURRENT_A:g}",
                    f"echo \"noise_resistance {name} $&check_r\""]
    control += ["destroy all", "alter @vtune[acmag] = 1"]
    for name in ("gate_ip", "tune_resistor"):
        control += [f"noise v(check_{name}) icheck_{name} {frequency} 1", "setplot noise1",
                    f"echo \"noise_section check_{name}\"", "print onoise_spectrum", "destroy all"]
    for tag, ohm in SOURCES:
        control += [f"alter rtune = {ohm:g}", f"noise v({output}) vtune {frequency} 1", "setplot noise1",
                    f"echo \"noise_section fm_{tag}\"", "print all", "destroy all"]
        for node in ("var_ip", CHANNEL):
            control += [f"noise v(xdut.xcore.{node}) vtune {frequency}", "setplot noise1",
                        f"echo \"noise_section node_{node}_{tag}\"", "print onoise_spectrum", "destroy all"]
    return control


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

SECTION = re.compile(r"^noise_section\s+(\S+)\s*$")
RESISTANCE = re.compile(r"^noise_resistance\s+(\S+)\s+(\S+)\s*$")
VALUE = re.compile(r"^onoise_(.+?)\s+=\s+(\S+)\s*$")


def read_log(text):
    """Resistances and noise sections of a run log: {section: {vector: density}}."""
    resistances, sections, current = {}, {}, None
    for raw in text.splitlines():
        line = raw.strip()
        match = SECTION.match(line)
        if match:
            current = sections.setdefault(match.group(1), {})
            continue
        match = RESISTANCE.match(line)
        if match:
            resistances[match.group(1)] = number(match.group(2), line)
            continue
        match = VALUE.match(line)
        if match and current is not None:
            current[match.group(1)] = number(match.group(2), line)
    return resistances, sections


def number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise model.ModelError(f"unparsed noise line {line!r}") from error
    if not math.isfinite(value):
        raise model.ModelError(f"noise line {line!r} is not finite")
    return value


def spectrum(sections, name):
    try:
        return sections[name]["spectrum"]
    except KeyError as error:
        raise model.ModelError(f"the noise run printed no {name}") from error


def device_totals(section):
    """Each device's total density; its parts are named after it with a suffix."""
    names = [name for name in section if name != "spectrum"]
    return {name: section[name] for name in names
            if not any(other != name and name.startswith(other + "_") for other in names)}


def group(section, resistors):
    """Frequency noise power of each part, Hz^2/Hz, checked against the output's total."""
    if "spectrum" not in section:
        raise model.ModelError("the frequency noise section has no onoise_spectrum")
    totals = device_totals(section)
    marks = {name: f"xdut.xcore.{fields[0].lower()}." for name, fields in resistors.items()}
    powers = dict.fromkeys(PARTS, 0.0)
    for device, density in totals.items():
        part = next((name for name, mark in marks.items() if mark in device), None)
        if part is None:
            part = "tune_source" if device == "rtune" else "vvar" if "xdut.xbias." in device else "other"
        powers[part] += density ** 2
    total = section["spectrum"] ** 2
    if total <= 0 or abs(sum(powers.values()) / total - 1) > SUM_TOLERANCE:
        raise model.ModelError("the device noise terms do not add up to the frequency noise")
    return powers


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bias_noise(corner, table, leeson_dbc_hz):
    """Print the Leeson term and the varactor bias network's parts, and return the total at 1 MHz.

    The total is the larger of the two tuning source resistances.
    """
    resistors = bias_resistors(Path(corner.netlist).read_text())
    node_gains = gains(table.get("sensitivity"))
    lines, output = deck_lines(node_gains, resistors)
    # ngspice's noise analysis refuses the KLU solver that the harness selects
    text = corner.deck(f"bias network noise at code {table['code']}", table["code"], table["vtune_v"],
                       "\n".join(control_lines(output)), extra_lines=[*lines, ".option sparse"])
    folder = corner.run(text, f"model_bias_noise_code{table['code']}")
    resistances, sections = read_log((folder / "run.log").read_text())

    for name in ("gate_ip", "tune_resistor"):
        if name not in resistances:
            raise model.ModelError(f"the noise run printed no resistance of the {name.replace('_', ' ')}")
        check_thermal(resistances[name], spectrum(sections, f"check_{name}"), table["temp_c"], name)
        print(f"noise_{name}_kohm = {resistances[name] / 1e3:.3f}")
        print(f"noise_{name}_nv = {spectrum(sections, f'check_{name}') * 1e9:.3f}")
    for name, value in node_gains.items():
        print(f"noise_k_{name}_mhz_per_v = {value / 1e6:.2f}")
    print(f"pn_leeson_dbc_hz = {leeson_dbc_hz:.2f}")

    totals = []
    for tag, _ in SOURCES:
        for node in ("var_ip", CHANNEL):
            print(f"noise_{node}_source_{tag}_nv = {spectrum(sections, f'node_{node}_{tag}') * 1e9:.3f}")
        if f"fm_{tag}" not in sections:
            raise model.ModelError(f"the noise run printed no fm_{tag}")
        powers = group(sections[f"fm_{tag}"], resistors)
        for name in PARTS:
            print(f"pn_{name}_source_{tag}_dbc_hz = {fm_dbc_hz(math.sqrt(powers[name])):.2f}")
        gates = math.sqrt(sum(powers[f"gate_{node}"] for node in TANK_NODES))
        print(f"pn_gates_source_{tag}_dbc_hz = {fm_dbc_hz(gates):.2f}")
        bias = fm_dbc_hz(spectrum(sections, f"fm_{tag}"))
        print(f"pn_bias_source_{tag}_dbc_hz = {bias:.2f}")
        totals.append(power_sum_dbc([leeson_dbc_hz, bias]))
        print(f"pn_total_source_{tag}_dbc_hz = {totals[-1]:.2f}")
    return measure.worst(totals, lowest=False)

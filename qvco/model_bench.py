# ==============================================================================
# model_bench.py   the model at the band points of 2.44 GHz
# ==============================================================================
"""The model's covering code, its band points and their supply spur, and at
mid-band its frequency, IQ figures, sensitivities and phase noise.
"""

import math
import sys

from qvco import measure, model, noise, search
from qvco.blocks import (OFFSET_HZ, SOURCE_TEST_OHM, build_table, code_table, core_lines, device_noise,
                         interpolate_tank, noise_factor, report, run, sensitivity_deck, sensitivity_results,
                         with_common_mode)

# ------------------------------------------------------------------------------
# Points of the model
# ------------------------------------------------------------------------------

def frequency_at(table, tank, guess=None, vtune=None):
    # the tail node's dynamics move the frequency by under 0.1 %, so the code search leaves them out
    table = dict(table, tank=tank)
    if vtune is not None:
        table["vtune_v"] = vtune
    core = model.core_from(table, dynamics=False)
    return model.solve(model.tank_from(table), model.tank_from(table), core, guess, common=model.common_from(table))


def difference_pct(f_model, f_transistor):
    return 100.0 * (f_model - f_transistor) / f_transistor


def choose_point(table, tanks, limit=4):
    """Covering code and tuning voltage for 2.44 GHz from the model's own frequencies.

    The code search is that of the transistor benches, with the model's
    frequencies at both ends of the tuning range in place of transients.
    """
    tried = {}
    code = 16
    for _ in range(limit):
        low, high = (frequency_at(table, interpolate_tank(tanks, code, vtune), vtune=vtune).f_hz / 1e6
                     for vtune in (search.VTUNE_LOW, search.VTUNE_HIGH))
        tried[code] = {search.VTUNE_LOW: low, search.VTUNE_HIGH: high}
        if search.margin(*sorted((low, high))) >= 0:
            break
        following = search.predicted_code(code, *sorted((low, high)))
        if following in tried:
            following = code + (1 if math.sqrt(low * high) > search.BAND_MID_MHZ else -1)
        if following in tried or not 0 <= following < search.CODES:
            break
        code = following
    code = max(tried, key=lambda c: search.margin(*sorted(tried[c].values())))
    points = dict(tried[code])
    low, high = sorted(points.values())
    return code, points, low, high


def place(table, tanks, code, points, target, limit=3):
    """Tuning voltage for target MHz on code from the model's own frequencies, refined limit times."""
    for _ in range(limit):
        vtune = search.vtune_for(target, points)
        points[vtune] = frequency_at(table, interpolate_tank(tanks, code, vtune), vtune=vtune).f_hz / 1e6
    return vtune


def guess_from(solution):
    return (2 * math.pi * solution.f_hz, solution.amp_i, solution.amp_q, math.radians(solution.phase_deg),
            solution.common_i.real, solution.common_i.imag, solution.common_q.real, solution.common_q.imag)


def solve_pair(table):
    """The model without and with the IQ capacitor across the I tank."""
    tank = model.tank_from(table)
    common = model.common_from(table)
    plain = model.solve(tank, tank, model.core_from(table), common=common)
    loaded = model.solve(model.tank_from(table, table["extra_c_f"]), tank, model.core_from(table), guess_from(plain),
                         common=common)
    return plain, loaded


# ------------------------------------------------------------------------------
# Supply spur
# ------------------------------------------------------------------------------

SPUR_NODES = {"gate": "gate", "channel": "channel", "vdd": "vdd", "vtail": "vtail", "voff": "bank"}


def bank_transfer(code, transfer):
    """Supply transfer to the switch drains of the bank's open bits, weighted by their size.

    voff holds those drains only through the hold resistors, so at 20 MHz
    they follow the tank through their MIMs rather than voff, while the
    voff sensitivity moves them all at once. A bank with every bit closed
    leaves voff itself.
    """
    bits = [bit for bit in range(5) if not (int(code) >> bit) & 1]
    if not bits:
        return transfer("voff")
    return sum(2 ** bit * transfer(f"bank{bit}") for bit in bits) / sum(2 ** bit for bit in bits)


def spur(table, source_ohm):
    """Larger supply sideband for 10 mV peak of 20 MHz on vdd, and its FM and AM phasors.

    FM = sum of df/dV_x H_x v and AM = sum of dA/A/dV_x H_x v over the bias
    nodes, with the sensitivities of the oscillating transistors and the
    transfers H_x from .ac at 20 MHz. The buffers pass part of the tank's AM
    and add their own from vdd, vbuf and vcmb.
    """
    transfers = table["supply"]

    def transfer(name):
        entry = transfers.get(name)
        if entry is None:
            raise model.ModelError(f"the parameter table has no supply transfer to {name}")
        return model.thevenin_transfer(complex(*entry["short"]), complex(*entry["open"]),
                                       complex(*entry["test"]), SOURCE_TEST_OHM, source_ohm)

    deviation, depth, parts = 0j, 0j, {}
    for name, node in SPUR_NODES.items():
        entry = table["sensitivity"][name]
        h = bank_transfer(table["code"], transfer) if node == "bank" else transfer(node)
        parts[name] = entry["hz_per_v"] * h * search.RIPPLE_V
        deviation += parts[name]
        depth += entry["am_per_v"] * h * search.RIPPLE_V
    buffer = model.buffer_from(table)
    amplitude = table["transistor"]["swing_v"]
    output = buffer.compression(amplitude) * depth
    for name, node in (("vdd", "vdd"), ("bias", "vbuf"), ("cm", "vcmb")):
        output += buffer.modulation(name, amplitude) * transfer(node) * search.RIPPLE_V
    value = model.sidebands_dbc(table["transistor"]["f_hz"], deviation, output, search.RIPPLE_HZ)
    return value, deviation, depth, output, parts


def spur_report(table, label):
    """Print the point and its sidebands at both ends of the tuning source range."""
    transistor = table["transistor"]
    report(**{f"vtune_{label}_v": (table["vtune_v"], 4), f"f_transistor_{label}_mhz": (transistor["f_hz"] / 1e6, 3)},
           **{f"kf_{name}_{label}_mhz_per_v": (table["sensitivity"][name]["hz_per_v"] / 1e6, 3)
              for name in ("gate", "channel")})
    values = []
    for source in search.SOURCE_RANGE_OHM:
        value, deviation, depth, output, parts = spur(table, source)
        tag = f"{label}_source_" + ("0" if source < 1 else f"{source / 1e3:g}k")
        report(**{f"spur_{tag}_dbc": (value, 3), f"deviation_{tag}_khz": (abs(deviation) / 1e3, 2)},
               **{f"deviation_{name}_{tag}_khz": (abs(part) / 1e3, 2) for name, part in parts.items()},
               **{f"am_tank_{tag}_ppm": (abs(depth) * 1e6, 1), f"am_output_{tag}_ppm": (abs(output) * 1e6, 1)})
        values.append(value)
    return values


def bench(corner):
    roles = core_lines(corner.netlist)
    first, tanks, devices = code_table(corner, roles)
    if corner.code is None or corner.vtune is None:
        code, points, low, high = choose_point(first, tanks)
        report(fmin_mhz=(low, 3), fmax_mhz=(high, 3))
        # the band edges first, then mid-band between them, as iq places them
        band = {int(target): place(first, tanks, code, points, target)
                for target in (search.BAND_LOW_MHZ, search.BAND_HIGH_MHZ, search.BAND_MID_MHZ)}
        middle = int(search.BAND_MID_MHZ)
    else:
        # a point given with --at code=N,vtune_v=V, for comparisons with the transistor benches
        code, band, middle = corner.code, {"point": corner.vtune}, "point"
    print(f"code = {code}")

    # the points' transients are the long runs, so they run side by side (--jobs)
    folders = corner.run_many([sensitivity_deck(corner, code, vtune) for vtune in band.values()])
    spurs, tables = [], {}
    for (label, vtune), folder in zip(band.items(), folders):
        side = search.mim_side_um(search.EXTRA_CAP_SHARE * interpolate_tank(tanks, code, vtune)["c_f"])
        tables[label] = build_table(corner, code, vtune, side, roles, devices,
                                    sensitivities=sensitivity_results(folder))
        spurs += spur_report(tables[label], label)
    print(f"spur_dbc = {measure.worst(spurs, lowest=False):.3f}")

    table = with_common_mode(corner, tables[middle])
    vtune = table["vtune_v"]
    plain, loaded = solve_pair(table)
    transistor = table["transistor"]
    report(vtune_v=(vtune, 4), f_mhz=(plain.f_hz / 1e6, 3), f_transistor_mhz=(transistor['f_hz'] / 1e6, 3),
           f_difference_pct=(difference_pct(plain.f_hz, transistor['f_hz']), 3), amp_mv=(plain.amp_i * 1e3, 1),
           tank_swing_mv=(transistor['swing_v'] * 1e3, 1), varactor_swing_mv=(transistor['varactor_v'] * 1e3, 1),
           imrr_tank_db=(loaded.imrr_db, 3), imrr_db=(model.buffer_from(table).imrr_db(loaded), 3),
           phase_error_deg=(loaded.phase_deg - 90, 4), amplitude_ratio=(loaded.ratio, 5),
           tau_ps=(table['tau_s'] * 1e12, 3), lag_a=(table['lag_a'], 4))
    report(**{key: (value, 3) for name, entry in table["sensitivity"].items() for key, value in
              ((f"kf_{name}_mhz_per_v", entry["hz_per_v"] / 1e6), (f"ka_{name}_pct_per_v", entry["am_per_v"] * 100))})

    core = model.core_from(table)
    core.currents(plain.waves, 2 * math.pi * plain.f_hz)
    density, phases = device_noise(corner, roles, plain, core, table["v_tail_gate"], plain.f_hz)
    tank = model.tank_from(table)
    g = tank.admittance(2 * math.pi * plain.f_hz).real
    factor = noise_factor(density, phases, plain, g, table["temp_c"])
    q_loaded = 2 * math.pi * plain.f_hz * tank.c_f / g
    report(noise_factor=(factor, 3), q_loaded=(q_loaded, 3))
    pn = model.leeson_dbc_hz(plain.f_hz, OFFSET_HZ, q_loaded, factor, transistor["swing_v"], g, table["temp_c"])
    pn = noise.bias_noise(corner, table, pn)
    print(f"pn_1mhz_dbc_hz = {pn:.2f}")


if __name__ == "__main__":
    sys.exit(run(bench, "model_bench"))

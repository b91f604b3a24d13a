# ==============================================================================
# agree_bench.py   the model beside the transistors at one point
# ==============================================================================
"""The model beside the transistors at one point, with the IQ capacitor across the I tank.

The point is the model's own covering code and tuning voltage for
2.44 GHz, placed as the model bench places its points, so that one
transient of the transistors at that point gives their frequency and
IMRR, and the frequencies' difference is the model's error there.
"""

import sys

from qvco import model, search
from qvco.blocks import build_table, code_table, core_lines, report, run, with_common_mode
from qvco.model_bench import choose_point, difference_pct, place, solve_pair


def bench(corner):
    roles = core_lines(corner.netlist)
    first, tanks, devices = code_table(corner, roles)
    code, points, _, _ = choose_point(first, tanks)
    vtune = place(first, tanks, code, points, search.BAND_MID_MHZ)
    print(f"code = {code}")
    capacitance = search.tank_capacitance(corner, code)
    side = search.mim_side_um(search.EXTRA_CAP_SHARE * capacitance)
    capacitor = [search.mim_line("XCextra", "xdut.ip", "xdut.in", side)]
    result = search.oscillate(corner, code, vtune, stop_ns=45, settle_ns=30, extra_lines=capacitor, tank=True)
    report(vtune_v=(vtune, 4), f_transistor_mhz=(result.f_hz / 1e6, 3), imrr_transistor_db=(result.imrr_db, 3),
           imrr_tank_transistor_db=(result.tank.imrr_db, 3), phase_error_transistor_deg=(result.phase_deg - 90, 4),
           ratio_transistor=(result.ratio, 5), ratio_tank_transistor=(result.tank.ratio, 5))

    table = with_common_mode(corner, build_table(corner, code, vtune, side, roles, devices))
    _, loaded = solve_pair(table)
    buffer = model.buffer_from(table)
    imrr = buffer.imrr_db(loaded)
    report(f_model_mhz=(loaded.f_hz / 1e6, 3), f_difference_pct=(difference_pct(loaded.f_hz, result.f_hz), 3),
           core_rest_c_ff=(model.core_from(table).rest_c * 1e15, 2), common_model_mv=(abs(loaded.common_i) * 1e3, 2),
           imrr_model_db=(imrr, 3), imrr_tank_model_db=(loaded.imrr_db, 3),
           phase_error_model_deg=(loaded.phase_deg - 90, 4), ratio_tank_model=(loaded.ratio, 5),
           ratio_model=(buffer.amplitude(loaded.amp_q) / buffer.amplitude(loaded.amp_i), 5),
           imrr_delta_db=(abs(imrr - result.imrr_db), 3))


if __name__ == "__main__":
    sys.exit(run(bench, "agree_bench"))

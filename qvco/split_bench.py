# ==============================================================================
# split_bench.py   the model with shared and split tails
# ==============================================================================
"""The model beside make split: code 16 at 0.55 V, shared and split tails.

A capacitor from one tank node to ground adds a quarter of itself to the
differential capacitance; its common-mode part is left out.
"""

import sys

from qvco import model, search
from qvco.blocks import build_table, core_lines, report, run, with_common_mode


def bench(corner):
    code, vtune = 16, 0.55
    capacitance = search.tank_capacitance(corner, code)
    side = search.mim_side_um(search.EXTRA_CAP_SHARE * capacitance)
    roles = core_lines(corner.netlist)
    table = with_common_mode(corner, build_table(corner, code, vtune, side, roles))
    buffer = model.buffer_from(table)
    tank = model.tank_from(table)
    common = model.common_from(table)
    # the drawn MIM against its nominal value, for the letter's larger capacitor
    scale = table["extra_c_f"] / (search.EXTRA_CAP_SHARE * capacitance)
    letter = scale * 0.05 * 2 * capacitance / 4
    cases = {"across_i": (tank.shifted(table["extra_c_f"]), tank),
             "across_q": (tank, tank.shifted(table["extra_c_f"])),
             "letter": (tank.shifted(letter), tank)}
    print(f"cdiff_pf = {capacitance * 1e12:.4f}")
    for case, (tank_i, tank_q) in cases.items():
        for tail in ("shared", "split"):
            if case == "across_q" and tail == "split":
                continue
            solution = model.solve(tank_i, tank_q, model.core_from(table, split=tail == "split"), common=common)
            report(**{f"imrr_{case}_{tail}_db": (buffer.imrr_db(solution), 3),
                      f"imrr_tank_{case}_{tail}_db": (solution.imrr_db, 3),
                      f"phase_error_{case}_{tail}_deg": (solution.phase_deg - 90, 4),
                      f"ratio_tank_{case}_{tail}": (solution.ratio, 5)})


if __name__ == "__main__":
    sys.exit(run(bench, "split_bench"))

# ==============================================================================
# merge.py   parallel transistor fingers of an extracted netlist merged
# ==============================================================================
"""Merge the identical parallel fingers of Magic's extracted core into one
instance with m set to their count.

Magic extracts every finger of a kit transistor as an instance of its own,
so the drawn core holds about 800 PSP instances where the schematic has 15,
and a whole-circuit transient runs several times slower. Fingers that share
all four nets (source and drain in either order, with their areas exchanged
too), the model and every parameter are the same device in parallel, and ngspice's m gives exactly the
same currents, charges and noise. The kit's mismatch model divides the
threshold and mobility spread by the square root of m times the area, as for
separate fingers. Capacitors, resistors and fingers that differ in any
parameter (the edge fingers' larger drain area) are kept as they are.

Usage: python3 -m qvco.merge EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# a finger drawn the other way round has its drain and source areas exchanged
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(Exception):
    """The netlist is missing, empty or holds a line that is not understood."""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_instance(line):
    """Name, nets, model and parameters of one kit transistor line, or None."""
    fields = line.split()
    if not fields or not fields[0][0] in "Xx":
        return None
    model_index = next((n for n, field in enumerate(fields) if field.lower() in MOS_MODELS), None)
    if model_index is None:
        return None
    if model_index != 5:
        raise MergeError(f"a transistor needs four nets: {line}")
    parameters = []
    for field in fields[6:]:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*=\S+", field):
            raise MergeError(f"unreadable parameter '{field}' in: {line}")
        parameters.append(tuple(field.split("=", 1)))
    return fields[0], fields[1:5], fields[5], parameters


def multiplier(parameters):
    values = [value for key, value in parameters if key.lower() == "m"]
    if not values:
        return 1
    try:
        count = int(values[0])
    except ValueError as error:
        raise MergeError(f"m must be a whole number, not '{values[0]}'") from error
    if count < 1:
        raise MergeError(f"m must be at least 1, not {count}")
    return count


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

def merge(text):
    """The netlist text with identical parallel fingers merged, and the counts before and after."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups = {}
    order = []
    for number, line in enumerate(lines):
        instance = split_instance(line)
        if instance is None:
            order.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, parameters = instance
        count = multiplier(parameters)
        if source < drain:
            drain, source = source, drain
            parameters = [(SWAPPED.get(key.lower(), key), value) for key, value in parameters]
        others = tuple(sorted((key.lower(), value) for key, value in parameters if key.lower() != "m"))
        key = (model.lower(), drain, gate, source, bulk, others)
        if key not in groups:
            groups[key] = [name, drain, gate, source, bulk, model, parameters, 0]
            order.append(("group", key))
        groups[key][7] += count
    before = sum(group[7] for group in groups.values())
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        name, drain, gate, source, bulk, model, parameters, count = groups[item]
        fields = [name, drain, gate, source, bulk, model]
        fields += [f"{key}={value}" for key, value in parameters if key.lower() != "m"]
        if count > 1:
            fields.append(f"m={count}")
        out.append(" ".join(fields))
    return "\n".join(out) + "\n", before, len(groups)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2:
        print("usage: python3 -m qvco.merge EXTRACTED MERGED", file=sys.stderr)
        return 2
    source, target = (Path(arg) for arg in argv)
    try:
        text = source.read_text()
        if not text.strip():
            raise MergeError(f"{source} is empty")
        merged, fingers, instances = merge(text)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    if instances == 0:
        print(f"merge: no kit transistor in {source}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* transistor fingers merged by qvco.merge from the extracted netlist\n" + merged)
    print(f"merge: {fingers} fingers in {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())

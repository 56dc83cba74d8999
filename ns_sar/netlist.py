# -----------------------------------------------------------------------------
# netlist.py               Parallel MOS fingers of an extracted netlist merged
# -----------------------------------------------------------------------------
"""Merges the parallel fingers of an extracted netlist into one device each.

Magic extracts every finger of a drawn device as its own transistor, so the
drawn op-amp simulates 220 transistors where its schematic has 82 instances.
Fingers that share all four nets and have the same model, width and length are
one device of m fingers: the kit's model multiplies every current, charge and
junction by m, and draws its threshold and mobility mismatch with a deviation
scaled by 1/sqrt(m W L), as for m separate fingers. Its width and length
offsets (4 nm and 2 nm sigma on sg13_lv) are drawn once for the merged device
and not scaled by m, so that small term is not averaged over the fingers as
it would be for separate ones (design note 19). Source and drain are
interchangeable, so a finger drawn the other way round joins its pair with
its junction areas and perimeters swapped. Junction areas and perimeters are
averaged over the fingers, which keeps their sums.

Wiring capacitances of less than LUMP_BELOW are lumped: each such capacitor
between two nets is replaced by the same value from each net to the ground
net, so that every net keeps its total wiring capacitance and only couplings
under 1 fF are given up. They are most of the extraction's capacitors and a
few percent of its capacitance, and each costs matrix entries in every
operating point. Every other line is kept as it is.

    python3 -m ns_sar.netlist IN OUT
"""

import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
LUMP_BELOW = 1e-15
GROUND = "vss"
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def _number(text):
    """A SPICE number with an engineering suffix."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
                "meg": 1e6, "g": 1e9}
    lower = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * suffixes[suffix]
    return float(lower)


def _device(line, number):
    """Nets, model and parameters of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"line {number}: parameter {field!r} is not name=value")
        params[name.lower()] = value
    for name in ("w", "l"):
        if name not in params:
            raise NetlistError(f"line {number}: {fields[0]} has no {name}")
    try:
        values = {name: _number(params[name]) for name in JUNCTIONS if name in params}
        fingers = int(_number(params.pop("m", "1")))
    except ValueError:
        raise NetlistError(f"line {number}: {fields[0]} has a parameter that is not a "
                           "number") from None
    if fingers < 1:
        raise NetlistError(f"line {number}: {fields[0]} has m = {fingers}")
    drain, gate, source, bulk = fields[1:5]
    if source < drain:
        drain, source = source, drain
        values = {SWAPPED[name]: value for name, value in values.items()}
    others = tuple(sorted((name, value) for name, value in params.items()
                          if name not in JUNCTIONS))
    key = (drain, gate, source, bulk, fields[5], others)
    return fields[0], key, values, fingers


def _merged(name, key, totals, fingers):
    drain, gate, source, bulk, model, others = key
    fields = [name, drain, gate, source, bulk, model]
    fields += [f"{junction}={totals[junction] / fingers:.6g}" for junction in JUNCTIONS
               if junction in totals]
    fields += [f"{param}={value}" for param, value in others]
    fields.append(f"m={fingers}")
    return " ".join(fields)


def _wiring(line, number):
    """Two nets and the value of a plain capacitor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "cC":
        return None
    if len(fields) != 4:
        raise NetlistError(f"line {number}: capacitor {fields[0]} is not NAME NET NET VALUE")
    try:
        value = _number(fields[3])
    except ValueError:
        raise NetlistError(f"line {number}: capacitor {fields[0]} has the value "
                           f"{fields[3]!r}") from None
    if value < 0:
        raise NetlistError(f"line {number}: capacitor {fields[0]} is negative")
    return fields[1], fields[2], value


def lump(text, below=LUMP_BELOW, ground=GROUND):
    """The netlist with its small wiring capacitors grounded at both ends; the count lumped."""
    out = []
    totals = None
    lumped = 0
    for number, line in enumerate(text.splitlines(), 1):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            totals = {}
        elif word == ".ends" and totals is not None:
            for index, (net, value) in enumerate(sorted(totals.items())):
                out.append(f"Clump{index} {net} {ground} {value:.6g}")
            totals = None
        wiring = _wiring(line, number) if totals is not None else None
        if wiring is None or wiring[2] >= below:
            out.append(line)
            continue
        first, second, value = wiring
        for net in (first, second):
            if net != ground:
                totals[net] = totals.get(net, 0.0) + value
        lumped += 1
    return "\n".join(out) + "\n", lumped


def merge(text):
    """The netlist with each set of parallel MOS fingers as one line; the count merged."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("line 1 continues a line that is not there")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    out = []
    groups = None
    merged = 0
    subckts = 0
    for number, line in enumerate(lines, 1):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            if groups is not None:
                raise NetlistError(f"line {number}: .subckt inside a .subckt")
            groups = {}
            subckts += 1
            out.append(line)
            continue
        if word == ".ends":
            if groups is None:
                raise NetlistError(f"line {number}: .ends without a .subckt")
            for key, (name, totals, fingers, count) in groups.items():
                out.append(_merged(name, key, totals, fingers))
                merged += count - 1
            groups = None
            out.append(line)
            continue
        device = _device(line, number) if groups is not None else None
        if device is None:
            out.append(line)
            continue
        name, key, values, fingers = device
        if key not in groups:
            groups[key] = (name, dict.fromkeys(values, 0.0), 0, 0)
        first, totals, count_fingers, count = groups[key]
        if set(values) != set(totals):
            raise NetlistError(f"line {number}: {name} gives other junction parameters "
                               f"than {first}, which it parallels")
        for junction, value in values.items():
            totals[junction] += value * fingers
        groups[key] = (first, totals, count_fingers + fingers, count + 1)
    if groups is not None:
        raise NetlistError("the last .subckt has no .ends")
    if subckts == 0:
        raise NetlistError("the netlist holds no .subckt")
    return "\n".join(out) + "\n", merged


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m ns_sar.netlist IN OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        text = source.read_text()
    except OSError as error:
        print(f"netlist: cannot read {source}: {error.strerror}", file=sys.stderr)
        return 1
    try:
        result, merged = merge(text)
        result, lumped = lump(result)
    except NetlistError as error:
        print(f"netlist: {source}: {error}", file=sys.stderr)
        return 1
    header = (f"* Generated by ns_sar/netlist.py from {source}: parallel MOS fingers merged "
              f"into one device each ({merged} lines fewer), {lumped} wiring capacitors "
              f"under {LUMP_BELOW * 1e15:g} fF grounded at both ends\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".part")
    partial.write_text(header + result)
    partial.replace(target)
    print(f"netlist: {target}: {merged} fingers merged, {lumped} capacitors lumped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

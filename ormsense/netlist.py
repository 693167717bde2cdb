"""Reading what the read benches need from SPICE netlists."""
import os
import re

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
KIT_CELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"
)


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    unit = match.group(2)
    if unit == "meg":
        return value * 1e6
    if unit == "k":
        return value * 1e3
    return value * SUFFIX.get(unit, 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """Body lines of one subcircuit."""
    body = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            continue
        if body is not None:
            if words[0].lower() == ".ends":
                return body
            body.append(line)
    raise NetlistError(f"subcircuit {name} not found")


def defined_subcircuits(text):
    return {line.split()[1].lower() for line in logical_lines(text) if line.lower().startswith(".subckt ")}


def kit_cells(names, already):
    """Text of the kit standard cells in names that the netlist does not define yet."""
    wanted = {name.lower() for name in names} - set(already)
    if not wanted:
        return ""
    with open(KIT_CELLS) as handle:
        text = handle.read()
    found = {}
    current = None
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() in wanted:
            current = words[1].lower()
            found[current] = [raw]
            continue
        if current:
            found[current].append(raw)
            if words and words[0].lower() == ".ends":
                current = None
    missing = wanted - set(found)
    if missing:
        raise NetlistError(f"kit cells not found: {sorted(missing)}")
    return "\n".join("\n".join(found[name]) for name in sorted(found)) + "\n"


def transistor_count(text, top):
    """MOS devices in subcircuit top, counted through the hierarchy."""
    bodies = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] == "x":
            model = [word for word in words[1:] if "=" not in word][-1].lower()
            bodies[current].append(model)

    def count(name, seen):
        if name in seen:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        total = 0
        for model in bodies[name]:
            if model.startswith("sky130_fd_pr__") and ("fet" in model):
                total += 1
            elif model in bodies:
                total += count(model, seen | {name})
        return total

    if top.lower() not in bodies:
        raise NetlistError(f"subcircuit {top} not found")
    return count(top.lower(), set())


# Bit-line wire of the drawn core3, from the latch-end port to the farthest cell, as
# layout/core3.tcl draws it: (metal, length um, width um) pieces and the vias between them.
# core3 is extracted for capacitance only, so the read benches take each line's resistance
# from these lengths and the kit's nominal sheet resistances. The high corner adds about
# 16%, 9 ohm, against a sense time of a few hundred ps.
DRAWN_LINES = {
    "bl": [("metal2", 108.2, 0.30), ("metal4", 50.23, 0.34)],
    "blb": [("metal2", 114.8, 0.30), ("metal4", 50.23, 0.34)],
}
SHEET_OHM = {"metal2": 0.125, "metal4": 0.047}
VIAS_OHM = 2 * 3.4


def drawn_line_ohm(line):
    return VIAS_OHM + sum(SHEET_OHM[metal] * length / width for metal, length, width in DRAWN_LINES[line])


def _net(node):
    """Net of an extracted node: resistive pieces are named NET__piece."""
    return node.split("__", 1)[0].lower()


def middle_pair_loads(text):
    """Wire loads of the middle pair (bl1, blb1) in the extracted core3, in farads and ohms.

    cc_left, cc_pair and cc_right couple bl1 to blb0, bl1 to blb1 and blb1 to bl2. cd is the
    mean coupling of a middle-pair storage node to the neighbouring pair's line (even rows to
    blb0, odd rows to bl2). cw_* is the rest of the line's wiring capacitance, taken as to
    ground: to VSS, the shields, supplies, word lines and the precharge and latch nets, but
    not to the couplings above or to any storage node. rw_* is the resistance from the port
    to the farthest point of the line: from the extracted pieces where the netlist has them,
    and from the drawn length where it was extracted for capacitance only.
    """
    import numpy

    body = subcircuit(text, "core3")
    coupling = {}
    resistors = {}
    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        if kind not in "cr" or len(words) < 4:
            continue
        value = spice_number(words[3])
        if kind == "c":
            key = frozenset((_net(words[1]), _net(words[2])))
            coupling[key] = coupling.get(key, 0.0) + value
        elif _net(words[1]) == _net(words[2]):
            resistors.setdefault(_net(words[1]), []).append((words[1].lower(), words[2].lower(), value))

    def to_ground(line, separate):
        total = 0.0
        for key, value in coupling.items():
            if line not in key or len(key) != 2:
                continue
            (other,) = key - {line}
            if other in separate or other.startswith(("sn", "rsn")):
                continue
            total += value
        if total <= 0.0:
            raise NetlistError(f"core3 gives no wiring capacitance on {line}")
        return total

    def capacitance(first, second):
        value = coupling.get(frozenset((first, second)), 0.0)
        if value <= 0.0:
            raise NetlistError(f"core3 gives no capacitance between {first} and {second}")
        return value

    def resistance(net, line):
        pieces = resistors.get(net)
        if not resistors:
            return drawn_line_ohm(line)
        if not pieces:
            raise NetlistError(f"core3 gives no wire resistance on {net}")
        nodes = sorted({node for first, second, _ in pieces for node in (first, second)})
        if net not in nodes:
            raise NetlistError(f"the resistors of {net} do not reach its port")
        index = {node: number for number, node in enumerate(n for n in nodes if n != net)}
        laplacian = numpy.zeros((len(index), len(index)))
        for first, second, value in pieces:
            if value <= 0.0:
                raise NetlistError(f"non-positive resistor on {net}")
            for node, other in ((first, second), (second, first)):
                if node in index:
                    laplacian[index[node], index[node]] += 1.0 / value
                    if other in index:
                        laplacian[index[node], index[other]] -= 1.0 / value
        try:
            return float(numpy.max(numpy.diag(numpy.linalg.inv(laplacian))))
        except numpy.linalg.LinAlgError:
            raise NetlistError(f"the wire of {net} is not one connected piece")

    storage = []
    for row in range(16):
        storage.append(capacitance(f"sn1_{row}", "blb0" if row % 2 == 0 else "bl2"))
    return {
        "cc_left": capacitance("bl1", "blb0"),
        "cc_pair": capacitance("bl1", "blb1"),
        "cc_right": capacitance("blb1", "bl2"),
        "cd": sum(storage) / len(storage),
        "cw_bl": to_ground("bl1", {"blb0", "blb1"}),
        "cw_blb": to_ground("blb1", {"bl1", "bl2"}),
        "rw_bl": resistance("bl1", "bl"),
        "rw_blb": resistance("blb1", "blb"),
    }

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


def middle_pair_coupling(text):
    """Cc and Cd of the middle pair of core3, in farads.

    The schematic carries them as the parameters of the middle bitline_pair
    instance (xpair1).
    """
    for line in subcircuit(text, "core3"):
        words = line.split()
        if words[0].lower() != "xpair1":
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "cc" not in params or "cd" not in params:
            raise NetlistError("the middle pair of core3 gives no cc or cd")
        return spice_number(params["cc"]), spice_number(params["cd"])
    raise NetlistError("core3 has no middle pair instance xpair1")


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

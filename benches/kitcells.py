"""Kit standard cells for the benches' decks, from the kit's schematic netlist.

The schematic (CDL) netlist gives each cell's transistors with merged fins, as the project's own
cells are drawn; the extracted one adds parasitic networks of about 40 nodes a cell, which made
the loop deck's settling run more than twice as slow. ngspice runs BSIM-CMG through OSDI, so a
transistor must be an N instance, and W is not an instance parameter there. A netlist that does
carry parasitics (PM_<cell>%<net> subcircuits) is read too, its R and C following the corner's
passives ({rmul}, {cmul}) like every ideal R and C of the project.
"""
import os
import re
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class KitError(Exception):
    """A cell that cannot be read from the kit's netlist."""


def kit_netlist(vt="R"):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk) / "asap7" / "netlist" / f"asap7sc7p5t_28_{vt}.cdl"


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    m = NUMBER.match(text)
    if not m:
        raise KitError(f"not a number: {text}")
    return float(m[1]) * (UNITS[m[2].lower()] if m[2] else 1.0)


def logical_lines(text):
    """The netlist's lines with continuations joined and every $-annotation and comment dropped."""
    lines = []
    for raw in text.splitlines():
        words = [w for w in raw.split() if not w.startswith("$")]
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            if not lines:
                raise KitError("a continuation line opens the netlist")
            lines[-1] += words[1:]
        elif words[0].startswith("+"):
            if not lines:
                raise KitError("a continuation line opens the netlist")
            lines[-1] += [words[0][1:]] + words[1:]
        else:
            lines.append(words)
    return lines


def local(name):
    return name.replace("%", "__")


def convert(words):
    """One element of an extracted cell in the project's form."""
    kind = words[0][0].lower()
    if kind == "m":
        if len(words) < 6:
            raise KitError(f"short transistor line: {' '.join(words)}")
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise KitError(f"transistor parameter without a value: {' '.join(words)}")
            key, text = word.split("=", 1)
            params[key.lower()] = text
        if "l" not in params or "nfin" not in params:
            raise KitError(f"transistor without l or nfin: {' '.join(words)}")
        return f"N{words[0]} {' '.join(words[1:6])} l={value(params['l']):.4g} nfin={int(value(params['nfin']))}"
    if kind in "rc":
        if len(words) != 4:
            raise KitError(f"{kind} line with {len(words)} fields: {' '.join(words)}")
        scale = "rmul" if kind == "r" else "cmul"
        return f"{words[0]} {words[1]} {words[2]} {{{value(words[3]):.6e}*{scale}}}"
    if kind == "x":
        return " ".join(local(w) for w in words)
    raise KitError(f"element {words[0]} is neither M, R, C nor X")


def cell(name, netlist=None):
    """(ports, text): the cell's port names and its subcircuits (the cell and its parasitic
    networks) ready for ngspice with the OSDI models."""
    path = Path(netlist) if netlist else kit_netlist()
    if not path.is_file():
        raise KitError(f"no kit netlist at {path}")
    blocks, current, ports = [], None, None
    for words in logical_lines(path.read_text()):
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise KitError(f"{words[1]} opens inside {current[0][1]}")
            current = [words]
        elif head == ".ends":
            if current is None:
                raise KitError(".ends outside a subcircuit")
            sub = current[0][1]
            if sub == name or sub.startswith(f"PM_{name}%"):
                blocks.append(current)
                if sub == name:
                    ports = current[0][2:]
            current = None
        elif current is not None:
            current.append(words)
    if ports is None:
        raise KitError(f"no cell {name} in {path}")
    if current is not None:
        raise KitError(f"{current[0][1]} has no .ends")

    # the parasitic networks first, then the cell
    blocks.sort(key=lambda b: b[0][1] == name)
    text = []
    for block in blocks:
        text.append(f".subckt {local(block[0][1])} {' '.join(block[0][2:])}")
        text += [convert(words) for words in block[1:]]
        text.append(".ends")
    return ports, "\n".join(text) + "\n"


def instance(label, name, ports, pins):
    """An instance line of a kit cell with its pins given by port name (case-insensitive)."""
    by_port = {k.lower(): v for k, v in pins.items()}
    missing = [p for p in ports if p.lower() not in by_port]
    extra = set(by_port) - {p.lower() for p in ports}
    if missing or extra:
        raise KitError(f"{name}: pins {sorted(missing)} not given, {sorted(extra)} not ports")
    return f"{label} {' '.join(by_port[p.lower()] for p in ports)} {name}"


BUS_BUFFER = "BUFx2_ASAP7_75t_R"


def bus_drivers(nets, name=BUS_BUFFER, netlist=None):
    """The kit cell's subcircuits and one instance of it for each (input, output, wire) of nets,
    with the wire's capacitance (a deck expression, such as {5*cwire}) on the output."""
    if not nets:
        raise KitError("no nets to drive")
    ports, text = cell(name, netlist)
    lines = [text.rstrip("\n")]
    for source, net, wire in nets:
        lines.append(instance(f"XBUF_{net}", name, ports, {"A": source, "Y": net, "VDD": "vdd", "VSS": "vss"}))
        lines.append(f"CW_{net} {net} 0 {wire}")
    return "\n".join(lines) + "\n"

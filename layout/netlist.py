# ----------------------------------------------------------------------------
# netlist.py    Flat device list of schald_core from its schematic
# ----------------------------------------------------------------------------

import os
import re

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim", "cparasitic")


def value(text):
    """SPICE number, in SI units."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def read_lines(path):
    """Logical lines of a deck, with includes inlined and comments dropped."""
    lines = []
    with open(path) as deck:
        for raw in deck:
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.lower().startswith(".include"):
                name = line.split()[1].strip("'\"")
                lines += read_lines(os.path.join(os.path.dirname(path), name))
            else:
                lines.append(line)
    return lines


def subcircuits(path):
    """Subcircuit name -> (ports, instance lines)."""
    table, current = {}, None
    for line in read_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            table[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            table[current][1].append(words)
    return table


def flatten(table, cell, prefix="", nets=None):
    """Devices of cell as dicts: name, model, nets, params; inner nets get prefix."""
    ports, body = table[cell]
    nets = nets or {port: port for port in ports}

    def net(name):
        return nets.get(name, prefix + name)

    devices = []
    for words in body:
        params = {k: v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        pins = [w for w in words[1:] if "=" not in w]
        model = pins.pop()
        name = prefix + words[0]
        if model in table:
            inner = dict(zip(table[model][0], (net(p) for p in pins)))
            devices += flatten(table, model, name + ".", inner)
        elif model in DEVICES:
            devices.append({"name": name, "model": model,
                            "nets": [net(p) for p in pins],
                            "params": {k: value(v) for k, v in params.items()}})
        else:
            raise ValueError(f"{name}: unknown model {model}")
    return devices


def core_devices():
    """Every device of schald_core, with net names as the extraction gives them."""
    table = subcircuits(os.path.join(SPICE, "schald_core.sp"))
    return flatten(table, "schald_core"), table["schald_core"][0]

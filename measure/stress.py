# -----------------------------------------------------------------------------
# stress.py  MOS terminal voltage stress from a transient
# -----------------------------------------------------------------------------
"""Largest terminal voltage over the MOS devices of chosen instances.

The devices and their terminals come from the SPICE netlist that was
simulated (the hierarchy is flattened below each instance named), and the
node voltages from an ngspice binary raw file of the same run. A device's
stress is the largest of |Vgs|, |Vgd| and DRAIN_SCALE * |Vds| over the whole
run. The gate limit is 1.65 V to source or drain and the drain-source limit
1.5 V, so the drain-source term is scaled by 1.65 / 1.5 and one limit holds for
all. The bulk is read only to check that it was saved.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

DRAIN_SCALE = 1.65 / 1.5
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GROUND = {"0", "gnd"}


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str


# =============================================================================
# Netlist
# =============================================================================

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(texts):
    """Subcircuit name -> (ports, element lines), and the top-level element lines."""
    subcircuits = {}
    top = []
    current = None
    for text in texts:
        for line in _logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {words[1]} opens inside {current}")
                if len(words) < 2:
                    raise ValueError("subcircuit without a name")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends outside a subcircuit")
                current = None
            elif words[0].startswith("."):
                continue
            elif current is None:
                top.append(words)
            else:
                subcircuits[current][1].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def _instance_parts(words):
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) < 2:
        raise ValueError(f"instance {words[0]} names no subcircuit")
    return nodes[:-1], nodes[-1]


def _devices_below(subcircuits, cell, path, nets, devices):
    ports, elements = subcircuits[cell]
    for words in elements:
        if not words[0].startswith("x"):
            continue
        nodes, model = _instance_parts(words)
        here = [nets.get(node, f"{path}.{node}") for node in nodes]
        if model in MOS_MODELS:
            if len(here) != 4:
                raise ValueError(f"{path}.{words[0]}: a MOS needs four nodes, has {len(here)}")
            devices.append(Device(f"{path}.{words[0]}", *here))
        elif model in subcircuits:
            inner_ports = subcircuits[model][0]
            if len(inner_ports) != len(here):
                raise ValueError(f"{path}.{words[0]}: {len(here)} nodes for {len(inner_ports)} ports of {model}")
            _devices_below(subcircuits, model, f"{path}.{words[0]}", dict(zip(inner_ports, here)), devices)


def mos_devices(texts, instances):
    """MOS devices below each top-level instance, with flat node names."""
    subcircuits, top = read_subcircuits(texts)
    devices = []
    for instance in instances:
        instance = instance.lower()
        found = [words for words in top if words[0] == instance]
        if not found:
            raise ValueError(f"no top-level instance {instance}")
        nodes, model = _instance_parts(found[0])
        if model not in subcircuits:
            raise ValueError(f"instance {instance} is of {model}, which the netlist does not define")
        ports = subcircuits[model][0]
        if len(ports) != len(nodes):
            raise ValueError(f"{instance}: {len(nodes)} nodes for {len(ports)} ports of {model}")
        _devices_below(subcircuits, model, instance, dict(zip(ports, nodes)), devices)
    if not devices:
        raise ValueError(f"no MOS device below {', '.join(instances)}")
    return devices


# =============================================================================
# Raw file
# =============================================================================

def read_raw(path):
    """Node voltages of an ngspice binary raw file (real transient) by node name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not an ngspice binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if fields.get("flags", "").lower() != "real":
        raise ValueError(f"{path}: only real data is read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header gives no variable or point count") from None
    if count != len(names) or count < 2:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data for {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: a value is not finite")
    voltages = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        voltages[name] = values[:, index]
    return voltages


# =============================================================================
# Stress
# =============================================================================

def device_stress(device, voltages):
    """(stress, pair) of one device over the run."""
    def node(name):
        if name in GROUND:
            return 0.0
        if name not in voltages:
            raise ValueError(f"{device.name}: node {name} was not saved")
        return voltages[name]

    drain, gate, source, bulk = (node(n) for n in (device.drain, device.gate, device.source, device.bulk))
    pairs = {
        "gate-source": np.max(np.abs(gate - source)),
        "gate-drain": np.max(np.abs(gate - drain)),
        "drain-source scaled": DRAIN_SCALE * np.max(np.abs(drain - source)),
    }
    pair = max(pairs, key=pairs.get)
    return float(pairs[pair]), pair


def worst_stress(devices, voltages):
    """(stress, device name, pair) of the most stressed device."""
    worst = None
    for device in devices:
        stress, pair = device_stress(device, voltages)
        if worst is None or stress > worst[0]:
            worst = (stress, device.name, pair)
    if worst is None:
        raise ValueError("no device to judge")
    return worst

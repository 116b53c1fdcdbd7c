# ----------------------------------------------------------------------------
# network.py      Resistor networks solved for equal terminal currents
# ----------------------------------------------------------------------------

import numpy as np

from shrubcell import StudyError
from shrubcell.netlist import in_net


def mean_resistance(resistors, port, terminals):
    """Mean terminal voltage over the total current, with the port grounded and
    the same current into every terminal; resistors are (a, b, ohm)."""
    terminals = list(terminals)
    if not terminals:
        raise StudyError("no terminal to inject current into")
    nodes = {port: 0}
    for a, b, _ in resistors:
        for node in (a, b):
            nodes.setdefault(node, len(nodes))
    for node in terminals:
        if node not in nodes:
            if node == port:
                continue
            raise StudyError(f"terminal {node} is reached by no resistor from port {port}")
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, ohm in resistors:
        if not ohm > 0:
            raise StudyError(f"resistor {a}-{b} of {ohm} ohm")
        i, j = nodes[a], nodes[b]
        if i == j:
            continue
        g = 1.0 / ohm
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    current = np.zeros(size)
    for node in terminals:
        current[nodes[node]] += 1.0 / len(terminals)
    inner = conductance[1:, 1:]
    try:
        voltage = np.linalg.solve(inner, current[1:])
    except np.linalg.LinAlgError as error:
        raise StudyError(f"the network of port {port} is floating in part: {error}") from error
    if not np.all(np.isfinite(voltage)) or np.allclose(inner @ voltage, current[1:]) is False:
        raise StudyError(f"the network of port {port} could not be solved")
    voltage = np.concatenate(([0.0], voltage))
    return float(np.mean([voltage[nodes[node]] for node in terminals]))


def channel_devices(netlist, gate="G", drain="D", source="S"):
    """Devices with the gate on the gate net, one side on the drain net and the
    other on the source net; dummies, gated by the source, drop out. Magic names
    either side the drain, so both orders count."""
    found = []
    for d in netlist.devices:
        sides = (d.drain, d.source)
        if in_net(d.gate, gate) and (
                (in_net(sides[0], drain) and in_net(sides[1], source)) or
                (in_net(sides[1], drain) and in_net(sides[0], source))):
            found.append(d)
    if not found:
        raise StudyError(f"{netlist.path}: no device has its gate on {gate} "
                         f"between {drain} and {source}")
    return found


def terminal(device, net):
    """The device's node on `net`, gate first."""
    for node in (device.gate, device.drain, device.source):
        if in_net(node, net):
            return node
    raise StudyError(f"device {device.name} has no node on net {net}")


def port_resistance(netlist, port, gate="G", drain="D", source="S"):
    """Port to the terminal on that net of every channel device, equal currents."""
    devices = channel_devices(netlist, gate, drain, source)
    terminals = [terminal(d, port) for d in devices]
    resistors = [(r.a, r.b, r.ohm) for r in netlist.resistors
                 if in_net(r.a, port) and in_net(r.b, port)]
    if not resistors:
        raise StudyError(f"{netlist.path}: net {port} has no resistors; "
                         "it must be extracted with parasitics = \"rc\"")
    return mean_resistance(resistors, port, terminals)

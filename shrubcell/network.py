# ----------------------------------------------------------------------------
# network.py      Resistor networks solved for equal terminal currents
# ----------------------------------------------------------------------------

import numpy as np

from shrubcell import StudyError
from shrubcell.netlist import in_net

# Networks of up to this many nodes are solved dense. Importing scipy.sparse
# takes about 0.3 s, longer than a dense solve of this size, and every sweep
# cell stays below it, so scipy is imported for large rows only.
DENSE_NODES = 2000


def system(resistors, port, terminals):
    """Node numbers (the port is 0), the conductance matrix as (row, column,
    siemens) entries whose repeats add up, and the terminal currents, one unit
    shared equally; resistors are (a, b, ohm)."""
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

    # four entries per resistor, in resistor order
    rows, columns, values = [], [], []
    for a, b, ohm in resistors:
        if not ohm > 0:
            raise StudyError(f"resistor {a}-{b} of {ohm} ohm")
        i, j = nodes[a], nodes[b]
        if i == j:
            continue
        g = 1.0 / ohm
        rows += (i, j, i, j)
        columns += (i, j, j, i)
        values += (g, g, -g, -g)
    entries = (np.array(rows, dtype=np.int64), np.array(columns, dtype=np.int64),
               np.array(values))
    current = np.zeros(len(nodes))
    for node in terminals:
        current[nodes[node]] += 1.0 / len(terminals)
    return nodes, entries, current


def _loose(size, rows, columns):
    """Node numbers that no path joins to node 0."""
    neighbours = [[] for _ in range(size)]
    for i, j in zip(rows[2::4].tolist(), columns[2::4].tolist()):
        neighbours[i].append(j)
        neighbours[j].append(i)
    reached = [False] * size
    reached[0] = True
    stack = [0]
    while stack:
        for j in neighbours[stack.pop()]:
            if not reached[j]:
                reached[j] = True
                stack.append(j)
    return [i for i in range(size) if not reached[i]]


def _solve_dense(size, entries, current):
    rows, columns, values = entries
    conductance = np.zeros((size, size))
    np.add.at(conductance, (rows, columns), values)
    inner = conductance[1:, 1:]
    return inner, np.linalg.solve(inner, current[1:])


def _solve_sparse(size, entries, current):
    from scipy import sparse
    from scipy.sparse import linalg

    rows, columns, values = entries
    conductance = sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
    inner = conductance[1:, 1:].tocsc()
    return inner, linalg.splu(inner).solve(current[1:])


def mean_resistance(resistors, port, terminals):
    """Mean terminal voltage over the total current, with the port grounded and
    the same current into every terminal; resistors are (a, b, ohm)."""
    terminals = list(terminals)
    nodes, entries, current = system(resistors, port, terminals)
    size = len(nodes)

    # every node must reach the port, or the matrix is singular
    loose = _loose(size, entries[0], entries[1])
    if loose:
        names = {index: node for node, index in nodes.items()}
        named = ", ".join(str(names[i]) for i in loose[:3]) + (", ..." if len(loose) > 3 else "")
        raise StudyError(f"the network of port {port} is floating in part: "
                         f"{len(loose)} node(s) have no path to it ({named})")

    voltage = np.zeros(size)
    if size > 1:
        solve = _solve_dense if size <= DENSE_NODES else _solve_sparse
        try:
            inner, voltage[1:] = solve(size, entries, current)
        except (np.linalg.LinAlgError, RuntimeError) as error:
            raise StudyError(f"the network of port {port} is floating in part: {error}") from error
        if not np.all(np.isfinite(voltage)) or not np.allclose(inner @ voltage[1:], current[1:]):
            raise StudyError(f"the network of port {port} could not be solved")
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

# Wiring capacitance and path resistance of an extracted netlist and the imbalance of each pair

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from llasize import LlasizeError
from llasize.layout.devices import LayoutError, rails, read_sizing
from llasize.layout.symmetry import Mirror
from llasize.spice import spice_number


class WiringError(LlasizeError):
    pass


def spice_value(text, where):
    value = spice_number(text)
    if value is None:
        raise WiringError(f"{where}: {text!r} is not a SPICE number")
    return value


# Name the net of a node, because Magic names every node of a net with parasitics NET or NET__PIECE
def net_of(node):
    return node.split("__", 1)[0]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise WiringError("the netlist starts with a continuation line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((len(lines), line))
    return [line for _, line in lines]


def read_netlist(path, cell=None):
    """Wiring and own capacitance per net in fF, and the subcircuit's ports, from the first subcircuit (or cell).

    A capacitor between two pieces of one net loads nothing, so it counts as the net's own and not as its wiring.
    The resistors (node, node, ohms, line) and the device lines (words, line) are kept for the resistance report.
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist at {path}")
    text = path.read_text(errors="replace")
    wiring, own, coupling = {}, {}, {}
    network, elements = [], []
    ports = None
    inside = ended = False
    resistors = capacitors = 0
    for number, line in enumerate(logical_lines(text), 1):
        words = line.split()
        where = f"{path} line {number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise WiringError(f"{where}: .subckt without a name")
            if ports is None and (cell is None or words[1] == cell):
                ports = words[2:]
                inside = True
            continue
        if head == ".ends":
            if inside:
                ended = True
                break
            continue
        if not inside:
            continue
        kind = head[0]
        if kind == "c":
            if len(words) != 4:
                raise WiringError(f"{where}: a capacitor needs two nodes and a value: {line.strip()}")
            value = spice_value(words[3], where) * 1e15
            if value < 0:
                raise WiringError(f"{where}: negative capacitance {words[3]}")
            one, other = net_of(words[1]), net_of(words[2])
            capacitors += 1
            if one == other:
                own[one] = own.get(one, 0.0) + value
            else:
                for net in (one, other):
                    wiring[net] = wiring.get(net, 0.0) + value
                for key in ((one, other), (other, one)):
                    coupling[key] = coupling.get(key, 0.0) + value
        elif kind == "r":
            if len(words) != 4:
                raise WiringError(f"{where}: a resistor needs two nodes and a value: {line.strip()}")
            value = spice_value(words[3], where)
            one, other = net_of(words[1]), net_of(words[2])
            if one != other:
                raise WiringError(f"{where}: resistor {words[0]} joins {words[1]} of net {one} to {words[2]} of net {other}")
            resistors += 1
            network.append((words[1], words[2], value, where))
        elif kind in "xm":
            elements.append((words, where))
        elif head.startswith("."):
            continue
        else:
            raise WiringError(f"{where}: unexpected element {words[0]}")
    if ports is None:
        raise WiringError(f"{path} has no subcircuit" + (f" {cell}" if cell else ""))
    if not ended:
        raise WiringError(f"{path}: the subcircuit has no .ends; is the netlist cut short?")
    if not inside or capacitors == 0:
        raise WiringError(f"{path}: the subcircuit holds no parasitic capacitor; was it extracted with parasitics?")
    return {"wiring": wiring, "own": own, "coupling": coupling, "ports": ports, "capacitors": capacitors, "resistors": resistors,
            "network": network, "elements": elements}


def pairs_of(nets):
    """Differential pairs among nets, p half first, in name order."""
    return sorted((net, net[:-1] + "n") for net in nets if net.endswith("p") and net[:-1] + "n" in nets)


def coupling_imbalances(coupling, pairs, rails=("vdd", "vss")):
    """For each pair, the signal net whose coupling to the p half differs most from its mirror's coupling to the n half.

    The mirror of a pair's net is its partner, and every other net is its own mirror. The rails are left out,
    because both are AC ground and the pair's total imbalance covers them. Rows are (p, n, net, fF to p, fF to n).
    """
    partner = {}
    for p, n in pairs:
        partner[p], partner[n] = n, p
    nets = {net for net, _ in coupling}
    rows = []
    for p, n in pairs:
        worst = None
        for net in sorted(nets - {p, n} - set(rails)):
            to_p = coupling.get((p, net), 0.0)
            to_n = coupling.get((n, partner.get(net, net)), 0.0)
            if worst is None or abs(to_p - to_n) > abs(worst[3] - worst[4]):
                worst = (p, n, net, to_p, to_n)
        if worst is not None:
            rows.append(worst)
    return rows


def report(path, rails=("vdd", "vss"), require=()):
    """Rows of (net, fF) for every net but the rails, largest first, and rows of (p, n, fF p, fF n, difference)."""
    data = read_netlist(path)
    wiring = data["wiring"]
    missing = [net for net in require if net not in wiring]
    if missing:
        raise WiringError(f"{path}: no wiring capacitance on {', '.join(missing)}")
    nets = sorted((net for net in wiring if net not in rails), key=lambda net: (-wiring[net], net))
    rows = [(net, wiring[net]) for net in nets]
    pairs = [(p, n, wiring[p], wiring[n], wiring[p] - wiring[n]) for p, n in pairs_of(wiring)]
    return rows, pairs, data


def format_couplings(rows):
    lines = [f"{'pair':<10} {'net':<8} {'to_p_ff':>8} {'to_n_ff':>8} {'coupling_imbalance_ff':>22}"]
    lines += [f"{p + '/' + n:<10} {net:<8} {to_p:>8.3f} {to_n:>8.3f} {to_p - to_n:>+22.4f}" for p, n, net, to_p, to_n in rows]
    return "\n".join(lines)


def format_report(rows, pairs, data, path):
    lines = [f"wiring: {path}: {data['capacitors']} capacitors, {data['resistors']} resistors"]
    lines.append(f"{'net':<8} {'wiring_ff':>10}")
    lines += [f"{net:<8} {value:>10.2f}" for net, value in rows]
    lines.append(f"{'pair':<10} {'p_ff':>8} {'n_ff':>8} {'imbalance_ff':>13}")
    lines += [f"{p + '/' + n:<10} {cp:>8.2f} {cn:>8.2f} {diff:>+13.3f}" for p, n, cp, cn, diff in pairs]
    return "\n".join(lines)


def unbalanced(pairs, limit):
    """Pairs whose imbalance exceeds limit fF in either direction."""
    return [(p, n, diff) for p, n, _, _, diff in pairs if abs(diff) > limit]


# Resistance of each matched path

MODELS = (("nfet", "nmos"), ("pfet", "pmos"))
TERMINALS = ("d", "g", "s", "b")
PATH_TERMINALS = ("d", "g", "s")
# Terminal of a device whose drain and source are on one net
SHARED = "d+s"


@dataclass
class Finger:
    """One transistor line: nodes by terminal, nmos or pmos, and the finger's width and length in um."""

    name: str
    type: str
    nodes: dict
    w: float
    l: float
    where: str

    def net(self, terminal):
        return net_of(self.nodes[terminal])


def read_fingers(elements):
    fingers = []
    for words, where in elements:
        if len(words) < 6:
            raise WiringError(f"{where}: a transistor needs four nodes and a model: {' '.join(words)}")
        kinds = [kind for key, kind in MODELS if key in words[5].lower()]
        if len(kinds) != 1:
            raise WiringError(f"{where}: {words[0]} is a {words[5]}, neither an nfet nor a pfet")
        parameters = {key.lower(): value for key, _, value in (word.partition("=") for word in words[6:]) if value}
        sizes = {}
        for key in ("w", "l"):
            if key not in parameters:
                raise WiringError(f"{where}: {words[0]} has no {key}")
            sizes[key] = spice_value(parameters[key], where)
        fingers.append(Finger(words[0], kinds[0], dict(zip(TERMINALS, words[1:5])), sizes["w"], sizes["l"], where))
    return fingers


def same_size(one, other):
    return math.isclose(one, other, rel_tol=1e-6, abs_tol=1e-9)


def map_fingers(fingers, devices, path):
    """Nodes by terminal of every finger of each sizing device, and the number of dummies skipped.

    Magic may name a finger's drain and source the other way round, so the two are matched as a set and then put
    back in the device's order. A finger with every terminal on a rail is a dummy.
    """
    rail_nets = set(rails(devices))
    matched = {device.name: [] for device in devices}
    dummies = 0
    for finger in fingers:
        nets = {terminal: finger.net(terminal) for terminal in TERMINALS}
        if set(nets.values()) <= rail_nets:
            dummies += 1
            continue

        # Find the one device the finger belongs to
        candidates = [device for device in devices
                      if device.type == finger.type and same_size(device.l, finger.l) and same_size(device.w / device.nf, finger.w)
                      and device.g == nets["g"] and {device.d, device.s} == {nets["d"], nets["s"]}]
        description = (f"finger {finger.name} ({finger.type} w={finger.w:g} l={finger.l:g}, gate on {nets['g']}, "
                       f"drain and source on {nets['d']} and {nets['s']})")
        if not candidates:
            raise WiringError(f"{finger.where}: {description} matches no device of the sizing file")
        if len(candidates) > 1:
            raise WiringError(f"{finger.where}: {description} matches {', '.join(device.name for device in candidates)}")
        device = candidates[0]

        # Put drain and source in the device's order
        nodes = dict(finger.nodes)
        if nets["d"] != device.d:
            nodes["d"], nodes["s"] = nodes["s"], nodes["d"]
        matched[device.name].append(nodes)

    for device in devices:
        count = len(matched[device.name])
        if count != device.nf:
            raise WiringError(f"{path}: device {device.name} has nf = {device.nf} in the sizing file and {count} in the netlist")
    return matched, dummies


def networks_by_net(network):
    networks = {}
    for one, other, ohms, where in network:
        if ohms <= 0:
            raise WiringError(f"{where}: resistor between {one} and {other} has {ohms:g} ohm, a wiring resistance must be above zero")
        networks.setdefault(net_of(one), []).append((one, other, ohms))
    return networks


def effective_resistance(network, sources, sinks, label):
    """Ohms from the source nodes, tied together, to the sink nodes, tied together, through one net's resistors."""
    if not network:
        return 0.0

    # Check that every source node reaches a sink
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for one, other, _ in network:
        parent[root(one)] = root(other)
    reached = {root(node) for node in sinks if node in parent}
    loose = sorted(node for node in sources - sinks if node not in parent or root(node) not in reached)
    if loose:
        raise WiringError(f"{label}: {', '.join(loose)} not connected by resistors to {', '.join(sorted(sinks))}")
    if sources & sinks:
        return 0.0

    # Number the nodes with the sources as 0 and the sinks as 1
    index = {}

    def number(node):
        if node in sources:
            return 0
        if node in sinks:
            return 1
        return index.setdefault(node, len(index) + 2)

    edges = [(number(one), number(other), 1.0 / ohms) for one, other, ohms in network]
    edges = [(i, j, conductance) for i, j, conductance in edges if i != j]

    # Keep the island of the sources, where the tie made it one
    neighbours = {}
    for i, j, _ in edges:
        neighbours.setdefault(i, []).append(j)
        neighbours.setdefault(j, []).append(i)
    island, frontier = {0}, [0]
    while frontier:
        for j in neighbours.get(frontier.pop(), []):
            if j not in island:
                island.add(j)
                frontier.append(j)

    # Solve the Laplacian with the sinks grounded and 1 A into the sources
    position = {node: k for k, node in enumerate(sorted(island - {1}))}
    laplacian = np.zeros((len(position), len(position)))
    for i, j, conductance in edges:
        if i not in island:
            continue
        for a, b in ((i, j), (j, i)):
            if a != 1:
                laplacian[position[a], position[a]] += conductance
                if b != 1:
                    laplacian[position[a], position[b]] -= conductance
    current = np.zeros(len(position))
    current[position[0]] = 1.0
    return float(np.linalg.solve(laplacian, current)[position[0]])


def path_resistances(data, devices, matched):
    """Rows of (p device, n device, terminal, p net, p ohms, n net, n ohms, difference) for every matched pair.

    A port net joins the rest of the circuit at its port node. Any other net joins at the terminals of the other
    devices on it, but not at the partner's mirror-image terminal, so both halves are measured to the same point
    (the sources of M1 and of M2 each to the drain of the tail).

    A device whose drain and source are on one net has no drain or source of its own: the extraction may name one
    diffusion strip as either, or both terminals of a finger as one node. Such a device gets one row, terminal
    "d+s", from all its diffusion nodes together.
    """
    mirror = Mirror(devices)
    by_name = {device.name: device for device in devices}
    ports = set(data["ports"])
    networks = networks_by_net(data["network"])
    nodes = {(name, terminal): {finger[terminal] for finger in fingers}
             for name, fingers in matched.items() for terminal in TERMINALS}
    for name, fingers in matched.items():
        nodes[(name, SHARED)] = nodes[(name, "d")] | nodes[(name, "s")]

    def net_of_terminal(device, terminal):
        return device.d if terminal == SHARED else getattr(device, terminal)

    def resistance(device, terminal, partner, mirrored):
        net = net_of_terminal(device, terminal)
        label = f"{device.name} {terminal} on {net}"
        if net in ports:
            sinks = {net}
        else:
            left_out = {(partner.name, part) for part in (("d", "s") if mirrored == SHARED else (mirrored,))}
            sinks = set()
            for (name, other), others in nodes.items():
                if other != SHARED and name != device.name and (name, other) not in left_out and getattr(by_name[name], other) == net:
                    sinks |= others
            if not sinks:
                raise WiringError(f"{label}: no other device joins the net")
        return effective_resistance(networks.get(net, []), nodes[(device.name, terminal)], sinks, label)

    rows = []
    for device in mirror.left:
        partner = by_name[mirror.device_partner[device.name]]
        exchanged = mirror.swapped(device) != mirror.signature(partner)
        # A mirror partner has the mirror image of the device's nets, so it shares a net between its drain and
        # source exactly when the device does
        for terminal in (("g", SHARED) if device.d == device.s else PATH_TERMINALS):
            mirrored = {"d": "s", "s": "d"}.get(terminal, terminal) if exchanged else terminal
            p_ohms = resistance(device, terminal, partner, mirrored)
            n_ohms = resistance(partner, mirrored, device, terminal)
            rows.append((device.name, partner.name, terminal, net_of_terminal(device, terminal), p_ohms,
                         net_of_terminal(partner, mirrored), n_ohms, p_ohms - n_ohms))
    return rows


def resistance_report(path, sizing, data=None):
    """Rows of path resistance per pair and terminal, and a summary of fingers matched, devices and dummies."""
    if data is None:
        data = read_netlist(path)
    try:
        _, devices = read_sizing(sizing)
        fingers = read_fingers(data["elements"])
        matched, dummies = map_fingers(fingers, devices, path)
        rows = path_resistances(data, devices, matched)
    except LayoutError as error:
        raise WiringError(str(error)) from None
    summary = {"fingers": len(fingers) - dummies, "devices": len(devices), "dummies": dummies}
    return rows, summary


def format_resistances(rows, summary, sizing):
    lines = [f"resistance: {sizing}: {summary['fingers']} fingers on {summary['devices']} devices, {summary['dummies']} dummies"]
    lines.append(f"{'pair':<10} {'terminal':<8} {'p_net':<8} {'p_ohm':>10} {'n_net':<8} {'n_ohm':>10} {'difference_ohm':>15}")
    lines += [f"{p + '/' + n:<10} {terminal:<8} {p_net:<8} {p_ohms:>10.3f} {n_net:<8} {n_ohms:>10.3f} {diff:>+15.3f}"
              for p, n, terminal, p_net, p_ohms, n_net, n_ohms, diff in rows]
    return "\n".join(lines)


def design_netlist(design, cell):
    return Path("build") / "signoff" / design / "netlists" / f"{cell}.spice"


def design_sizing(design):
    return Path("designs") / design / "sizing.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.layout.wiring", description="Wiring capacitance of each net of an extracted netlist, the imbalance of each differential pair and the resistance of each matched path.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--design", help="design name; reads the netlist that signoff run wrote for it")
    source.add_argument("--netlist", help="extracted netlist")
    parser.add_argument("--cell", default="dtc", help="cell of the design, default dtc")
    parser.add_argument("--sizing", help="sizing file that the fingers are matched to, default designs/<design>/sizing.toml with --design")
    parser.add_argument("--require", default="", help="comma-separated nets that must carry wiring capacitance")
    parser.add_argument("--max-imbalance", type=float, help="fail when a pair's imbalance exceeds this many fF")
    parser.add_argument("--max-coupling-imbalance", type=float,
                        help="fail when a pair's coupling to a signal net and its mirror's differ by more than this many fF")
    parser.add_argument("--max-resistance-imbalance", type=float,
                        help="fail when the path resistances of a matched pair's terminal differ by more than this many ohms")
    arguments = parser.parse_args(argv)
    path = Path(arguments.netlist) if arguments.netlist else design_netlist(arguments.design, arguments.cell)
    sizing = Path(arguments.sizing) if arguments.sizing else design_sizing(arguments.design) if arguments.design else None
    if sizing is None and arguments.max_resistance_imbalance is not None:
        parser.error("--max-resistance-imbalance with --netlist needs --sizing")
    require = [net for net in arguments.require.split(",") if net]
    try:
        rows, pairs, data = report(path, require=require)
        resistances = resistance_report(path, sizing, data) if sizing else None
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(format_report(rows, pairs, data, path))
    couplings = coupling_imbalances(data["coupling"], [(p, n) for p, n, *_ in pairs])
    print(format_couplings(couplings))
    if resistances is not None:
        print(format_resistances(*resistances, sizing))
    status = 0
    if arguments.max_coupling_imbalance is not None:
        if not couplings:
            print(f"error: {path} has no differential pair to hold to --max-coupling-imbalance", file=sys.stderr)
            return 1
        for p, n, net, to_p, to_n in couplings:
            if abs(to_p - to_n) > arguments.max_coupling_imbalance:
                print(f"error: {p}/{n} couple to {net} and its mirror with {to_p - to_n:+.4f} fF of imbalance, more than {arguments.max_coupling_imbalance:g} fF", file=sys.stderr)
                status = 1
        if not status:
            print(f"wiring: every pair's coupling to a signal net within {arguments.max_coupling_imbalance:g} fF of its mirror")
    if arguments.max_imbalance is not None:
        if not pairs:
            print(f"error: {path} has no differential pair to hold to --max-imbalance", file=sys.stderr)
            return 1
        failed = unbalanced(pairs, arguments.max_imbalance)
        for p, n, diff in failed:
            print(f"error: {p}/{n} imbalance {diff:+.3f} fF exceeds {arguments.max_imbalance:g} fF", file=sys.stderr)
        if failed:
            status = 1
        else:
            print(f"wiring: every pair within {arguments.max_imbalance:g} fF")
    if arguments.max_resistance_imbalance is not None:
        limit = arguments.max_resistance_imbalance
        paths = resistances[0]
        if not paths:
            print(f"error: {sizing} has no matched device pair to hold to --max-resistance-imbalance", file=sys.stderr)
            return 1
        failed = [row for row in paths if abs(row[7]) > limit]
        for p, n, terminal, p_net, _, n_net, _, diff in failed:
            print(f"error: {p}/{n} {terminal} on {p_net}/{n_net} resistance difference {diff:+.3f} ohm exceeds {limit:g} ohm", file=sys.stderr)
        if failed:
            status = 1
        else:
            print(f"wiring: every matched path within {limit:g} ohm of its mirror")
    return status


if __name__ == "__main__":
    sys.exit(main())

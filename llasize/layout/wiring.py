# Wiring capacitance per net of an extracted netlist and the imbalance of each pair

import argparse
import sys
from pathlib import Path

from llasize import LlasizeError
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
    """
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist at {path}")
    text = path.read_text(errors="replace")
    wiring, own, coupling = {}, {}, {}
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
            spice_value(words[3], where)
            one, other = net_of(words[1]), net_of(words[2])
            if one != other:
                raise WiringError(f"{where}: resistor {words[0]} joins {words[1]} of net {one} to {words[2]} of net {other}")
            resistors += 1
        elif kind in "xm":
            continue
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
    return {"wiring": wiring, "own": own, "coupling": coupling, "ports": ports, "capacitors": capacitors, "resistors": resistors}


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


def design_netlist(design, cell):
    return Path("build") / "signoff" / design / "netlists" / f"{cell}.spice"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.layout.wiring", description="Wiring capacitance of each net of an extracted netlist and the imbalance of each differential pair.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--design", help="design name; reads the netlist that signoff run wrote for it")
    source.add_argument("--netlist", help="extracted netlist")
    parser.add_argument("--cell", default="dtc", help="cell of the design, default dtc")
    parser.add_argument("--require", default="", help="comma-separated nets that must carry wiring capacitance")
    parser.add_argument("--max-imbalance", type=float, help="fail when a pair's imbalance exceeds this many fF")
    parser.add_argument("--max-coupling-imbalance", type=float,
                        help="fail when a pair's coupling to a signal net and its mirror's differ by more than this many fF")
    arguments = parser.parse_args(argv)
    path = Path(arguments.netlist) if arguments.netlist else design_netlist(arguments.design, arguments.cell)
    require = [net for net in arguments.require.split(",") if net]
    try:
        rows, pairs, data = report(path, require=require)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(format_report(rows, pairs, data, path))
    couplings = coupling_imbalances(data["coupling"], [(p, n) for p, n, *_ in pairs])
    print(format_couplings(couplings))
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
            return 1
        print(f"wiring: every pair within {arguments.max_imbalance:g} fF")
    return status


if __name__ == "__main__":
    sys.exit(main())

"""Wire resistance from a port to each device terminal on its net, in an extracted netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from viefold.netcompare import NODES, device_kind
from viefold.spice import statements, value as spice_value


class WireError(Exception):
    pass


def value(text, where=None):
    try:
        return spice_value(text)
    except ValueError:
        raise WireError(f"{where + ': ' if where else ''}{text!r} is not a number") from None


def read(path, cell):
    """Ports, resistors (a, b, ohms) and devices (name, model, nodes) of one subcircuit.

    An extracted ladder holds R and C elements and X calls of kit devices, and
    every other line is refused. KLayout's SPICE reader is not used, because it
    reads '1x2' as 1 and '1mil' as 1m, takes a subcircuit without .ends and
    upper-cases the node names.
    """
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no such netlist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WireError(f"{path}: can't read: {error}") from None

    try:
        lines = statements(text)
    except ValueError as error:
        raise WireError(f"{path}, {error}") from None
    ports, current, resistors, devices = None, None, [], []
    for number, line in lines:
        where = f"{path}, line {number}"
        words = re.sub(r"\s*=\s*", "=", line).split()
        head = words[0].lower()

        # subcircuits
        if head == ".subckt":
            if current is not None:
                raise WireError(f"{where}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise WireError(f"{where}: .subckt without a name")
            current = words[1]
            if current.lower() == cell.lower():
                if ports is not None:
                    raise WireError(f"{where}: second .subckt {cell}")
                ports = words[2:]
            continue
        if head == ".ends":
            if current is None:
                raise WireError(f"{where}: .ends without .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != current.lower()):
                raise WireError(f"{where}: {line!r} does not close .subckt {current}")
            current = None
            continue
        if head == ".end" and len(words) == 1:
            break
        if head.startswith("."):
            raise WireError(f"{where}: can't read {line!r} (only .subckt, .ends and .end)")
        if head[0] not in "rcx":
            raise WireError(f"{where}: can't read {line!r} (an extracted ladder holds only R, C and X lines)")
        if current is None:
            raise WireError(f"{where}: {words[0]} outside any .subckt")
        mine = current.lower() == cell.lower()

        # resistors and capacitors
        if head[0] in "rc":
            if len(words) != 4 or any("=" in word for word in words[1:3]):
                raise WireError(f"{where}: {line!r} is not NAME NODE NODE VALUE")
            amount = value(words[3], where)
            if head[0] == "r":
                if not amount > 0:
                    raise WireError(f"{where}: resistor {words[0]} of {amount} ohm")
                if mine:
                    resistors.append((words[1], words[2], amount))
            continue

        # kit devices
        first = next((index for index, word in enumerate(words) if "=" in word), len(words))
        names, params = words[1:first], words[first:]
        if any("=" not in word for word in params):
            raise WireError(f"{where}: {line!r} has a node after its parameters")
        if not names:
            raise WireError(f"{where}: {words[0]} calls no device")
        model, nodes = names[-1].lower(), names[:-1]
        kind = device_kind(model)
        if kind is None:
            raise WireError(f"{where}: {words[0]} calls {names[-1]}, which is not a kit device")
        if len(nodes) != NODES[kind]:
            raise WireError(f"{where}: {model} needs {NODES[kind]} nodes, got {len(nodes)}")
        for param in params:
            value(param.partition("=")[2], where)
        if mine:
            devices.append((words[0], model, nodes))

    if current is not None:
        raise WireError(f"{path}: .subckt {current} has no .ends")
    if ports is None:
        raise WireError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise WireError(f"{path}: subcircuit {cell} holds no device")
    return ports, resistors, devices


def net_of(node, port):
    # Magic names a net's inner nodes after its port label: OUT, OUT__label3xt1, ...
    return node == port or node.startswith(port + "__")


def resistances(ports, resistors, devices, port, model):
    """{(device, node): ohms} from PORT to every terminal on its net of each device of MODEL."""
    if port not in ports:
        raise WireError(f"{port} is not a port of the subcircuit")
    wires = [(a, b, ohms) for a, b, ohms in resistors if net_of(a, port) and net_of(b, port)]
    # a MOS's fourth node is its bulk, which carries no channel current
    terminals = [(name, node) for name, kind, nodes in devices if kind == model.lower()
                 for node in dict.fromkeys(nodes[:3] if device_kind(kind) == "mos" else nodes)
                 if net_of(node, port)]
    if not terminals:
        raise WireError(f"no {model} terminal on net {port}")

    # conductance matrix with the port grounded
    nodes = sorted(({node for a, b, _ in wires for node in (a, b)} | {node for _, node in terminals}) - {port})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        conductance = 1.0 / ohms
        for one, other in ((a, b), (b, a)):
            if one != port:
                matrix[index[one], index[one]] += conductance
                if other != port:
                    matrix[index[one], index[other]] -= conductance
    figures = {}
    if nodes:
        try:
            inverse = np.linalg.inv(matrix)
        except np.linalg.LinAlgError:
            raise WireError(f"net {port} has terminals with no resistive path to the port") from None
        if not np.all(np.isfinite(inverse)) or np.linalg.cond(matrix) > 1e14:
            raise WireError(f"net {port} has terminals with no resistive path to the port")
    for name, node in terminals:
        figures[(name, node)] = 0.0 if node == port else float(inverse[index[node], index[node]])
    return figures


def parallel(ports, resistors, devices, port, model):
    """Ohms from PORT to all its MODEL terminals tied together: the terminals at 1 V, the port at 0 V."""
    wires = [(a, b, ohms) for a, b, ohms in resistors if net_of(a, port) and net_of(b, port)]
    held = {node for name, node in resistances(ports, resistors, devices, port, model)} - {port}
    if not held:
        return 0.0
    free = sorted({node for a, b, _ in wires for node in (a, b)} - held - {port})
    index = {node: number for number, node in enumerate(free)}
    matrix, drive = np.zeros((len(free), len(free))), np.zeros(len(free))
    current = 0.0
    for a, b, ohms in wires:
        conductance = 1.0 / ohms
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += conductance
                if other in index:
                    matrix[index[one], index[other]] -= conductance
                elif other in held:
                    drive[index[one]] += conductance
    voltages = np.linalg.solve(matrix, drive) if free else np.zeros(0)
    for a, b, ohms in wires:
        for one, other in ((a, b), (b, a)):
            if one in held and other not in held:
                current += (1.0 - (voltages[index[other]] if other in index else 0.0)) / ohms
    return 1.0 / current


def spice_check(path, cell, port, node):
    """The same resistance from ngspice: 1 A from the port into one node, with every device removed."""
    ports, resistors, _ = read(path, cell)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder, "check.sp")
        lines = ["* wire resistance check, devices left out"]
        for number, (a, b, ohms) in enumerate(resistors):
            if net_of(a, port) and net_of(b, port):
                lines.append(f"R{number} {a} {b} {ohms!r}")
        lines += [f"Vport {port} 0 0", f"Itest 0 {node} 1", ".control", "set num_threads=1", "op",
                  f"print v({node})", ".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        try:
            done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120,
                                  cwd=folder, env=dict(os.environ, HOME=folder))
        except (OSError, subprocess.TimeoutExpired) as error:
            raise WireError(f"ngspice did not run: {error}") from None
    match = re.search(rf"^v\({re.escape(node.lower())}\)\s*=\s*(\S+)", done.stdout, re.MULTILINE | re.IGNORECASE)
    if done.returncode != 0 or not match:
        raise WireError(f"ngspice gave no voltage at {node}: {done.stderr.strip()[-200:]}")
    return value(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire resistance from ports to device terminals.")
    parser.add_argument("netlist")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", action="append", required=True, metavar="PORT:MODEL",
                        help="a port and the device model whose terminals on it are measured")
    parser.add_argument("--check", action="store_true", help="repeat the worst terminal of each net in ngspice")
    args = parser.parse_args(argv)

    # nothing is printed until every net is measured
    lines = []
    try:
        ports, resistors, devices = read(args.netlist, args.cell)
        for item in args.net:
            port, colon, model = item.partition(":")
            if not colon or not port or not model:
                raise WireError(f"--net {item!r} is not PORT:MODEL")
            try:
                figures = resistances(ports, resistors, devices, port, model)
                for (name, node), ohms in sorted(figures.items(), key=lambda item: item[1]):
                    lines.append(f"{port} to {name} ({node}): {ohms:.4f} ohm")
                worst = max(figures.items(), key=lambda item: (item[1], item[0]))
                label = port.lower()
                lines.append(f"r_{label}_max_ohm = {worst[1]:.6g}")
                lines.append(f"r_{label}_min_ohm = {min(figures.values()):.6g}")
                lines.append(f"r_{label}_mean_ohm = {sum(figures.values()) / len(figures):.6g}")
                lines.append(f"r_{label}_all_ohm = {parallel(ports, resistors, devices, port, model):.6g}")
                if args.check:
                    lines.append(f"r_{label}_max_spice_ohm = "
                                 f"{spice_check(args.netlist, args.cell, port, worst[0][1]):.6g}")
            except WireError as error:
                raise WireError(f"{args.netlist}, cell {args.cell}: {error}") from None
    except WireError as error:
        print(f"wireres: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

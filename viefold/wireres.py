"""Wire resistance from a port to each device terminal on its net, in an extracted netlist."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# SPICE scale suffixes, longest first
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15))
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)\Z")


class WireError(Exception):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise WireError(f"{text!r} is not a number")
    number, suffix = float(match.group(1)), match.group(2)
    for name, scale in SUFFIXES:
        if suffix.startswith(name):
            return number * scale
    if suffix and not suffix.startswith("ohm"):
        raise WireError(f"{text!r} has an unknown suffix")
    return number


def read(path, cell):
    """Ports, resistors (a, b, ohms) and devices (name, model, nodes) of one subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{path}: no such netlist")
    lines, inside, ports = [], False, None
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    resistors, devices = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            break
        if head.startswith("r"):
            if len(words) < 4:
                raise WireError(f"{path}: resistor line {line!r} is short")
            ohms = value(words[3])
            if not ohms > 0:
                raise WireError(f"{path}: resistor {words[0]} of {ohms} ohm")
            resistors.append((words[1], words[2], ohms))
        elif head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise WireError(f"{path}: device line {line!r} has no model")
            devices.append((words[0], nodes[-1], nodes[:-1]))
    if ports is None:
        raise WireError(f"{path}: no subcircuit {cell}")
    if not inside or not devices:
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
    terminals = [(name, node) for name, kind, nodes in devices if kind == model
                 for node in dict.fromkeys(nodes[:3] if len(nodes) == 4 else nodes) if net_of(node, port)]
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
    try:
        ports, resistors, devices = read(args.netlist, args.cell)
        for item in args.net:
            port, colon, model = item.partition(":")
            if not colon or not port or not model:
                raise WireError(f"--net {item!r} is not PORT:MODEL")
            figures = resistances(ports, resistors, devices, port, model)
            for (name, node), ohms in sorted(figures.items(), key=lambda item: item[1]):
                print(f"{port} to {name} ({node}): {ohms:.4f} ohm")
            worst = max(figures.items(), key=lambda item: (item[1], item[0]))
            label = port.lower()
            print(f"r_{label}_max_ohm = {worst[1]:.6g}")
            print(f"r_{label}_min_ohm = {min(figures.values()):.6g}")
            print(f"r_{label}_mean_ohm = {sum(figures.values()) / len(figures):.6g}")
            print(f"r_{label}_all_ohm = {parallel(ports, resistors, devices, port, model):.6g}")
            if args.check:
                print(f"r_{label}_max_spice_ohm = {spice_check(args.netlist, args.cell, port, worst[0][1]):.6g}")
    except WireError as error:
        print(f"wireres: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

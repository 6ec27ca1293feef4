"""Compare the netlister's SPICE output of a cell with its reference netlist.

Both files are read with klayout's SPICE reader.  Calls to kit devices
(``X... sg13_lv_nmos w=.. l=..``) become klayout devices, the named top
circuit is flattened, parallel devices are combined, and klayout's
NetlistComparer decides whether the two circuits are the same.  Port names
are checked on top, since the comparer pairs pins by topology only.

API::

    result = compare_netlists(netlist_path, reference_path, cell)
    result.ok, result.status, result.messages, result.exit_code

CLI::

    python3 -m viefold.netcompare NETLIST REFERENCE CELL

exit status 0 on match, 1 on mismatch, 2 when an input can't be read.
"""

from __future__ import annotations

import argparse
import dataclasses
import os
import re
import sys
from typing import Callable

import klayout.db as kdb

# ---------------------------------------------------------------------------
# Kit device table.  A kit device is an ``X`` call to a model that is never
# defined in the files.  To add a device: give its model name a kind here,
# and give the kind an entry in KINDS.

KIT_DEVICES: dict[str, str] = {
    "sg13_lv_nmos": "mos4",
    "sg13_lv_pmos": "mos4",
}

W_REL_TOL = 0.01   # W equal within 1 % (relative to the mean of both)
L_REL_TOL = 0.005  # L equal within 0.5 %

_M = kdb.DeviceClassMOS4Transistor


def _mos4_params(p: dict[str, float]) -> dict[str, float]:
    """SPICE parameters (SI units, upper-case names) -> klayout MOS4 (µm).

    w is the total width over all ng fingers; m multiplies it.
    """
    return {"W": p["W"] * p.get("M", 1.0) * 1e6, "L": p["L"] * 1e6}


def _mos4_compare() -> kdb.EqualDeviceParameters:
    return (kdb.EqualDeviceParameters(_M.PARAM_W, 0.0, W_REL_TOL)
            + kdb.EqualDeviceParameters(_M.PARAM_L, 0.0, L_REL_TOL))


@dataclasses.dataclass(frozen=True)
class DeviceKind:
    device_class: type            # klayout device class
    terminals: int                # node count on the X line
    required: tuple[str, ...]     # SPICE parameters that must be given
    params: Callable[[dict[str, float]], dict[str, float]]
    compare: Callable[[], kdb.EqualDeviceParameters]
    swappable: tuple[tuple[str, ...], ...] = ()  # terminals the comparer may swap


KINDS: dict[str, DeviceKind] = {
    "mos4": DeviceKind(_M, 4, ("W", "L"), _mos4_params, _mos4_compare,
                       swappable=(("S", "D"),)),
}


# ---------------------------------------------------------------------------
# Result

@dataclasses.dataclass
class NetcompareResult:
    cell: str
    status: str                   # "match", "mismatch" or "error"
    messages: list[str] = dataclasses.field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.status == "match"

    @property
    def error(self) -> bool:
        return self.status == "error"

    @property
    def exit_code(self) -> int:
        return {"match": 0, "mismatch": 1}.get(self.status, 2)

    def report(self) -> str:
        lines = [f"netcompare {self.cell}: {self.status}"]
        lines += [f"  {m}" for m in self.messages]
        return "\n".join(lines)


class NetcompareError(Exception):
    """An input could not be read; never a pass."""


# ---------------------------------------------------------------------------
# Line check.  klayout's reader skips some lines with only a warning
# ("Line ignored", unknown control statements) and reads "w=2uu" as 2u, so
# every logical line is checked here first against the narrow netlist
# convention: comments, .subckt/.ends/.end/.global, and X calls.

_NAME = r"[A-Za-z0-9_.:,!+$/&\\#\[\]|<>]+"
_NAME_RE = re.compile(_NAME + r"\Z")
_NUMBER_RE = re.compile(
    r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?(meg|[tgkmunpfa])?\Z", re.I)
_PARAM_RE = re.compile(r"(" + _NAME + r")=(\S+)\Z")


@dataclasses.dataclass
class _Call:
    where: str
    model: str
    nodes: list[str]
    params: dict[str, str]


def _logical_lines(path: str, text: str):
    """Return (line number, text) with '+' continuations joined."""
    out: list[tuple[int, str]] = []
    joinable = False
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.split(";", 1)[0].strip()       # ';' starts a comment
        if s.startswith("+"):
            # klayout would join it to a comment or blank line and drop it
            if not joinable:
                raise NetcompareError(f"{path}, line {no}: '+' continues a comment "
                                      "or blank line")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:])
        elif not s or s.startswith("*"):
            joinable = False
        else:
            out.append((no, s))
            joinable = True
    return out


def _split(where: str, tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    """Split tokens into positional names, then name=value parameters."""
    names: list[str] = []
    params: dict[str, str] = {}
    for tok in tokens:
        m = _PARAM_RE.match(tok)
        if m:
            key = m.group(1).upper()
            if key in params:
                raise NetcompareError(f"{where}: parameter {m.group(1)} given twice")
            if not _NUMBER_RE.match(m.group(2)):
                raise NetcompareError(f"{where}: not a number: {tok}")
            params[key] = m.group(2)
        elif params:
            raise NetcompareError(f"{where}: '{tok}' after the parameters")
        elif not _NAME_RE.match(tok):
            raise NetcompareError(f"{where}: can't read '{tok}'")
        else:
            names.append(tok)
    return names, params


def _check_lines(path: str, text: str) -> dict[str, list[str]]:
    """Check every line; return {SUBCKT NAME: its .subckt parameter names}."""
    subckts: dict[str, list[str]] = {}
    calls: list[_Call] = []
    current: str | None = None
    current_name = ""
    for no, line in _logical_lines(path, text):
        where = f"{path}, line {no}"
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetcompareError(f"{where}: .subckt inside .subckt {current_name}")
            names, params = _split(where, tokens[1:])
            if not names:
                raise NetcompareError(f"{where}: .subckt without a name")
            current, current_name = names[0].upper(), names[0]
            if current.lower() in KIT_DEVICES:
                raise NetcompareError(f"{where}: defines the kit device {names[0]}")
            if current in subckts:
                raise NetcompareError(f"{where}: .subckt {names[0]} defined twice")
            subckts[current] = list(params)
        elif head == ".ends":
            if current is None:
                raise NetcompareError(f"{where}: .ends without .subckt")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].upper() != current):
                raise NetcompareError(f"{where}: '{line}' does not close .subckt {current_name}")
            current = None
        elif head == ".end":
            if len(tokens) > 1:
                raise NetcompareError(f"{where}: can't read '{line}'")
        elif head == ".global":
            _split(where, tokens[1:])
        elif head.startswith("."):
            raise NetcompareError(f"{where}: unsupported statement {tokens[0]}")
        elif head[0] == "x" and len(tokens[0]) > 1 and _NAME_RE.match(tokens[0]):
            if current is None:
                raise NetcompareError(f"{where}: device outside any .subckt")
            names, params = _split(where, tokens[1:])
            if not names:
                raise NetcompareError(f"{where}: call without a subcircuit name")
            calls.append(_Call(where, names[-1], names[:-1], params))
        else:
            raise NetcompareError(f"{where}: can't read '{line}' "
                                  "(only X calls, .subckt, .ends, .global and comments)")
    if current is not None:
        raise NetcompareError(f"{path}: .subckt {current_name} has no .ends")

    for call in calls:
        kind = KIT_DEVICES.get(call.model.lower())
        if kind is not None:
            k = KINDS[kind]
            if len(call.nodes) != k.terminals:
                raise NetcompareError(f"{call.where}: {call.model} needs {k.terminals} "
                                      f"nodes, got {len(call.nodes)}")
            for p in k.required:
                if p not in call.params:
                    raise NetcompareError(f"{call.where}: {call.model} without {p.lower()}=")
        elif call.model.upper() in subckts:
            extra = set(call.params) - set(subckts[call.model.upper()])
            if extra:
                raise NetcompareError(f"{call.where}: {call.model} has no parameter "
                                      f"{', '.join(sorted(extra)).lower()}")
        else:
            raise NetcompareError(f"{call.where}: unknown subcircuit or device "
                                  f"'{call.model}'")
    return subckts


# ---------------------------------------------------------------------------
# Reading

class _KitDelegate(kdb.NetlistSpiceReaderDelegate):
    """Turns X calls to kit models into klayout devices."""

    def wants_subcircuit(self, name):
        return name.lower() in KIT_DEVICES

    def element(self, circuit, el, name, model, value, nets, params):
        kind = KIT_DEVICES.get(model.lower()) if el == "X" else None
        if kind is None:
            self.error(f"element {el}{name} {model} is not a kit device")
        k = KINDS[kind]
        for p in k.required:
            if not isinstance(params.get(p), float) or params[p] <= 0.0:
                self.error(f"device X{name} {model}: missing or bad {p.lower()}=")
        for p, v in params.items():
            if not isinstance(v, float):
                self.error(f"device X{name} {model}: {p.lower()}={v} is not a number")
        if params.get("M", 1.0) <= 0.0:
            self.error(f"device X{name} {model}: m must be positive")
        if len(nets) != k.terminals:
            self.error(f"device X{name} {model}: needs {k.terminals} nodes")

        netlist = circuit.netlist()
        cls = netlist.device_class_by_name(model)
        if cls is None:
            cls = k.device_class()
            cls.name = model
            netlist.add(cls)
        device = circuit.create_device(cls, "X" + name)
        for i, td in enumerate(cls.terminal_definitions()):
            device.connect_terminal(td.id(), nets[i])
        for p, v in k.params(params).items():
            device.set_parameter(p, v)
        return True


def read_netlist(path: str, cell: str) -> kdb.Netlist:
    """Read PATH; return a netlist holding only CELL, flat, parallel devices
    combined.  Raises NetcompareError when anything can't be read."""
    if not os.path.isfile(path):
        raise NetcompareError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise NetcompareError(f"{path}: can't read: {e}") from None
    subckts = _check_lines(path, text)
    if cell.upper() not in subckts:
        raise NetcompareError(f"{path}: no .subckt {cell}")

    netlist = kdb.Netlist()
    delegate = _KitDelegate()
    reader = kdb.NetlistSpiceReader(delegate)
    try:
        netlist.read(path, reader)
    except RuntimeError as e:
        raise NetcompareError(f"{path}: {str(e).split(' in Netlist.read')[0]}") from None

    top = netlist.circuit_by_name(cell)
    if top is None:
        raise NetcompareError(f"{path}: no circuit {cell} after reading")
    keep = {top.name}
    todo = [top]
    while todo:
        for child in todo.pop().each_child():
            if child.name not in keep:
                keep.add(child.name)
                todo.append(child)
    for c in list(netlist.each_circuit_top_down()):
        if c.name not in keep:
            netlist.remove(c)
    netlist.flatten()
    netlist.combine_devices()
    for cls in netlist.each_device_class():
        kind = KIT_DEVICES.get(cls.name.lower())
        if kind is not None:
            cls.equal_parameters = KINDS[kind].compare()
    return netlist


# ---------------------------------------------------------------------------
# Comparing

_S = kdb.NetlistCrossReference


def _net_name(n) -> str:
    return "-" if n is None else n.expanded_name()


def _device_text(d: kdb.Device) -> str:
    cls = d.device_class()
    params = " ".join(f"{p.name}={d.parameter(p.id()):.6g}"
                      for p in cls.parameter_definitions() if p.is_primary)
    nets = " ".join(f"{t.name}={_net_name(d.net_for_terminal(t.id()))}"
                    for t in cls.terminal_definitions())
    return f"{d.expanded_name()} {cls.name} ({nets}; {params})"


def _device_diff(xref, da: kdb.Device, db_: kdb.Device) -> str:
    """What differs between two paired devices: parameters, and terminals
    whose netlist net is paired with another reference net (terminals that
    may be swapped, such as drain and source, are compared as a group)."""
    cls = da.device_class()
    diffs = []
    for p in cls.parameter_definitions():
        va, vb = da.parameter(p.id()), db_.parameter(p.id())
        if p.is_primary and va != vb:
            diffs.append(f"{p.name} {va:.6g} vs {vb:.6g}")
    kind = KINDS[KIT_DEVICES[cls.name.lower()]]
    groups: dict[str, list] = {}
    for t in cls.terminal_definitions():
        key = next((g[0] for g in kind.swappable if t.name in g), t.name)
        groups.setdefault(key, []).append(t)
    for ts in groups.values():
        nets_a = [da.net_for_terminal(t.id()) for t in ts]
        paired = sorted(_net_name(xref.other_net_for(n) if n else None) for n in nets_a)
        wanted = sorted(_net_name(db_.net_for_terminal(t.id())) for t in ts)
        if paired != wanted:
            names = "/".join(t.name for t in ts)
            mine = ", ".join(sorted(_net_name(n) for n in nets_a))
            diffs.append(f"{names} netlist {mine} (pairs with reference "
                         f"{', '.join(paired)}) vs reference {', '.join(wanted)}")
    return "; ".join(diffs) or "connections differ"


def compare_netlists(netlist_path: str, reference_path: str, cell: str) -> NetcompareResult:
    """Compare CELL in the netlister output with CELL in the reference."""
    try:
        a = read_netlist(netlist_path, cell)
        b = read_netlist(reference_path, cell)
    except NetcompareError as e:
        return NetcompareResult(cell, "error", [str(e)])

    xref = kdb.NetlistCrossReference()
    same = kdb.NetlistComparer().compare(a, b, xref)

    msgs: list[str] = []
    # A device pair "matched with warning" has parameters out of tolerance;
    # a net pair "matched with warning" was ambiguous, which is no fault.
    bad = (_S.Mismatch, _S.NoMatch)
    for cp in xref.each_circuit_pair():
        for dp in xref.each_device_pair(cp):
            if dp.status() not in bad + (_S.MatchWithWarning,):
                continue
            if dp.second() is None:
                msgs.append(f"device only in netlist: {_device_text(dp.first())}")
            elif dp.first() is None:
                msgs.append(f"device only in reference: {_device_text(dp.second())}")
            else:
                msgs.append(f"device differs: netlist {dp.first().expanded_name()}"
                            f" vs reference {dp.second().expanded_name()}"
                            f" ({dp.first().device_class().name}):"
                            f" {_device_diff(xref, dp.first(), dp.second())}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in bad:
                continue
            if np_.second() is None:
                msgs.append(f"net only in netlist: {_net_name(np_.first())}")
            elif np_.first() is None:
                msgs.append(f"net only in reference: {_net_name(np_.second())}")
            else:
                msgs.append(f"net differs: netlist {_net_name(np_.first())} paired with"
                            f" reference {_net_name(np_.second())}, connections differ")
    if not same and not msgs:
        msgs.append("klayout's comparer reports a difference")

    # Port names: the comparer pairs pins by topology, so check by name.
    top_a, top_b = a.circuit_by_name(cell), b.circuit_by_name(cell)
    pins_a = {p.name(): p for p in top_a.each_pin()}
    pins_b = {p.name(): p for p in top_b.each_pin()}
    for name in sorted(set(pins_a) - set(pins_b)):
        msgs.append(f"port only in netlist: {name}")
    for name in sorted(set(pins_b) - set(pins_a)):
        msgs.append(f"port only in reference: {name}")
    for name in sorted(set(pins_a) & set(pins_b)):
        net_a = top_a.net_for_pin(pins_a[name].id())
        net_b = top_b.net_for_pin(pins_b[name].id())
        other = xref.other_net_for(net_a) if net_a is not None else None
        if other is None or net_b is None or other.name != net_b.name:
            msgs.append(f"port {name}: netlist net {_net_name(net_a)} pairs with "
                        f"reference net {_net_name(other)}, not {_net_name(net_b)}")

    return NetcompareResult(cell, "mismatch" if msgs else "match", msgs)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(
        prog="python3 -m viefold.netcompare",
        description="Compare a cell's netlister SPICE output with its reference netlist.")
    ap.add_argument("netlist", help="netlister output, e.g. build/netlist/CELL.spice")
    ap.add_argument("reference", help="reference netlist, e.g. ref/CELL.spice")
    ap.add_argument("cell", help="top cell name")
    args = ap.parse_args(argv)
    result = compare_netlists(args.netlist, args.reference, args.cell)
    print(result.report(), file=sys.stderr if result.error else sys.stdout)
    return result.exit_code


if __name__ == "__main__":
    sys.exit(main())

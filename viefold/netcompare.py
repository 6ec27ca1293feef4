"""Netlister output against a cell's reference netlist, with klayout's comparer."""

from __future__ import annotations

import argparse
import collections
import dataclasses
import os
import re
import sys
import tomllib

import klayout.db as kdb

from viefold.spice import value

# kit devices
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODELS = ("cap_cmim",)
RESISTOR_MODELS = ("rppd",)
DIODE_MODELS = ("dantenna", "dpantenna")
KIT_DEVICES = MOS_MODELS + MIM_MODELS + RESISTOR_MODELS + DIODE_MODELS
NODES = {"mos": 4, "mim": 2, "resistor": 3, "diode": 2}
REQUIRED = ("W", "L")
SWAPPABLE = {"mos": ("S", "D"), "resistor": ("A", "B"), "mim": (), "diode": ()}
# terminals in the order of the kit's models: top plate first, anode first
TERMINALS = {"mim": ("PLUS", "MINUS"), "diode": ("ANODE", "CATHODE")}

# klayout takes a relative tolerance against the mean of both values.
W_REL_TOL = 0.01
L_REL_TOL = 0.005
AREA_REL_TOL = 0.01
PERIMETER_REL_TOL = 0.01
SQUARES_REL_TOL = 0.01

# rppd body length, as the kit's model computes it (leff, weff)
RPPD_KAPPA = 1.85
RPPD_PS = 0.18e-6
RPPD_DW = 0.006e-6

_MOS4 = kdb.DeviceClassMOS4Transistor
_RES = kdb.DeviceClassResistorWithBulk


def device_kind(model: str) -> str | None:
    model = model.lower()
    if model in MOS_MODELS:
        return "mos"
    if model in MIM_MODELS:
        return "mim"
    if model in RESISTOR_MODELS:
        return "resistor"
    if model in DIODE_MODELS:
        return "diode"
    return None


def _mos_params(values: dict[str, float]) -> dict[str, float]:
    # w is the total width over all ng fingers, and m multiplies it.
    return {"W": values["W"] * values.get("M", 1.0) * 1e6, "L": values["L"] * 1e6}


def _mim_params(values: dict[str, float]) -> dict[str, float]:
    # Area and perimeter add up over parallel units, and m multiplies both.
    multiplier = values.get("M", 1.0)
    return {"A": values["W"] * values["L"] * multiplier * 1e12,
            "P": 2 * (values["W"] + values["L"]) * multiplier * 1e6}


def _diode_params(values: dict[str, float]) -> dict[str, float]:
    # The kit's model takes only w and l, with DEV_A = w l and DEV_P = 2 (w + l).
    # Parallel fingers add both, and m multiplies them.
    multiplier = values.get("M", 1.0)
    return {"A": values["W"] * values["L"] * multiplier * 1e12,
            "P": 2 * (values["W"] + values["L"]) * multiplier * 1e6}


def _resistor_params(values: dict[str, float]) -> dict[str, float]:
    # R holds the body's squares, so segments add in series and divide in
    # parallel. Each bend adds to the length as in the kit's model.
    bends = values.get("B", 0.0)
    width = values["W"] + RPPD_DW
    length = (bends + 1) * values["L"] + (2 / RPPD_KAPPA * width + values.get("PS", RPPD_PS)) * bends
    return {"R": length / width / values.get("M", 1.0)}


class _ParallelSameWay(kdb.GenericDeviceCombiner):
    """Joins two MIM units or diodes only when each terminal meets the same net.

    klayout's own capacitor and diode join units with swapped plates as well,
    which would hide a unit drawn upside down or a diode turned round.
    """

    def combine_devices(self, first, second):
        terminals = [terminal.id() for terminal in first.device_class().terminal_definitions()]
        for terminal in terminals:
            net = first.net_for_terminal(terminal)
            if net is None or not any(ref.device().id() == second.id() and ref.terminal_id() == terminal
                                      for ref in net.each_terminal()):
                return False
        for name in ("A", "P"):
            first.set_parameter(name, first.parameter(name) + second.parameter(name))
        for terminal in terminals:
            second.disconnect_terminal(terminal)
        return True


def _new_class(kind: str, model: str) -> kdb.DeviceClass:
    if kind == "mos":
        cls = _MOS4()
    elif kind == "resistor":
        cls = _RES()
    else:
        cls = kdb.DeviceClass()
        for terminal in TERMINALS[kind]:
            cls.add_terminal(kdb.DeviceTerminalDefinition(terminal))
        cls.add_parameter(kdb.DeviceParameterDefinition("A", "area (um2)", 0.0, True))
        cls.add_parameter(kdb.DeviceParameterDefinition("P", "perimeter (um)", 0.0, True))
        # the class owns its combiner, so each class gets a new one
        cls.combiner = _ParallelSameWay()
        cls.supports_parallel_combination = True
        cls.supports_serial_combination = False
    cls.name = model
    return cls


def _tolerances(kind: str, cls: kdb.DeviceClass) -> kdb.EqualDeviceParameters:
    if kind == "mos":
        return (kdb.EqualDeviceParameters(_MOS4.PARAM_W, 0.0, W_REL_TOL)
                + kdb.EqualDeviceParameters(_MOS4.PARAM_L, 0.0, L_REL_TOL))
    if kind == "resistor":
        return kdb.EqualDeviceParameters(_RES.PARAM_R, 0.0, SQUARES_REL_TOL)
    return (kdb.EqualDeviceParameters(cls.parameter_id("A"), 0.0, AREA_REL_TOL)
            + kdb.EqualDeviceParameters(cls.parameter_id("P"), 0.0, PERIMETER_REL_TOL))


PARAMS = {"mos": _mos_params, "mim": _mim_params, "resistor": _resistor_params, "diode": _diode_params}


# result
@dataclasses.dataclass
class NetcompareResult:
    cell: str
    status: str  # match, mismatch or error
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
        lines += [f"  {message}" for message in self.messages]
        return "\n".join(lines)


class NetcompareError(Exception):
    """An input could not be read."""


# line check
# Every logical line is checked before klayout reads the file, because its
# reader skips unknown lines with only a warning. Its numbers are not used
# either, because it takes "w=2uu" as 2u and "w=1mil" as 1m.
_NAME = r"[A-Za-z0-9_.:,!+$/&\\#\[\]|<>]+"
_NAME_RE = re.compile(_NAME + r"\Z")
_PARAM_RE = re.compile(r"(" + _NAME + r")=(\S+)\Z")


@dataclasses.dataclass
class _Call:
    where: str
    model: str
    nodes: list[str]
    params: dict[str, float]


def _logical_lines(path: str, text: str):
    """(line number, text) pairs with '+' continuations joined."""
    lines: list[tuple[int, str]] = []
    joinable = False
    for number, raw in enumerate(text.splitlines(), 1):
        content = raw.split(";", 1)[0].strip()
        if content.startswith("+"):
            # A '+' after a comment or blank line is refused, because klayout
            # would join it to that line and drop it.
            if not joinable:
                raise NetcompareError(f"{path}, line {number}: '+' continues a comment "
                                      "or blank line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + content[1:])
        elif not content or content.startswith("*"):
            joinable = False
        else:
            lines.append((number, content))
            joinable = True
    return lines


def _split(where: str, tokens: list[str]) -> tuple[list[str], dict[str, float]]:
    """Positional names, then name=value parameters."""
    names: list[str] = []
    params: dict[str, float] = {}
    for token in tokens:
        match = _PARAM_RE.match(token)
        if match:
            key = match.group(1).upper()
            if key in params:
                raise NetcompareError(f"{where}: parameter {match.group(1)} given twice")
            try:
                params[key] = value(match.group(2))
            except ValueError:
                raise NetcompareError(f"{where}: not a number: {token}") from None
        elif params:
            raise NetcompareError(f"{where}: '{token}' after the parameters")
        elif not _NAME_RE.match(token):
            raise NetcompareError(f"{where}: can't read '{token}'")
        else:
            names.append(token)
    return names, params


def _check_lines(path: str, text: str) -> tuple[dict[str, list[str]], dict[tuple[str, str], dict[str, float]]]:
    """Parameter names of every .subckt, and the parameters of every call.

    Both are keyed by upper-case names: the subcircuit's, and the subcircuit's with the call's.
    """
    subckts: dict[str, list[str]] = {}
    calls: list[_Call] = []
    values: dict[tuple[str, str], dict[str, float]] = {}
    current: str | None = None
    current_name = ""

    # statements
    for number, line in _logical_lines(path, text):
        where = f"{path}, line {number}"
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
                raise NetcompareError(f"{where}: '{line}' does not close "
                                      f".subckt {current_name}")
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
            key = (current, tokens[0][1:].upper())
            if key in values:
                raise NetcompareError(f"{where}: {tokens[0]} given twice in .subckt {current_name}")
            values[key] = params
            calls.append(_Call(where, names[-1], names[:-1], params))
        else:
            raise NetcompareError(f"{where}: can't read '{line}' "
                                  "(only X calls, .subckt, .ends, .global and comments)")
    if current is not None:
        raise NetcompareError(f"{path}: .subckt {current_name} has no .ends")

    # calls
    for call in calls:
        kind = device_kind(call.model)
        if kind is not None:
            if len(call.nodes) != NODES[kind]:
                raise NetcompareError(f"{call.where}: {call.model} needs {NODES[kind]} "
                                      f"nodes, got {len(call.nodes)}")
            for param in REQUIRED:
                if param not in call.params:
                    raise NetcompareError(f"{call.where}: {call.model} without "
                                          f"{param.lower()}=")
        elif call.model.upper() in subckts:
            extra = set(call.params) - set(subckts[call.model.upper()])
            if extra:
                raise NetcompareError(f"{call.where}: {call.model} has no parameter "
                                      f"{', '.join(sorted(extra)).lower()}")
        else:
            raise NetcompareError(f"{call.where}: unknown subcircuit or device "
                                  f"'{call.model}'")
    return subckts, values


# reading
class _KitDelegate(kdb.NetlistSpiceReaderDelegate):
    """Turns X calls to kit models into klayout devices, with the line check's numbers."""

    def __init__(self, values: dict[tuple[str, str], dict[str, float]]):
        super().__init__()
        self.values = values

    def wants_subcircuit(self, name):
        return name.lower() in KIT_DEVICES

    def element(self, circuit, el, name, model, value, nets, params):
        kind = device_kind(model)
        if el != "X" or kind is None:
            self.error(f"element {el}{name} {model} is not a kit device")

        # parameters and nodes
        params = self.values.get((circuit.name.upper(), name.upper()))
        if params is None:
            self.error(f"device X{name} {model} in {circuit.name}: klayout reads its name "
                       "differently from the line check")
        for param in REQUIRED:
            if param not in params or params[param] <= 0.0:
                self.error(f"device X{name} {model}: missing or bad {param.lower()}=")
        if params.get("M", 1.0) <= 0.0:
            self.error(f"device X{name} {model}: m must be positive")
        bends = params.get("B", 0.0)
        if kind == "resistor" and (bends < 0.0 or bends != int(bends)):
            self.error(f"device X{name} {model}: b must be a whole number of bends")
        if len(nets) != NODES[kind]:
            self.error(f"device X{name} {model}: needs {NODES[kind]} nodes")

        # device
        netlist = circuit.netlist()
        cls = netlist.device_class_by_name(model)
        if cls is None:
            cls = _new_class(kind, model)
            netlist.add(cls)
        device = circuit.create_device(cls, "X" + name)
        for i, terminal in enumerate(cls.terminal_definitions()):
            device.connect_terminal(terminal.id(), nets[i])
        for param, param_value in PARAMS[kind](params).items():
            device.set_parameter(param, param_value)
        return True


def read_netlist(path: str, cell: str) -> kdb.Netlist:
    """Read CELL from PATH, flattened and with parallel devices combined.

    Raises NetcompareError when anything can't be read.
    """
    if not os.path.isfile(path):
        raise NetcompareError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8") as file:
            text = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise NetcompareError(f"{path}: can't read: {error}") from None
    subckts, values = _check_lines(path, text)
    if cell.upper() not in subckts:
        raise NetcompareError(f"{path}: no .subckt {cell}")

    netlist = kdb.Netlist()
    reader = kdb.NetlistSpiceReader(_KitDelegate(values))
    try:
        netlist.read(path, reader)
    except RuntimeError as error:
        raise NetcompareError(f"{path}: {str(error).split(' in Netlist.read')[0]}") from None

    # cell and its subcircuits only
    top = netlist.circuit_by_name(cell)
    if top is None:
        raise NetcompareError(f"{path}: no circuit {cell} after reading")
    keep = {top.name}
    pending = [top]
    while pending:
        for child in pending.pop().each_child():
            if child.name not in keep:
                keep.add(child.name)
                pending.append(child)
    for circuit in list(netlist.each_circuit_top_down()):
        if circuit.name not in keep:
            netlist.remove(circuit)

    netlist.flatten()
    netlist.combine_devices()
    for cls in netlist.each_device_class():
        kind = device_kind(cls.name)
        if kind is not None:
            cls.equal_parameters = _tolerances(kind, cls)
    return netlist


# comparing
_Xref = kdb.NetlistCrossReference


def _net_name(net) -> str:
    return "-" if net is None else net.expanded_name()


def _device_text(device: kdb.Device) -> str:
    cls = device.device_class()
    params = " ".join(f"{param.name}={device.parameter(param.id()):.6g}"
                      for param in cls.parameter_definitions() if param.is_primary)
    nets = " ".join(f"{terminal.name}={_net_name(device.net_for_terminal(terminal.id()))}"
                    for terminal in cls.terminal_definitions())
    return f"{device.expanded_name()} {cls.name} ({nets}; {params})"


def _device_diff(xref, netlist_device: kdb.Device, reference_device: kdb.Device) -> str:
    """Parameters and terminal nets that differ between two paired devices."""
    cls = netlist_device.device_class()
    diffs = []
    for param in cls.parameter_definitions():
        # values equal to six digits, such as sums of other fingers, are left out
        netlist_value = f"{netlist_device.parameter(param.id()):.6g}"
        reference_value = f"{reference_device.parameter(param.id()):.6g}"
        if param.is_primary and netlist_value != reference_value:
            diffs.append(f"{param.name} {netlist_value} vs {reference_value}")

    # Swappable terminals (drain and source, a resistor's ends) are compared
    # as a group, because the comparer may pair them either way round.
    swappable = SWAPPABLE.get(device_kind(cls.name), ())
    groups: dict[str, list] = {}
    for terminal in cls.terminal_definitions():
        key = swappable[0] if terminal.name in swappable else terminal.name
        groups.setdefault(key, []).append(terminal)
    for terminals in groups.values():
        netlist_nets = [netlist_device.net_for_terminal(terminal.id()) for terminal in terminals]
        paired = sorted(_net_name(xref.other_net_for(net) if net else None)
                        for net in netlist_nets)
        wanted = sorted(_net_name(reference_device.net_for_terminal(terminal.id()))
                        for terminal in terminals)
        if paired != wanted:
            names = "/".join(terminal.name for terminal in terminals)
            mine = ", ".join(sorted(_net_name(net) for net in netlist_nets))
            diffs.append(f"{names} netlist {mine} (pairs with reference "
                         f"{', '.join(paired)}) vs reference {', '.join(wanted)}")
    return "; ".join(diffs) or "connections differ"


def compare_netlists(netlist_path: str, reference_path: str, cell: str) -> NetcompareResult:
    """Compare CELL in the netlister output with CELL in the reference."""
    try:
        netlist = read_netlist(netlist_path, cell)
        reference = read_netlist(reference_path, cell)
    except NetcompareError as error:
        return NetcompareResult(cell, "error", [str(error)])

    xref = kdb.NetlistCrossReference()
    same = kdb.NetlistComparer().compare(netlist, reference, xref)

    # A device pair matched with warning is reported, because its parameters
    # are out of tolerance. A net pair matched with warning was only ambiguous.
    messages: list[str] = []
    bad = (_Xref.Mismatch, _Xref.NoMatch)
    for circuit_pair in xref.each_circuit_pair():
        for device_pair in xref.each_device_pair(circuit_pair):
            if device_pair.status() not in bad + (_Xref.MatchWithWarning,):
                continue
            first, second = device_pair.first(), device_pair.second()
            if second is None:
                messages.append(f"device only in netlist: {_device_text(first)}")
            elif first is None:
                messages.append(f"device only in reference: {_device_text(second)}")
            else:
                messages.append(f"device differs: netlist {first.expanded_name()}"
                                f" vs reference {second.expanded_name()}"
                                f" ({first.device_class().name}):"
                                f" {_device_diff(xref, first, second)}")
        for net_pair in xref.each_net_pair(circuit_pair):
            if net_pair.status() not in bad:
                continue
            first, second = net_pair.first(), net_pair.second()
            if second is None:
                messages.append(f"net only in netlist: {_net_name(first)}")
            elif first is None:
                messages.append(f"net only in reference: {_net_name(second)}")
            else:
                messages.append(f"net differs: netlist {_net_name(first)} paired with"
                                f" reference {_net_name(second)}, connections differ")
    if not same and not messages:
        messages.append("klayout's comparer reports a difference")

    # Port names are checked apart, because the comparer pairs pins by topology.
    top_netlist = netlist.circuit_by_name(cell)
    top_reference = reference.circuit_by_name(cell)
    pins_netlist = {pin.name(): pin for pin in top_netlist.each_pin()}
    pins_reference = {pin.name(): pin for pin in top_reference.each_pin()}
    for name in sorted(set(pins_netlist) - set(pins_reference)):
        messages.append(f"port only in netlist: {name}")
    for name in sorted(set(pins_reference) - set(pins_netlist)):
        messages.append(f"port only in reference: {name}")
    for name in sorted(set(pins_netlist) & set(pins_reference)):
        netlist_net = top_netlist.net_for_pin(pins_netlist[name].id())
        reference_net = top_reference.net_for_pin(pins_reference[name].id())
        other = xref.other_net_for(netlist_net) if netlist_net is not None else None
        if other is None or reference_net is None or other.name != reference_net.name:
            messages.append(f"port {name}: netlist net {_net_name(netlist_net)} pairs with "
                            f"reference net {_net_name(other)}, "
                            f"not {_net_name(reference_net)}")

    return NetcompareResult(cell, "mismatch" if messages else "match", messages)


# cell list
_CELL_RE = re.compile(r"\w[\w.-]*\Z")


def _config_files(path: str):
    """(path, table) of the configuration and of every file that it includes."""
    pending, seen = [(path, "")], set()
    while pending:
        current, parent = pending.pop(0)
        if os.path.realpath(current) in seen:
            continue
        seen.add(os.path.realpath(current))
        where = f"{current} (included by {parent})" if parent else current
        try:
            with open(current, "rb") as file:
                config = tomllib.load(file)
        except FileNotFoundError:
            raise NetcompareError(f"{where}: no such file") from None
        except (OSError, ValueError) as error:
            raise NetcompareError(f"{where}: can't read: {error}") from None
        yield current, config

        # Included paths are taken from the project's root (the working
        # folder), as signoff takes them.
        include = config.get("include", [])
        include = [include] if isinstance(include, str) else include
        if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
            raise NetcompareError(f"{current}: include must be a path or a list of paths")
        pending += [(name, current) for name in include]


def configured_cells(config_path: str) -> list[str]:
    """[library] cells, then every [[cell]] with a layout, in the configuration's order.

    Raises NetcompareError when the configuration can't be read or names no cell.
    """
    listed: list[str] = []
    entries: dict[str, dict] = {}
    layout = None
    for path, config in _config_files(config_path):
        library = config.get("library", {})
        if not isinstance(library, dict):
            raise NetcompareError(f"{path}: library must be a table")

        # signoff reads a lone string as a list of one
        cells = library.get("cells", [])
        cells = [cells] if isinstance(cells, str) else cells
        if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
            raise NetcompareError(f"{path}: [library] cells must be a list of cell names")
        listed += cells

        if "layout" in library:
            if layout is not None and library["layout"] != layout:
                raise NetcompareError(f"{path}: [library] layout is set twice")
            layout = library["layout"]

        # cell entries
        cell_entries = config.get("cell", [])
        if not isinstance(cell_entries, list) or not all(isinstance(entry, dict)
                                                         for entry in cell_entries):
            raise NetcompareError(f"{path}: cell must be an array of tables, [[cell]]")
        for entry in cell_entries:
            name = entry.get("name")
            if not isinstance(name, str) or not name:
                raise NetcompareError(f"{path}: a [[cell]] needs a name")
            entries.setdefault(name, {}).update(entry)

    # An empty layout takes the [library] default away, as in signoff.
    for name, entry in entries.items():
        cell_layout = entry.get("layout", layout)
        if cell_layout not in (None, ""):
            if not isinstance(cell_layout, str):
                raise NetcompareError(f"{config_path}: layout of {name} must be a path")
            listed.append(name)

    cells = list(dict.fromkeys(listed))
    if not cells:
        raise NetcompareError(f"{config_path}: no cell to compare ([library] cells is "
                              "missing or empty, and no [[cell]] has a layout)")
    for cell in cells:
        if not _CELL_RE.match(cell):
            raise NetcompareError(f"{config_path}: can't use the cell name {cell!r}")
    return cells


# every cell
def check_cells(config_path: str, netlists: str = "build/netlist",
                references: str = "ref") -> int:
    """Compare every configured cell, print a line for each and then the counts.

    Returns the worst exit code of all cells, or 2 when the configuration can't be used.
    """
    try:
        cells = configured_cells(config_path)
    except NetcompareError as error:
        print(f"netcompare: {error}", file=sys.stderr)
        return 2

    results = []
    for cell in cells:
        result = compare_netlists(os.path.join(netlists, f"{cell}.spice"),
                                  os.path.join(references, f"{cell}.spice"), cell)
        print(result.report(), flush=True)
        results.append(result)

    counts = collections.Counter(result.status for result in results)
    print(f"netcompare: {len(results)} cells, {counts['match']} match, "
          f"{counts['mismatch']} mismatch, {counts['error']} error")
    return max(result.exit_code for result in results)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m viefold.netcompare",
        usage="%(prog)s NETLIST REFERENCE CELL\n"
              "       %(prog)s --config CONFIG [--netlists DIR] [--references DIR]",
        description="Compare a cell's netlister SPICE output with its reference netlist, "
                    "or every cell of a sign-off configuration.")
    parser.add_argument("pair", nargs="*", metavar="NETLIST REFERENCE CELL",
                        help="netlister output, reference netlist and top cell name "
                             "(e.g. build/netlist/inv_x1.spice ref/inv_x1.spice inv_x1)")
    parser.add_argument("--config", help="sign-off configuration whose [library] cells "
                                         "and [[cell]] entries with a layout are compared")
    parser.add_argument("--netlists", metavar="DIR",
                        help="folder of netlister output (default build/netlist)")
    parser.add_argument("--references", metavar="DIR",
                        help="folder of reference netlists (default ref)")
    args = parser.parse_args(argv)

    if args.config is not None:
        if args.pair:
            parser.error("--config takes no NETLIST REFERENCE CELL")
        return check_cells(args.config, args.netlists or "build/netlist",
                           args.references or "ref")
    if args.netlists is not None or args.references is not None:
        parser.error("--netlists and --references need --config")
    if len(args.pair) != 3:
        parser.error("give NETLIST REFERENCE CELL, or --config CONFIG")

    result = compare_netlists(*args.pair)
    print(result.report(), file=sys.stderr if result.error else sys.stdout)
    return result.exit_code


if __name__ == "__main__":
    sys.exit(main())

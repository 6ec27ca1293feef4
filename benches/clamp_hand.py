"""Velocity-saturated hand check of the supply clamp's peak against the clamp bench."""

import argparse
import math
import re
import sys
from pathlib import Path

from viefold import kit as kits

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "ref/supply_clamp.spice"
FIGURES = ROOT / "tests/fixtures/clamp/clamp_tt.txt"
CELL = "supply_clamp"
MODEL = "sg13_lv_nmos"
PULSE = 1.33

# The hand current may sit within a factor of sqrt(2) of the bench's either way,
# the middle between agreement and a factor of 2 in log terms.
LIMIT = math.sqrt(2)

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class HandError(ValueError):
    pass


# reference netlist

def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise HandError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1)


def statements(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise HandError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(lines, cell):
    """Ports and body lines of one .subckt."""
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise HandError(f"expected one .subckt {cell}, found {len(starts)}")
    ports = lines[starts[0]].split()[2:]
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append(line)
    raise HandError(f".subckt {cell} has no .ends")


def clamp_device(ports, body, where):
    """Total width and the length in um of the NMOS fingers with their drain on the supply port."""
    if len(ports) != 2:
        raise HandError(f"{where}: expected the ports VDD and VSS, found {' '.join(ports) or 'none'}")
    supply, ground = (port.lower() for port in ports)
    width, lengths = 0.0, set()
    for line in body:
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        nodes = [token.lower() for token in tokens[1:] if "=" not in token]
        if tokens[0][0].lower() not in "xm" or MODEL not in nodes:
            continue
        if len(nodes) != 5 or nodes[4] != MODEL:
            raise HandError(f"{where}: {tokens[0]} is not drain, gate, source, body and {MODEL}")
        drain, gate, source, body_node = nodes[:4]
        if drain != supply:
            continue
        if source != ground or body_node != ground or gate in (supply, ground):
            raise HandError(f"{where}: {tokens[0]} has its drain on {ports[0]} but is not a clamp finger")
        parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        unknown = sorted(set(parameters) - {"w", "l", "ng"})
        if unknown:
            raise HandError(f"{where}: {tokens[0]} has {', '.join(unknown)}, which the hand check does not model")
        if "w" not in parameters or "l" not in parameters:
            raise HandError(f"{where}: {tokens[0]} lacks w or l")
        try:
            w, l = spice_number(parameters["w"]) * 1e6, spice_number(parameters["l"]) * 1e6
        except HandError as error:
            raise HandError(f"{where}: {tokens[0]}: {error}") from None
        if not (0.01 < w < 1e5 and 0.01 < l < 1e3):
            raise HandError(f"{where}: {tokens[0]} has an impossible size w={w:g} um, l={l:g} um")
        width += w
        lengths.add(round(l, 6))
    if not lengths:
        raise HandError(f"{where}: no {MODEL} with its drain on {ports[0]}")
    if len(lengths) > 1:
        raise HandError(f"{where}: clamp fingers of different lengths {sorted(lengths)} um")
    return width, lengths.pop()


def read_clamp(path=NETLIST, cell=CELL):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandError(f"{path}: cannot read the reference netlist ({error.strerror})") from None
    try:
        ports, body = subckt(statements(text), cell)
    except HandError as error:
        raise HandError(f"{path}: {error}") from None
    return clamp_device(ports, body, f"{path}: {cell}")


# bench figures

def bench_figures(path=FIGURES):
    """Name and value of every figure on one line that `signoff sim` printed."""
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise HandError(f"{path}: cannot read the bench figures ({error.strerror})") from None
    match = re.fullmatch(r"clamp \w+: (.+)", text)
    if not match:
        raise HandError(f"{path}: not a line of figures of the clamp bench")
    figures = {}
    for item in match.group(1).split(", "):
        name, equals, value = item.partition("=")
        try:
            figure = float(value) if equals else math.nan
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise HandError(f"{path}: no value in {item!r}")
        figures[name.strip()] = figure
    if "peak_v" not in figures:
        raise HandError(f"{path}: no peak_v figure")
    return figures


# velocity saturation

def drive_law(kit=None):
    law = (kit or kits.load("ihp-sg13g2")).mos["nmos"].get("square_law")
    if law is None or law["vdd"] <= law["vth"] or law["idsat"] <= 0:
        raise HandError("the kit gives no saturation figures for its NMOS")
    return law


def clamp_current(voltage, width, length, law):
    """Drain current in A with gate and drain at the supply voltage.

    The current is linear in the overdrive, as in full velocity saturation, and
    scales with W / L from the characterised device. Longer channels saturate
    less, so the scaling reads low for them.
    """
    per_volt = law["idsat"] * width * law["length"] / length / (law["vdd"] - law["vth"])
    return per_volt * max(0.0, voltage - law["vth"])


def supply_at(current, width, length, law):
    """Supply voltage in V at which the clamp carries the current."""
    per_volt = law["idsat"] * width * law["length"] / length / (law["vdd"] - law["vth"])
    return law["vth"] + current / per_volt


def within(hand, bench):
    return 1 / LIMIT <= hand / bench <= LIMIT


def check(netlist=NETLIST, figures=FIGURES, kit=None):
    width, length = read_clamp(netlist)
    law = drive_law(kit)
    peak = bench_figures(figures)["peak_v"]
    if peak <= law["vth"]:
        raise HandError(f"the bench's peak of {peak} V leaves the clamp below its threshold of {law['vth']} V")
    hand = clamp_current(peak, width, length, law)
    return {"width": width, "length": length, "bench_v": peak, "hand_v": supply_at(PULSE, width, length, law),
            "hand_a": hand, "ratio": hand / PULSE, "within": within(hand, PULSE)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="reference netlist holding supply_clamp")
    parser.add_argument("--figures", type=Path, default=FIGURES, help="the clamp bench's line of figures")
    args = parser.parse_args(argv)

    try:
        result = check(args.netlist, args.figures)
    except HandError as error:
        print(f"clamp_hand: {error}", file=sys.stderr)
        return 1

    print(f"clamp NMOS: w = {result['width']:g} um, l = {result['length']:g} um")
    print(f"hand supply at {PULSE} A: {result['hand_v']:.3f} V")
    print(f"bench peak: {result['bench_v']:.4g} V, where the hand model gives {result['hand_a']:.3f} A")
    print(f"hand / bench current = {result['ratio']:.3f} (within {1 / LIMIT:.3f} to {LIMIT:.3f}: "
          f"{'yes' if result['within'] else 'no'})")
    return 0 if result["within"] else 1


if __name__ == "__main__":
    sys.exit(main())

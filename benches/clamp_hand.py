"""Velocity-saturated hand check of the supply clamp's peak against the clamp bench."""

import argparse
import math
import re
import sys
from pathlib import Path

from viefold import kit as kits
from viefold import netcompare

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "ref/supply_clamp.spice"
FIGURES = ROOT / "tests/fixtures/clamp/clamp_tt.txt"
CELL = "supply_clamp"
MODEL = "sg13_lv_nmos"
PULSE = 1.33

# The hand current may sit within a factor of sqrt(2) of the bench's either way,
# the middle between agreement and a factor of 2 in log terms.
LIMIT = math.sqrt(2)


class HandError(ValueError):
    pass


# reference netlist

def clamp_device(netlist, cell, where):
    """Total width and the length in um of the NMOS fingers from the supply port to ground.

    A finger is an sg13_lv_nmos with either channel end on the supply and the other end and
    its body on ground, and its gate on an inner net.
    """
    circuit = netlist.circuit_by_name(cell)
    pins = [circuit.net_for_pin(pin.id()) for pin in circuit.each_pin()]
    if len(pins) != 2 or None in pins:
        names = " ".join(pin.name() for pin in circuit.each_pin())
        raise HandError(f"{where}: expected the ports VDD and VSS, found {names or 'none'}")
    supply, ground = (net.name for net in pins)
    width, lengths = 0.0, set()
    for device in circuit.each_device():
        cls = device.device_class()
        if cls.name.lower() != MODEL:
            continue
        nets = {terminal.name: device.net_for_terminal(terminal.id()).name for terminal in cls.terminal_definitions()}
        if supply not in (nets["S"], nets["D"]):
            continue
        other = nets["D"] if nets["S"] == supply else nets["S"]
        if other != ground or nets["B"] != ground or nets["G"] in (supply, ground):
            raise HandError(f"{where}: {device.expanded_name()} has a channel end on {supply} "
                            "but is not a clamp finger")
        w, l = device.parameter("W"), device.parameter("L")
        if not (0.01 < w < 1e5 and 0.01 < l < 1e3):
            raise HandError(f"{where}: {device.expanded_name()} has an impossible size w={w:g} um, l={l:g} um")
        width += w
        lengths.add(round(l, 6))
    if not lengths:
        raise HandError(f"{where}: no {MODEL} from {supply} to {ground}")
    if len(lengths) > 1:
        raise HandError(f"{where}: clamp fingers of different lengths {sorted(lengths)} um")
    return width, lengths.pop()


def read_clamp(path=NETLIST, cell=CELL):
    # The netlist is read flat with parallel fingers joined, whichever way round their ends are.
    try:
        netlist = netcompare.read_netlist(str(path), cell)
    except netcompare.NetcompareError as error:
        raise HandError(str(error)) from None
    return clamp_device(netlist, cell, f"{path}: {cell}")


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

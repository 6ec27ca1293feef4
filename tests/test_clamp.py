import copy
from dataclasses import fields, replace
from pathlib import Path

import pytest

from viefold import build, kit as kits
from viefold.primitives import BuildError, SupplyClamp
from viefold.primitives.clamp import PARTS
from viefold.tiler import tile

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = build.load(ROOT / "designs/uwb_emitter/cells.py")
SG13G2 = kits.load("ihp-sg13g2")
SIZE_FIELDS = [field.name for field in fields(SupplyClamp) if field.name not in ("kit", "nets", "orientation")]


def views(folder):
    return sorted(path.name for path in Path(folder).rglob("*") if path.is_file())


def placed():
    return tile("supply_clamp", BLOCKS["supply_clamp"])


def record():
    return placed().placements[0].record


# sizes at and just past each limit
LIMITS = {
    "segments": (1, 0, "must be a whole number of at least 1, not 0"),
    "rows": (1, 0, "must be a whole number of at least 1, not 0"),
    "columns": (1, 0, "must be a whole number of at least 1, not 0"),
    "fingers": (1, 0, "must be a whole number of at least 1, not 0"),
}
MOS_LIMITS = {
    "w": (0.3, 0.295, "= 0.295 um has no room for a source/drain contact (at least 0.3 um)"),
    "l": (0.13, 0.125, "= 0.125 um is below the kit's minimum of 0.13 um for {model}"),
}
RESISTOR_LIMITS = {
    "w": (0.5, 0.495, "= 0.495 um is below the kit's minimum of 0.5 um for rppd (Rppd.a)"),
    "l": (0.5, 0.495, "= 0.495 um is below the kit's minimum of 0.5 um for rppd (Rppd.e)"),
}


def limit(name):
    part = next(part for part in PARTS if name.startswith(part + "_") and name[len(part) + 1:] in PARTS[part])
    size = name[len(part) + 1:]
    if size in LIMITS:
        return LIMITS[size]
    if part == "resistor":
        return RESISTOR_LIMITS[size]
    at, past, words = MOS_LIMITS[size]
    return at, past, words.format(model=SG13G2.mos["pmos" if part == "inverter_pmos" else "nmos"]["model"])


def test_every_size_is_a_field():
    assert SIZE_FIELDS == [f"{part}_{size}" for part, sizes in PARTS.items() for size in sizes]


@pytest.mark.parametrize("name", SIZE_FIELDS)
def test_size_just_past_its_limit_is_refused_by_name(name):
    _, past, words = limit(name)
    with pytest.raises(BuildError) as caught:
        replace(record(), **{name: past})
    assert str(caught.value) == f"{name} {words}"


@pytest.mark.parametrize("name", SIZE_FIELDS)
def test_size_at_its_limit_builds(name):
    at, _, _ = limit(name)
    clamp = replace(record(), **{name: at})
    assert not clamp.bbox().empty()
    assert clamp.subckt()[0].startswith(f".subckt {clamp.cell_name} VDD VSS")


@pytest.mark.parametrize("name", SIZE_FIELDS)
def test_size_of_the_wrong_type_is_refused_by_name(name):
    value = getattr(record(), name)
    with pytest.raises(BuildError, match=rf"^{name} must be a (whole number|number in um)"):
        replace(record(), **{name: str(value)})


def test_true_is_not_one_finger():
    with pytest.raises(BuildError, match="^clamp_fingers must be a whole number of at least 1, not True"):
        replace(record(), clamp_fingers=True)


def broken(change):
    block = copy.deepcopy(BLOCKS["supply_clamp"])
    change(block["rows"][0][0])
    return block


@pytest.mark.parametrize("change, words", [
    (lambda entry: entry["resistor"].pop("l"), "resistor must give exactly segments, w and l"),
    (lambda entry: entry["capacitor"].update(depth=1), "capacitor must give exactly rows, columns, fingers, w and l"),
    (lambda entry: entry["inverter"].pop("pmos"), "inverter must give exactly nmos and pmos"),
    (lambda entry: entry["inverter"].update(nmos=[1, 2.0, 0.13]), "inverter nmos must give exactly fingers, w and l"),
    (lambda entry: entry.update(clamp="72x12.5x0.13"), "clamp must give exactly fingers, w and l"),
    (lambda entry: entry["clamp"].update(l=0.125), "clamp_l = 0.125 um is below the kit's minimum of 0.13 um"),
    (lambda entry: entry.pop("capacitor"), "missing capacitor"),
], ids=["resistor_short", "capacitor_extra", "inverter_no_pmos", "inverter_nmos_list", "clamp_string",
        "clamp_length", "capacitor_missing"])
def test_bad_entry_stops_the_build(change, words, tmp_path):
    with pytest.raises(BuildError) as caught:
        build.build({"supply_clamp": broken(change)}, tmp_path)
    assert "supply_clamp, row 0, entry 'clamp'" in str(caught.value)
    assert words in str(caught.value)
    assert views(tmp_path) == []


# netlist
def kit_devices(text, cell):
    """Every kit device under CELL as (model, nets, parameters), with the subcircuits expanded."""
    subckts, current = {}, None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            current = subckts[tokens[1]] = (tokens[2:], [])
        elif tokens[0] == ".ends":
            current = None
        else:
            current[1].append(tokens)

    def expand(name, nets, path):
        ports, lines = subckts[name]
        mapping = dict(zip(ports, nets))
        found = []
        for tokens in lines:
            nodes = [token for token in tokens[1:] if "=" not in token]
            params = tuple(token for token in tokens[1:] if "=" in token)
            model, nodes = nodes[-1], [mapping.get(node, f"{path}{node}") for node in nodes[:-1]]
            if model in subckts:
                found += expand(model, nodes, f"{path}{tokens[0]}.")
            else:
                found.append((model, tuple(nodes), params))
        return found

    return expand(cell, subckts[cell][0], "")


def test_netlist_holds_exactly_the_clamp(tmp_path):
    build.build(BLOCKS, tmp_path, ["supply_clamp"])
    found = kit_devices((tmp_path / "netlist" / "supply_clamp.spice").read_text(), "supply_clamp")
    clamp = record()
    segments, res_w, res_l = clamp.sizes("resistor")
    rows, columns, fingers, cap_w, cap_l = clamp.sizes("capacitor")

    def mos(model, nets, fingers, w, l):
        return (model, nets, (f"w={w * fingers:g}u", f"l={l:g}u", f"ng={fingers}"))

    expected = [mos("sg13_lv_nmos", ("VSS", "RC", "VSS", "VSS"), fingers, cap_w, cap_l)] * (rows * columns)
    expected += [mos("sg13_lv_nmos", ("GATE", "RC", "VSS", "VSS"), *clamp.sizes("inverter_nmos")),
                 mos("sg13_lv_pmos", ("GATE", "RC", "VDD", "VDD"), *clamp.sizes("inverter_pmos")),
                 mos("sg13_lv_nmos", ("VDD", "GATE", "VSS", "VSS"), *clamp.sizes("clamp"))]
    rename = {"Xclamp.RC": "RC", "Xclamp.GATE": "GATE"}
    others = []
    resistors = []
    for model, nets, params in found:
        nets = tuple(rename.get(net, net) for net in nets)
        (resistors if model == "rppd" else others).append((model, nets, params))
    assert sorted(others) == sorted(expected)

    # the segments form one chain from VDD to RC, each body on VSS
    assert len(resistors) == segments
    assert {params for _, _, params in resistors} == {(f"w={res_w:g}u", f"l={res_l:g}u")}
    assert {nets[2] for _, nets, _ in resistors} == {"VSS"}
    ends = [net for _, nets, _ in resistors for net in nets[:2]]
    assert ends.count("VDD") == 1 and ends.count("RC") == 1
    assert all(ends.count(net) == 2 for net in set(ends) - {"VDD", "RC"})


def test_nominal_is_the_product_of_its_parts():
    clamp = record()
    assert clamp.nominal() == pytest.approx(clamp.parts.resistor.nominal() * clamp.parts.capacitor.nominal())


# pins
def test_pins_span_the_clamp_drain_and_source():
    clamp = record()
    device = [trans for part, trans in clamp.plan[0] if part is clamp.parts.clamp][0]
    for port, role in (("VDD", "D"), ("VSS", "S")):
        layer, drawn = clamp.pins()[port]
        terminal = clamp.parts.clamp.pins()[role][1].transformed(device)
        assert drawn.left <= terminal.left and drawn.right >= terminal.right, port
    assert clamp.pins()["VDD"][0] == "Metal2" and clamp.pins()["VSS"][0] == "Metal1"

# The library

A block starts as a placement description: a Python file whose `BLOCKS` dict maps each block name to its kit, its ports, its inner nets and its rows of entries. Each entry names a primitive, its sizes, its orientation and the net on each of the primitive's roles. `python3 -m viefold.build DESCRIPTION --out build` turns every block into `build/gds/NAME.gds` and `build/netlist/NAME.spice`.

## From description to views

The build runs in two passes so that a bad description leaves nothing behind.

1. The tiler (`viefold.tiler.tile`) reads one block. It looks the kit up by the description's `kit` key, checks every name, size and net, builds one record for each entry and places the rows bottom to top, entries left to right. Neighbours are spaced by the kit's rule for each pair of layers that face each other, and the router then draws the rails and the routes (see the note "Rows and the router"). It returns a `PlacedBlock`: each record with its transformation, every pin in the block's frame, the net map (net to entry and role), the router's wires and the outline.
2. Only when every requested block has been placed does the build write anything. The layout writer (`viefold.layout`), the netlister (`viefold.netlister`) and the LEF writer (`viefold.lef`) read the same `PlacedBlock`, so the GDS, the SPICE and the LEF (`build/lef/NAME.lef`) come from one reading of the description. The guard-ring check reads the written GDS.

The LEF abstract is a `CLASS BLOCK` macro of the outline's size. Each port's pin lists every terminal box of its net, on that terminal's metal, and every other piece of metal is an obstruction on its layer. Ports whose names start with VDD or VCC are `USE POWER`, those starting with VSS or GND are `USE GROUND`, and the rest are signals.

The views of all blocks are first written into a temporary folder next to `--out` (on the same file system), and each one is moved into place only after every block has been drawn, netlisted and abstracted. If anything fails, including an interrupt, the temporary folder is removed and no new view appears. A block that is refused, while it is placed or while its views are written, also loses any views left from an earlier build, so a stale GDS is never signed off by mistake. The views of the other blocks stay as they were. A refusal of the description as a whole (no `BLOCKS`, a call to `sys.exit`, two block names that differ only in case, an `--out` that is a file) touches no view at all. Note that the final moves are one rename for each view, so an interrupt in the middle of them can still leave a mix of old and new views.

## Records and kits

Every primitive is a frozen dataclass that holds its kit, its sizes, its nets (in the order of its `ROLES`) and its orientation. The same record draws its cell into a `klayout.db.Layout` and writes its subcircuit. A primitive declares its roles and size keys once, on its class, and `viefold.primitives.PRIMITIVES` registers it under its class name.

| Primitive | Roles | Size keys |
|---|---|---|
| `MosFingers` | D, G, S, B | kind (nmos or pmos), fingers, w, l |
| `Inverter` | A, Y, VDD, VSS | nmos and pmos, each with fingers, w and l |
| `TransmissionGatePair` | IN0, IN1, OUT, SEL, VDD, VSS | nmos, pmos and inverter, each with fingers, w and l (the inverter as nmos and pmos) |
| `MosCapArray` | G, B | rows, columns, fingers, w, l |
| `MimCapArray` | TOP, BOTTOM | rows, columns, w, l |
| `RoutedMimCap` | TOP, BOTTOM | rows, columns, w, l |
| `Resistor` | PLUS, MINUS, B | segments, w, l |
| `DiodeArray` | PAD, RING, SUB | kind (dantenna or dpantenna), fingers, w, l, pitch |
| `GuardRing` | RING | kind (ptap or ntap), width, height, pitch |
| `SupplyClamp` | VDD, VSS | resistor (segments, w, l), capacitor (rows, columns, fingers, w, l), inverter (nmos and pmos, each with fingers, w and l), clamp (fingers, w, l) |

The passives and the switch pair, with their layouts and nominal values, are described in the note "Passives and switches", and the diode arrays, rings and the supply clamp in the note "ESD parts".

Rule values, layers, device limits and the passives' model figures reach the records only through the `Kit` object that the tiler passes in. The SG13G2 tables live in `viefold/kits/ihp_sg13g2.py`, named as in the kit's KLayout DRC deck, and a test compares each value with the deck's own rule files. A second kit is a new file in `viefold/kits/` and one line in `viefold.kit.KITS`.

The finger layout is derived from the rules. For example the source/drain length between two gates is a contact plus Cnt.f on each side (0.38 µm), the gate bar sits Cnt.d short of M1.b above the active so that its Metal1 strap clears the drain stripes (0.11 µm), and the body tap sits far enough below the active for the tap's pSD to clear an NFET gate by pSD.j (0.33 µm).

## What the build refuses

Each of these stops the build with exit code 1 and a message that names the block and the entry (or the description, or `--out`), and nothing is written for any block. The inputs are in `tests/cases/placement/`, one file each.

| Input | Example |
|---|---|
| entry names | two entries with one name, an entry with no name, `"my mos"` |
| net and port names | `"G=1"`, a space, a port listed twice, two names that differ only in case (SPICE ignores case) |
| unused nets | an inner net or a label that no entry uses (`nets=["X"], labels=["X"]`) |
| structure | `rows = [[]]`, no rows, an unknown key in a block or an entry, no `BLOCKS` |
| sizes | a string, NaN, an infinite or negative number, fingers given as `True`, a value off the 5 nm grid |
| limits | L of 0.125 µm (the kit's minimum is 0.13 µm), W of 0.295 µm (a contact needs 0.30 µm), any size past its ceiling below |
| block names | `"../x"`, a name equal (in any case) to the cell name of a primitive of any block built with it, two names that differ only in case |
| the description | a call to `sys.exit`, an interrupt or any other exception while it runs |
| `--out` | an existing file, or a path below one |

Every size has a ceiling, so that no single entry can keep the build busy for minutes. The values are the project's, chosen for this kit and the emitter, and each record and the tiler check them before anything is drawn.

| Size | Largest | Reason |
|---|---|---|
| MOS finger width w | 50 µm | a finger is contacted at its gate bar only, so a wider finger adds gate resistance rather than drive |
| MOS gate length l | 10 µm | the kit's own MOS PCells stop there (`nmos_maxL`, `pmos_maxL`) |
| fingers of one MOS or diode array | 1000 | even at the least pitch such a device is 0.5 mm long, and a longer one belongs in several entries |
| gates of a MOS capacitor array (rows × columns × fingers) | 1000 | as for the fingers of one device |
| rows and columns of an array, segments of a resistor | 64 | eight times the emitter's largest array (8 × 8), and more than its longest resistor (40 segments) |
| MIM area of one array | 100 000 µm² (about 150 pF) | its Vmim cuts already take a second or more to draw |
| every other drawn size (resistor w and l, MIM w and l, diode w and l with their rings, ring width and height) | 1000 µm | the kit's rppd, cmim and antenna-diode PCells stop at 1 mm |
| net width (`widths`) | 10 µm | a wider Metal1 to Metal3 line needs the kit's wide-metal space (M1.f, Mn.f, 0.6 µm), which the router does not keep |
| tracks of a channel (`tracks`) | 64 | 64 narrow tracks make a channel 28 µm tall, and a row that needs more is better split |

A ring's pitch keeps its own limit of 0.54 µm (see the note "ESD parts"). The description `tests/cases/placement/good.py` holds a block at each ceiling, and `build/venv/bin/python -m viefold.build tests/cases/placement/good.py --out /tmp/limits` built all of them in 3.8 s on one core on 2026-12-23. The tests refuse one grid step or one count past each ceiling.

The router's own refusals are listed in the note "Rows and the router".

## Build speed

`draw` and `pins` read one shape plan that each record computes once. `build/venv/bin/python tests/speed_build.py` places a lone NMOS of 48, 200 and 1000 fingers and writes its views, five times each, and prints the best time. It then does the same for a routed chain of inverters, which the note "Rows and the router" describes with its figures.

| Fingers | Shape plan for every pin, GDS and SPICE (s) | Plan once, GDS and SPICE (s) | Plan once, GDS, SPICE and LEF (s) | The same, per finger (µs) |
|---|---|---|---|---|
| 48 | 0.0203 | 0.0077 | 0.0102 | 213 |
| 200 | 0.0803 | 0.0286 | 0.0366 | 183 |
| 1000 | 0.391 | 0.135 | 0.166 | 166 |

All columns were run on 2026-12-23 on this machine. The first comes from the same timing loop on commit 70fa451, which recomputed the shape plan for every pin, the second from `tests/speed_build.py` before the LEF writer was added, and the last two from it after.

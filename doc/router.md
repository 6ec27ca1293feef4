# Rows and the router

A block's rows are placed bottom to top. Within a row the entries sit left to right, and each neighbour is moved only as far as the kit's rule for every pair of layers that face each other demands (for example NW.b1 between two NWells, Act.b between two actives, M1.e between two wide Metal1 shapes). The table of facing pairs lives in the kit file as `SPACINGS`, and a pair of equal layers without an entry falls back to NW.b1. In chain3 the three inverters end up with their NWells exactly NW.b1 (1.8 µm) apart.

## Rows and rails

A row written as a dict can name its rails and flip:

```python
{"entries": [...], "rails": {"bottom": "VSS", "top": "VDD"}, "flip": True}
```

Each rail is a Metal1 bar along the whole row, M1.e below the lowest entry or above the highest one. It is two Via1 landings wide (0.58 µm) unless the block gives the net a width. Every pin of a rail's net reaches it on a straight Metal1 strap of the pin's own width, so an inverter's body tap and source comb join the rail without the router. A rail pin on any other metal is refused, so a MIM capacitor joins a routed row as a `RoutedMimCap`, whose plates come down to Metal1 pins (see the note "Passives and switches"). A strap that would cross other Metal1 of its own entry stops the build. Where the pin has Metal1 of another net within M1.e (a MosFingers body tap beside its own source bar), a full-width strap would turn the pin into a wide line and M1.e would then ask 0.22 µm of the bar. Such a strap is drawn 0.99 µm wide, short of M1.e's 1 µm parallel run. A PMOS current source whose body sits on the top rail is therefore placed flipped (MX), with its tap on top.

A flipped row is mirrored about x (MX). When the top rail of one row and the bottom rail of the next carry the same net, the two rows share that rail, which is drawn once. In rows2 the upper row is flipped so that both rows hang off one VDD rail. The lower row's channel then moves below it. A row whose two rails are both shared has no room for its channel and is refused.

## Routing

Every net with two or more terminals that is not carried by a rail is routed. So is a port net that the block gives a width, from its one terminal out to the right end of its row, where the port's label is placed.

- Each row has one routing channel, above it (or below it when its top rail is shared). A channel holds one Metal2 track for each net that crosses it, 16 at most unless the block sets `tracks`.
- Each terminal gets a Metal3 riser from its pin straight to its net's track. A Metal1 pin (an inverter's gate) gets a Via1 onto a Metal2 pad first. The inverter's gate join reaches far enough right that this pad clears the drain join. A Metal2 pin (an inverter's drain join) takes Via2 directly, with as many cuts as the riser's overlap with the pin holds. A MosFingers source that is not merged with its body is reached on its last source stripe, right of the drain strap, so only an even number of fingers gives it access.
- Risers are placed left to right, each as far left as its pin and its neighbours allow. The riser of a net with a width lands in the middle of its pin, which halves the run along a long drain join.
- Track assignment is the left-edge algorithm. Spans are sorted by their left end, and each takes the lowest track whose last span ends at least M2.e (0.24 µm) before it starts. That uses as many tracks as there are spans meeting at one point, which is the fewest possible.
- A net in more than one channel also gets a Metal3 column to the right of every row, joined by Via2 to its track in each channel. A rail that must join rails of other rows does the same, through a riser from its right end, which is why a row's rails run a little past its last entry.
- A width is drawn on the net's rail, tracks, risers and columns. Cut arrays use V2.b, or V2.b1 when they are more than three cuts both ways.

The router writes its shapes into the same top cell as the placements, as `PlacedBlock.wires`, and the netlister never reads them.

## What the router refuses

Each of these stops the build with a message that names the block and the net, and nothing is written for any block. The inputs are in `tests/cases/routing/`, one file each with a good twin that builds.

| Case | Message |
|---|---|
| a net with one terminal that is not a port | `bad: net 'N9' has only one terminal (inv2 Y) and is not a port` |
| a width below the kit's minimum | `bad: net N1: width 0.195 um is below the kit's minimum of 0.2 um for its Metal2 and Metal3 wires` |
| 17 nets across one channel | `bad, row 0: its channel needs 17 tracks, more than the 16 it may hold, so net 'N16' finds no track` |
| a `MimCapArray` whose Metal5 BOTTOM is on a rail | `bad: entry cap BOTTOM is on Metal5, and rails reach Metal1 pins only (net 'VSS')` |
| an upright `RoutedMimCap` on a bottom rail, whose strap from BOTTOM would cross its own TOP pin | `bad, row 0: entry cap cannot reach its bottom rail (VSS) without crossing its own Metal1` |

A pin that offers the router no access box (the source of a MosFingers with an odd number of fingers, for example), a supply strap that would cross its own entry's Metal1 and a riser with no room beside its neighbours are refused too.

## Routed cells

| Cell | Rows | Contents | Area (µm²) |
|---|---|---|---|
| chain3 | 1 | inverters of 1, 2 and 4 fingers, each output into the next input (N1, N2) | 89.13 |
| rows2 | 2, the upper flipped onto a shared VDD rail | four inverters. N2 runs from the lower row to the upper through a column, and VSS joins the outer rails through a column that passes both channels | 111.51 |
| wide_net | 1 | the 48-finger output inverter with OUT and VSS at 4 µm | 248.20 |

All three pass DRC, LVS and extraction in `signoff run signoff/uwb_emitter.toml`, against reference netlists written apart from the records. Outside CI, chains of 20 and 35 inverters in rows of ten (two and four rows, joined by columns) were built with `tests/speed_build.py`'s `chain()` and passed DRC and LVS against their own netlists.

## Wire resistance of the wide net

wide_net is extracted with wire resistance (`parasitics = "rc"`). `python -m viefold.wireres` reads the extracted netlist, keeps the resistors whose both ends lie on the port's net, and solves the conductance matrix with the port grounded. It prints the resistance from the port to each NMOS terminal on that net (the bulk node is left out), the largest, least and mean of them, and the resistance to all of them tied together. With `--check` it also runs ngspice on the same resistors, with 1 A into the worst terminal. The reader takes only what Magic writes into an extracted ladder: R and C lines of two nodes and a value, X calls of the kit's devices, `.subckt`, `.ends` and comments. Any other line, a value it cannot read (`2uu`) and a subcircuit without `.ends` stop it with the file and line, and no figure is printed.

| Net | Placement of the riser | Largest (Ω) | Least (Ω) | Mean (Ω) | All tied (Ω) | ngspice, largest (Ω) |
|---|---|---|---|---|---|---|
| OUT | at the left end of the drain join | 14.55 | 11.71 | 13.07 | 2.49 | 14.55 |
| OUT | mid-join (what the router does now) | 12.58 | 11.10 | 11.84 | 1.52 | 12.58 |
| VSS | rail under the whole row | 6.32 | 6.03 | 6.17 | 0.29 | 6.32 |

Both OUT rows come from `signoff sim signoff/uwb_emitter.toml wire_res` on the extracted cell, the first before the riser moved to the middle of the pin and the second after. VSS did not change between them. The ngspice column is the second simulation that this figure is checked against, and it agrees to the printed digits. Even the nearest drain is 11.1 Ω from the pin. Every drain shares the riser and the track, so the 1.5 Ω spread between the nearest and the farthest comes from the run along the inverter's Metal2 drain join. The 1.52 Ω from OUT to all drains together is what the output stage sees in series with its 50 Ω load, just below the 2 Ω of strap that the design review counted with (DR-8).

## Build cost

`build/venv/bin/python tests/speed_build.py` also builds a chain of inverters, ten to a row, in which every output drives the next input and the rows join through columns. Each size is built five times and the best time is printed. The run on 2026-12-23 on this machine, with other jobs sharing it, gave:

| Entries | Nets | Best of 5 (s) | Per entry (ms) | Per entry and net (µs) |
|---|---|---|---|---|
| 10 | 13 | 0.0107 | 1.07 | 82.0 |
| 50 | 53 | 0.0470 | 0.94 | 17.7 |
| 200 | 203 | 0.1950 | 0.97 | 4.8 |

The time per entry stays near 1 ms from 10 to 200 entries, so the cost grows with the number of entries and well below entries times nets.

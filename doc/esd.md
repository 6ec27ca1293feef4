# ESD parts

Every pad of the emitter carries antenna-diode arrays to both supplies, and every supply has its own RC-triggered clamp. The diodes move pad current onto VSS or VCCB, and the clamp carries it from the supply to VSS.

## Diode arrays

`DiodeArray` draws `dantenna` (n+ on the substrate, pad to VSS) or `dpantenna` (p+ in NWell, pad to VCCB) fingers side by side. Each finger is its own kit device with the drawn w and l, so the netlist holds one diode per finger and LVS compares them one by one. A finger is an Activ rectangle under the kit's diode recognition layer, contacted on the kit's contact grid, with a Metal1 strap that encloses the outer contacts by 0.05 µm (M1.c1) and Via1 up to a Metal2 plate that joins all fingers into the pad net.

A dantenna array sits in a ptap ring, whose net is the substrate and the anode. A dpantenna array sits in its NWell with an ntap ring, the cathode, and a ptap ring on the substrate outside the well. The latch-up reach of the kit (LU.a, LU.b) is checked against the middle of the array.

| Cell | Kind | Fingers (w × l, µm) | Perimeter (µm) | Rings | Area (µm²) |
|---|---|---|---|---|---|
| dant_f2 | dantenna | 2 × (1 × 6.3) | 29.2 | ptap | 24.28 |
| dant_f8 | dantenna | 8 × (1 × 6.3) | 116.8 | ptap | 77.86 |
| dpant_f2 | dpantenna | 2 × (1 × 6.3) | 29.2 | ntap, ptap | 43.36 |
| dpant_f8 | dpantenna | 8 × (1 × 6.3) | 116.8 | ntap, ptap | 108.26 |

Eight fingers give the 116 µm that each pad needs in each polarity. The areas are the `area_um2` figures of `signoff run signoff/uwb_emitter.toml`, in which all four cells pass DRC, LVS, extraction and LEF.

## Guard rings

`GuardRing` draws a closed tap ring around an opening of a given width and height: Activ, Metal1 and pSD (ptap), or Activ and Metal1 in an NWell that encloses it by NW.e (ntap). The band is one contact wide with its Activ enclosure on both sides (0.30 µm). Contacts sit on the centre line, one in each corner square and at equal steps no wider than the record's pitch along every side. To give equal steps, the opening grows by less than one pitch. The pitch must lie between the closest contact pitch (Cnt.a + Cnt.b, 0.34 µm) and the project's limit of 0.54 µm, which the kit file holds and the ring check reads. `ring_bare` is one ptap ring on VSS around a 5 × 5 µm opening at a 0.5 µm pitch.

The ring check (`python -m viefold.ringcheck FILE.gds ...`) flattens each top cell and finds every tap: Activ that no GatPoly touches, under pSD and outside NWell (ptap) or inside NWell without pSD (ntap). A tap that is a plain rectangle is a body tap. Every other tap is judged as a ring, and it fails if

- it is not one rectangular loop of Activ (an open ring or several loops),
- a side is narrower than a contact with its enclosure,
- pSD or NWell does not match its kind all round,
- Metal1 does not cover the whole loop,
- a corner square holds no contact, or
- more than 0.54 µm of its centre line runs between two contacts.

It prints each failed ring with its reasons, a count per file and `open_count = N` last. A file that can't be read (missing, not GDS, no top cell) ends the run with exit status 2 and no figure. `make test` runs it on every GDS in build/gds with `--require-zero`, and the `rings` bench runs it on the emitter's GDS for the guard_rings row. That row waits for the emitter top.

The planted fault `ring_contact_open` removes the second contact of the lower side of every ring. With the fault planted by hand and the views rebuilt, the check reported 0.815 µm of centre line without a contact in dant_f2, and `signoff run signoff/uwb_emitter.toml` counts the fault as caught.

The check has three known blind spots, which stay in tests/test_ringcheck.py as listed misses. A ring cut at every corner is four rectangles, which read as body taps. A ptap ring with no pSD at all reads as an n+ diode. At the closest contact pitch one missing contact leaves 0.52 µm, which is inside the limit. A ring that was never drawn is missed too, since nothing tells the check where a ring should be.

LVS of `ring_bare` fails in `signoff run` with "the schematic holds no device", because a ring alone is wiring only. The row stays pending with a 'tool:' reason, and the ring check and the netlist comparison stand in.

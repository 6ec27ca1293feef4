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

It prints each failed ring with its reasons, a count per file and `open_count = N` last. Given the placement description (`--description`, and `--cell` for one block), it also counts the ptap and ntap rings that the block's records draw (one a guard ring, one of each kind a dpantenna array) and adds to `open_count` every ring that is missing or extra for its kind, printing `expected_count` and `closed_count` before it. A file that can't be read (missing, not GDS, no top cell) ends the run with exit status 2 and no figure. `make test` runs it on every GDS in build/gds with `--require-zero` and the description, and the `rings` bench runs it on the emitter's GDS for the guard_rings row. That row waits for the emitter top.

The planted fault `ring_contact_open` removes the second contact of the lower side of every ring. With the patch applied to a copy of the project and the views rebuilt there, the check reported 0.815 µm of centre line without a contact in dant_f2, and `signoff run signoff/uwb_emitter.toml` counts the fault as caught.

Without a description the check has three known blind spots, which stay in tests/test_ringcheck.py as listed misses. A ring cut at every corner is four rectangles, which read as body taps. A ptap ring with no pSD at all reads as an n+ diode. At the closest contact pitch one missing contact leaves 0.52 µm, which is inside the limit. With a description the first two are caught by the count, since neither reads as a closed ring. A ring of the wrong kind counts as one missing and one extra. The count does not see a ring of the right kind in the wrong place.

LVS of `ring_bare` fails in `signoff run` with "the schematic holds no device", because a ring alone is wiring only. The row stays pending with a 'tool:' reason, and the ring check and the netlist comparison stand in.

## Supply clamp figures

The clamp is sized for the two stretch rows on `supply_clamp`. The supply must stay at or below 3.0 V while a 1.33 A pulse that decays in 150 ns flows into the unpowered clamp (clamp_peak, every corner), and the clamp may draw at most 100 nA at 1.2 V at tt (clamp_leak). The trigger's RC is about 1.3 µs, and the clamp NMOS is 1,000 µm wide in 80 fingers of 12.5 µm.

| Part | Record sizes | Nominal |
|---|---|---|
| resistor | 40 segments of 0.5 × 100 µm | 2.06 MΩ |
| capacitor | 1 × 2 units, 1 finger of 5 × 4 µm each | 0.62 pF (40 µm²) |
| inverter NMOS | 1 finger of 2 / 0.13 µm | |
| inverter PMOS | 4 fingers of 20 / 0.13 µm | |
| clamp NMOS | 80 fingers of 12.5 / 0.13 µm | 1,000 µm |

The nominal values are those of the `Resistor` and `MosCapArray` records, so the nominal RC is 1.27 µs. In the pulse at tt the clamp gate falls below 0.3 V 1.25 µs after the start, when about 0.02 % of the pulse current is left.

The sizing figures below at tt come from benches/clamp_sizing.sp, a plain ngspice deck that holds its own schematic of the clamp. It is run from build/, after the kit's .spiceinit (from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice) has been copied there, with

    PDK=ihp-sg13g2 ngspice -b ../benches/clamp_sizing.sp

### Why the clamp is narrower than planned

The plan asked for about 2,000 µm in fingers of about 50 µm, and a slightly longer channel was expected to bring the leakage under the row. The kit's NMOS does the opposite. Its off-current rises with channel length, and it rises per µm with the width of each finger, as these operating points of 2,000 µm at 1.2 V and tt show.

| Fingers | l = 0.13 µm | l = 0.18 µm | l = 0.25 µm |
|---|---|---|---|
| 40 of 50 µm | 269 nA | 770 nA | 1719 nA |
| 200 of 10 µm | 126 nA | | |

The review's 126 nA belongs to the 10 µm fingers of the first clamps (DR-6). At 0.13 µm a lone finger leaks 26, 45, 63, 70, 88 and 134 pA per µm of width for fingers of 1, 5, 10, 12.5, 20 and 50 µm. So the peak sets the total width and the leakage sets the finger. The first sizing had 900 µm, which gave 2.836 V at slow_hot on the schematic but 3.034 V on the first extracted cell (in the runs named below), because the wiring of VDD and VSS adds its own drop at 1.33 A. With 1,000 µm the extracted cell has 0.2 V to spare. Note that 80 fingers make 40 more extracted devices than the plan assumed, and two clamps add 80 to the emitter.

The capacitor is small because its gate tunnelling counts in the leakage. A thin-oxide gate at 1.2 V leaks about 0.37 nA/µm², so the 650 µm² of a 10 pF capacitor would leak 240 nA alone. The resistor is long instead, and 40 segments of 100 µm keep its device count down. The leakage at tt on the schematic splits as follows.

| Part | Current (nA) |
|---|---|
| clamp NMOS, channel | 68.8 |
| clamp NMOS, gate to drain | 1.1 |
| capacitor, gate tunnelling | 14.6 |
| inverter PMOS, off | 1.5 |
| total (leak_na) | 86.1 |

The capacitor's current flows through the resistor, so the RC node sits 30 mV below the supply. The inverter's PMOS then sees 30 mV of gate drive, which it tolerates.

### The clamp bench

benches/clamp.sp holds two copies of the cell. One is powered from the corner's supply, and the other is hit by the pulse with its VDD starting at 0 V. The pulse is a current into VDD that rises linearly for 2 ns, as in the human-body model, and then decays with 150 ns. After the pulse runs the pulse is switched off, and the powered copy is run twice more, once with a larger supply step and once powering up from 0 V.

| Figure | Condition | What is printed |
|---|---|---|
| peak_v | 1.33 A pulse into the unpowered clamp | highest VDD in 2 µs, in V |
| leak_na | DC, supply at the corner's voltage | current drawn from the supply, in nA |
| bounce_ma | the supply steps up by 100 mV in 1 ns at 10 ns and stays there | highest current drawn from the supply in 2 µs, in mA |
| step_ma | the supply steps up by `step` (0.3 V) in 1 ns at 10 ns and stays there | highest current drawn from the supply in 1 µs, in mA |
| ramp_ma | the supply rises from 0 V to the corner's voltage in `ramp` (10 µs) | highest current drawn from the supply until 1 µs after the ramp, in mA |

bounce_ma, step_ma and ramp_ma are outside the specification. Each includes the current that charges the cell's capacitance (about 0.26 mA during the 0.3 V edge), so it is an upper bound on the clamp's own current. `step` and `ramp` are parameters of the deck, so `--at` can set them. The step run takes steps of at most 5 ns, because a clamp that turns on draws its largest current tens of nanoseconds after the edge, not during it. The ramp run takes 200 steps over the ramp. Both runs add about 2 s to a corner, and `signoff sim signoff/uwb_emitter.toml clamp --corner slow_hot` took 35 s with them and 34 s without, both run with `taskset -c 6,7` on one machine.

The pulse is run twice with fixed steps. A run of 50 ns at 10 ps catches the peak at the end of the rise, where 0.1 ns steps read 14 mV low (the sizing deck gives 2.023 V at 0.1 ns, 2.036 V at 10 ps and 2.037 V at 5 ps). A run of 2 µs at 0.5 ns catches a clamp that lets go while current still flows, because the supply then climbs until the inverter turns the clamp back on. The bench prints the larger figure of the two runs. Before the step and ramp runs were added, `signoff sim signoff/uwb_emitter.toml clamp --corner slow_hot` took 26 s on the extracted cell, extraction included.

### Figures at each corner

The schematic figures come from

    signoff sim signoff/uwb_emitter.toml clamp --schematic

and the extracted ones (parasitics "rc") from

    signoff run signoff/uwb_emitter.toml

both run on 2026-12-23 in a clone of the project holding the 80-finger cell and its reference netlist. The step_ma and ramp_ma columns come from

    taskset -c 6,7 signoff sim signoff/uwb_emitter.toml clamp -j 2

run on 2026-12-23 on the extracted cell with the step of 0.3 V and the ramp of 10 µs. That run gave the same extracted leak_na, peak_v and bounce_ma as the table.

| Corner | leak_na, schematic (nA) | leak_na, extracted (nA) | peak_v, schematic (V) | peak_v, extracted (V) | bounce_ma, extracted (mA) | step_ma, extracted (mA) | ramp_ma, extracted (mA) |
|---|---|---|---|---|---|---|---|
| tt | 86.1 | 85.7 | 2.036 | 2.188 | 0.088 | 0.265 | 0.0051 |
| slow_hot | 535 | 535 | 2.632 | 2.796 | 0.089 | 0.268 | 0.034 |
| slow_cold | 2.8 | 2.7 | 2.190 | 2.345 | 0.089 | 0.265 | 0.0005 |
| fast_cold | 43.9 | 43.2 | 1.714 | 1.859 | 0.088 | 0.265 | 0.0024 |
| fast_hot | 17292 | 17298 | 2.011 | 2.163 | 0.127 | 1.54 | 2.69 |
| slow_n_fast_p | 29.9 | 29.7 | 2.198 | 2.354 | 0.089 | 0.267 | 0.0047 |
| fast_n_slow_p | 196 | 196 | 1.928 | 2.077 | 0.088 | 0.263 | 0.0065 |

Both rows are met on the extracted cell. The peak binds at slow_hot with 0.20 V to spare, and the leakage at tt with 14 nA. The extracted peak is about 0.15 V above the schematic at every corner, which is the drop of 1.33 A in the extracted wiring of VDD and VSS. The fast and hot leakage of 17 µA for each clamp enters the energy row (DR-9).

Only fast_hot draws more than the charging current on the 0.3 V step. The 10 µs ramp draws 2.69 mA there and at most 0.034 mA at the other corners.

### Supply steps and power-up

The clamp cannot tell a fast supply edge from an ESD event, so a large enough step on a powered supply turns it on. Its current rises smoothly with the step, and we count the clamp as triggered above 10 mA. The figures below come from the extracted cell with

    taskset -c 6,7 signoff sim signoff/uwb_emitter.toml clamp --corner fast_hot,tt --at step=0.35,0.4,0.45,0.5,0.6 -j 2
    taskset -c 6,7 signoff sim signoff/uwb_emitter.toml clamp --corner fast_hot --at step=0.32,0.33,0.34 -j 2
    taskset -c 6,7 signoff sim signoff/uwb_emitter.toml clamp --corner tt --at step=0.62,0.64,0.66,0.68,0.7,0.8 -j 2
    taskset -c 6,7 signoff sim signoff/uwb_emitter.toml clamp --corner tt --at step=0.61

and the 0.3 V points from the seven-corner run above.

| Step in 1 ns (V) | step_ma at fast_hot (mA) | step_ma at tt (mA) |
|---|---|---|
| 0.30 | 1.54 | 0.265 |
| 0.32 | 3.70 | |
| 0.33 | 5.94 | |
| 0.34 | 9.45 | |
| 0.35 | 14.7 | 0.313 |
| 0.40 | 90.9 | 0.373 |
| 0.45 | 270 | 0.463 |
| 0.50 | 497 | 0.599 |
| 0.60 | 880 | 4.93 |
| 0.61 | | 10.9 |
| 0.62 | | 21.0 |
| 0.64 | | 59.6 |
| 0.66 | | 124 |
| 0.68 | | 208 |
| 0.70 | | 302 |
| 0.80 | | 806 |

A supply step of 0.35 V in 1 ns triggers the clamp at fast_hot, and one of 0.61 V at tt. A powered supply must therefore not step by more than 0.3 V in 1 ns. Note that the 0.3 V case in CI already draws 1.5 mA at fast_hot, so there is little margin.

A power-up ramp is a step spread in time. The ramp figures at fast_hot come from

    taskset -c 6,7 signoff sim signoff/uwb_emitter.toml clamp --corner fast_hot --at ramp=1u,3u,10u,30u,100u -j 2
    taskset -c 6,7 signoff sim signoff/uwb_emitter.toml clamp --corner fast_hot --at ramp=5u,7u -j 2

| Ramp from 0 V to 1.2 V (µs) | ramp_ma at fast_hot (mA) |
|---|---|
| 1 | 477 |
| 3 | 402 |
| 5 | 36.2 |
| 7 | 9.54 |
| 10 | 2.69 |
| 30 | 0.198 |
| 100 | 0.067 |

The datasheet must ask for a supply that rises from 0 V to its level in 10 µs or longer, which keeps the clamp at 2.7 mA or less at fast_hot and below 0.04 mA at the other corners. Note that the margin is small, because a 7 µs ramp already draws 9.5 mA and a 5 µs ramp 36 mA. The 10 µs ramp is the one that the bench runs in CI.

### Corner crossings

The clamp bench was also run once outside CI at the crossings that the specification's ranges allow, on the extracted cell. The first two lines come from `signoff sim signoff/uwb_emitter.toml clamp --corner fast_hot,slow_cold --at vdd=1.08`, and the last two from `signoff sim signoff/crossings.toml clamp --corner slow_devices_fast_passives,fast_devices_slow_passives`, whose two corners take slow or fast devices at 27 °C with the opposite passives.

| Crossing | leak_na (nA) | peak_v (V) | bounce_ma (mA) |
|---|---|---|---|
| fast and hot, 1.08 V | 14254 | 2.163 | 0.115 |
| slow and cold, 1.08 V | 1.5 | 2.345 | 0.089 |
| slow devices, best-case passives | 8.8 | 2.533 | 0.089 |
| fast devices, worst-case passives | 506 | 1.972 | 0.088 |

The peak stays below 3.0 V at every crossing, and the 100 mV step never triggers the clamp. The leakage is specified at tt only, and the hot and fast figures fall into the energy row.

### Hand check of the peak

benches/clamp_hand.py reads the clamp NMOS from ref/supply_clamp.spice and treats it as fully velocity saturated, so its current is linear in the overdrive. The slope comes from the 10 × 0.13 µm NMOS targets of the SG13G2 Process Specification, Rev. 1.2, section 2.1 (Vt = 0.50 V, Idsat = 480 µA/µm at 1.2 V), scaled by W and by 0.13 µm / L. The gate is taken at the supply, since the inverter's PMOS pulls it there during the pulse. For 1,000 µm at 0.13 µm this gives 0.686 A/V above 0.50 V, so the hand model puts the supply at 2.440 V for 1.33 A.

    build/venv/bin/python benches/clamp_hand.py

compares it with the bench's tt line on the schematic in tests/fixtures/clamp, because the hand model has no wiring. At the simulated peak of 2.036 V the hand model gives 1.053 A against the 1.33 A that flows, a ratio of 0.79. The model reads low because the drain rises with the gate. Between 1.2 and 3.0 V on gate and drain a 12.5 µm finger gains 1.02 mA/µm for each volt at tt (sizing deck), 1.5 times the slope of the hand model, whose figure holds the drain at 1.2 V. tests/test_clamp_hand.py accepts a ratio within a factor of √2 either way, so a clamp of half or double the width (0.40 or 1.58) fails.

## Supply clamp layout

`SupplyClamp` is one record that holds the clamp's four parts and draws the wiring between them itself, with buses far wider than the router's tracks for the 1.33 A paths. It is the only entry of the `supply_clamp` block, whose ports are VDD and VSS. The entry gives the sizes in four groups (resistor, capacitor, inverter with nmos and pmos, clamp), and the record keeps each size as a field of its own, such as `capacitor_rows` or `clamp_w`. A size that a part refuses is reported under that field's name, for example "inverter_pmos_l = 0.125 um is below the kit's minimum of 0.13 um for sg13_lv_pmos".

The clamp NMOS sits at the left on a 9 µm Metal1 VSS bus, which runs under the whole cell. Its drain plate is the Metal2 strap of `MosFingers`, with Via1 cuts in every drain stripe (1,200 in this cell), and it rises straight into a 9 µm Metal2 VDD bus just above the device. Both buses stay under 10 µm wide, so the kit's 0.6 µm spacing for wide metal never applies. Because Metal2 is taken by the drain plate, the sources stay on Metal1, and we widen every source stripe into the room that M1.e leaves beside the drain stripes (from 0.21 to 0.37 µm with 0.13 µm channels). The stripes carry the current straight down into the device's tap rail, which lies on the bus along its whole length.

To the right of the clamp, a channel holds the GATE line and a VSS line. The resistor follows on the VSS bus with the inverter above it, then a second channel with the RC line, and the capacitor on the bus at the right. The nets run as follows.

| Net | Path |
|---|---|
| VDD | drain plate up to the VDD bus, resistor's first head across to the plate on Metal2, and inverter's VDD rail up to the bus |
| VSS | clamp and resistor taps on the bus, capacitor's body bar through Via1 onto the bus, and the VSS line up the left channel to the inverter's NMOS rail |
| GATE | clamp's gate strap out to the GATE line, which meets a Via1 beside the inverter's output |
| RC | resistor's last head out to the RC line, which rises to the capacitor's gate bar and the inverter's PMOS gate strap |

The VDD and VSS pins are the parts of the two buses over the clamp. The port labels sit there too, so the extracted ESD current enters and leaves right beside the clamp. The rest of each bus is an obstruction in the LEF.

When the inverter stands higher than the clamp, as it does above this cell's 102 µm resistor, its VDD rail rises to a Metal2 bar of its own, and a 9 µm riser at the left edge joins the bar to the VDD bus. A second N-tap runs up the right-hand side of the inverter's PMOS, because `MosFingers` ties its well at one end only, and fingers of 20 µm would leave P+ active more than 20 µm (LU.a) from that tie.

| Part | Sizes | Footprint (µm) |
|---|---|---|
| clamp NMOS | 80 fingers of 12.5 / 0.13 µm | 41.2 × 13.6 |
| resistor | 40 rppd segments of 0.5 × 100 µm | 27.5 × 101.9 |
| capacitor | 1 × 2 units, one finger of 5 / 4 µm each | 10.2 × 6.9 |
| inverter | NMOS 1 finger of 2 / 0.13 µm, PMOS 4 fingers of 20 / 0.13 µm | 3.0 × 24.5, and its well tie |
| supply_clamp | | 82.5 × 146.4, 12,078 µm² |

The footprints come from the record, and the area is the `supply_clamp.area_um2` figure of `signoff run signoff/uwb_emitter.toml`, run on 2026-12-23 in a clone of the project carrying this layout. In that run the cell passed DRC, LVS, extraction (with wire resistance, parasitics = "rc") and LEF, with 884 fF of wiring. On the extracted cell the clamp_peak row read 2.796 V at slow_hot and clamp_leak 85.7 nA at tt. Earlier runs with 72 fingers read 3.034 V at slow_hot with 5 µm buses and 2.999 V with 9 µm buses, against 2.836 V for 72 fingers on the schematic, so the extracted layout adds about 0.16 V to the peak.

The resistor sets the cell's height, and the column above the clamp holds only the riser, so most of the cell is empty. Judging from the footprints, a plan with the inverter and the capacitor above the clamp would be roughly a third smaller, but it needs other wiring, and we have not drawn it.

# Passives and switches

## Capacitor arrays

The emitter needs decoupling on VCCA, VCCB and VCTRL, and a capacitor C1 of about 50 fF on node 4 of the ring oscillator. Two primitives cover both. `MosCapArray` is a grid of sg13_lv_nmos gate capacitors, and `MimCapArray` is a grid of cap_cmim units. `RoutedMimCap` is a `MimCapArray` that can sit in a routed row. Each is one record, so its layout and its netlist come from the same sizes, and each reports its own nominal value with `nominal()`, in farads.

| Primitive | Roles | Size keys |
|---|---|---|
| `MosCapArray` | G (the gates), B (source, drain and body) | rows, columns, fingers, w, l |
| `MimCapArray` | TOP (TopMetal1 plate), BOTTOM (Metal5 plate) | rows, columns, w, l |
| `RoutedMimCap` | TOP, BOTTOM (each a Metal1 pin at the foot of its plate's via stack) | rows, columns, w, l |

For a MOS array, w and l are the size of one finger and fingers is the number of fingers in each unit, as for `MosFingers`. For a MIM array, w and l are the sides of one unit's MIM.

### MOS capacitor arrays

Each unit is a `MosFingers` NMOS with its source tied to its body tap, placed rows × columns times as one array instance. The array joins the units in two ways:

- a Metal1 gate line runs up the right-hand side of every column, with each unit's gate strap extended to it, and a Metal1 bar across the top joins the lines (pin G);
- a Metal2 body line runs down over the leftmost source stripe of every column, with Via1 cuts onto that stripe. It overlaps each unit's Metal2 drain strap, so drain, source and body tap all meet on it, and a Metal2 bar across the bottom joins the lines (pin B).

The column pitch keeps the gate line M1.b clear of the units' own Metal1 on both sides, and the rows are spaced by the larger of M1.b and Act.b. The body of an NMOS is the substrate, so in the emitter B is always VSS, and the capacitor is placed from a supply or node 4 down to ground.

The netlist has one line for each unit, calling the unit's `MosFingers` subcircuit, which holds the kit device:

    .subckt moscap_2x2_f2_w1_l1 G B
    X0_0 B G B mosn_f2_w1_l1_sb
    ...

The nominal value is the gate capacitance in strong inversion, with G 1.2 V above B, taken as the oxide capacitance over the drawn gate area: ε0 · epsroxo / toxo × rows × columns × fingers × w × l. The oxide data are the PSP parameters of sg13g2_lv_nmos at the typical corner (toxo = 2.2404 nm, epsroxo = 3.9), which give 15.41 fF/µm². This leaves out poly depletion, the depth of the inversion layer and the overlap and fringe capacitance, so it reads high (see below).

### MIM capacitor arrays

The units are drawn from the rules rather than placed from the kit's cmim PCell, but they follow its layout. Each unit is a w × l MIM with a grid of 0.42 µm Vmim cuts at least Mim.d (0.36 µm) inside its edge and 0.84 µm apart, the spacing the PCell uses. The units sit Mim.b (0.6 µm) apart. All bottom plates are one Metal5 sheet that encloses every MIM by Mim.c (0.6 µm), and all top plates are one TopMetal1 sheet over the whole grid. Because the top sheet covers the gaps too, no TopMetal1 edge faces a MIM edge, so Mim.e can never fire. The sheet reaches 0.06 µm past the outer MIM edges so that it encloses the outer cuts by TV1.d, and grows to TM1.a (1.64 µm) on a single small unit.

The record refuses a unit side below Mim.a (1.14 µm), a unit area below Mim.f (1.3 µm²) and one above Mim.g (5625 µm²). A unit of 1.14 × 1.14 µm is therefore refused for its area, and the smallest units that build are 1.14 × 1.145 µm.

The netlist has one cap_cmim line for each unit, with the top plate first:

    .subckt mimcap_3x3_w5_l5 TOP BOTTOM
    XC0_0 TOP BOTTOM cap_cmim w=5u l=5u
    ...

The nominal value is the area and perimeter capacitance of the kit's cmim model at the typical corner, 1.5 fF/µm² and 0.04 fF/µm, summed over the units.

### MIM capacitors in routed rows

A rail reaches Metal1 pins only and the router reaches Metal1 and Metal2 pins only, so a `MimCapArray` cannot join a routed row. The tiler refuses its Metal5 BOTTOM on a rail, and its TopMetal1 TOP gives the router no access. `RoutedMimCap` is the same array with each plate brought down to Metal1 at its right-hand end. Its sizes, limits, netlist lines and nominal value are those of `MimCapArray`, and only the cell name differs:

    .subckt mimcap_routed_1x1_w17p3_l50p3 TOP BOTTOM
    XC0_0 TOP BOTTOM cap_cmim w=17.3u l=50.3u
    .ends

Both stacks lie outside the plates, under the middle of a TM1.a-wide (1.64 µm) strip at the right-hand end of the top sheet:

- BOTTOM: a Metal5 tab grows out of the bottom plate's upper edge and carries Via4 down to Via1 onto Metal1.
- TOP: a TopMetal1 tab runs down from the sheet, across the bottom plate's margin, to one TopVia1 on a Metal5 island M5.e (0.24 µm) below the bottom plate, and the same stack continues down to Metal1.

The landings of a stack are 0.7 µm square, which holds 2 × 2 cuts of every via level at V.b and encloses a TopVia1 by TV1.c. Each stack ends in a Metal1 bar that reaches 0.53 µm to its left, and that bar is the pin. The router's access box is the bar's left 0.29 µm, where its Via1 pad keeps M2.e and M3.e (0.24 µm) clear of the stack's own Metal2 and Metal3. Upright (R0), BOTTOM sits at the top of the cell and TOP at the bottom, which suits a row whose top rail carries BOTTOM and whose channel lies below, as in `vcro`. Turned (MX), BOTTOM reaches a bottom rail and TOP the channel above. An upright cell on a bottom rail is refused, because the strap from BOTTOM would cross its own TOP pin.

No plate is too small for its stacks. They hang outside the plates, and the top sheet grows to TM1.a on small arrays, so the tab always fits under it. The TopMetal1 tab over the bottom plate's 0.6 µm margin adds a little wiring capacitance between the plates (part of the 14.6 fF between VCTRL and VSS in the extracted `vcro`).

tests/test_capacitors.py extracts the connectivity of three such cells (the `vcro` decap, a 2 × 3 array and the smallest unit) with KLayout and holds each pin to its own plate alone. It also checks the access box against the stack and the island's clearance. The `vcro` decap passes DRC, LVS and extraction inside `vcro` in the sign-off run that the note "Ring oscillator" cites. The kit's run_drc.py, run on its own outside the sign-off, found nothing in the two good cases of tests/cases/routing/ that hold a `RoutedMimCap`, in the 2 × 3 array and in the smallest unit.

### Cells

| Cell | Units | Unit | Nominal | Area (µm²) |
|---|---|---|---|---|
| moscap_2x2 | 2 × 2 | 2 fingers of 1 / 1 µm | 123.3 fF | 36.3 |
| moscap_8x8 | 8 × 8 | 2 fingers of 1 / 1 µm | 1.973 pF | 532.6 |
| mimcap_1x1 | 1 × 1 | 5 × 5 µm | 38.3 fF | 38.4 |
| mimcap_3x3 | 3 × 3 | 5 × 5 µm | 344.7 fF | 302.8 |
| c1_mos | 1 × 2 | 1 finger of 1.8 / 0.9 µm | 49.94 fF | 14.9 |
| c1_mim | 1 × 1 | 5.75 × 5.75 µm | 50.51 fF | 48.3 |

The nominal values come from the records and the areas from `signoff run signoff/uwb_emitter.toml --only drc,lvs,pex,lef`, which passed every cell on 2026-12-23 in a clone of commit cabe9ab carrying this change. The MOS arrays hold about 3.7 fF/µm² of cell area and the MIM arrays about 1.1 fF/µm², but the MIM sits on Metal5 and TopMetal1, so logic and wiring can run below it.

### C1 candidates

`c1_mos` and `c1_mim` are the two candidates for C1, and the oscillator issue chooses between them. Both have node 4 on their top terminal (N4) and VSS on the other. Note that node 4 sits near the switching point of inverter 3, about 0.6 V, where the MOS capacitor is less strongly inverted and its value moves with the node voltage. The MIM is linear, and 1.3 fF of its extracted wiring loads node 4 (0.5 fF to the bottom plate and 0.8 fF to the substrate).

### Nominal values against the extracted cells

The `capacitance` bench (benches/capacitance.sp) drives node 4 of each extracted candidate with a 1 MHz AC source and reads the capacitance from the imaginary part of the current. On 2026-12-23, in a clone of commit cabe9ab carrying this change,

    signoff sim signoff/uwb_emitter.toml capacitance --corner tt

printed c1_mos_ff = 41.834, c1_mim_ff = 51.842 and c1_mos_0v6_ff = 38.459.

| Cell | Bias | Nominal (fF) | Extracted, ngspice (fF) | Nominal / extracted |
|---|---|---|---|---|
| c1_mos | 1.2 V | 49.94 | 41.83 | 1.19 |
| c1_mos | 0.6 V | 49.94 | 38.46 | 1.30 |
| c1_mim | 0 V | 50.51 | 51.84 | 0.97 |

The MIM differs by its 1.3 fF of wiring on node 4. The MOS value at 1.2 V is 16 % below Cox W L with 1.4 fF of wiring included, and 19 % below without it, because the PSP model includes poly depletion and the inversion layer's distance from the oxide, which a plain oxide capacitance does not. tests/test_capacitors.py keeps the printed line as a fixture (tests/fixtures/capacitance) and holds each record's nominal value to it, within 10 % for the MIM and 25 % for the MOS at 1.2 V. Both limits catch a factor of 2 either way.

## Resistors

The supply clamps take their RC time constant from an rppd resistor, the kit's unsalicided p+ poly resistor. `Resistor` draws it as straight segments of w × l side by side and joins them in series head to tail with Metal1, so a long resistor folds into a meander without any bend in the poly. One record gives both views, and the netlist has one kit rppd line for each drawn segment.

| Primitive | Roles | Size keys |
|---|---|---|
| `Resistor` | PLUS, MINUS, B (the body, tied to a substrate tap) | segments, w, l |

### Layout

Each segment is a PolyRes body of w × l with a GatPoly head at either end, as the kit's rppd PCell draws them. A head carries one row of contacts, exactly Rppd.c (0.2 µm) from the end of the body, and a Metal1 pad over them. The segments sit Gat.b (0.18 µm) apart, which also leaves M1.b between the pads of heads that are not joined. Metal1 joins the tops of segments 0 and 1, the bottoms of 1 and 2, and so on. PLUS is the bottom head of the first segment and MINUS the free head of the last, at the top for an odd count and at the bottom for an even one.

One SalBlock covers all bodies, 0.2 µm past their sides (Sal.c) and flush with their ends, and one box of EXTBlock and pSD covers all the poly with at least 0.18 µm to spare (Rppd.b, Rppd.d). A p+ substrate tap runs below the resistor, EXTB.c (0.31 µm) clear of the block, and it is the B pin. The kit's rppd has the body as its third terminal, and in the emitter B goes to VSS.

For example, `rppd_8seg` gives

    .subckt rppd_s8_w0p5_l5 PLUS MINUS B
    XR1 PLUS N1 B rppd w=0.5u l=5u
    XR2 N1 N2 B rppd w=0.5u l=5u
    ...
    XR8 N7 MINUS B rppd w=0.5u l=5u
    .ends

The record refuses a segment count below 1, a width below Rppd.a (0.5 µm) and a length below Rppd.e (0.5 µm), the shortest SalBlock that the deck allows. A resistor of exactly 0.5 × 0.5 µm builds. The inputs are in tests/cases/resistors/.

### Nominal value

`nominal()` returns n · (Rs · l / (w + Δw) + 2 Rh / w) in ohms, with the targets of the SG13G2 Process Specification, Rev. 1.2, section 2.8 (Rppd): a sheet resistance Rs of 260 Ω/sq, a width delta Δw of 6 nm and a metal-to-body resistance Rh of 35 Ω·µm at each head. The kit's ngspice model of rppd at tt uses the same three values, and its PCell labels a 0.5 × 5 µm resistor with 2709.170 Ω, which is what the record gives.

| Cell | Segments | Segment (w × l) | Nominal (Ω) | Area (µm²) |
|---|---|---|---|---|
| rppd_1seg | 1 | 0.5 × 5 µm | 2709 | 6.61 |
| rppd_8seg | 8 | 0.5 × 5 µm | 21673 | 39.41 |

The areas come from `signoff run signoff/uwb_emitter.toml --only drc,lvs,pex,lef`, which passed the four resistor and switch cells on 2026-12-23 in a clone of commit cabe9ab carrying this change.

The `rppd_dc` bench (benches/rppd_dc.sp) puts 100 mV across each extracted cell with the body at ground. On 2026-12-23, in a clone of commit cabe9ab carrying this change,

    signoff sim signoff/uwb_emitter.toml rppd_dc --corner tt

printed r_rppd_1seg_ohm = 2679.1 and r_rppd_8seg_ohm = 21432.

| Cell | Nominal (Ω) | Extracted, ngspice (Ω) | Nominal / extracted |
|---|---|---|---|
| rppd_1seg | 2709 | 2679.1 | 1.011 |
| rppd_8seg | 21673 | 21432 | 1.011 |

The 1.1 % comes from the model's own bias terms, since both sides use the same sheet and head values, and the extraction (parasitics "c") adds no wiring resistance. tests/test_resistors.py keeps the line as a fixture (tests/fixtures/rppd_dc) and holds each nominal value within 10 % of it, which a factor of 2 either way cannot meet.

## Transmission gates

The test mux puts the buffered oscillator or VSS on the TEST pad through a 2:1 analog mux. `TransmissionGatePair` is its switch pair: two transmission gates onto OUT, with complementary select and their own select inverter. IN0 passes to OUT while SEL is low and IN1 while SEL is high.

| Primitive | Roles | Size keys |
|---|---|---|
| `TransmissionGatePair` | IN0, IN1, OUT, SEL, VDD, VSS | nmos, pmos, inverter |

| Pin | Function |
|---|---|
| IN0 | input selected while SEL is low |
| IN1 | input selected while SEL is high |
| OUT | common output |
| SEL | select, driving the inverter, the PMOS of gate 0 and the NMOS of gate 1 |
| VDD, VSS | supply, also the PMOS and NMOS bodies |

The size keys are nmos and pmos (fingers, w and l of the switch devices, the same for both gates) and inverter, which gives nmos and pmos sizes of the select inverter in the same form. The inverter drives SELB to the NMOS of gate 0 and the PMOS of gate 1.

### Layout

The cell has three columns, gate 0, the select inverter and gate 1, each with its NMOS below and its PMOS mirrored above, so that the gate straps face each other in the middle as in `Inverter`. Every device is a `MosFingers` child with its body apart from its source, so all source straps and rails of a row line up, and one NWell covers the whole PMOS row. The joins are drawn in the cell:

- VSS and VDD are Metal1 rails along the two rows. The select inverter's source straps are filled through to its rails.
- SEL is a Metal1 block over the inverter's gates. The PMOS gate strap of gate 0 and the NMOS gate strap of gate 1 run straight into it.
- SELB leaves the NMOS gate strap of gate 0 and the PMOS gate strap of gate 1 through a Via1 in the gap beside the inverter, and Metal2 bars carry it to the inverter's drain straps.
- OUT is a Metal2 bus below the NMOS row, with a drop through the drain straps of each gate.
- IN0 and IN1 are Metal1 bars on the outer sides, joining each gate's NMOS and PMOS source straps.

The gaps between columns hold the Via1 with M1.b and M2.e (0.24 µm, the spacing for parallel Metal2 runs over 1 µm) on both sides, and never less than pSD.b between the implants. Note that the inverter's devices may not be wider than the switch devices of the same type, because the SEL block must reach the switches' gate straps without a jog. The record refuses a wider one.

Bad sizes stop the build with the entry's name, for example zero fingers (`tgpair_f1, row 0, entry 'tg': nmos: fingers must be a whole number of at least 1, not 0`), a width given as a string, or an inverter without its pmos. tests/test_switches.py holds one case each.

### On-resistance

`nominal()` gives the on-resistance of one gate in ohms with both sides at half the supply (0.6 V at 1.2 V), from the square law in the linear region: R = 1 / Σ β (0.6 V − |Vt| − ΔVt) over the NMOS and the PMOS. For each device β is 2 Idsat / (1.2 V − |Vt|)² scaled by 0.13 µm / l and by fingers × w, with the targets for the 10 × 0.13 µm devices of the SG13G2 Process Specification, Rev. 1.2, sections 2.1 and 2.2 (Vt 0.50 and −0.47 V, Idsat 480 and −215 µA/µm). ΔVt is the body effect at 0.6 V of source-to-body bias, with the body factor and 2φF taken from toxo and nsubo of the model cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp: 34 mV for the NMOS and 61 mV for the PMOS. A device whose overdrive is negative adds nothing, and a supply at which both are off is refused.

| Cell | Switch NMOS, PMOS | Select inverter | Nominal (Ω) | Area (µm²) |
|---|---|---|---|---|
| tgpair_f1 | 1 finger each, 1 and 2 µm / 0.13 µm | 1 finger, 1 and 2 µm / 0.13 µm | 4175 | 28.75 |
| tgpair_f4 | 4 fingers each, 1 and 2 µm / 0.13 µm | 1 finger, 1 and 2 µm / 0.13 µm | 1044 | 47.76 |

The areas come from the same `signoff run` as the resistors' above.

The `tgpair_ron` bench (benches/tgpair_ron.sp) runs each extracted cell at 1.2 V with SEL low and with SEL high, the selected input at 0.605 V, OUT at 0.595 V and the other input at 0.6 V. On 2026-12-23, in a clone of commit cabe9ab carrying this change,

    signoff sim signoff/uwb_emitter.toml tgpair_ron --corner tt

printed ron_tgpair_f1_in0_ohm = 5101.9, ron_tgpair_f1_in1_ohm = 5101.9, ron_tgpair_f4_in0_ohm = 1275.5 and ron_tgpair_f4_in1_ohm = 1275.5.

| Cell | Nominal (Ω) | Extracted, ngspice, IN0 and IN1 (Ω) | Nominal / extracted |
|---|---|---|---|
| tgpair_f1 | 4175 | 5101.9 | 0.82 |
| tgpair_f4 | 1044 | 1275.5 | 0.82 |

The estimate reads 18 % low. At mid-supply both devices run only about 0.07 V above their thresholds, so every 10 mV of threshold moves the result by about 15 %. The most likely cause is the body factor from nsubo, which leaves out the pocket implants of the short devices. No bench of the single devices was kept to split the error between the NMOS and the PMOS. tests/test_switches.py keeps the line as a fixture (tests/fixtures/tgpair_ron) and accepts a ratio within a factor of √2 either way, the middle between agreement and a factor of 2. Half or double the nominal value then falls outside, and so would a swapped select, which leaves the measured gate off.

## Comparing passives with the netlister's output

`make check-netlists` compares every cell's netlister output with its reference netlist through `viefold.netcompare`, which reads cap_cmim and rppd as well as the two thin-oxide MOS models. Both sides are flattened and their parallel devices combined before klayout's comparer pairs them.

| Kit device | Nodes | Compared | Combined |
|---|---|---|---|
| cap_cmim | top plate, bottom plate | total area w·l and perimeter 2(w + l), each within 1 % | units in parallel with the same plate on the same net |
| rppd | two ends, body | body squares leff / weff, within 1 % | segments in series and in parallel |

For the MIM, the total area and perimeter carry the model's two terms, so an array compares with a reference written unit by unit or with `m=`, while one large unit in place of four small ones fails on its perimeter. The plates are not swappable, and units are joined only when each plate meets the same net, because klayout's own capacitor class also joins units the wrong way round. A reference with the bottom plate first therefore fails, even for one unit of an array.

For rppd, the nodes are those of the kit's model (1, 2 and bn). Squares add in series and divide in parallel, so a resistor drawn as folded segments compares with a reference written as one straight body. leff and weff follow the kit's model, with weff 6 nm above w and each bend (b) adding 2 weff / 1.85 + ps to the length. The heads' resistance is left out. A cell that is one combined device has nothing else for its nets to pair with, so a size error there is reported as one device on each side, with both sizes, rather than as a pair that differs.

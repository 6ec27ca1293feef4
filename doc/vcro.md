# Ring oscillator

The `vcro` block is a current-starved ring of three inverters. Inverters 1 and 2 carry node 1 through node 2 to node 3. M0, a PMOS with its gate on VCTRL and its NWell on VCCA, sits between node 3 and node 4, and inverter 3 reads node 4 and drives node 1. C1, where it is fitted, loads node 4.

When node 3 goes high, M0 charges node 4 from VCCA through inverter 2's PMOS. Node 4 passes the switching point of inverter 3 (VM3) and overshoots while the loop turns node 3 around. When node 3 goes low, node 4 becomes M0's source and discharges into node 3 through inverter 2's NMOS. That discharge is slow, because M0's gate drive is V4 − VCTRL less a threshold that grows as node 4 falls (the well stays on VCCA), and it sets the period. Raising VCTRL cuts the drive, so the PRF falls, steeply once VCTRL nears VM3 − |Vtp|. Node 4 never leaves the region around VM3, so inverter 3 conducts through the whole period, and its crossover current is a large part of the ring's energy.

Note that the buffer regenerates node 3, so node 3 must swing fully at every setting that is used. A setting where node 3 gives runts or irregular intervals counts as no setting at all.

## Sizing study

The sizes below were chosen on the kit's ngspice models with schematic netlists only. Every figure in this page is schematic-only. There is no wiring, no extracted `vcro` and no buffer, and they must be measured again on the extracted cell once the router exists.

The decks are in benches/vcro_sizing/. `ring.sp` holds the ring on kit devices, and `vm3.sp` sweeps inverter 3 (and, apart, inverter 1) at DC for VM3 and inverter 3's crossover current at VM3. `sizing.py` writes each run's model libraries, temperature, sizes and VCTRL into a `setup.spice` that the deck includes, runs ngspice with one thread, and measures the waveform. It takes the corners from the specification. The study was made with

    taskset -c 2 python3 benches/vcro_sizing/sizing.py lean review cells --corner slow_cold --corner tt --seeds 20
    taskset -c 3 python3 benches/vcro_sizing/sizing.py lean_wide lean_mim --corner slow_cold --corner tt --seeds 20

in a clone of the project, and the seven-corner figures of the chosen candidate with

    taskset -c 2 python3 benches/vcro_sizing/sizing.py lean --zero-only --corner tt --corner slow_hot --corner slow_cold \
        --corner fast_cold --corner fast_hot --corner slow_n_fast_p --corner fast_n_slow_p

The deck's conditions are these:

| Item | Condition |
|---|---|
| Supplies | ideal 1.2 V sources, one for each of inverter 1, inverter 2, inverter 3 and M0's well, so that the ring's energy can be split. All of them are VCCA |
| Control | VCTRL from an ideal source, as with its decap in the emitter (the 10 kΩ of the test conditions is left out) |
| Load on node 3 | two inverters of 1 / 0.13 µm NMOS and 2 / 0.13 µm PMOS on their own supply, standing for the regenerating inverter and the test buffer input |
| Start | DC operating point with `.ic v(n4)=0`, no `uic` |
| Time step | 5 ps maximum |
| Settling | three periods after the first rising edge of node 3 are discarded, and the figures are taken over the next five or more. A run that holds fewer is lengthened and repeated |
| PRF | rising crossings of node 3 at VCCA / 2 over whole periods |
| Full swing | node 3 above 90 % and below 10 % of VCCA in every measured period, exactly one rising crossing of node 4's mid level per period, and a period spread of 5 % or less. Only a run that meets all three counts |
| Energy | the integral of the four supplies' power over the measured periods, divided by their number, at the VCTRL that gives 100 MHz (within 1 %) at that corner |
| Lowest PRF | VCTRL is raised from the 100 MHz setting in steps of 20 mV, then of 5 mV once the PRF is below 40 MHz, until the ring stops, loses full swing, or falls below 5 MHz |
| Mismatch | 20 samples at the 100 MHz setting of that corner, with the kit's mismatch sections and seeds 1 to 20, every device of the ring and its load varying. The figure is the sample sigma over the mean |

The measurement code has short tests in tests/test_vcro_sizing.py, which `make test` runs.

A sigma from 20 samples scatters by about 16 % of itself, so 2.3 % could be anything from about 1.9 % to 2.7 %. The locked prf_spread row takes 40 samples on the extracted cell.

## Candidates

Sizes are fingers × W / L in µm, with W per finger. M0's well is on VCCA in every candidate.

| Candidate | Inverters 1 and 2, NMOS | Inverters 1 and 2, PMOS | M0 | Inverter 3, NMOS | Inverter 3, PMOS | C1 |
|---|---|---|---|---|---|---|
| cells | 1 × 0.3 / 0.13 | 10 × 3.0 / 0.13 | 1 × 20 / 0.2 | 1 × 1.0 / 4.0 | 7 × 2.0 / 4.0 | none |
| review | 1 × 0.3 / 0.13 | 10 × 3.0 / 0.13 | 1 × 20 / 0.2 | 1 × 1.0 / 4.0 | 4 × 4.0 / 1.0 | none |
| lean | 1 × 0.5 / 0.13 | 2 × 1.0 / 0.13 | 2 × 8.0 / 0.4 | 1 × 1.0 / 4.0 | 4 × 4.0 / 1.0 | none |
| lean_wide | 1 × 0.5 / 0.13 | 2 × 1.0 / 0.13 | 2 × 10.0 / 0.4 | 1 × 1.5 / 4.0 | 4 × 4.0 / 1.0 | none |
| lean_mim | 1 × 0.5 / 0.13 | 2 × 1.0 / 0.13 | 2 × 8.0 / 0.4 | 1 × 1.0 / 4.0 | 4 × 4.0 / 1.0 | c1_mim |

`cells` is the first drawing of inv_ring_high and inv_ring_low with M0 at the plan's 20 / 0.2 µm. `review` is inverter 3 as in the review of the oscillator levers, with the inverters 1 and 2 of the cells. The `lean` family follows from where the energy went (see below).

## Results

Each row comes from the first two commands above, at the corner named. Inverter 3's VM3 and crossover current come from `vm3.sp` in the same runs.

| Candidate | Corner | PRF at VCTRL = 0 (MHz) | VCTRL for 100 MHz (V) | Lowest full-swing PRF (MHz), at VCTRL (V) | VM3 (V) | Crossover at VM3 (µA) | Ring energy at 100 MHz (pJ) | Sigma / mean at 100 MHz |
|---|---|---|---|---|---|---|---|---|
| cells | tt | 85 | none | not run | 0.640 | 7.6 | not run | not run |
| cells | slow_cold | 42 | none | not run | 0.611 | 5.8 | not run | not run |
| review | tt | 237 | 0.234 | 4.98 at 0.389 | 0.734 | 11.3 | 0.450 | 1.92 % |
| review | slow_cold | 155 | 0.066 | 4.34 at 0.206 | 0.682 | 8.9 | 0.390 | 1.74 % |
| lean | tt | 381 | 0.306 | 4.43 at 0.436 | 0.734 | 11.3 | 0.267 | 1.97 % |
| lean | slow_cold | 314 | 0.162 | 4.96 at 0.262 | 0.682 | 8.9 | 0.231 | 2.31 % |
| lean_wide | tt | 378 | 0.279 | 4.91 at 0.404 | 0.708 | 15.5 | 0.325 | 1.85 % |
| lean_wide | slow_cold | 304 | 0.141 | 4.70 at 0.241 | 0.661 | 12.3 | 0.280 | 2.18 % |
| lean_mim | tt | 350 | 0.299 | 4.76 at 0.429 | 0.734 | 11.3 | 0.282 | 1.86 % |
| lean_mim | slow_cold | 287 | 0.156 | 4.53 at 0.261 | 0.682 | 8.9 | 0.250 | 2.14 % |

The `cells` ring never reaches 100 MHz, so it has no 100 MHz setting, and the runner stops there without the low-end sweep or the mismatch samples. Every other sweep ended below the 5 MHz floor with node 3 still at full swing, so the lowest PRF in the table is where the sweep stopped and not where the ring stops.

The chosen candidate was also run at VCTRL = 0 at all seven corners, by the third command above:

| Corner | PRF at VCTRL = 0 (MHz) | Full swing | VM3 (V) | Crossover at VM3 (µA) | VM of inverters 1 and 2 (V) |
|---|---|---|---|---|---|
| tt | 380.5 | yes | 0.734 | 11.3 | 0.654 |
| slow_hot | 288.3 | yes | 0.766 | 8.0 | 0.656 |
| slow_cold | 314.5 | yes | 0.682 | 8.9 | 0.633 |
| fast_cold | 505.5 | yes | 0.731 | 17.3 | 0.659 |
| fast_hot | 388.6 | no, node 3 only falls to 0.141 V | 0.823 | 13.0 | 0.683 |
| slow_n_fast_p | 389.5 | yes | 0.759 | 11.3 | 0.686 |
| fast_n_slow_p | 362.7 | yes | 0.710 | 11.3 | 0.621 |

Note that slow_hot, not slow_cold, gives the lowest PRF at VCTRL = 0 for this candidate (288 MHz against the 300 MHz aim, and 200 MHz in prf_high). At fast_hot and VCTRL = 0, inverter 2's 0.5 µm NMOS cannot hold node 3 down against M0's discharge current, so node 3 bottoms out at 0.141 V, above the 10 % full-swing bound. The ring is regular there, and VCTRL = 0 is the prf_high setting rather than a prf_low one, but the buffer issue must check that its regenerating inverter reads this node 3 cleanly, or inverter 2's NMOS must be widened.

## Where the energy goes

The energy split of the runs above shows where the 0.3 pJ goes. The four supplies are reported in three parts (M0's well draws almost nothing, and it is added to inverter 2).

| Candidate | Corner | Inverter 1 (pJ) | Inverter 2 and M0 (pJ) | Inverter 3 (pJ) | Total (pJ) |
|---|---|---|---|---|---|
| review | tt | 0.127 | 0.174 | 0.149 | 0.450 |
| review | slow_cold | 0.087 | 0.172 | 0.131 | 0.390 |
| lean | tt | 0.031 | 0.128 | 0.109 | 0.267 |
| lean | slow_cold | 0.012 | 0.132 | 0.088 | 0.231 |
| lean_wide | tt | 0.029 | 0.148 | 0.147 | 0.325 |
| lean_wide | slow_cold | 0.011 | 0.151 | 0.118 | 0.280 |
| lean_mim | tt | 0.030 | 0.145 | 0.107 | 0.282 |
| lean_mim | slow_cold | 0.011 | 0.153 | 0.085 | 0.250 |

Inverter 3 is weak on purpose, so node 1 rises slowly, and inverter 1 carries a crossover current for as long as node 1 sits near its switching point. With the cells' 30 µm PMOS that cost 0.13 pJ at tt. Its crossover charge grows roughly with the square of its width (a wider inverter draws more current and also loads node 1 more, which slows the edge), so inverters 1 and 2 were shrunk to 0.5 µm over 2 µm. Inverter 2 then carries the charge of node 3 and of node 4, and inverter 3's own crossover current is most of the rest. Widening inverter 3's NMOS (lean_wide) buys a little mismatch and costs 0.06 pJ at tt, which takes it over 0.3 pJ.

Two levers helped PRF at VCTRL = 0 without costing energy. M0 at 2 × 8 / 0.4 µm (6.4 µm²) is faster than at 20 / 0.2 µm and has more gate area for the mismatch budget. Inverter 3's PMOS at 16 / 1 µm raises VM3, and with it M0's overdrive, as the review of the oscillator levers found. C1 costs PRF (lean_mim loses 28 MHz at slow_cold) and energy, and did not bring a lower end or a steadier ring in these runs, so inverter 3's own gate is enough.

## Choice

We take `lean`, with no C1:

| Device | Fingers × W / L (µm) | Gate area (µm²) |
|---|---|---|
| inverters 1 and 2, NMOS | 1 × 0.5 / 0.13 | 0.065 |
| inverters 1 and 2, PMOS | 2 × 1.0 / 0.13 | 0.26 |
| M0 (NWell on VCCA) | 2 × 8.0 / 0.4 | 6.4 |
| inverter 3, NMOS | 1 × 1.0 / 4.0 | 4.0 |
| inverter 3, PMOS | 4 × 4.0 / 1.0 | 16.0 |

It is the only candidate that meets every aim at slow_cold: 314 MHz at VCTRL = 0, full-swing steady PRF down past 5 MHz, VM3 of 0.682 V, 0.231 pJ per pulse at 100 MHz, and 2.31 % sigma over mean from 20 samples. At tt it gives 381 MHz, 0.267 pJ and 1.97 %. VM3 is 0.682 V or more at all seven corners, and M0 and both devices of inverter 3 have at least 4 µm².

Its weak points are those the tables show. The mismatch figure at slow_cold is within its own sampling scatter of 2.5 %. slow_hot gives only 288 MHz at VCTRL = 0, below the 300 MHz aim, and at fast_hot node 3 stops 0.141 V above ground at VCTRL = 0. Inverters 1 and 2 switch at 0.62 to 0.69 V rather than near 0.8 V. The buffer takes its pulse from node 3, so their switching point only sets the loop delay here, and a lower one also keeps them switching when node 1 does not rise fully. That departs from the plan, and inv_ring_high has to be redrawn to these sizes (and inv_ring_low to 4 × 4.0 / 1.0 over 1 × 1.0 / 4.0 µm) before the extracted `vcro` can confirm any of this.

## Layout

`vcro` has two rows that share a VSS rail. The upper row is the ring, on that VSS rail below and a VCCA rail above: inverter 1, inverter 2, M0 and inverter 3, left to right, with the sizes of the chosen candidate except for inverter 2's NMOS. That NMOS also sinks M0's current out of node 4 while node 3 is low, and at 0.5 µm it left node 3 at 0.123 V at fast_hot with VCTRL = 0, above the 10 % that counts as a full swing (see the tuning results). It is drawn 1.0 µm wide, which brings node 3 down to 0.060 V there on the schematic. M0 is placed flipped (MX), so that its body tap faces the VCCA rail, and its two fingers give the router the source stripe that node 3 lands on. Nodes 1, 2 and 4, node 3 and VCTRL run on Metal2 tracks in the channel above the ring. Node 4 carries a label, so benches reach it as `xvcro.n4` in the extracted netlist. The ports are VCCA, VSS, VCTRL and N3.

The lower row holds the VCTRL decap (entry cvctrl), one cap_cmim plate of 17.3 × 50.3 µm drawn as a `RoutedMimCap`, whose plates come down to Metal1 pins (see the note "Passives and switches"). Its nominal value is 1.311 pF, the area of a 29.5 µm square, against 1.379 pF for the four mimcap_3x3 that the benches used to hang on VCTRL. One plate adds one device to the extracted netlist, where four mimcap_3x3 added 36. The top plate takes VCTRL, so that the bottom plate on VSS lies between it and everything below, and charge coupled in from the ring's wiring or the substrate lands on ground rather than on M0's gate. The bottom plate's pin straps straight up to the shared VSS rail. VCTRL leaves the top plate's pin into a channel below the decap, climbs a Metal3 column right of both rows and reaches M0's gate from the ring's channel.

| Decap plate | Nominal (pF) | Cell (µm) | Area (µm²) |
|---|---|---|---|
| 17.3 × 50.3 µm, as wide as the ring's row (drawn) | 1.311 | 19.88 × 67.40 | 1339.8 |
| 29.5 × 29.5 µm | 1.310 | 32.06 × 46.60 | 1493.8 |

The plate is as wide as the ring's row because a square one leaves 12.7 µm of the row's width empty beside the ring. The first row's area comes from the sign-off run below, and the square's from the tiler's outline only, as it was not signed off. A MIM over the ring itself would save most of the area, since the ring uses no metal above Metal3, but the tiler places no entry over another.

`taskset -c 4,5 signoff run signoff/uwb_emitter.toml --only drc,lvs,pex,lef` passed DRC, LVS, extraction and LEF on `vcro` on 2026-12-23, as on every other cell but ring_bare, whose LVS stands in signoff/pending, with vcro.area_um2 = 1339.8 and vcro.wiring_fF = 46.78. The cell measured 247.07 µm² without the decap and before inverter 2's NMOS was widened. The extracted netlist holds the plate as one cap_cmim of 17.3 × 50.3 µm, 14.6 fF of wiring between VCTRL and VSS (mostly the top plate's tab over the bottom plate's margin), and 2.5 fF from VCTRL to node 4 and 1.0 fF to node 3, most of it along M0's gate and the VCTRL riser beside node 4's. inv_ring_high holds inverter 1's sizes and inv_ring_low those of inverter 3, so the project's vm3 row holds the inverter 3 that sits in the ring (0.682 V at slow_cold, 0.734 V at tt).

## Mismatch

The `prf_mc` bench (benches/prf_mc.sp) runs the extracted `vcro` with the same supplies, decoupling and node-3 load as the tuning bench, VCTRL at 0.295 V through 10 kΩ into the cell's own decap, and the ring kicked with `.ic v(xvcro.n4)=0`. It discards three periods and prints `prf_mhz` over the next eight. A sample whose node 3 does not swing past 10 % and 90 % of VCCA prints nothing, which voids the run and fails the row.

0.295 V is the tt 100 MHz setting on the extracted cell. The tuning bench gave 0.2948 V for it (`vctrl_100mhz_v` at tt, in the run tabled below, with the decap still in the bench). With the decap inside `vcro` and the bench's four mimcap_3x3 on VCTRL removed, `taskset -c 4,5 signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 0 --at vctrl=0.29,0.295,0.3 -j 2` gave 105.86, 99.41 and 93.02 MHz. With the bench's decap the same points had given 106.13, 99.66 and 93.27 MHz, so the setting stays at 0.295 V and the slope at 1.3 % for each mV.

| Run | Decap on VCTRL | Samples | PRF (MHz) | sigma / mean |
|---|---|---|---|---|
| `taskset -c 4,5 signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40 -j 2` (the row's fixed seeds, 5 ps cap) | in `vcro`, 1.311 pF | 40 | 96.48 to 103.33 | 1.49 % |
| `signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40` (the row's fixed seeds, 5 ps cap) | four mimcap_3x3 in the bench | 40 | 95.60 to 102.83 | 1.73 % |
| `signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40 --seed 7` (5 ps cap) | four mimcap_3x3 in the bench | 40 | 97.02 to 102.55 | 1.51 % |

A fresh draw is `signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40 --seed N` with another N. It is a score and gates nothing. All three runs were made on 2026-12-23 on the extracted cell with the widened inverter 2. Before the widening, at 0.294 V, the last two gave 1.71 % and 1.45 %. On the same seeds the spread fell from 1.73 % to 1.49 % once the decap moved into the cell. The cause was not looked into, and the row's 40 samples scatter by about 11 % of the sigma between independent draws.

The VCTRL decap matters here. Without it, node 3 kicks M0's gate through the 10 kΩ, the 100 MHz setting moved to 0.343 V, and the PRF then fell 3.5 % for each mV. The same 40 samples then gave 5.39 %, a miss of the row. With one mimcap_3x3 the slope was 1.4 %/mV and the spread 1.40 %. These three runs were made with `signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40` on earlier versions of the deck, with the decap in the bench.

## Hand model

The hand model predicts the PRF from M0's I–V at each corner, so that a change of sizes or a new corner can be judged before the ring is simulated. It follows the plan's picture of the period. The long phase T2 is the discharge of node 4 through M0 in saturation from node 4's peak VP down to VM3, integrated numerically:

    T2 = ∫ C(V) dV / I(V)   from VM3 to VP
    I(V) = (k / 2) · (V − VCTRL − |Vtp|(VSB))²,   VSB = VCCA − V
    |Vtp|(VSB) = |Vtp0| + γ · (√(0.8 V + VSB) − √0.8 V)

and PRF = 1 / (T1 + T2). When VM3 − VCTRL − |Vtp| at VM3 reaches zero, M0 has no overdrive left at the end of the discharge and the model gives no PRF (the stall point).

The code is designs/uwb_emitter/prf_model.py. Its inputs come from two benches.

The `m0_dc` bench (benches/m0_dc.sp, run as a command bench on `vcro`) takes the sizes of M0, inverter 3 and inverter 1 from the `vcro` netlist that signoff hands it, merging split fingers, and sweeps M0 alone with its drain at 0 V (node 3 low) and its NWell on VCCA. The source runs from 0.4 to 1.2 V and the gate from −0.2 to 1.0 V, wider than VCTRL is ever set, so that every source level has the currents that the fit needs. For each source level from 0.55 V to VCCA − 0.05 V, √I is fitted against VSG between 1 and 100 µA, which is the range of the discharge between the 200 MHz and the 10 MHz settings, weighted so that the error is relative. That gives |Vtp| at each VSB, to which |Vtp0| and γ are fitted with 2φF held at 0.8 V, and k is the mean over the levels. The same bench measures C. M0's own part is the imaginary part of its source admittance at 1 MHz on a grid of source and gate voltages. The rest is inverter 3 (driving inverter 1, as in the ring) under a ramp falling at 20 mV/ns, whose current over the slope takes in the Miller part as node 1 rises. C is about 140 fF near the peak and 290 to 360 fF at VM3. VM3 comes from the DC transfer of the same inverter.

T1 and VP come from one simulated point, the ring at VCTRL = 0 V (benches/prf_points.sp, run by the model's `compare` command). Node 4's peak hardly moves with VCTRL (1.13 to 1.16 V at tt), so VP is held at that point's value. T1 does not stay put. At tt it grows from 2.1 ns at 0 V to 5.4 ns at 0.33 V, almost all of it in the delay from node 4 falling through VM3 to node 3 rising, because node 4 creeps through VM3 and inverter 3 answers late. We split T1 at node 3's rise and scale that delay by the cube root of the model's M0 current at VM3 against its value at 0 V. The cube root matched the tt runs from 0.2 to 0.33 V to within 15 %. The half power of a linear ramp into an inverter was off by up to 2.4 times. The rest of T1 is held.

The ring deck holds `vcro` with inv_x1 for the regenerating inverter and the test buffer input, VCCA and VCCB through 1 nH and 0.1 Ω with mimcap_3x3 decoupling, and VCTRL through 10 kΩ into `vcro`, whose reference netlist holds the VCTRL decap. The fitted figures below were made with four mimcap_3x3 on VCTRL in the deck instead. That decap is needed. Without it M0's gate follows node 4 through its overlap and swung from −0.32 to +0.25 V at VCTRL = 0 V, and the ring ran 17 % faster than with VCTRL held. Each run starts from `.ic v(xvcro.n4)=0`, uses a 5 ps maximum step, and discards three periods before measuring at least five.

### Fitted figures

The figures below are from `signoff sim signoff/uwb_emitter.toml m0_dc --schematic` (the fit) and `python3 designs/uwb_emitter/prf_model.py compare` (the ring point at 0 V), both on the schematic of `vcro` with the lean sizes.

| Corner | k (mA/V²) | \|Vtp0\| (V) | γ (V^½) | VM3 (V) | \|Vtp\| at VM3 (V) | Stall (V) | Node-4 peak (V) | Rise delay (ns) | Rest of T1 (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.570 | 0.293 | 0.345 | 0.734 | 0.373 | 0.361 | 1.164 | 0.969 | 1.125 |
| slow_hot | 1.013 | 0.243 | 0.381 | 0.766 | 0.325 | 0.441 | 1.177 | 1.160 | 1.631 |
| slow_cold | 2.268 | 0.392 | 0.329 | 0.682 | 0.476 | 0.206 | 1.153 | 1.414 | 0.971 |
| fast_cold | 2.249 | 0.299 | 0.327 | 0.731 | 0.375 | 0.357 | 1.155 | 0.722 | 0.739 |
| fast_hot | 1.025 | 0.144 | 0.388 | 0.823 | 0.218 | 0.605 | 1.180 | 0.795 | 1.307 |
| slow_n_fast_p | 1.581 | 0.269 | 0.345 | 0.759 | 0.345 | 0.414 | 1.172 | 0.889 | 1.132 |
| fast_n_slow_p | 1.574 | 0.317 | 0.345 | 0.710 | 0.400 | 0.310 | 1.157 | 1.110 | 1.104 |

The body effect adds 0.08 V to |Vtp| at VM3, and VM3 − |Vtp| at VM3 puts the model's stall at 0.21 V at slow_cold and at 0.61 V at fast_hot.

### Model beside the simulated ring

`python3 designs/uwb_emitter/prf_model.py compare` ran the ring at 0 V, at the model's 200 MHz and 10 MHz settings, and at the model's 100 MHz setting followed by a secant search for the simulated 100 MHz setting (within 2 %), at every corner. The tuning bench (benches/tuning.sp) did not run yet, so these are the model's own ring points.

| Corner | VCTRL (V) | Model (MHz) | Simulated (MHz) | Model / simulated |
|---|---|---|---|---|
| tt | 0.000 | 410.1 | 385.0 | 1.07 |
| tt | 0.249 | 200.0 | 192.8 | 1.04 |
| tt | 0.309 | 108.3 | 98.3 | 1.10 |
| tt | 0.357 | 10.0 | 39.3 | 0.25 |
| slow_hot | 0.000 | 317.0 | 290.4 | 1.09 |
| slow_hot | 0.257 | 200.0 | 197.7 | 1.01 |
| slow_hot | 0.363 | 109.1 | 98.9 | 1.10 |
| slow_hot | 0.435 | 10.0 | 36.6 | 0.27 |
| slow_cold | 0.000 | 346.4 | 322.2 | 1.08 |
| slow_cold | 0.118 | 200.0 | 184.2 | 1.09 |
| slow_cold | 0.165 | 111.9 | 99.9 | 1.12 |
| slow_cold | 0.203 | 10.0 | 40.3 | 0.25 |
| fast_cold | 0.000 | 579.5 | 511.1 | 1.13 |
| fast_cold | 0.281 | 200.0 | 188.2 | 1.06 |
| fast_cold | 0.320 | 106.2 | 98.2 | 1.08 |
| fast_cold | 0.354 | 10.0 | 41.7 | 0.24 |
| fast_hot | 0.000 | 427.5 | 389.8 | 1.10 |
| fast_hot | 0.447 | 200.0 | 210.0 | 0.95 |
| fast_hot | 0.535 | 104.6 | 99.5 | 1.05 |
| fast_hot | 0.599 | 10.0 | 37.5 | 0.27 |
| slow_n_fast_p | 0.000 | 435.7 | 392.5 | 1.11 |
| slow_n_fast_p | 0.302 | 200.0 | 192.7 | 1.04 |
| slow_n_fast_p | 0.362 | 108.7 | 98.2 | 1.11 |
| slow_n_fast_p | 0.410 | 10.0 | 39.1 | 0.26 |
| fast_n_slow_p | 0.000 | 377.5 | 368.4 | 1.02 |
| fast_n_slow_p | 0.197 | 200.0 | 196.1 | 1.02 |
| fast_n_slow_p | 0.259 | 106.4 | 98.7 | 1.08 |
| fast_n_slow_p | 0.306 | 10.0 | 39.9 | 0.25 |

From 0 V down to the 100 MHz setting the model reads 5 % low to 13 % high at every corner, and it is high mostly because its T2 is short. The square law does not reach the low end. At the model's 10 MHz setting the ring still runs at 37 to 42 MHz, because M0 carries subthreshold current past the square law's threshold. The model's stall point is therefore an early bound on where the ring stops, and the 10 MHz setting has to come from the tuning bench's search. tests/test_prf_model.py holds the model within 15 % of the ring at the tt 100 MHz setting (0.309 V, 98.3 MHz simulated, 108.3 MHz predicted). Doubling k gives +46 %, halving it −26 %, and a body effect of the wrong sign +170 % at that point, so all three fail the test.

The model's curve from the same run, in MHz:

| Corner | 0.00 V | 0.10 V | 0.20 V | 0.30 V | 0.40 V | 0.50 V |
|---|---|---|---|---|---|---|
| tt | 410 | 347 | 258 | 125 | stall | stall |
| slow_hot | 317 | 282 | 235 | 168 | 64 | stall |
| slow_cold | 346 | 228 | 21 | stall | stall | stall |
| fast_cold | 579 | 483 | 350 | 157 | stall | stall |
| fast_hot | 428 | 397 | 358 | 307 | 240 | 146 |
| slow_n_fast_p | 436 | 382 | 309 | 203 | 33 | stall |
| fast_n_slow_p | 377 | 303 | 196 | 24 | stall | stall |

The tables above predate the widening of inverter 2's NMOS to 1.0 µm. `python3 designs/uwb_emitter/prf_model.py compare --corner tt`, run again on 2026-12-23 on the schematic with the widened NMOS after `signoff sim signoff/uwb_emitter.toml m0_dc --corner tt --schematic`, gave the same fit and these ring points: 412.0 MHz from the model against 417.8 MHz simulated at 0 V (0.99), 200.0 against 195.2 MHz at 0.250 V (1.02), 108.2 against 98.3 MHz at 0.310 V (1.10) and 10.0 against 39.3 MHz at 0.357 V (0.26). The other six corners were not run again.

Every figure here is from schematic netlists. They must be run again on the extracted `vcro`, with `--cells` pointed at the extracted netlists for the ring and the tuning bench's logs given with `--tuning`, once both exist.

## Tuning bench

The `tuning` bench holds the extracted `vcro` with the load it sees in the emitter and sweeps VCTRL at every corner. It gives the prf_high and prf_low rows and the control voltages for 10, 100 and 200 MHz that the pulse and mismatch benches start from. The deck is benches/tuning.sp, and its post script, viefold/tuning.py, reads the waveforms that the deck writes and prints the figures. The post script's tests are in tests/test_tuning.py, on synthetic waveforms from tests/cases/tuning/make_cases.py.

| Item | Condition |
|---|---|
| Supplies | VCCA and VCCB from the corner's supply through 1 nH and 0.1 Ω, with three mimcap_3x3 on VCCA and one on VCCB after the needle |
| Control | VCTRL from an ideal source through 10 kΩ into `vcro`, which holds its own decap. The results below were made with four mimcap_3x3 after the resistor in the bench instead |
| Load on node 3 | two inv_x1 on VCCB, for the buffer's regenerating inverter (its output is the regenerated node, `n3_regen`) and the test buffer's input |
| Start | `.ic v(xvcro.n4)=0`, no `uic`, at every point |
| Time step | 5 ps maximum |

The supplies are decoupled with MIM arrays because a moscap_8x8 is 64 devices, and four of them made every 5 ps step about 18 times slower than the ring alone. VCTRL needs its decap, which `vcro` now holds. Without it, M0's gate follows node 3 and node 4 through its overlap and swings from −0.33 to +0.25 V at VCTRL = 0 (tt), and node 3 then only falls to 0.29 V, which is no full swing.

### Sweep

The deck first takes an operating point. It ignores the `.ic`, so node 4 sits at the ring's balance point, where the loop of three inverters holds itself. That point lies within about a millivolt of inverter 3's own switching point (0.7346 V against 0.7337 V at tt on the schematic, because inverters 1 and 2 switch lower and inverter 3's gain is high), and the bench uses it as VM3 and prints it as `vm3_v`.

Each VCTRL value is then one transient from the kick. ngspice pauses the run at a predicted time, the deck counts the regenerated rising edges of node 3 so far, and the run resumes until half a period after the ninth edge. The first pause is 9.5 periods of the point before, so every run follows the ring's own period. The deck counts regenerated edges rather than node 3 itself, because node 3 sags back through 90 % of VCCA while M0 charges node 4. A run also ends when its window runs out, which is 20 periods of the point before and never more than 1.4 µs, enough for nine cycles at about 7 MHz.

VCTRL rises from 0 V in steps of 20 mV while the PRF stays at 100 MHz or above. From the last point above 100 MHz it goes on in steps of 5 mV, until a point has fewer than nine edges in its window (the ring has stopped or is too slow) or a steady point falls below 10 MHz. If the ring stops while its lowest PRF is above a tenth of where the 5 mV steps began, the deck also steps back from there in 5 mV until the PRF is ten times the lowest. We end the sweep at 10 MHz because every 5 mV step below it costs more simulated time than the rest of the corner. A ring that runs steadily below 10 MHz therefore has its stop voltage unexamined, and prf_min_mhz reads between about 8 and 10 MHz there, however far down the ring really goes.

### Checks

The post script judges every point from its waveform, and the sweep as a whole. Any failure makes it exit 1, so the run is void and both rows fail at that corner.

| Check | Rule |
|---|---|
| Full swing | node 3 below 10 % of VCCA and then above 90 %. A full cycle is counted where node 3 crosses 90 % |
| Runt | node 3 crossing 50 % of VCCA and turning back before it reaches the other band |
| Regenerated edge | `n3_regen` falling from above 60 % to below 40 % of VCCB |
| Return of node 4 | node 4 above VM3 + 50 mV and then back below VM3 |
| Matching | from the second full cycle on, one return of node 4 since the cycle before and one regenerated edge within half a period of each full cycle, and no runt after the first full cycle |
| Steady point | nine full cycles or more. Three periods are discarded and the spread of the rest (largest less smallest, over the mean) is 5 % or less |
| Stop | no full cycle, with node 3 resting on its rail after its start-up fall, no runt and no regenerated edge, for at least ten periods of the last steady point |
| Slow end | full cycles that match, too few to measure, at the last point only |
| Sweep | steady at VCTRL = 0. The PRF never rises by more than 0.5 % from one point to the next. Points are 5 mV apart or less from the last one at ten times the lowest PRF down to the end, and no point above the end is steady. A VCTRL that was run twice (equal to 1 µV) gives the same kind of point both times (steady, slow or stopped), and two steady runs lie within 0.5 % of each other in PRF. The later run is kept |

The matching skips the first full cycle, because node 4 starts from 0 V and dips through VM3 for a moment when node 3 first falls. The return of node 4 is counted since the cycle before rather than around the cycle itself, because at high PRF node 4 passes VM3 early in the period.

The post script prints these figures:

| Figure | Meaning |
|---|---|
| prf_max_mhz | PRF at VCTRL = 0 |
| prf_min_mhz | lowest steady full-swing PRF of the sweep |
| vctrl_min_v | VCTRL of that point |
| vctrl_10mhz_v, vctrl_100mhz_v, vctrl_200mhz_v | VCTRL for that PRF, interpolated in log PRF between the two steady points either side |
| stop_v | the first VCTRL with no full cycle, where the sweep ended at a stop |

A target outside the steady points gets a line saying that it was not reached, and no figure. The deck also prints `vm3_v`.

### Results on the extracted cell

The figures below come from `taskset -c 2-5 signoff sim signoff/uwb_emitter.toml tuning -j 4`, run on 2026-12-23 on the extracted `vcro` with inverter 2's NMOS at 1.0 µm. It took about 9 minutes on four cores. Both rows are met at every corner, with prf_high binding at slow_hot (250.5 MHz against 200) and prf_low at slow_hot too (9.79 MHz against 10).

| Corner | VM3 (V) | PRF at VCTRL = 0 (MHz) | Lowest PRF (MHz), at VCTRL (V) | VCTRL for 200 MHz (V) | VCTRL for 100 MHz (V) | VCTRL for 10 MHz (V) |
|---|---|---|---|---|---|---|
| tt | 0.7345 | 333.0 | 9.54 at 0.405 | 0.2134 | 0.2948 | 0.4033 |
| slow_hot | 0.7670 | 250.5 | 9.79 at 0.495 | 0.1879 | 0.3411 | 0.4940 |
| slow_cold | 0.6821 | 268.0 | 9.66 at 0.240 | 0.0744 | 0.1501 | 0.2390 |
| fast_cold | 0.7321 | 451.7 | 8.81 at 0.395 | 0.2578 | 0.3103 | 0.3915 |
| fast_hot | 0.8248 | 348.1 | 9.08 at 0.665 | 0.4240 | 0.5211 | 0.6605 |
| slow_n_fast_p | 0.7593 | 350.1 | 8.93 at 0.460 | 0.2676 | 0.3476 | 0.4560 |
| fast_n_slow_p | 0.7108 | 311.3 | 9.37 at 0.355 | 0.1619 | 0.2442 | 0.3527 |

The first run, with inverter 2 as drawn for the lean candidate (0.5 µm NMOS), came from `taskset -c 0,1 signoff sim signoff/uwb_emitter.toml tuning -j 2` and took 19 min 12 s on two cores. It gave 308.5 MHz at tt and 230.4 MHz at slow_hot at VCTRL = 0, and the same lowest points within 0.2 MHz, but it was void at fast_hot, where node 3 only fell to 0.123 V at VCTRL = 0, 3 mV above the 10 % bound, which makes every cycle a runt. Read point by point, that ring was steady from 319.5 MHz at 0.02 V down to 9.12 MHz at 0.665 V, so only the swing at the top of the range was missing.

In both runs every sweep ended below the 10 MHz floor with node 3 still at full swing, so no stop voltage was held at any corner.

Node 4 falls below VM3 by only 1.5 to 4.0 mV per cycle at the lowest point of each corner (1.5 mV at fast_cold, 0.395 V), measured from the waveforms of the first run. The return of node 4 is counted against the operating point's VM3, so an error of that size in VM3 would fail a good ring.

### Crossings outside CI

The bench was run once at four crossings of the specification's ranges, which signoff/crossings.toml defines as corners of its own: slow and cold at 1.08 V with worst-case passives (slow_cold_low), fast and hot at 1.08 V with best-case passives (fast_hot_low), and slow and cold or fast and hot at 1.2 V with the opposite passives (slow_cold_bcs, fast_hot_wcs). The first two lines come from `signoff sim signoff/uwb_emitter.toml tuning --corner slow_cold,fast_hot --at vdd=1.08`, the same corners, and the last two from `signoff sim signoff/crossings.toml tuning --corner slow_cold_bcs,fast_hot_wcs`, all on 2026-12-23 on the extracted cell with the widened inverter 2.

| Crossing | PRF at VCTRL = 0 (MHz) | Lowest PRF (MHz), at VCTRL (V) | VCTRL for 200, 100 and 10 MHz (V) |
|---|---|---|---|
| slow_cold_low | void (about 143) | void (last point 0.155 V) | void |
| fast_hot_low | 300.6 | 9.31 at 0.575 | 0.3153, 0.4277, 0.5716 |
| slow_cold_bcs | 269.5 | 9.67 at 0.240 | 0.0756, 0.1505, 0.2391 |
| fast_hot_wcs | 347.8 | 9.07 at 0.665 | 0.4231, 0.5208, 0.6604 |

Slow and cold at 1.08 V breaks the ring twice. Nine regenerated edges took 63 ns at VCTRL = 0, about 143 MHz, well short of prf_high's 200 MHz. At 0.155 V node 3 peaks at 0.966 V, below 90 % of the lower supply, so the post script fails the point as a runt and voids the run. That case is not mended and stands in signoff/pending with these figures. The first lever is inverter 2's PMOS, whose drop while it feeds M0 sets node 3's peak. The run with the lean inverter 2 gave the same picture (150.6 MHz, and a peak of 0.969 V at 0.155 V) and also a void fast_hot_wcs, which the widened NMOS mends.

### Limits of the bench

- The sweep stops below 10 MHz, so the stop voltage and any chatter band beyond it are not held where the ring runs on below 10 MHz, which is every corner so far. The stop case and the chatter check are exercised only by the tests.
- VM3 is the operating point's balance of node 4, not inverter 3's own transfer curve, and node 4 passes it by only a few millivolts at the low end.
- The deck and the post script each hold the 10 MHz floor, and they must agree.
- A corner writes about 150 MB of waveforms into its run folder.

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
| Time step | 20 ps maximum (the deck's `tmax`), which gave the verdicts of 5 ps at all seven corners (see Time step below) |
| Settling | three periods after the first rising edge of node 3 are discarded, and the figures are taken over the next five or more. A run that holds fewer is lengthened and repeated |
| PRF | rising crossings of node 3 at VCCA / 2 over whole periods |
| Full swing | node 3 above 90 % and below 10 % of VCCA in every measured period, exactly one rising crossing of node 4's mid level per period, and a period spread of 5 % or less. Only a run that meets all three counts |
| Energy | the integral of the four supplies' power over the measured periods, divided by their number, at the VCTRL that gives 100 MHz (within 1 %) at that corner |
| Lowest PRF | VCTRL is raised from the 100 MHz setting in steps of 20 mV, then of 5 mV once the PRF is below 40 MHz, until the ring gives too few cycles in its window, loses full swing, or falls below 5 MHz |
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

The `cells` ring never reaches 100 MHz, so it has no 100 MHz setting, and the runner stops there without the low-end sweep or the mismatch samples. Every other sweep ended below the 5 MHz floor with node 3 still at full swing, so the lowest PRF in the table is where the sweep stopped and not the ring's lowest.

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

0.295 V is the tt 100 MHz setting on the extracted cell. The tuning bench gives 0.2945 V for it (`vctrl_100mhz_v` at tt, in the run tabled below), and 0.2948 V with the decap still in the bench. With the decap inside `vcro` and the bench's four mimcap_3x3 on VCTRL removed, `taskset -c 4,5 signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 0 --at vctrl=0.29,0.295,0.3 -j 2` gave 105.86, 99.41 and 93.02 MHz. With the bench's decap the same points had given 106.13, 99.66 and 93.27 MHz, so the setting stays at 0.295 V and the slope at 1.3 % for each mV.

| Run | Decap on VCTRL | Samples | PRF (MHz) | sigma / mean |
|---|---|---|---|---|
| `taskset -c 6,7 signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40 -j 2` (the row's fixed seeds, 20 ps cap) | in `vcro`, 1.311 pF | 40 | 96.36 to 103.20 | 1.49 % |
| `taskset -c 2,3 signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40 --seed 7 -j 2` (20 ps cap) | in `vcro`, 1.311 pF | 40 | 95.19 to 102.16 | 1.59 % |
| `taskset -c 4,5 signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40 -j 2` (the row's fixed seeds, 5 ps cap) | in `vcro`, 1.311 pF | 40 | 96.48 to 103.33 | 1.49 % |
| `signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40` (the row's fixed seeds, 5 ps cap) | four mimcap_3x3 in the bench | 40 | 95.60 to 102.83 | 1.73 % |
| `signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40 --seed 7` (5 ps cap) | four mimcap_3x3 in the bench | 40 | 97.02 to 102.55 | 1.51 % |

A fresh draw is `signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 40 --seed N` with another N. It is a score and gates nothing. The first two rows are the bench as it stands, and each took about 80 s on two cores. The 20 ps cap and the 5 ps cap both gave 1.49 % on the row's seeds. All five runs were made on 2026-12-23 on the extracted cell with the widened inverter 2. Before the widening, at 0.294 V, the last two runs with the bench's decap gave 1.71 % and 1.45 %. On the same seeds the spread fell from 1.73 % to 1.49 % once the decap moved into the cell. The cause was not looked into, and the row's 40 samples scatter by about 11 % of the sigma between independent draws.

The bench also prints `ring_energy_pj`, the charge drawn from the VCCA probe over the eight measured periods times the supply, per period. Without mismatch (`signoff sim signoff/uwb_emitter.toml prf_mc --corner tt --samples 0`) it reads 0.3097 pJ at 99.27 MHz, and over the row's 40 samples 0.302 to 0.314 pJ. The review of the buffer plan had 0.308 pJ per cycle at the same setting from its own run of eight whole periods, and the same bench read 0.3076 pJ with the decap still in the bench, so the figure agrees with that second simulation to 0.6 %.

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

From 0 V down to the 100 MHz setting the model reads 5 % low to 13 % high at every corner, and it is high mostly because its T2 is short. The square law does not reach the low end. At the model's 10 MHz setting the ring still runs at 37 to 42 MHz, because M0 carries subthreshold current past the square law's threshold. The model's stall point is therefore an early bound on the stop bench's stop_v, and the 10 MHz setting has to come from the tuning bench's search. tests/test_prf_model.py holds the model within 15 % of the ring at the tt 100 MHz setting (0.309 V, 98.3 MHz simulated, 108.3 MHz predicted). Doubling k gives +46 %, halving it −26 %, and a body effect of the wrong sign +170 % at that point, so all three fail the test.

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
| Control | VCTRL from an ideal source through 10 kΩ into `vcro`, which holds its own decap |
| Load on node 3 | two inv_x1 on VCCB, for the buffer's regenerating inverter (its output is the regenerated node, `n3_regen`) and the test buffer's input |
| Start | `.ic v(xvcro.n4)=0`, no `uic`, at every point |
| Time step | 5 ps maximum |

The supplies are decoupled with MIM arrays because a moscap_8x8 is 64 devices, and four of them made every 5 ps step about 18 times slower than the ring alone. VCTRL needs its decap, which `vcro` now holds. Without it, M0's gate follows node 3 and node 4 through its overlap and swings from −0.33 to +0.25 V at VCTRL = 0 (tt), and node 3 then only falls to 0.29 V, which is no full swing.

### Sweep

The deck first takes an operating point. It ignores the `.ic`, so node 4 sits at the ring's balance point, where the loop of three inverters holds itself. That point lies within about a millivolt of inverter 3's own switching point (0.7346 V against 0.7337 V at tt on the schematic, because inverters 1 and 2 switch lower and inverter 3's gain is high), and the bench uses it as VM3 and prints it as `vm3_v`.

Each VCTRL value is then one transient from the kick. ngspice pauses the run at a predicted time, the deck counts the regenerated rising edges of node 3 so far, and the run resumes until half a period after the ninth edge. The first pause is 9.5 periods of the point before, so every run follows the ring's own period. The deck counts regenerated edges rather than node 3 itself, because node 3 sags back through 90 % of VCCA while M0 charges node 4. A run also ends when its window runs out, which is 20 periods of the point before and never more than 1.4 µs, enough for nine cycles at about 7 MHz.

VCTRL rises from 0 V in steps of 20 mV while the PRF stays at 100 MHz or above. From the last point above 100 MHz it goes on in steps of 5 mV, until a point has fewer than nine edges in its window (the ring is quiet or too slow for the window) or a steady point falls below 10 MHz. If the sweep ends at such a point while its lowest PRF is above a tenth of where the 5 mV steps began, the deck also steps back from there in 5 mV until the PRF is ten times the lowest. We end the sweep at 10 MHz because every 5 mV step below it costs more simulated time than the rest of the corner. A ring that runs steadily below 10 MHz therefore has its quiet point unexamined, and prf_min_mhz reads between about 8 and 10 MHz there, however far down the ring really goes.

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
| stop_v | the first VCTRL with no full cycle in its window, printed only when the sweep ends at such a point |

A target outside the steady points gets a line saying that it was not reached, and no figure. The deck also prints `vm3_v`.

### Time step

The first runs of the bench used a 5 ps cap, and the step sat at that cap the whole time. ngspice also kept every vector, because `delete all`, which the deck issues before each resume, drops the save list as well as the stop points, so the deck now issues `save` again after each `delete all`. The cap is the deck's `tmax` parameter. The two caps were run side by side on the extracted `vcro` with its own VCTRL decap, on 2026-12-23:

    taskset -c 0,1 signoff sim signoff/uwb_emitter.toml tuning -j 2
    taskset -c 4,5 signoff sim signoff/uwb_emitter.toml tuning -j 2 --at tmax=5p --out build/signoff/t5

| Corner | PRF at 0 V, 5 ps (MHz) | PRF at 0 V, 20 ps (MHz) | Change | Lowest PRF, 5 ps (MHz at V) | Lowest PRF, 20 ps (MHz at V) | Change | VCTRL for 100 MHz, 20 ps less 5 ps (mV) |
|---|---|---|---|---|---|---|---|
| tt | 331.36 | 331.48 | +0.04 % | 9.501 at 0.405 | 9.500 at 0.405 | −0.02 % | −0.10 |
| slow_hot | 249.09 | 248.99 | −0.04 % | 9.744 at 0.495 | 9.743 at 0.495 | −0.01 % | −0.09 |
| slow_cold | 266.79 | 266.40 | −0.15 % | 9.629 at 0.240 | 9.626 at 0.240 | −0.03 % | −0.14 |
| fast_cold | 449.51 | 450.26 | +0.17 % | 8.786 at 0.395 | 8.785 at 0.395 | −0.02 % | −0.08 |
| fast_hot | 346.28 | 346.66 | +0.11 % | 9.036 at 0.665 | 9.035 at 0.665 | −0.01 % | −0.17 |
| slow_n_fast_p | 348.27 | 348.59 | +0.09 % | 8.898 at 0.460 | 8.897 at 0.460 | −0.01 % | −0.10 |
| fast_n_slow_p | 309.85 | 309.84 | −0.00 % | 9.338 at 0.355 | 9.336 at 0.355 | −0.02 % | −0.12 |

Every corner gave the same verdicts. Both rows are met in both runs, and every point of each sweep ran at the same VCTRL and came out as the same kind of point. The figures in the table agree within 0.17 % and every steady point within 0.30 % (slow_cold), inside the 0.5 % that we asked for, so the bench runs at 20 ps. The 5 ps run took 28 min 17 s on two cores and the 20 ps run 10 min 5 s, a ratio of 0.36. The mismatch bench uses the same cap. At tt with no mismatch it gave 99.27 MHz at 0.295 V against 99.41 MHz at 5 ps. An uncapped step is not used, because in the review of the landed oscillator it counted six returns of node 4 for four regenerated edges at slow_cold and 0.230 V.

### Results on the extracted cell

The figures below come from the 20 ps run above. Both rows are met at every corner, with prf_high binding at slow_hot (248.99 MHz against 200) and prf_low at slow_hot too (9.74 MHz against 10).

| Corner | VM3 (V) | PRF at VCTRL = 0 (MHz) | Lowest PRF (MHz), at VCTRL (V) | VCTRL for 200 MHz (V) | VCTRL for 100 MHz (V) | VCTRL for 10 MHz (V) |
|---|---|---|---|---|---|---|
| tt | 0.7345 | 331.5 | 9.50 at 0.405 | 0.2124 | 0.2945 | 0.4032 |
| slow_hot | 0.7670 | 249.0 | 9.74 at 0.495 | 0.1853 | 0.3405 | 0.4938 |
| slow_cold | 0.6821 | 266.4 | 9.63 at 0.240 | 0.0734 | 0.1499 | 0.2389 |
| fast_cold | 0.7321 | 450.3 | 8.78 at 0.395 | 0.2574 | 0.3101 | 0.3914 |
| fast_hot | 0.8248 | 346.7 | 9.04 at 0.665 | 0.4230 | 0.5206 | 0.6602 |
| slow_n_fast_p | 0.7593 | 348.6 | 8.90 at 0.460 | 0.2666 | 0.3472 | 0.4559 |
| fast_n_slow_p | 0.7108 | 309.8 | 9.34 at 0.355 | 0.1611 | 0.2439 | 0.3526 |

The decap inside the cell moved these figures by less than 1 % from the earlier run with four mimcap_3x3 in the bench (`taskset -c 2-5 signoff sim signoff/uwb_emitter.toml tuning -j 4` at a 5 ps cap, which gave 333.0 MHz at tt and 250.5 MHz at slow_hot at VCTRL = 0, and 9.54 and 9.79 MHz at the low end). The run before that, with inverter 2's NMOS at 0.5 µm, was void at fast_hot, where node 3 only fell to 0.123 V at VCTRL = 0, 3 mV above the 10 % bound. The widened NMOS mends that.

Node 4 falls below VM3 by only 1.5 to 4.0 mV per cycle at the lowest point of each corner (1.5 mV at fast_cold, 0.395 V), measured from the waveforms of the 0.5 µm run. The return of node 4 is counted against the operating point's VM3, so an error of that size in VM3 would fail a good ring.

### Below the floor at tt

Outside CI the sweep was run on to its first quiet point once at tt, with the floor lowered to 0.3 MHz:

    taskset -c 0 signoff sim signoff/uwb_emitter.toml tuning --corner tt --at floor_hz=0.3e6 --out build/signoff/ext

It took 5 min 29 s on one core. The ring is steady with full swings in 5 mV steps from 9.50 MHz at 0.405 V down to 3.39 MHz at 0.440 V, which is the lowest steady PRF at tt. At 0.445 V it changes mode. It runs at 12.4 MHz, faster than at 0.440 V, with node 3 peaking at only 0.893 V and node 4 at 0.755 V, 20 mV above VM3, so the post script fails the point as a runt and ends the run. At 0.450 V each full cycle carries two regenerated edges, which the buffer would turn into two pulses. The stop bench below finds its first quiet point, stop_v, at 0.505 V.

### Crossings outside CI

The bench was run once at four crossings of the specification's ranges, which signoff/crossings.toml defines as corners of its own: slow and cold at 1.08 V with worst-case passives (slow_cold_low), fast and hot at 1.08 V with best-case passives (fast_hot_low), and slow and cold or fast and hot at 1.2 V with the opposite passives (slow_cold_bcs, fast_hot_wcs). The figures come from

    taskset -c 1 signoff sim signoff/uwb_emitter.toml tuning --corner slow_cold,fast_hot --at vdd=1.08 --out build/signoff/x108
    taskset -c 1 signoff sim signoff/crossings.toml tuning --corner slow_cold_bcs,fast_hot_wcs --out build/signoff/xbcs

run on 2026-12-23 on the extracted `vcro` with its own decap, at the 20 ps cap.

| Crossing | PRF at VCTRL = 0 (MHz) | Lowest PRF (MHz), at VCTRL (V) | VCTRL for 200, 100 and 10 MHz (V) |
|---|---|---|---|
| slow_cold_low | 156.95 | 9.39 at 0.155 | not reached, 0.0532, 0.1532 |
| fast_hot_low | 299.2 | 9.26 at 0.575 | 0.3141, 0.4272, 0.5713 |
| slow_cold_bcs | 268.2 | 9.64 at 0.240 | 0.0749, 0.1504, 0.2390 |
| fast_hot_wcs | 346.3 | 9.03 at 0.665 | 0.4219, 0.5202, 0.6602 |

Slow and cold at 1.08 V misses prf_high's 200 MHz by a wide margin. With four mimcap_3x3 in the bench instead of the cell's decap, the same crossing also gave a runt at 0.155 V (node 3 peaking at 0.966 V, below 90 % of the lower supply). With the decap in the cell it swings fully down to 9.39 MHz, so only the PRF at VCTRL = 0 is left open.

### The low-supply crossing: three attempts

The review of the landed oscillator found, on schematic rings, that inverter 2's PMOS hardly moves this crossing and that a smaller inverter 3 PMOS and a wider M0 do. Each attempt below was drawn in a clone of the project (cells.py, ref/vcro.spice and ref/inv_ring_low.spice changed together, all 30 cells matching their references) and run on the extracted `vcro` with

    taskset -c N signoff sim signoff/uwb_emitter.toml tuning --corner slow_cold --at vdd=1.08

and, where the crossing looked worth it, at 1.2 V with `--corner tt,slow_cold` or at all seven corners. These runs were made on 2026-12-23 with the 20 ps cap and four mimcap_3x3 on VCTRL in the bench, before the decap moved into the cell. The drawn sizes gave 157.4 MHz in the same setting. Sizes are fingers × W / L in µm.

| Attempt | Change from the drawn ring | VM3 at 1.08 V (V) | PRF at 0 V, 1.08 V (MHz) | First runt at 1.08 V | At 1.2 V |
|---|---|---|---|---|---|
| 1 | inverter 3 PMOS 2 × 4 / 0.5 (same W/L, 4 µm²) | 0.5825 | 188.0 | 0.130 V | not run |
| 2 | as 1, M0 2 × 12 / 0.4 | 0.5825 | 191.6 | 0.130 V | not run |
| 3a | as 2, inverter 2 PMOS 2 × 2 / 0.13 | 0.5825 | 196.7 | 0.135 V | not run |
| 3b | as 2, inverter 1 NMOS 1 × 1 / 0.13 | 0.5827 | 199.5 | 0.135 V | not run |
| 3c | as 2, inverter 3 PMOS 3 × 4 / 0.5 | 0.5967 | 205.2 | 0.145 V | runts at all seven corners |
| 3d | as 2, inverter 3 PMOS 4 × 4 / 0.5 | 0.6062 | 214.3 | 0.155 V | runts at all seven corners |
| 4a | drawn ring, inverter 3 PMOS 6 × 4 / 1 | 0.6061 | 158.9 | none, 9.65 MHz at 0.165 V | tt and slow_cold met (311.9 and 259.4 MHz) |
| 4b | as 4a, M0 2 × 12 / 0.4 | 0.6061 | 165.3 | 0.170 V | runt at slow_cold, 0.260 V |
| 4c | drawn ring, inverter 3 PMOS 4 × 4 / 0.75 | 0.5990 | 181.7 | 0.155 V | runt at slow_cold, 0.245 V |
| 4d | drawn ring, inverter 3 NMOS 1 × 0.8 / 5 | 0.6068 | 151.1 | none, 9.83 MHz at 0.170 V | tt and slow_cold met (289.5 and 243.9 MHz) |

The PRF at VCTRL = 0 follows node 4's capacitance, which is mostly inverter 3's gate. A smaller gate (attempts 1 to 3) raises the PRF, and a higher VM3 on top of it (3c, 3d) passes 200 MHz, while a higher VM3 with the full gate (4a, 4d) gains nothing. But the large gate is also what keeps node 3 at full swing at the low end. When node 3 starts to rise, M0 recharges node 4 from it, and the loop turns node 3 round about 1.9 ns later (slow_cold, 1.08 V). With a small gate node 4 crosses VM3 again before node 3 has risen, and node 3 peaks below 90 % of the supply at the low end. Attempt 3d lost full swing below 28.9 MHz at 1.08 V, and attempts 3c, 3d, 4b and 4c lost it near the low end at 1.2 V as well. No attempt holds every locked row and reaches 200 MHz, so the drawn sizes stay, with the most margin on the locked rows, and the crossing stays in signoff/pending with its best figure (157.0 MHz on the drawn ring with its own decap, 214.3 MHz for attempt 3d, which breaks the low end). prf_spread, VM3 at seven corners and the ring's energy were not measured again for the attempts, since none was kept. A fix needs node 3 to finish its rise before node 4 can turn the loop round, for example hysteresis in inverter 3, and that changes the architecture.

### Stop bench

The `tuning_stop` bench (benches/tuning_stop.sp, judged by `viefold.tuning --stop`) finds the first VCTRL at which the kicked ring stays quiet. It runs `vcro` with the tuning bench's supplies and load at tt, slow_cold and fast_hot. VCTRL rises from 0 V in steps of 20 mV, and each point is kicked from `.ic v(xvcro.n4)=0` and runs until half a period after its fourth regenerated edge, or for 2 µs. The first point that gives no regenerated edge in 2 µs ends the coarse steps, and the deck goes on in 5 mV steps from the last point that ran. Every point is judged as in the tuning bench. A point whose node 3 runs without full swings, gives runts or has regenerated edges that do not match node 4 is a partial point. The post script fails when no quiet point is found, when a later point runs again, when the first quiet point lies more than 5 mV above the last point that ran, when the quiet point was held for less than 2 µs, or when two runs at one VCTRL disagree, as in the tuning bench.

| Figure | Row | Meaning |
|---|---|---|
| stop_v | tuning_stop, at most 1.0 V | the first VCTRL with no pulse for 2 µs after the kick |
| below_stop_v | | the last VCTRL that ran, 5 mV below |
| partial_points | tuning_stop_swing, at most 0 | points below stop_v without full swings |
| lowest_partial_v | | the lowest of them |

2 µs is 20 periods of prf_low's 10 MHz. stop_v is the first VCTRL with no pulse in the 2 µs after the kick, and it is no off state. Above it the ring can run again, irregularly and with runts. This case fails: at fast_hot, with VCTRL held at VCCA and both supplies rising from 0 V in 10 ns with no `.ic`, the ring emits irregular pulses with runts for the whole 2 µs window. M0 is off, its leakage holds node 4 close to VM3, and node 3's own edges, coupled back onto node 4, keep the loop turning. Kicked from node 4 at 0 V at the same VCTRL, the ring gives no edge in the window, but only because node 4 is still creeping up through the off M0 toward VM3. Every point starts from the kick, and no point lies more than one 20 mV step above stop_v, so the bench sees neither a power-up nor the ring well above stop_v. No bench of the project runs this case. The specification asks for no off state, so the circuit and the benches stay as they are. Both rows are the project's own (Design review of the emitter plan, DR-16).

The run below is `taskset -c 2,3 signoff sim signoff/uwb_emitter.toml tuning_stop --corner tt,slow_cold,fast_hot -j 2`, on 2026-12-23 on the extracted `vcro` with its own decap. It took 6 min 1 s on two cores.

| Corner | Hand model's stall (V) | stop_v (V) | Partial points | Lowest partial point (V) |
|---|---|---|---|---|
| tt | 0.3609 | 0.505 | 2 | 0.480 |
| slow_cold | 0.2060 | 0.315 | 5 | 0.260 |
| fast_hot | 0.6053 | 0.795 | 2 | 0.740 |

tuning_stop is met with 0.2 V to spare at fast_hot. tuning_stop_swing is missed at all three corners and stands in signoff/pending. At tt the partial points are regular, one regenerated edge a cycle at about 3.4 MHz, with node 3 peaking at 0.93 V. Together with the finer sweep under "Below the floor at tt" this shows the ring losing full swing in the last decade of PRF that the bench sees, and briefly running in a faster mode with two regenerated edges a cycle, which the buffer would turn into double pulses. This is the chatter that DR-16 feared, found here with M0's well on VCCA, in a range that the 10 MHz floor of the tuning bench never reaches. The 20 mV coarse steps can step over such a band, so the count of partial points is a lower bound.

The hand model's stall comes from `taskset -c 0 signoff sim signoff/uwb_emitter.toml m0_dc --corner tt,slow_cold,fast_hot` on the same cell. The ring is not quiet 20 mV above it. At that VCTRL it is steady at about 18 MHz at tt (0.380 V gave 18.8 MHz), 16 MHz at slow_cold (16.3 MHz at 0.225 V) and 20 MHz at fast_hot (20.5 MHz at 0.625 V), read off the tuning sweeps above, because M0 keeps conducting below threshold, and stop_v lies 109 to 190 mV above the model's stall. So the bench finds stop_v by its own steps and does not start from the model.

### Limits of the bench

- The tuning sweep stops below 10 MHz, so it never sees the partial swings below about 3.4 MHz at tt. The stop bench covers that range at three corners only, and in 20 mV steps until its first quiet point.
- VM3 is the operating point's balance of node 4, not inverter 3's own transfer curve, and node 4 passes it by only a few millivolts at the low end.
- The deck and the post script each hold the 10 MHz floor, and they must agree. The deck's `floor_hz` is lowered only for runs outside CI, where the sweep ends at a quiet or a failed point first.
- A corner writes 31 to 55 MB of waveforms into its run folder (about 150 MB before the save list was kept).
- A repeated VCTRL is judged by its two runs agreeing. A coarse point that reads slow only because its window was short would fail the sweep when the fine step runs it again as steady. No run so far has shown this.

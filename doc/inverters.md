# Inverter cells

The emitter's first cells are single inverters drawn by the `Inverter` record. The NMOS sits at the bottom with its substrate tap under it, and the PMOS sits above it in its own NWell, flipped so that both gate bars face the gap between them. The gate bars are strapped on Metal1 and form the input pin A. The drains are strapped on Metal2 and joined at the left end, which forms the output pin. The supply rails run on Metal1 over the taps. Every finger has its own source/drain contacts, one Via1 column on each drain, and a contacted gate bar, so the same record serves one finger or 48.

## Sizes

The sizes are starting points for the oscillator and buffer issues, chosen from DC sweeps of the kit's models at tt. The two ring inverters have since been redrawn to the sizes that the oscillator's sizing study chose (Ring oscillator, Choice).

| Cell | NMOS (fingers × W / L, µm) | PMOS (fingers × W / L, µm) | Role |
|---|---|---|---|
| inv_ring_high | 1 × 0.5 / 0.13 | 2 × 1.0 / 0.13 | ring inverters 1 and 2, switching near 0.65 V |
| inv_ring_low | 1 × 1.0 / 4.0 | 4 × 4.0 / 1.0 | ring inverter 3, switching at 0.6 V or more |
| inv_out | 48 × 1.0 / 0.13 | 8 × 1.0 / 0.13 | output stage into the 50 Ω pad |
| inv_x1 | 1 × 1.0 / 0.13 | 1 × 2.0 / 0.13 | size sweep |
| inv_x4 | 4 × 1.0 / 0.13 | 4 × 2.0 / 0.13 | size sweep |
| inv_x16 | 16 × 1.0 / 0.13 | 16 × 2.0 / 0.13 | size sweep |

Inverters 1 and 2 use minimum length on both devices, with a PMOS of twice the NMOS width, and switch at 0.654 V at tt. That is below the 0.8 V that the plan asked for (Design review of the emitter plan, DR-3), and the sizing study gives the reason (Ring oscillator, Choice). A longer NMOS gives the same point with half the PMOS or less, but it is slower, so we kept the minimum length. The `ring_high_speed` bench drives the cell and three longer-NMOS inverters of the same VM with 100 ps edges, each into one inv_ring_high. The three have one PMOS finger of 1.0, 0.8 or 0.6 µm at 0.13 µm and an NMOS 0.5 µm wide and 2.10, 2.79 or 4.04 µm long. These lengths were found by bisecting the DC switching point at tt on the kit's models, and the bench prints each VM, which lies within 0.1 mV of the cell's.

| Inverter | VM (V) | Fall (ps) | Rise (ps) | Fall against the cell |
|---|---|---|---|---|
| inv_ring_high | 0.6539 | 48 | 32 | 1 |
| PMOS 1.0 µm, NMOS 0.5 / 2.10 µm | 0.6538 | 188 | 65 | 3.91 |
| PMOS 0.8 µm, NMOS 0.5 / 2.79 µm | 0.6538 | 251 | 84 | 5.23 |
| PMOS 0.6 µm, NMOS 0.5 / 4.04 µm | 0.6539 | 372 | 128 | 7.74 |

The longer NMOS also costs area. The cell's two gates take 0.33 µm², while each longer NMOS alone takes 1.05 to 2.02 µm². On 2026-12-23, in a copy of the working tree on commit 23d2d7a with the ring inverters redrawn,

    signoff sim signoff/uwb_emitter.toml ring_high_speed --corner tt --schematic

printed the figures in the table (fall_cell = 4.807e-11, rise_cell = 3.2374e-11, fall_ratio_p1u0 = 3.9132, fall_ratio_p0u8 = 5.2306 and fall_ratio_p0u6 = 7.7405).

The NMOS of inverter 3 has a 4 µm channel and exactly 4 µm² of gate. Its PMOS has four fingers of 4.0 / 1.0 µm, so 16 µm² (DR-4). Its channel is shorter than the 4 µm that DR-7 named, because the sizing study used the shorter PMOS to raise VM3 and with it M0's overdrive (Ring oscillator, Where the energy goes).

The output PMOS of 8 µm drops 132 mV at tt while it returns 0.5 mA DC with its input low, which is the load that an AC-coupled output puts on it. The amplitude budget (UWB emitter on SG13G2: architecture, Budgets) asks for 30 mV or less at 0.46 mA, so the buffer issue must widen this PMOS. The figure is pmos_drop_mv = 131.99 from the `out_stage` bench, printed on 2026-12-23, on the cells of commit 70fa451, by

    signoff sim signoff/uwb_emitter.toml out_stage --corner tt --schematic

## Switching points

Each cell's switching point (VM, where the output equals the input) comes from the `vm` bench, a DC sweep of all six extracted cells at once:

    signoff sim signoff/uwb_emitter.toml vm --corner tt

| Cell | VM at tt (V) | VM at slow_cold (V) | VM at fast_hot (V) |
|---|---|---|---|
| inv_ring_high | 0.654 | 0.633 | 0.683 |
| inv_ring_low | 0.734 | 0.682 | 0.823 |
| inv_out | 0.500 | 0.539 | 0.450 |
| inv_x1, inv_x4, inv_x16 | 0.617 | 0.610 | 0.626 |

The table was read from that command's output on 2026-12-23, on the cells of commit 70fa451 and again on the cells of the library rework that followed it (same figures to the digits shown), and the two other columns from the same command with `--corner slow_cold` and `--corner fast_hot`. The two ring rows come from the same three commands, run on 2026-12-23 in a copy of the working tree on commit 23d2d7a with the ring inverters redrawn, which also gave the other rows again to the digits shown. The sweep inverters share one ratio, so their VM does not move with the finger count.

Inverter 3 must switch at 0.6 V or more at every corner. That limit is the plan's design rule for inverter 3 (Design review of the emitter plan, DR-3), not a row of the specification, and the sign-off holds it as the project's own row `vm3` on the bench's `vm_inv_ring_low` figure. The `vm` command above, run on 2026-12-23 in a copy of the working tree on commit 23d2d7a with the ring inverters redrawn with `--corner` set to each of the seven corners in turn, gave these figures and reported the row met at every one:

| Corner | VM3 (V) |
|---|---|
| tt | 0.734 |
| slow_hot | 0.766 |
| slow_cold | 0.682 |
| fast_cold | 0.731 |
| fast_hot | 0.823 |
| slow_n_fast_p | 0.759 |
| fast_n_slow_p | 0.710 |

The slow and cold corner binds with 82 mV to spare, and the fast-NMOS, slow-PMOS corner comes next with 110 mV. `signoff run signoff/uwb_emitter.toml --only spec` on a clone of commit 70fa451 with inverter 3 resized to 2/0.5 µm over 1/0.5 µm failed the row at every corner (0.389 to 0.469 V).

## Hand calculation

We compare inverter 3 with the square law, because its channels (4 µm on the NMOS, 1 µm on the PMOS) are the longest in the ring. `python3 benches/vm_hand.py` reads the sizes of both devices from the reference netlist of inv_ring_low and fills them into the deck template `benches/iv_ring_low.sp`, which it runs at tt. Each threshold comes from linear extrapolation at the peak transconductance with 50 mV on the drain, and each k from the slope of the square root of the saturation current with the gate and the drain both at the switching point. Then

    VM = (VDD − |Vtp| + Vtn · √(kn/kp)) / (1 + √(kn/kp))

The switching point is not known beforehand, so the script starts with both drains at VDD/2, computes VM, puts both drains at that VM and computes again. It stops once VM moves by less than 1 mV and fails if that takes more than 20 iterations. The deck sweeps the saturation current once over drain biases of 0.3 to 0.9 V in 100 mV steps, and k is interpolated between them. A reference netlist that is missing, lacks one of the two devices, or gives a device anything but w, l and ng stops the script with a message.

| Quantity | Value |
|---|---|
| Vtn | 0.250 V |
| \|Vtp\| | 0.365 V |
| kn | 82.3 µA/V² |
| kp | 1031.0 µA/V² |
| Drain bias after 3 iterations | 0.705 V |
| VM from the square law | 0.706 V |
| VM from the `vm` bench | 0.734 V |

The hand figures were read from `python3 benches/vm_hand.py` on 2026-12-23 in a copy of the working tree on commit 23d2d7a with the ring inverters redrawn, and the bench figure from the `signoff sim` command above. The square law lands 28 mV below the bench, outside the 20 mV that tests/test_vm_hand.py allows. At the bench's VM the PMOS has only 0.10 V of overdrive, and its sweep carries 11.3 µA there against 4.9 µA from the square law with the fitted |Vtp| and kp. The NMOS is 15 % low at the same point. On the earlier PMOS of 7 × 2.0 / 4.0 µm the two devices were 25 % and 17 % low, so the errors nearly cancelled and the hand VM came within 7 mV of the bench.

A factor of 2 in kn/kp moves the square-law VM of the redrawn cell by 28 mV up or 35 mV down. A doubled kp therefore lands within 1 mV of the bench, and no tolerance can both pass this cell and catch that error. tests/test_vm_hand.py keeps the 20 mV tolerance and the factor-of-2 case in both directions, and it marks the agreement case and the doubled-kp case as strict expected failures. The hand calculation therefore no longer confirms the bench for inverter 3. The test reads the sweeps and the bench line kept in tests/fixtures/vm_hand, and it compares that deck's sizes with the reference netlist. When inverter 3 is resized, the fixture must be made again as its README says.

The agreement needs long channels on both devices. On the copy of commit 70fa451 resized to 2/0.5 µm over 1/0.5 µm, the script gave 0.467 V against 0.428 V from the bench at tt.

## Open points for the oscillator

Inverter 3 has an input capacitance of 0.20 to 0.83 pF between 0.5 and 0.8 V and a crossover current of 11.3 µA at VM. The plan expected about a microampere. The `ring_low_input` bench takes the capacitance as the imaginary part of the input current at 1 MHz over 2π · 1 MHz, at DC input levels in 1 mV steps, with the output open so that the Miller part is included. It peaks at 0.734 V, at VM, and it is about 10 mV wide at half its height. The crossover current is the supply current where the output equals the input in a DC sweep. On 2026-12-23, in a copy of the working tree on commit 23d2d7a with the ring inverters redrawn,

    signoff sim signoff/uwb_emitter.toml ring_low_input --corner tt --schematic

printed cin_min_pf = 0.20341, cin_max_pf = 0.82879, cin_peak_v = 0.734 and crossover_ua = 11.314. Both figures bear on C1, the PRF at VCTRL = 0 and the VCCA share of the energy, and they must be measured again on the extracted `vcro`.

The output stage carries about 15 mA ((1.2 − 0.45) V into 50 Ω) through its Metal2 drain strap and Metal1 source rail, which both run the length of its 48-finger row, so inv_out is extracted with wire resistance (parasitics = "rc" in the sign-off configuration). The `out_stage` bench holds the gate at 1.2 V with OUT through 50 Ω to 1.2 V. At tt it puts OUT at 0.450 V on the extraction against 0.430 V on the reference netlist. On 2026-12-23, on the cells of commit 70fa451,

    signoff sim signoff/uwb_emitter.toml out_stage --corner tt
    signoff sim signoff/uwb_emitter.toml out_stage --corner tt --schematic

printed out_on_v = 0.44971 and 0.43023. After the library rework the extracted figure is 0.44973. The straps therefore cost about 20 mV of pulse depth, and the buffer issue should widen that path (DR-8).


# Inverter cells

The emitter's first cells are single inverters drawn by the `Inverter` record. The NMOS sits at the bottom with its substrate tap under it, and the PMOS sits above it in its own NWell, flipped so that both gate bars face the gap between them. The gate bars are strapped on Metal1 and form the input pin A. The drains are strapped on Metal2 and joined at the left end, which forms the output pin. The supply rails run on Metal1 over the taps. Every finger has its own source/drain contacts, one Via1 column on each drain, and a contacted gate bar, so the same record serves one finger or 48.

## Sizes

The sizes are starting points for the oscillator and buffer issues, chosen from DC sweeps of the kit's models at tt.

| Cell | NMOS (fingers × W / L, µm) | PMOS (fingers × W / L, µm) | Role |
|---|---|---|---|
| inv_ring_high | 1 × 0.3 / 0.13 | 10 × 3.0 / 0.13 | ring inverters 1 and 2, switching near 0.8 V |
| inv_ring_low | 1 × 1.0 / 4.0 | 7 × 2.0 / 4.0 | ring inverter 3, switching at 0.6 V or more |
| inv_out | 48 × 1.0 / 0.13 | 8 × 1.0 / 0.13 | output stage into the 50 Ω pad |
| inv_x1 | 1 × 1.0 / 0.13 | 1 × 2.0 / 0.13 | size sweep |
| inv_x4 | 4 × 1.0 / 0.13 | 4 × 2.0 / 0.13 | size sweep |
| inv_x16 | 16 × 1.0 / 0.13 | 16 × 2.0 / 0.13 | size sweep |

Inverters 1 and 2 get their high switching point from a wide PMOS. A longer NMOS gives the same point with half the PMOS or less, but it is slower, so we kept the minimum length. The `ring_high_speed` bench drives the cell and three longer-NMOS inverters of the same VM (0.787 V) with 100 ps edges, each into one inv_ring_high. The cell's output falls in 490 ps, and with a PMOS of 15, 12 or 9 µm (NMOS 0.3 µm wide and 1.20, 1.56 or 2.17 µm long) it falls 2.7, 3.3 or 4.3 times slower. The rising edges are all under 50 ps. On 2026-12-23, on the cells of commit 70fa451,

    signoff sim signoff/uwb_emitter.toml ring_high_speed --corner tt --schematic

printed fall_cell = 4.8988e-10, fall_ratio_p15 = 2.7217, fall_ratio_p12 = 3.2681 and fall_ratio_p9 = 4.2757.

Inverter 3 has 4 µm channels, so its NMOS is exactly 4 µm² and its PMOS 56 µm² (DR-4, DR-7). Its PMOS is split into seven fingers of 2 µm.

The output PMOS of 8 µm drops 132 mV at tt while it returns 0.5 mA DC with its input low, which is the load that an AC-coupled output puts on it. The amplitude budget (UWB emitter on SG13G2: architecture, Budgets) asks for 30 mV or less at 0.46 mA, so the buffer issue must widen this PMOS. The figure is pmos_drop_mv = 131.99 from the `out_stage` bench, printed on 2026-12-23, on the cells of commit 70fa451, by

    signoff sim signoff/uwb_emitter.toml out_stage --corner tt --schematic

## Switching points

Each cell's switching point (VM, where the output equals the input) comes from the `vm` bench, a DC sweep of all six extracted cells at once:

    signoff sim signoff/uwb_emitter.toml vm --corner tt

| Cell | VM at tt (V) | VM at slow_cold (V) | VM at fast_hot (V) |
|---|---|---|---|
| inv_ring_high | 0.787 | 0.714 | 0.886 |
| inv_ring_low | 0.640 | 0.611 | 0.700 |
| inv_out | 0.500 | 0.539 | 0.450 |
| inv_x1, inv_x4, inv_x16 | 0.617 | 0.610 | 0.626 |

The table was read from that command's output on 2026-12-23, on the cells of commit 70fa451 and again on the cells of the library rework that followed it (same figures to the digits shown), and the two other columns from the same command with `--corner slow_cold` and `--corner fast_hot`. The sweep inverters share one ratio, so their VM does not move with the finger count.

Inverter 3 must switch at 0.6 V or more at every corner. That limit is the plan's design rule for inverter 3 (Design review of the emitter plan, DR-3), not a row of the specification, and the sign-off holds it as the project's own row `vm3` on the bench's `vm_inv_ring_low` figure. `signoff run signoff/uwb_emitter.toml --only spec`, run on 2026-12-23 in a clone of commit 70fa451 with the row added, gave these figures (its spec/values.csv):

| Corner | VM3 (V) |
|---|---|
| tt | 0.640 |
| slow_hot | 0.663 |
| slow_cold | 0.611 |
| fast_cold | 0.637 |
| fast_hot | 0.700 |
| slow_n_fast_p | 0.666 |
| fast_n_slow_p | 0.616 |

The slow and cold corner binds with 11 mV to spare, and it is also where prf_high binds. The fast-NMOS, slow-PMOS corner comes next with 16 mV. The same command on a copy with inverter 3 resized to 2/0.5 µm over 1/0.5 µm failed the row at every corner (0.389 to 0.469 V).

## Hand calculation

We compare inverter 3 with the square law, because its long channels bring it closest to that law. `python3 benches/vm_hand.py` reads the sizes of both devices from the reference netlist of inv_ring_low and fills them into the deck template `benches/iv_ring_low.sp`, which it runs at tt. Each threshold comes from linear extrapolation at the peak transconductance with 50 mV on the drain, and each k from the slope of the square root of the saturation current with the gate and the drain both at the switching point. Then

    VM = (VDD − |Vtp| + Vtn · √(kn/kp)) / (1 + √(kn/kp))

The switching point is not known beforehand, so the script starts with both drains at VDD/2, computes VM, puts both drains at that VM and computes again. It stops once VM moves by less than 1 mV and fails if that takes more than 20 iterations. The deck sweeps the saturation current once over drain biases of 0.3 to 0.9 V in 100 mV steps, and k is interpolated between them. A reference netlist that is missing, lacks one of the two devices, or gives a device anything but w, l and ng stops the script with a message.

| Quantity | Value |
|---|---|
| Vtn | 0.250 V |
| \|Vtp\| | 0.354 V |
| kn | 82.6 µA/V² |
| kp | 267.7 µA/V² |
| Drain bias after 3 iterations | 0.633 V |
| VM from the square law | 0.633 V |
| VM from the `vm` bench | 0.640 V |

The hand figures were read from `python3 benches/vm_hand.py` on 2026-12-23 in the same clone, and the bench figure from the `signoff sim` command above. The two agree within 7 mV. A factor of 2 in kn/kp moves the square-law VM by 42 mV up or 47 mV down, so tests/test_vm_hand.py holds the hand VM within 20 mV of the bench and checks that a factor of 2 either way falls outside. It reads the sweeps and the bench line kept in tests/fixtures/vm_hand, and it compares that deck's sizes with the reference netlist. When inverter 3 is resized, the fixture must be made again as its README says.

The agreement holds for long channels. On the copy resized to 2/0.5 µm over 1/0.5 µm, the script gave 0.467 V against 0.428 V from the bench at tt, which the 20 mV tolerance would not pass.

## Open points for the oscillator

Inverter 3 has an input capacitance of 0.42 to 1.26 pF between 0.5 and 0.8 V and a crossover current of 7.6 µA at VM. The plan expected about a microampere. The `ring_low_input` bench takes the capacitance as the imaginary part of the input current at 1 MHz over 2π · 1 MHz, at DC input levels in 1 mV steps, with the output open so that the Miller part is included. It peaks at 0.635 V, just below VM. The crossover current is the supply current where the output equals the input in a DC sweep. On 2026-12-23, on the cells of commit 70fa451,

    signoff sim signoff/uwb_emitter.toml ring_low_input --corner tt --schematic

printed cin_min_pf = 0.41587, cin_max_pf = 1.2628, cin_peak_v = 0.635 and crossover_ua = 7.5648. Both figures bear on C1, the PRF at VCTRL = 0 and the VCCA share of the energy, and the oscillator issue must size them again on the extracted `vcro`.

The output stage carries about 15 mA ((1.2 − 0.45) V into 50 Ω) through its Metal2 drain strap and Metal1 source rail, which both run the length of its 48-finger row, so inv_out is extracted with wire resistance (parasitics = "rc" in the sign-off configuration). The `out_stage` bench holds the gate at 1.2 V with OUT through 50 Ω to 1.2 V. At tt it puts OUT at 0.450 V on the extraction against 0.430 V on the reference netlist. On 2026-12-23, on the cells of commit 70fa451,

    signoff sim signoff/uwb_emitter.toml out_stage --corner tt
    signoff sim signoff/uwb_emitter.toml out_stage --corner tt --schematic

printed out_on_v = 0.44971 and 0.43023. After the library rework the extracted figure is 0.44973. The straps therefore cost about 20 mV of pulse depth, and the buffer issue should widen that path (DR-8).


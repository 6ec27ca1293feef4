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

Inverters 1 and 2 get their high switching point from a wide PMOS. A longer NMOS gives the same point with far less PMOS but is two to four times slower, so we kept the minimum length. Inverter 3 has 4 µm channels, so its NMOS is exactly 4 µm² and its PMOS 56 µm² (DR-4, DR-7). Its PMOS is split into 2 µm fingers because a single wide finger of 4 µm length carries less current per µm in the kit's model. The output PMOS of 8 µm drops about 130 mV at tt while it returns 0.5 mA of pulse charge, which is the load that an AC-coupled output puts on it.

## Switching points

Each cell's switching point (VM, where the output equals the input) comes from the `vm` bench, a DC sweep of all six extracted cells at once:

    signoff sim signoff/uwb_emitter.toml vm --corner tt

| Cell | VM at tt (V) | VM at slow_cold (V) | VM at fast_hot (V) |
|---|---|---|---|
| inv_ring_high | 0.787 | 0.714 | 0.886 |
| inv_ring_low | 0.640 | 0.611 | 0.700 |
| inv_out | 0.500 | 0.539 | 0.450 |
| inv_x1, inv_x4, inv_x16 | 0.617 | 0.610 | 0.626 |

The table was read from that command's output on 2026-12-23, on the cells of this commit, and the two other columns from the same command with `--corner slow_cold` and `--corner fast_hot`. The sweep inverters share one ratio, so their VM does not move with the finger count. Inverter 3 stays at or above 0.6 V at the slow and cold corner, where prf_high binds (DR-3).

## Hand calculation

We checked inverter 3 against the square law, where its long channels make that law closest. `python3 benches/vm_hand.py` runs the DC sweeps of `benches/iv_ring_low.sp` on both devices at tt and extracts each threshold by linear extrapolation at the peak transconductance (50 mV on the drain) and each k from the slope of the square root of the saturation current at the switching point's bias. Then

    VM = (VDD − |Vtp| + Vtn · √(kn/kp)) / (1 + √(kn/kp))

| Quantity | Value |
|---|---|
| Vtn | 0.250 V |
| \|Vtp\| | 0.354 V |
| kn | 82.6 µA/V² |
| kp | 266.1 µA/V² |
| VM from the square law | 0.633 V |
| VM from the `vm` bench | 0.640 V |

The two agree within 7 mV (1.1 %), so a k ratio off by a factor of 2 (which moves VM by 45 to 50 mV) or swapped devices would show.

## Open points for the oscillator

During sizing, schematic-level runs outside the repository gave inverter 3 an input capacitance of 0.4 to 1.1 pF between 0.5 and 0.8 V (at 1 MHz, Miller part included), and a crossover current of 7.6 µA at VM. The plan expected about a microampere. Both bear on C1, the PRF at VCTRL = 0 and the VCCA share of the energy, and the oscillator issue must size them again on the extracted `vcro`.

The output stage carries about 15 mA through its Metal2 drain strap and Metal1 source rail, both 0.3 µm wide along its 24 µm row. One extraction with wire resistance, run outside CI with the gate at 1.2 V and OUT through 50 Ω to 1.2 V at tt, put OUT at 0.450 V against 0.430 V for the reference netlist. The straps therefore cost about 20 mV of pulse depth, and the buffer issue should widen that path (DR-8).


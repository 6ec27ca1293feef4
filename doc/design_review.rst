Design review
=============

The emitter plan went through a design review before any design work.
Reviewers who had no part in the plan were given only the requirements and
the plan, worked concrete cases through it on kit devices and reported the
faults they could show, and the plan was fixed afterwards. Figures for DR-1 to
DR-10 come from their simulations with assumed sizes unless marked computed.
SR-1 to SR-3 come from a second review, and their figures are all computed
because nothing has been simulated for them yet. DR-11 to DR-14 come from a
review of the changes that SR-1 to SR-3 brought, on stand-in circuits,
DR-15 and DR-16 from a review of a proposed oscillator change (M0's well on
node 4), which the plan then turned down, and DR-17 and DR-18 from the
reviews of the landed oscillator and of CI's cost. LO-1 to LO-6 are the
project's own labels for five more findings of the review of the landed
oscillator and one that its stop bench turned up, and LO-7 to LO-11 for what a
probe of the build with bad descriptions and a reading of the project's own
checks found.

So far the library, its first cells and the oscillator exist. The inverter
cells, the MOS and MIM capacitor arrays (with two C1 candidates), the rppd
resistors, the transmission-gate pairs, the antenna-diode arrays in their
guard rings, the supply clamp, three routed test blocks and the routed vcro
pass DRC, LVS, extraction and LEF. The clamp meets both of its stretch rows,
vcro meets prf_high, prf_low and prf_spread, and the switching-point bench
holds VM3 at 0.6 V or more at all seven corners as a row of the project's
own. Every other cover below is marked (planned), and each planned
part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - At tt and 88 MHz node 1 stays above 0.6 V for 1.77 ns. A buffer on node 1 gives a
       pulse over 1 ns and 17 to 20 pJ (computed), failing pulse_width and energy.
     - The buffer regenerates node 3 and fires a one-shot whose 150 to 200 ps delay chain
       sets the width. The hand model starts the long phase at node 4's real peak.
     - pulse_width and energy at five corners, hand-model comparison at one point
       (planned)
   * - DR-2
     - high
     - At VCTRL = 0.03 V the operating point puts every ring node at its threshold, and a
       transient sat there for 150 ns, leaving a mismatch sample without settled periods.
     - Every bench sets node 4 to 0 V with ``.ic`` (no ``uic``), discards three periods
       and measures over at least five.
     - the ``.ic`` start of prf_mc, the tuning bench and the sizing decks. All 40 prf_mc
       samples on the extracted vcro oscillate with full swing, with either seed
   * - DR-3
     - high
     - With a strong NMOS inverter 3 switches at 0.43 V and M0's body effect adds 0.1 V.
       PRF at VCTRL = 0 is 107 MHz at ss −40 °C, against 229 MHz with VM3 = 0.59 V.
     - VM3 of at least 0.6 V with the stronger PMOS, inverters 1 and 2 near 0.8 V, body
       effect in the hand model, 300 MHz aimed for at slow_cold.
     - the project's row vm3 (VM of inv_ring_low at least 0.6 V) at all seven corners in
       ``signoff run``, 0.682 V at slow_cold. prf_high at seven corners on the tuning
       bench, 250.5 MHz at slow_hot. The hand model's body effect at each corner
       (schematic). Inverters 1 and 2 switch near 0.65 V, not 0.8 V (vcro note)
   * - DR-4
     - high
     - PRF moves 1.7 %/mV with M0's threshold and 1.9 %/mV with VM3 at 100 MHz. Devices
       of 1 µm² give σ/mean of 4.7 to 5.0 %, and a 40-sample sigma scatters by 11 %.
     - M0 and both devices of inverter 3 get at least 4 µm² each, for a design value of
       2.5 % or less.
     - inverter 3 in inv_ring_low and vcro (4.0 and 16.0 µm²) and M0 (6.4 µm²).
       prf_spread of 1.49 % from 40 fixed-seed samples on the extracted vcro with its
       own decap, and 1.59 % in a draw with seed 7. Before the decap moved into the cell,
       1.71 % and 1.45 %
       in a draw with seed 7 (``signoff sim signoff/uwb_emitter.toml prf_mc --corner tt
       --samples 40 --seed 7``)
   * - DR-5
     - high
     - With SEL = 0 the first plan put VCTRL on TEST, where 1 MΩ against 10 kΩ moves PRF
       by 2.2 % at tt and 3.6 % at ff 125 °C (computed), against the 1 % of test_pull.
     - SEL = 0 parks TEST at VSS and gates the test buffer off. VCTRL never reaches a pad.
     - the switch pair of the mux (TransmissionGatePair, cells tgpair_f1 and tgpair_f4,
       IN0 passed while SEL is low). test_pull at three corners (planned)
   * - DR-6
     - high
     - With 10 µm clamp fingers the extracted emitter has about 590 devices at 3.9 s per
       simulated ns. The whole run takes about 74 minutes on two cores, against 60.
     - Tuning and mismatch benches run on the extracted vcro with its load. Clamp fingers
       are about 50 µm and only pulse and spectrum use 1 ps.
     - the CI time on two cores in the CI note, renewed as blocks are added. supply_clamp
       departs from the fix: 80 fingers of 12.5 µm (1,000 µm), because the kit's NMOS leaks
       more per µm in longer fingers and clamp_leak would fail with 50 µm fingers. That is
       80 extracted devices a clamp, not 40. The first whole-emitter run on two cores
       (planned)
   * - DR-7
     - medium
     - Node 4 stays between 0.55 and 0.78 V, so inverter 3 conducts all period and takes
       0.51 to 0.65 pJ per pulse. That brings the total to 5.0 pJ at tt.
     - Inverter 3 uses channels of about 4 µm. The energy budget binds at tt.
     - inverter 3 at 4 µm (NMOS) and 1 µm (PMOS) in inv_ring_low and vcro, with the ring's
       share at 0.267 pJ per pulse at tt and 100 MHz on the schematic (sizing study).
       energy at five corners, VCCA share printed (planned)
   * - DR-8
     - medium
     - 40 output fingers into 50 Ω give 528 mV at ss 125 °C, 503 mV with 2 Ω of strap and
       477 mV with a static PMOS of one eighth strength.
     - 48 fingers (584 mV with 2 Ω), a wide path from OUT to VSS, wire resistance in the
       extraction and the output PMOS off during the pulse.
     - 48 fingers in inv_out. wide_net with OUT and VSS at 4 µm and 1.52 Ω from OUT to
       all drains, extracted with wire resistance. amplitude at five corners, resistance
       extracted (planned)
   * - DR-9
     - medium
     - Returning VCCB after a stop holds a 2,000 µm clamp on for 0.7 µs at 0.96 A. Two
       clamps leaking 25 µA at ff 125 °C cost 0.6 pJ per pulse (computed).
     - VCCB is static. VCTRL gives no off state, because the ring can run again above the
       stop bench's stop_v (vcro note). Leakage is held at tt and the fast and hot corner is
       in the energy row.
     - clamp_leak at tt, 85.7 nA on the extracted supply_clamp, and clamp_peak, 2.796 V
       at slow_hot. The clamp leaks 17.3 µA at fast_hot. energy at fast_hot (planned)
   * - DR-10
     - medium
     - The energy budget left out the test buffer at SEL = 1 (0.8 to 1.7 pJ per pulse) and
       a static output PMOS (0.5 pJ).
     - The energy bench runs at SEL = 0. The output PMOS is driven in antiphase.
     - energy at five corners under the test conditions (planned)
   * - SR-1
     - high
     - An AND one-shot's pulse ends with its input. With 0.1 to 0.2 V of overshoot at
       0.5 V/ns node 3 is high for only 0.2 to 0.4 ns at 100 MHz (less at 10 MHz), against a
       0.15 to 0.2 ns chain, so a runt at OUT could pass prf_low.
     - A latching one-shot that its own delay resets, with width and amplitude held at OUT
       at the 10 and 200 MHz settings too.
     - project rows pulse_width_10mhz, pulse_width_200mhz, amplitude_10mhz and
       amplitude_200mhz on the pulse bench (planned)
   * - SR-2
     - high
     - The ideal 1.2 V termination supplies the 0.23 mA mean at slow_hot, so a 2 kΩ output
       PMOS passes every row. Into an AC-coupled 50 Ω input OUT would idle 0.35 V low and
       the depth fall to about 450 mV.
     - The bench sets its termination voltage for zero mean current, as a coupling
       capacitor does, and amplitude and energy are held there.
     - amplitude and energy on the pulse bench with the zero-mean termination (planned)
   * - SR-3
     - high
     - The benches assume an RF ground tip beside OUT, but there is no ground pad. Through
       a 1 nH needle 13 mA switching in 50 ps gives 0.26 V of ground bounce.
     - VSS pads beside OUT at the RF probe's pitch, strapped to the output NMOS source and
       used as the bench's reference. The review of the changes (DR-11 to DR-14) covered
       this change of the architecture.
     - LVS of pad_rf and uwb_emitter with the new pads, amplitude and pulse_width
       referenced at them (planned)
   * - DR-11
     - high
     - A termination set once to the mean of OUT still carries about half the mean current
       (0.173 mA at tt). The supplies alone then read 2.64 pJ against 4.69 pJ from all
       sources, so a 6.5 pJ design would read about 4.3 pJ and pass.
     - The energy includes the termination's power. Its voltage comes from a secant on
       the mean current, confirmed by a third run, and the bench fails when the residual
       exceeds 2 % of the mean current at a 1.2 V termination.
     - energy on the pulse bench, with the termination voltage and residual printed
       (planned)
   * - DR-12
     - high
     - The three ground pads form one pad net with no diode towards VCCB, so the smallest
       perimeter of either polarity on a pad reads 0 µm.
     - VSS gets dantenna arrays to VCCB and to VCCA, each of at least 116 µm and in a
       guard ring. The ESD check names every pad net and fails one that lacks a polarity.
     - the 8-finger diode arrays of 116.8 µm in closed, contacted rings (dant_f8,
       dpant_f8), the guard-ring check on every built GDS and its removed-contact fault.
       esd_perimeter on uwb_emitter, with every pad net printed, and the halved-array
       fault (planned)
   * - DR-13
     - high
     - With one extracted device per finger the emitter has about 320 devices, and the
       10 MHz rows need 800 ns a corner. At 1.87 s per simulated ns the benches alone
       take about 97 CPU-minutes, 48 minutes on two cores.
     - The 10 and 200 MHz rows and the termination search run on the core netlist with an
       error-controlled step, compared once against 2 ps. The test path runs at 5 ps.
       Device count and CI time are renewed after the first whole extraction.
     - the CI time on two cores in the CI note, renewed with every bench (planned)
   * - DR-14
     - medium
     - The planned latch fault (reset path cut) passes its rows. A pulse that follows a
       200 ps node-3 input gave 189 ps and 746 mV at tt and 586 mV at ss 125 °C, and a
       literally cut reset fails for another reason.
     - A project row on pulse_buffer drives node 3 with a 100 ps pulse and holds the
       amplitude limit (50 mV at ss 125 °C for a follower). The fault takes the reset from
       node 3's falling edge.
     - the short-input amplitude row and the latch fault (planned)
   * - DR-15
     - high
     - With M0's well on node 4 the ring gives only runts or irregular intervals at
       ss −40 °C from VCTRL 0.16 V up, and no steady PRF below 25.3 MHz. A counter of
       node-3 crossings reported 57.5 MHz for a ring that repeated every 85.4 ns.
     - M0's well stays on VCCA. The tuning bench steps the last decade by 5 mV or less at
       every corner, counts only full swings of node 3, and fails when the regenerated
       edges do not match full cycles of node 4.
     - M0's well on VCCA in vcro. prf_low at seven corners on the tuning bench, whose post
       script counts only full swings and matches each regenerated edge to a node-4 cycle
   * - DR-16
     - high
     - With the well on node 4 the ring chatters at 360 to 440 MHz at ss −40 °C between
       VCTRL 0.22 and 0.27 V before it falls quiet at 0.30 V, twice the rate the latch is
       timed for.
     - As DR-15, and the tuning bench holds a case at the stop voltage and just below it
       that fails on any node-3 activity that is not a full cycle.
     - the stop bench on the extracted vcro at tt, slow_cold and fast_hot, with the rows
       tuning_stop (met, 0.505, 0.315 and 0.795 V) and tuning_stop_swing (missed, see
       LO-6)

   * - DR-17
     - high
     - CI took 27 minutes on two cores with the oscillator alone, 21 of them in the tuning
       bench at a 5 ps cap, and the planned pulse rows would take it past 60 minutes.
     - The tuning and mismatch benches run at a 20 ps cap, compared once against 5 ps at
       seven corners. The deck keeps its save list after each ``delete all``.
     - the 5 ps against 20 ps table in the vcro note (same verdicts at every point, PRF
       within 0.30 %, 0.36 of the time). The CI run on two cores in the CI note
   * - DR-18
     - high
     - prf_spread read 1.73 % with four mimcap_3x3 on VCTRL that only the benches added, and
       5.39 % without them, because M0's overlap drags VCTRL through the 10 kΩ.
     - The VCTRL decap is drawn inside vcro as cap_cmim (one 17.3 × 50.3 µm plate,
       1.311 pF), and the benches add none.
     - vcro through DRC, LVS, extraction and LEF with the plate, ref/vcro.spice holding it.
       prf_spread of 1.49 % and the tuning rows on that cell in ``signoff run``
   * - LO-1
     - medium
     - At ss −40 °C and 1.08 V the extracted ring gives 157 MHz at VCTRL = 0 against
       prf_high's 200 MHz. The pending row named inverter 2's PMOS as the lever, which
       moves it by under 1 % on schematic.
     - none kept. Ten sizings were run on the extracted vcro. Those that pass 200 MHz
       (214.3 MHz at best) shrink inverter 3's gate and break node 3's full swing at the
       low end at 1.2 V at every corner.
     - the attempts table in the vcro note. The crossing stays in signoff/pending with its
       best figure
   * - LO-2
     - medium
     - The tuning bench's stop case was never reached, since every sweep ends at the
       10 MHz floor with node 3 still at full swing.
     - A stop bench steps VCTRL up to the first point with no pulse for 2 µs and judges
       every point below it as the tuning bench does.
     - tuning_stop and tuning_stop_swing at tt, slow_cold and fast_hot in ``signoff run``.
       The tt sweep on to its first quiet point outside CI (lowest steady PRF 3.39 MHz)
   * - LO-3
     - low
     - Two runs at one VCTRL, which the deck's phases can make, were resolved by keeping the
       later one without comparing them.
     - The post script fails when they differ in kind or by more than 0.5 % in PRF.
     - tests/test_tuning.py, with each case in both orders
   * - LO-4
     - medium
     - The clamp bench stepped the supply by only 100 mV, while a schematic clamp drew
       629 mA for 0.5 V in 1 ns at fast_hot and 486 mA during a 1 µs power-up.
     - The clamp bench adds a 0.3 V step and a 10 µs power-up ramp. The ESD note states
       the step that triggers the clamp and the slowest ramp that the datasheet asks for.
     - step_ma and ramp_ma at seven corners. Trigger at 0.35 V (fast_hot) and 0.61 V (tt),
       power-up of 10 µs or longer (2.69 mA at fast_hot), in the ESD note
   * - LO-5
     - low
     - A project script ran ``signoff sim`` for a fresh mismatch draw and read the figure
       back, and a test traced the clamp's metal to its nets, which LVS judges.
     - Both are removed. A fresh draw is ``signoff sim ... prf_mc --seed N``.
     - the mismatch section of the vcro note
   * - LO-6
     - high
     - Below the tuning bench's floor the ring loses full swing before stop_v. At tt it
       is steady down to 3.39 MHz at 0.440 V, then runs at 12.4 MHz with node 3 peaking at
       0.89 V, then gives two regenerated edges a cycle, up to stop_v at 0.505 V. The
       buffer would emit double pulses there. slow_cold and fast_hot show partial points
       too.
     - none yet. The datasheet must keep VCTRL out of that band, and a fix (hysteresis in
       inverter 3, or a faster node-3 rise) changes the architecture and needs its review.
     - tuning_stop_swing, missed at tt, slow_cold and fast_hot and listed in
       signoff/pending
   * - LO-7
     - medium
     - A description with a label or inner net that no entry uses ended in a KeyError
       after 90 views of the good blocks were written. An infinite size, ``w=1e7``, a
       description calling ``sys.exit``, two block names differing only in case and an
       ``--out`` naming a file each ended in a traceback, a run of minutes or a silent
       exit 0.
     - The tiler refuses a label or inner net without a terminal, sizes have stated upper
       bounds, and the build writes into a temporary folder that is moved into place only
       when every block succeeded.
     - tests/test_build.py, each input a case in tests/cases/placement
   * - LO-8
     - medium
     - Five readers parsed SPICE numbers in their own ways. One read ``1um`` as 1e-6 where
       another refused it, and the wire-resistance reader took ``1mil`` as 1e-3.
     - One value reader, viefold/spice.py, reads a number with one scale and one unit as
       ngspice does and refuses the rest (``2uu``, ``1x``), and one statement reader beside
       it joins lines for the hand checks and the wire-resistance check. The clamp hand
       check reads its netlist through the netlist comparer's KLayout reader, whose own
       values are not used, since KLayout takes ``1mil`` as 1e-3.
     - tests/test_spice.py and each reader's tests
   * - LO-9
     - high
     - The clamp hand check dropped a finger with drain and source swapped (25 µm of
       50 µm), and skipped a garbled line or a misspelt model. The wire-resistance reader
       passed a garbled line, an ``M2`` line and a missing ``.ends``. The tuning reader
       dropped any line starting with ``*``, so a commented data row or an ``*** ERROR``
       line passed.
     - Each reader accepts only the lines its tool writes and refuses the rest with file
       and line. A clamp finger may have either end on the supply.
     - tests/test_clamp_hand.py, tests/test_wireres.py, tests/test_tuning.py and
       tests/test_prf_model.py
   * - LO-10
     - medium
     - Changing the tuning levels (REGEN_LOW, REGEN_HIGH, NODE4_RISE, MID), the rise
       counts, the worst-terminal sort of the wire-resistance check, or the prf_model fit
       minimums left every test passing.
     - Cases just inside and just past each of them, and the worst terminal sorting first
       as well as last, in both orders.
     - the same test files
   * - LO-11
     - high
     - A GDS with no ring at all gave ``open_count = 0``, so the guard_rings row would pass
       if the rings were never drawn.
     - Each record states how many ptap and ntap rings it draws, and the ring check, given
       the placement description, counts every missing or extra closed ring of each kind in
       ``open_count``.
     - tests/test_ringcheck.py and ``make check-rings`` (7 of 7 rings over the 30 GDS in
       CI on commit 4ee7063). The guard_rings row itself waits for the emitter top

Later changes to the architecture go through the same review, and their
failing cases are added to this table.

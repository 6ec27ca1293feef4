# Listed misses

These test cases fail today and stay in the suite, marked `xfail(strict=True)`, so they are run on every landing without failing CI. A case leaves this list when its fix lands and the mark is removed.

| Test | What it shows | Why it is open |
|---|---|---|
| `tests/test_build.py::test_interrupt_while_moving_views_in_leaves_all_or_nothing` | an interrupt between two of the renames that move a finished build into `--out` leaves one view in place | each view is moved by its own rename. Every block is drawn, netlisted and written before the first rename, so only an interrupt or a kill in that last step can split a build |
| `tests/test_netcompare.py::test_wrong_finger_count_fails` | a reference with `ng=1` where the netlister writes two fingers still matches | KLayout's MOS4 device has no finger parameter, and parallel fingers are folded into W before the comparison. The sign-off's LVS folds them the same way, so only pre-layout simulation sees a wrong `ng` |
| `tests/test_ringcheck.py::test_ring_cut_at_every_corner_fails` | a ring whose four corners are cut away passes | the four sides are plain rectangles, which the check reads as body taps |
| `tests/test_ringcheck.py::test_ring_without_psd_fails` | a ptap ring drawn with no pSD at all passes | without pSD the Activ reads as an n+ diode, not a tap, so it is never judged |
| `tests/test_ringcheck.py::test_dense_ring_missing_one_contact_fails` | at the 0.34 µm contact pitch, a ring missing one contact passes | the gap left is 0.52 µm, inside the 0.54 µm limit; the records' 0.5 µm pitch leaves 0.815 µm and is caught |
| `tests/test_ringcheck.py::test_ntap_ring_outside_nwell_fails_without_count` | an ntap ring drawn wholly outside NWell passes when the check is given no placement description | the Activ reads as an n+ diode, not a tap, so it is never judged. Given the description, the count catches it |
| `tests/test_ringcheck.py::test_ntap_ring_under_psd_fails_without_count` | an ntap ring wholly under pSD passes when the check is given no placement description | the Activ reads as a p+ diode in NWell, not a tap. Given the description, the count catches it |
| `tests/test_tuning.py::test_sweep_past_the_floor_missing_its_last_point_fails` | a sweep run below the 10 MHz floor (floor_hz lowered outside CI) that lost its last table passes, with the PRF of the point before as its lowest | the post script sees only the tables and holds no count of the points the deck ran. In CI the deck stops at the first point below the floor, so a lost last table leaves a sweep that ends above the floor, which fails |
| `tests/test_vm_hand.py::test_hand_vm_matches_the_bench_at_tt` | the square-law VM3 of inv_ring_low is 0.706 V against 0.734 V from the vm bench, 28 mV apart against a 20 mV tolerance | the redrawn inverter 3 switches with only 0.10 V of overdrive on its PMOS, where the square law reads the current less than half |
| `tests/test_vm_hand.py::test_factor_two_in_k_ratio_falls_outside_the_tolerance[p_sat.txt-2-1]` | a doubled PMOS k puts the hand VM3 0.6 mV from the bench | the same square-law error, which a doubled k happens to cancel |

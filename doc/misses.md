# Listed misses

These test cases fail today and stay in the suite, marked `xfail(strict=True)`, so they are run on every landing without failing CI. A case leaves this list when its fix lands and the mark is removed.

| Test | What it shows | Why it is open |
|---|---|---|
| `tests/test_netcompare.py::test_wrong_finger_count_fails` | a reference with `ng=1` where the netlister writes two fingers still matches | KLayout's MOS4 device has no finger parameter, and parallel fingers are folded into W before the comparison. The sign-off's LVS folds them the same way, so only pre-layout simulation sees a wrong `ng` |
| `tests/test_ringcheck.py::test_ring_cut_at_every_corner_fails` | a ring whose four corners are cut away passes | the four sides are plain rectangles, which the check reads as body taps |
| `tests/test_ringcheck.py::test_ring_without_psd_fails` | a ptap ring drawn with no pSD at all passes | without pSD the Activ reads as an n+ diode, not a tap, so it is never judged |
| `tests/test_ringcheck.py::test_dense_ring_missing_one_contact_fails` | at the 0.34 µm contact pitch, a ring missing one contact passes | the gap left is 0.52 µm, inside the 0.54 µm limit; the records' 0.5 µm pitch leaves 0.815 µm and is caught |

# Listed misses

These test cases fail today and stay in the suite, marked `xfail(strict=True)`, so they are run on every landing without failing CI. A case leaves this list when its fix lands and the mark is removed.

| Test | What it shows | Why it is open |
|---|---|---|
| `tests/test_netcompare.py::test_wrong_finger_count_fails` | a reference with `ng=1` where the netlister writes two fingers still matches | KLayout's MOS4 device has no finger parameter, and parallel fingers are folded into W before the comparison. The sign-off's LVS folds them the same way, so only pre-layout simulation sees a wrong `ng` |

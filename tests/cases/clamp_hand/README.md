# Reference netlists for the clamp hand check

Small netlists of `supply_clamp` that tests/test_clamp_hand.py reads with benches/clamp_hand.py. Three are accepted. fingers.spice holds 50 um of clamp NMOS at 0.13 um in three lines, one of them continued and one with spaces round its equals signs and a length in nm. swapped.spice holds the same 50 um in two fingers, the second written with its source on the supply. multiplied.spice holds one finger of 12.5 um with m=72, which counts as 900 um.

Each of the others must be refused: two_lengths.spice, no_clamp.spice, gate_on_ground.spice, other_end.spice (a finger whose far end is on an inner net), no_ends.spice, other_cell.spice, garbled_width.spice (w=wide), garbled_line.spice (a finger without its model), run_together.spice (two finger lines on one) and misspelt_model.spice (sg13_lv_nmoss). mil_width.spice is either refused or read with 1 mil as 25.4 um.

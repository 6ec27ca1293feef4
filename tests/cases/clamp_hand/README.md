# Reference netlists for the clamp hand check

Small netlists of `supply_clamp` that tests/test_clamp_hand.py reads with benches/clamp_hand.py. fingers.spice is accepted and holds 50 um of clamp NMOS at 0.13 um in three lines, one of them continued and one with spaces round its equals signs and a length in nm. Each of the others must be refused: multiplied.spice (m= on the clamp), two_lengths.spice, no_clamp.spice, garbled_width.spice, gate_on_ground.spice, no_ends.spice and other_cell.spice.

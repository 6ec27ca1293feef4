# Netlist check cases

These are the inputs of tests/test_netcheck.py. Each TOML file is a small sign-off configuration whose cells are compared between netlist/ (the netlister's side) and ref/ or ref_swapped/ (the reference side).

The netlists are copies of files in tests/cases/netcompare/, named after the cell that they hold:

| File | Copied from |
|---|---|
| netlist/inv_ring_high.spice | inv_netlist.spice |
| netlist/two_inv.spice | two_inv_netlist.spice |
| ref/inv_ring_high.spice | inv_ref.spice |
| ref/two_inv.spice | two_inv_ref.spice |
| ref_swapped/inv_ring_high.spice | inv_ref_swap_gd.spice |
| ref_swapped/two_inv.spice | two_inv_ref.spice |

netlist/only_netlist.spice and ref/only_reference.spice are two_inv under another name, with the title line changed, so each cell has exactly one side.

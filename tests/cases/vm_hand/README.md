# Reference netlists for the VM hand check

Small netlists of `inv_ring_low` that tests/test_vm_hand.py reads with benches/vm_hand.py. units.spice is accepted and gives the sizes of the reference netlist, written in metres, in capitals and with a unit after the scale. Each of the others must be refused at the line named in the test: misspelt_model.spice (sg13_lv_nmoss), garbled_line.spice (a device line without its model), run_together.spice (two device lines on one), other_element.spice (a capacitor the sweep deck would leave out) and three_nodes.spice (an NMOS without its body).

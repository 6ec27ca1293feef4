# Netlists of vcro for the PRF model's sizes

Small netlists of `vcro` that tests/test_prf_model.py reads with `vcro_sizes` in designs/uwb_emitter/prf_model.py. extracted.spice is accepted and is written as an extraction writes it, with one line per finger, the pieces of node 4 joined by a wire resistor, parasitic capacitors, a continued line and a length in nm. It holds the sizes of the reference netlist. Each of the others must be refused at the line named in the test: misspelt_model.spice (sg13_lv_pmoss on a finger of M0), garbled_line.spice (a finger without its model), m_element.spice (a finger as an M element), garbled_number.spice (l=0.4uu), multiplied.spice (m=2), half_finger.spice (ng=1.5), cell_call.spice (inverter 1 as a call of a cell), capacitor_parameter.spice (c=10f in place of the value) and no_ends.spice.

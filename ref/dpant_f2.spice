* dpant_f2: two dpantenna fingers of 1 x 6.3 um, p+ anode on PAD, cathode in the NWell, which the ntap ring ties to VCCB; the outer ptap ring ties the substrate to VSS
.subckt dpant_f2 PAD VCCB VSS
XD1 PAD VCCB dpantenna w=1u l=6.3u
XD2 PAD VCCB dpantenna w=1u l=6.3u
.ends

* dant_f2: two dantenna fingers of 1 x 6.3 um, n+ cathode on PAD, anode in the substrate, which the ptap ring ties to VSS
.subckt dant_f2 PAD VSS
XD1 VSS PAD dantenna w=1u l=6.3u
XD2 VSS PAD dantenna w=1u l=6.3u
.ends

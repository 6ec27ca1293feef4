* dant_f8: eight dantenna fingers of 1 x 6.3 um, n+ cathode on PAD, anode in the substrate, which the ptap ring ties to VSS
.subckt dant_f8 PAD VSS
XD1 VSS PAD dantenna w=1u l=6.3u
XD2 VSS PAD dantenna w=1u l=6.3u
XD3 VSS PAD dantenna w=1u l=6.3u
XD4 VSS PAD dantenna w=1u l=6.3u
XD5 VSS PAD dantenna w=1u l=6.3u
XD6 VSS PAD dantenna w=1u l=6.3u
XD7 VSS PAD dantenna w=1u l=6.3u
XD8 VSS PAD dantenna w=1u l=6.3u
.ends

* moscap_8x8: 64 NMOS gate capacitors of two 1/1 um fingers, source, drain and body on B
.subckt moscap_8x8 G B
XM1 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM2 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM3 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM4 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM5 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM6 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM7 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM8 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM9 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM10 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM11 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM12 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM13 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM14 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM15 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM16 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM17 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM18 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM19 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM20 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM21 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM22 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM23 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM24 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM25 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM26 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM27 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM28 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM29 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM30 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM31 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM32 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM33 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM34 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM35 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM36 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM37 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM38 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM39 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM40 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM41 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM42 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM43 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM44 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM45 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM46 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM47 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM48 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM49 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM50 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM51 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM52 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM53 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM54 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM55 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM56 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM57 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM58 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM59 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM60 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM61 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM62 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM63 B G B B sg13_lv_nmos w=2u l=1u ng=2
XM64 B G B B sg13_lv_nmos w=2u l=1u ng=2
.ends

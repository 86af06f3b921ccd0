* Isacarry binary LSB cells of 1, 2, 4 and 8 unit fingers

.subckt isa_binary vdd vbp vbc b0 b1 b2 b3

* 1 unit
xsource0 s0 vbp vdd vdd sg13_hv_pmos w=1.4u l=4.65u ng=1       ; unit finger of the unary sources
xcascode0 b0 vbc s0 vdd sg13_hv_pmos w=1.25u l=1u ng=1         ; 1/16 of the unary cascode, same current density

* 2 units
xsource1 s1 vbp vdd vdd sg13_hv_pmos w=2.8u l=4.65u ng=2       ; two unit fingers
xcascode1 b1 vbc s1 vdd sg13_hv_pmos w=2.5u l=1u ng=1          ; 1/8 of the unary cascode

* 4 units
xsource2 s2 vbp vdd vdd sg13_hv_pmos w=5.6u l=4.65u ng=4       ; four unit fingers
xcascode2 b2 vbc s2 vdd sg13_hv_pmos w=5u l=1u ng=1            ; 1/4 of the unary cascode

* 8 units
xsource3 s3 vbp vdd vdd sg13_hv_pmos w=11.2u l=4.65u ng=8      ; eight unit fingers
xcascode3 b3 vbc s3 vdd sg13_hv_pmos w=10u l=1u ng=2           ; 1/2 of the unary cascode

.ends isa_binary

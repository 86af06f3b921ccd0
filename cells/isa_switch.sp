* Isacarry steering switch, one per current cell

.subckt isa_switch vdd vss c sw swb iout

* The bulk sits at vdd, so at a low output the body effect puts |Vtp| near 1.3 V and c about
* 0.5 V above iout. Keep the switch narrow: its drain junction and overlaps couple a vdd ramp
* into iout, and at 6 um they doubled the output's peak through a power-up with dis open.
xout iout sw c vdd sg13_hv_pmos w=3u l=0.4u ng=1    ; full scale moves 0.0044 LSB from 0.5 to 1.8 V at slow
xdump vss swb c vdd sg13_hv_pmos w=3u l=0.4u ng=1   ; matches the output side so c holds its level

.ends isa_switch

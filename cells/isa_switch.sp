* Isacarry steering switch, one per current cell

.subckt isa_switch vdd vss c sw swb iout

* The bulk sits at vdd, so at a low output the body effect puts |Vtp| near 1.3 V, and at 0.5 V
* of output c sits about 1.2 V above iout at slow. Keep the switch narrow: its drain junction
* and overlaps couple a vdd ramp and the latch's edge at power-up into iout. At 3 um the
* power-up peak was 1.24 LSB at the latch corner.
xout iout sw c vdd sg13_hv_pmos w=1u l=0.4u ng=1    ; full scale moves 0.0041 LSB from 0.5 to 1.8 V at slow
xdump vss swb c vdd sg13_hv_pmos w=1u l=0.4u ng=1   ; matches the output side so c holds its level

.ends isa_switch

* Isacarry steering switch, one per current cell

.subckt isa_switch vdd vss c sw swb iout

* The bulk sits at vdd, so at a low output the body effect puts |Vtp| near 1.3 V and c about
* 0.5 V above iout. The width is set by the drop at the 1.8 V compliance point instead.
xout iout sw c vdd sg13_hv_pmos w=3u l=0.4u ng=1    ; TRIAL
xdump vss swb c vdd sg13_hv_pmos w=3u l=0.4u ng=1   ; matches the output side so c holds its level

.ends isa_switch

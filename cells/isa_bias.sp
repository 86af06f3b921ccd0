* Isacarry bias, low-voltage cascode mirror for the current cells

.subckt isa_bias vdd vss iref vbp vbc

* reference branch, a replica of one unary cell
xsource nsource iref vdd vdd sg13_hv_pmos w=22.4u l=4.65u ng=16   ; same 16 fingers as a unary source
xcascode iref vbc nsource vdd sg13_hv_pmos w=20u l=1u ng=4         ; same as a unary cascode

* The strap joins the reference drain to vbp, which carries about 38 pF of array gates.
* Keep it near 75 Ohm, so the pole it makes with that load stays well above the mirror's
* crossover on the iref node.
xstrap iref vbp vss rsil w=1u l=10u                                 ; about 75 Ohm

* half-current copy into an NMOS mirror
xcopy ncopy iref vdd vdd sg13_hv_pmos w=11.2u l=4.65u ng=8          ; eight unit fingers, 7.8 uA
xsinkdiode ncopy ncopy vss vss sg13_hv_nmos w=2u l=2u ng=1          ; long channel, gate near 1 V
xsink vbc ncopy vss vss sg13_hv_nmos w=2u l=2u ng=1                 ; matches the diode

* cascode gate, source Vsd = Vov + 0.15 V
* The triode device stands in for the cell source and scales its drop with mobility and
* threshold. The diode below it is a half-current cascode replica at the same body bias.
xtriode ntriode vbc vdd vdd sg13_hv_pmos w=2u l=4u ng=1             ; 0.55 V drop at 7.8 uA, ss and -40 C
xcascodediode vbc vbc ntriode vdd sg13_hv_pmos w=10u l=1u ng=2      ; half a unary cascode at half its current

* decoupling to vdd
xdecouplep vdd vbp cap_cmim w=40u l=40u                             ; about 2.4 pF, nothing switches on vbp
xdecouplec vdd vbc cap_cmim w=40u l=40u                             ; about 2.4 pF, holds vbc through cascode edges

.ends isa_bias

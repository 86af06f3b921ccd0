* Isacarry bias, low-voltage cascode mirror for the current cells

.subckt isa_bias vdd vddd vss iref dis vbp vbc hold run park

* The reference branch, a replica of one unary cell, sits in the array's ring on iref.

* The strap switch joins the reference drain to vbp, which carries about 38 pF of array gates.
* Keep it near 75 Ohm when on, so the pole it makes with that load stays well above the
* mirror's crossover on the iref node.
xstrap iref strapgate vbp vdd sg13_hv_pmos w=200u l=0.4u ng=20      ; about 80 Ohm at ss, -40 C, 3.0 V

* standby request
* dis is pulled up, so an open pin disables. In standby the strap opens and vbp is pulled to
* vdd, which turns every cell off whatever its latch holds, while the reference, the copy and
* the vbc branch keep running. A lost vddd asks for standby as dis does, so the return from a
* brownout runs the same enable sequence.
xdispullupa dispullup vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1    ; two long devices in series keep
xdispullupb dis vss dispullup vdd sg13_hv_pmos w=0.3u l=10u ng=1    ; the pin's current at 0.9 to 2.5 uA
xdisfollow vdd dis cap_cmim w=16u l=16u                             ; about 0.4 pF against about 60 fF to vss

* minimum standby
* Stretch every request to about 1 us after it ends, so that the strap is open, vbp is at vdd
* and the copy has settled on iref before the enable sequence starts. The copy is then held at
* a settled value, however short the pulse on dis. The stretch is charged at once and drained
* by a copy of iref, so it waits while the opening strap lifts iref. It rests at vss, where gmin
* pulls it too, and it is set from inverters of dis and missing, which are high with every node
* at zero, so gmin stepping starts out of standby. Resting at vdd on a weak device, the stretch
* made the operating point fail, and set from a gate of both requests it made each code of the
* dnl bench take over twice as long.
xdisbp disb dis vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xdisbn disb dis vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xstretchsetdis stretch disb vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1       ; charges it within a few ns
xstretchsetmissing stretch liftgate vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1  ; liftgate is missing inverted
xstretchdrain stretch sequencebias vss vss sg13_hv_nmos w=1u l=2u ng=1   ; about 1 uA while iref runs
xstretchcap stretch vss cap_cmim w=18u l=18u                           ; about 0.5 pF, drains in about 1 us
xstretchlowp stretchlow stretch vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xstretchlown stretchlow stretch vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xstandbyp standby stretchlow vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xstandbyn standby stretchlow vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* park lines to the drivers
* park steers every switch to the dump, and run opens the drivers' set pull-downs, while dis or
* standby is high. dis follows a vdd ramp from its first instant, so an open pin parks the
* switches through a power-up, and standby holds them parked for the rest of the sequence.
* park rises at once, so the dump conducts first. run falls over tens of nanoseconds, since
* the channel charge of 134 pull-downs opening at once pulled every sw below vss and the cells'
* drains into iout, which raised the output by 4.6 LSB as it turned off.
xparkbp parkb standby parkbdis vdd sg13_hv_pmos w=2u l=0.4u ng=1
xparkbdisp parkbdis dis vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
xparkbn parkb standby vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xparkbdisn parkb dis vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xparkp park parkb vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1           ; 67 park gates within a few ns
xparkn park parkb vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xrunp run standby rundis vdd sg13_hv_pmos w=8u l=0.4u ng=2       ; with its series twin, charges
xrundisp rundis dis vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2        ; about 0.8 pF of 67 pull-down gates
xrunn run standby vss vss sg13_hv_nmos w=0.3u l=1u ng=1          ; falls over about 40 ns
xrundisn run dis vss vss sg13_hv_nmos w=0.3u l=1u ng=1

* enable falls slowly from standby
xenablep enable standby vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xenablen enable standby vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xenableslow enable vss cap_cmim w=12u l=12u                        ; with the long pull-down, falls at about 50 mV/ns

* Lift vbp gently, then open the strap. Each cell's source sits near the edge of saturation,
* so its drain follows a fast step on vbp and the cascode passes that charge into iout, which
* raised the output by 20 % on a 1 ns edge. enable therefore falls over tens of ns, so the
* pull-up's current grows from zero, and the strap, whose channel charge lands on vbp, opens
* behind it.
xstandby vbp enable vdd vdd sg13_hv_pmos w=20u l=0.5u ng=4          ; vbp to vdd within about 100 ns
xopenp strapgate enable vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1       ; about 5 uA, opens over about 100 ns

* sequence currents
* One unit finger copies iref for the closing current, the timer and the stretch. Mirrored
* from the held copy, the closing and timer currents stopped when the copy was caught off, and
* the sequence locked. The closing device stays apart from the vbc sink, because its drain jumps
* by volts at each edge and its gate charge would kick vbc.
xsequencecopy sequencebias iref vdd vdd sg13_hv_pmos w=1.4u l=4.65u ng=1   ; one unit finger, about 1 uA
xsequencediode sequencebias sequencebias vss vss sg13_hv_nmos w=1u l=2u ng=1

* Close the strap over about a microsecond at about 1 uA.
xclosen strapgate enable closing vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xclosing closing sequencebias vss vss sg13_hv_nmos w=1u l=2u ng=1        ; matches the diode

* enable timer
* The timer falls from vdd at about 0.3 V/us once enable rises. The cells land low until it
* passes about 2 V, and the copy's gate is held until it passes about 1 V, once iref has
* settled again.
xtimercharge timer enable vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1        ; charged in standby
xtimerdrain timer enable timerlow vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xtimercurrent timerlow sequencebias vss vss sg13_hv_nmos w=0.3u l=2u ng=1    ; about 0.3 uA
xtimercap timer vss cap_cmim w=26u l=26u                               ; about 1 pF

* Land the cells about 3 % low while the timer is above about 2 V. The cells' source nodes
* sink during a long standby and are charged again as the cells turn on, which kicks vbc and
* vbp, and a landing at the code itself overshot by 1 LSB. The last 3 % then comes from
* below with a kick of about 1 % of itself.
xlandingp landinggate enable vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1     ; strong pull-ups and weak
xlandingtimerp landinggate timer vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 ; pull-downs set the high threshold
xlandingn landinggate enable landinglow vss sg13_hv_nmos w=0.3u l=2u ng=1
xlandingtimern landinglow timer vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xlandingswitch landingsupply landinggate vdd vdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xlanding iref iref landingsupply vdd sg13_hv_pmos w=0.3u l=3u ng=1         ; a diode beside the replica, small gate charge

* Hold the copy's gate while the timer is above about 1 V. The closing strap lets the charge
* of vbp lift iref for about 3 us, and a copy that followed would let vbc rise by up to
* 0.5 V. Each cell's source node then fell back into iout as vbc returned, 3 LSB over the
* code after a 1 ms standby.
xkeepp keepgate enable vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1           ; weak pull-ups and strong
xkeeptimerp keepgate timer vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1       ; pull-downs set the low threshold
xkeepn keepgate enable keeplow vss sg13_hv_nmos w=2u l=0.45u ng=1
xkeeptimern keeplow timer vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xkeepcopyp keepcopy keepgate vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xkeepcopyn keepcopy keepgate vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xcopyfollow copygate keepcopy iref vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 ; open only while held
xcopyhold vdd copygate cap_cmim w=20u l=20u                            ; about 0.6 pF beside 0.3 pF of gates

* half-current copy into an NMOS mirror
xcopy ncopy copygate vdd vdd sg13_hv_pmos w=11.2u l=4.65u ng=8      ; eight unit fingers, 7.8 uA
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

* missing-vddd detector, vdd domain
* It takes no bias from iref, which may still be absent while vdd comes up. The sense device
* outruns the pull-up about 0.25 V above its threshold, so hold rises at 0.83 to 0.97 V of vddd
* over the corners, while the logic is still near its lowest supply of 1.08 V.
xpullupa pullup vss vdd vdd sg13_hv_pmos w=0.3u l=10u ng=1       ; two long devices in series keep
xpullupb missing vss pullup vdd sg13_hv_pmos w=0.3u l=10u ng=1   ; the static current at 0.9 to 2.5 uA
xsense missing vddd vss vss sg13_hv_nmos w=0.5u l=1.8u ng=1      ; the trip spreads least over the corners near this W and L

* The pull-up is far too weak to follow a 1 us ramp from 0 V, and the hold driver's gate
* couples present up with vdd. Either leaves hold low until vdd passes about 1.2 V, which
* triples the output's peak on that ramp. The two capacitors keep missing near vdd and present
* near vss from the start, so hold comes up once vdd reaches about 0.7 V. The sense device
* overrides them once vddd is valid.
xfollow vdd missing cap_cmim w=6u l=6u                           ; about 55 fF against about 10 fF to vss
xfirstp present missing vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1    ; squares up the slow sense edge
xfirstn present missing vss vss sg13_hv_nmos w=1u l=0.45u ng=1   ; pulls present low while vddd is missing
xsettle present vss cap_cmim w=6u l=6u                           ; about 55 fF against the driver's gate to vdd
xholdp hold present vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1        ; charges 67 hold gates and the wire with vdd
xholdn hold present vss vss sg13_hv_nmos w=2u l=0.45u ng=1       ; keeps hold at vss in normal operation

* brownout
* Near the trip the set devices still pull sw low beside the dump side that hold turns on, so
* both switches of every cell conduct and the output stays near a quarter of the code. While
* vddd is missing the cells are therefore turned off as in standby. A current-limited pull-up
* lifts vbp, so the cells' drains do not kick iout, and the strap opens behind it.
* Give the lift an inverter of its own from missing. Its gates on present raised the power-up
* peak by about 0.02 LSB, and a weak inverter from hold, as standby has from dis, made ngspice
* stop with a timestep too small as hold fell in most 1 ms power-up runs.
xliftp liftgate missing vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1     ; same as the first inverter
xliftn liftgate missing vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xlift vbp liftgate vdd vdd sg13_hv_pmos w=2u l=1u ng=1           ; 110 to 240 uA, lifts vbp by 1 V in about 0.3 us
xliftopen strapgate liftgate vdd vdd sg13_hv_pmos w=0.3u l=5u ng=1   ; about 5 uA against about 1 uA that closes the strap

.ends isa_bias

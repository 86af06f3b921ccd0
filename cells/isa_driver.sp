* Isacarry switch driver, level-shifting latch from the 1.2 V domain to vdd

.subckt isa_driver vdd vddd vss d hold run park sw swb

* complement of d in the 1.2 V domain
xinvp db d vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; small load, only the db pull-down gate
xinvn db d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1     ; about half the PMOS drive, as in the kit cells

* pull-downs from the 1.2 V domain
xset sw d setfoot vss sg13_hv_nmos w=4u l=0.45u ng=2        ; sized at ss, -40 C, 1.08 V gate drive
xreset swb db resetfoot vss sg13_hv_nmos w=4u l=0.45u ng=2  ; same as the set side

* Open both pull-downs in standby, so that the park devices below steer the cell to the dump
* whatever d holds. Their gates see the whole of vdd, so they add little to the pull-downs.
xsetfoot setfoot run vss vss sg13_hv_nmos w=4u l=0.45u ng=2      ; about a fifth of the set device's resistance
xresetfoot resetfoot run vss vss sg13_hv_nmos w=4u l=0.45u ng=2  ; same as the set side

* Keep the cross-coupled loads weak. The rising output then trails the falling one, so the
* switch that turns on conducts before the other lets go.
* On a 1 us vdd ramp sw floats near a tenth of vdd until the loads turn on, at about 0.9 V at
* the latch corner, and then jumps to vdd. The output switches are narrow so that little of
* that edge reaches iout. Capacitors that held sw near 0.6 of vdd cost about 14 uW a line.
xloadsw sw swb vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1     ; rise trails the fall by 1.5 ns at slow
xloadswb swb sw vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1    ; same as the sw side

* power-up hold on the dump side
* With vddd missing both pull-downs are off, so the latch would power up either way. The hold
* device pulls swb low while hold is high. Its twin on sw stays off and only keeps the two
* latch nodes equally loaded.
xhold swb hold vss vss sg13_hv_nmos w=2u l=0.45u ng=1      ; outdrives a fully-on swb load at any vdd, sf and -40 C
xholdtwin sw vss vss vss sg13_hv_nmos w=2u l=0.45u ng=1    ; same as the hold device, gate off

* standby park
* With the cells off, the junctions and overlaps of their internal nodes still charge from a
* rising vdd, and an output switch left on carries that charge into iout. Parking sends it to
* the dump. With the pull-downs open, only the park device can pull swb low, and sw then rises
* through its load, so the dump side always conducts before the output side lets go.
xparkdump swb park vss vss sg13_hv_nmos w=1u l=0.45u ng=1       ; outdrives the swb load several times over
xparkdumptwin sw vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; same as the park device, gate off

.ends isa_driver

* Isacarry switch driver, level-shifting latch from the 1.2 V domain to vdd

.subckt isa_driver vdd vddd vss d hold run park sw swb

* complement of d in the 1.2 V domain
xinvp db d vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; small load, only the db pull-down gate
xinvn db d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1     ; about half the PMOS drive, as in the kit cells

* pull-downs from the 1.2 V domain
xset sw d setfoot vss sg13_hv_nmos w=4u l=0.45u ng=2   ; sized at ss, -40 C, 1.08 V gate drive
xreset swb db vss vss sg13_hv_nmos w=4u l=0.45u ng=2   ; same as the set side

* Open the set pull-down in standby, so that the park devices below steer the cell to the dump
* whatever d holds. Its gate sees the whole of vdd, so it adds little to the pull-down.
* The reset side has no such device, since it only ever pulls toward the dump. With vddd up
* before vdd and code 0, it then holds swb low from the start of the ramp, while run is still
* low, and sw follows vdd through its load. Behind a device on run, swb floated above sw until
* about 0.7 V of vdd at the fast corner, and the output switches carried the cells' junction
* charge into iout, 0.93 LSB on the 1 us ramp.
xsetfoot setfoot run vss vss sg13_hv_nmos w=4u l=0.45u ng=2   ; about a fifth of the set device's resistance

* Keep the cross-coupled loads weak. The rising output then trails the falling one, so the
* switch that turns on conducts before the other lets go.
* On a 1 us vdd ramp sw stays low until its load turns on near the PMOS threshold, and then
* catches up with vdd. The output switches are narrow so that little of that edge reaches
* iout. Capacitors that held sw near 0.6 of vdd cost about 14 uW a line.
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
* the dump. With the set pull-down open, nothing pulls sw low, so sw rises through its load
* only once the park device has pulled swb low and the dump conducts.
xparkdump swb park vss vss sg13_hv_nmos w=1u l=0.45u ng=1       ; outdrives the swb load several times over
xparkdumptwin sw vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1     ; same as the park device, gate off

.ends isa_driver

* Isacarry switch driver, level-shifting latch from the 1.2 V domain to vdd

.subckt isa_driver vdd vddd vss d sw swb

* complement of d in the 1.2 V domain
xinvp db d vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; small load, only the db pull-down gate
xinvn db d vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1     ; about half the PMOS drive, as in the kit cells

* pull-downs from the 1.2 V domain
xset sw d vss vss sg13_hv_nmos w=4u l=0.45u ng=2        ; sized at ss, -40 C, 1.08 V gate drive
xreset swb db vss vss sg13_hv_nmos w=4u l=0.45u ng=2    ; same as the set side

* Keep the cross-coupled loads weak. The rising output then trails the falling one, so the
* switch that turns on conducts before the other lets go.
xloadsw sw swb vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1     ; rise trails the fall by 0.5 ns at slow
xloadswb swb sw vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1    ; same as the sw side

.ends isa_driver

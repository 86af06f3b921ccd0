# Design failures

Each entry is a failure met while the first cut was designed and simulated, with its cause and the fix that went in. The figures in these notes come from scratch runs during design, which are not recorded. The recorded figures are in runs/.

## Unit source overdrive too high at the slow corner

The planned unit of W 1.2 um and L 5.4 um sat at Vov 0.467 V at ss and -40 C, above the 0.40 V that the mismatch budget assumes. Its aspect ratio was too small for 0.977 uA there. The unit is now W 1.4 um and L 4.65 um, the same 6.5 um^2, which gives 0.399 V at the slow corner.

## Switch drop at a low output voltage

With the switch bulk at vdd, the body effect raises |Vtp| to about 1.28 V at a 1.0 V output, so a switch with its gate at 0 V conducts only once c is about 1.45 V. The planned drop of 0.05 V holds only near the 1.8 V compliance point, where the switch was sized (0.035 to 0.038 V over the corners). At 1.0 V out, c sits 0.42 to 0.48 V above iout. The cascode keeps its saturation there, so the bulk stays at vdd as planned, and the cascode headroom is taken with c near 1.45 V.

## Static sweeps slowed by latch flips

The dnl bench first stepped the code with a .dc sweep on the default solver. Every step that flips a driver latch stopped Newton and fell back to gmin stepping, at 2.5 CPU minutes a run. KLU halved that. At -40 C the operating points at nonzero codes then failed both gmin and source stepping, which a 1 TOhm shunt on every node (`rshunt`, about 1 pA on iout) cured. The bench was still past its first budget of 30 s, which was planned again at 2 min once the extracted array was timed (doc/benches.md), and the sweep was later rebuilt as one operating point a code (Newton from the previous code ran into NaN, below).

## Code arithmetic in bench sources

`floor` on exact integers in the B-sources that turn the sweep step into a code mapped one step to 1007 instead of 1008. The same slip gave one false error at code 1023 in the code walk, whose codes come from `.csparam` values. Half-code offsets before `floor` fixed the first, rounding fixed the second, and both decks now check every code they decode.

## Whole-circuit runs dominated by matrix factoring

The func, carry, power and walk decks took 7 to 13.5 CPU minutes a run, three quarters of it factoring the matrix in the default sparse solver. `.option klu` in these decks cut the time 8 to 9 times with identical figures. KLU stays out of the global options because it breaks .noise.

## Verilated library name

vlnggen lost `--top-module`, because ngspice takes it as an option of its own, and named the library `.so` when the sources end in `.sv`. The option is dropped, since the top module is unambiguous, and the Makefile renames the library.

## Threshold replica in the carry bench

The carry bench's |Vtp| replica failed to measure, because its nodes were not saved in the operating point. They are now saved.

## Finger-by-finger array netlist too slow

Magic extracts one device for each gate finger, 1,260 in the array against 126 in the schematic, plus 740 dummy fingers. One dnl run at the slow corner on that netlist had spent over 6 CPU minutes, three and a half times the schematic's whole run, and was still in gmin stepping when it was stopped. layout/merge_fingers.py now merges each device's fingers back into one instance with the summed junctions, keeps every extracted capacitor, and drops the dummies, whose terminals all sit on vdd. signoff's extracted key then takes that netlist, and the dnl run takes about the schematic's time.

## Array bench with a ground the array does not have

The array's matching bench passed a ground to isa_unary_array, whose only body is vdd, and every run stopped on too many subcircuit parameters. The extra node was dropped.

## Missing-vddd detector too slow on a fast ramp

On a 1 us vdd ramp with vddd at 0, the detector's pull-up to vdd was too weak to follow, and hold stayed low until vdd reached about 1.2 V. The latches had by then taken random states, and the peak output before the first valid code was three times the settled code-0 current. isa_bias now has follow and settle capacitors on the detector, so hold rises with vdd from the start of the ramp.

## Latch node pulled up on a fast ramp

With hold high, one latch node of each driver sat near a fifth of vdd and jumped to vdd within about 60 ns on the 1 us ramp, which put about 0.9 uA into iout for that time. The node had nothing tying it to vdd as vdd rose. isa_driver now has tracking capacitors (cap_cmim, 4 um by 4 um) from vdd to both latch nodes, which hold the two sides together until hold has taken over. They were later taken out for their switching power (Tracking capacitors dominating the switching power, below).

## Power-up run stalled at the slow corner

A power-up run at the slow corner with one mismatch sample stopped on a timestep too small at iref. The bench reference was full from the start of the ramp, so the bias loop tried to start at a vdd too low for its cascodes. The bench reference now comes up with vdd between about 2.6 and 2.8 V, as a reference block on vdd would, and the run completes.

## Newton from the previous code ran into NaN

With the KLU and shunt fixes in, the dnl bench still fell back to gmin stepping at every code of its .dc sweep. Each point first spent 100 Newton iterations from the previous code's solution and 100 more in the operating point's own first attempt, and only then did dynamic gmin stepping solve it from zero. With the stepping turned off, Newton from the code-0 solution to code 16 ended with NaN on every node, which no further iteration recovers. Visiting the codes so that each step flips one latch let 48 of the 128 points converge from the previous one, but the other 80 still paid for the failed attempt. Starting spice3 gmin stepping from the previous solution failed into source stepping and ngspice's transient fallback, and source stepping alone did the same. The bench now solves one operating point per code with noopiter, which goes straight to gmin stepping from zero. At the slow corner on one core the 128 codes took 97 s of CPU against 238 s, with the same figures and currents within 3e-7 LSB.

## Logic outputs late at the slow corner

The first routed run of isa_logic missed setup by 21 ps at the slow corner. Its outputs were held to 1 ns after the clock edge, while the clock tree alone takes about 0.45 ns of the path from the clock pin, and the 1 ns of the settling plan counts from the flip-flops. The output delay now allows 2 ns after the clock pin, so the second nanosecond covers the clock tree, and setup is met.

## Replica halves named by position

The two halves of the reference replica are alike to LVS, so the first extraction of the array named the node between each half's source and cascode by its position, and layout/merge_fingers.py could not match them to the schematic's r1 and r2. Labels r1 and r2 on Metal2 over each half's node now name them, and the merge keeps both halves.

## Gate sources refused in the gradient copies

make gradient first put a voltage source between vbp and the gate of each source device in its copies of the merged array netlist. signoff takes nothing but the kit's devices, resistors and capacitors into an extracted netlist, so every run stopped before it was simulated. Each copy now scales the multiplier m of a source device by 1 - (gm/Id) dVt, the first-order current change of a threshold shift dVt, with gm/Id of one unit finger taken by layout/gradient.py from its own operating point at the typical corner.

## Bowl gradient favoured the row-by-row order

The first gradient record of the array with its binary cells and replica drawn, from make gradient at commit 2639c1c, gave an INL of 0.030 LSB under the bowl with the drawn order against 0.016 LSB with a row-by-row order of the same slots. The drawn order alternated inner and outer pairs by their distance counted in slots, but a slot is about twelve times wider than it is tall, so the bowl is a function of the column alone and its error built up along the code. The pairs are now taken one from each column distance in turn, in the sequence of distances that keeps the running sum of a bowl's error nearest the endpoint line. runs/gradient.txt holds the record of the new order.

## Slow tail on the bias lines after a large code step

make agreement, run again on the array with its binary cells and replica drawn, put the func bench's current at code 1023 0.185 LSB under the static operating point, against the record's 0.05 LSB. The schematic array had been within it. Each cell's cascode drain, the common node of its switch pair, sits 19 mV higher when the pair conducts into iout than into the dump, since the switch's Vsg follows its drain. On a step from code 0 to 1023 that step reached vbp through 26 fF where the output tracks crossed the gate lines, reached iref through 9.7 fF beside the iref track, and kicked vbc by about 1.1 mV through 94 fF of wiring and the cascodes' gate-drain capacitance. vbc passed its kick on to vbp through 394 fF of adjacent ties and through the cells' source nodes. vbp recovers with the replica's gm over a few hundred nanoseconds, and the output follows vbp at about 4.2e-3 LSB per uV. Each slot's gate lines now come from ties beside it, joined along the top ring row, vdd shields run on both sides of the output tracks, and vbc's decoupling went from 2.4 to about 7.1 pF. In the scratch runs of the fix, step_tail_lsb fell from 0.105 to 0.015 LSB at the slow corner and from 0.112 to 0.018 LSB at the fast corner, and make agreement's figure from 0.185 to 0.041 LSB. The 1 um steering switches that came next (Tracking capacitors dominating the switching power, below) raised the drain step, and a scratch agreement run gave 0.054 LSB. vbc's decoupling is now about 14 pF, which gave 0.039 LSB in a scratch run, and bias_start at the fast corner went from 5.7 to 6.6 us. Adding about 5 pF on vbp as well took a further 0.003 LSB off, and was left out so that the standby edges keep their timing.

## Shielded ties beside parallel gate lines

Moving the ties to the channel's end and shielding them cut the output tracks' coupling to vbp to 0.3 fF, but vbc still coupled 250 fF to vbp, because each slot's vbc line ran 3.1 um beside its vbp line across the whole slot and the spines added about 23 fF. The vbc tie now stands at the left end of the slot's own channel, so the vbc line is about 7 um long.

## Via on a tie without a line

The array's DRC failed at nine places at the left edge (V4.c1), where the left channel's vbc tie had a Via4 in every row but only the top row has a vbc line there. The tie now has a Via4 only on the spine.

## Output lifted by a fast disable edge

Opening the strap on a 1 ns edge raised the output by 20 %, 203 LSB, while the cells turned off. Each cell's source sits near the edge of saturation, so its drain node follows a fast step on vbp through about 130 fF of gate-drain capacitance a cell, and the cascode passes that charge into iout. In the same run the current that closes the strap, then taken from the copy's sink, kicked ncopy by 50 mV through its gate charge. The closing current now has a mirror of its own, the internal enable falls over tens of nanoseconds so that the pull-up's current on vbp grows from zero, and the strap opens behind the pull-up.

## Pull-up kick behind the opening strap

With the pull-up on vbp waiting for the strap to open, its turn-on kicked the output up by 36 LSB while the opening strap had taken it only 38 LSB below its value before the disable. The same slow enable now drives both the pull-up and the strap.

## Dark time at the fast corner with a 10 um pull-up

dis_dark_ns was 201 ns at the fast corner with a pull-up 10 um wide. Once vbp is near vdd, the cells' drain nodes discharge through cascodes and output switches in subthreshold, which takes about 115 ns from 8 LSB to 1 LSB at 95 C. The pull-up is now 20 um wide, and the fast corner meets the row with a thin margin (runs/standby.txt).

## Enable overshoot from the copy following iref

After a 1 ms standby the enable overshot by 2.9 LSB at the slow corner. Closing the strap lets the charge of vbp lift iref for about 3 us. The copy followed it, vbc rose by 0.55 V, and each cell's source node fell back into iout as vbc returned. The copy's gate is now held while the enable timer runs.

## Enable overshoot from the cells' source nodes

With the copy held, the overshoot was still 1.0 LSB. During a 1 ms standby the cells' source nodes sink from 2.44 V to about 1.98 V at the slow corner. Charging them again as the cells turn on kicks vbc by about 20 mV through the cascodes' gate capacitance, and vbp by about 0.2 mV through the array's 394 fF from vbc. The cells now land about 3 % low while the timer runs and are then released, and the last step overshoots by about 1 % of itself (en_peak_lsb in runs/standby.txt).

## Landing too deep for its last step

The first landings sat 6 % and 8 % under the code, and the step from there to the code overshot 0.65 and 0.89 LSB at the slow corner, about 1 % of the step each time. The overshoot scales with the step, so the landing diode was made longer, 0.3 by 3 um, which lands about 3 % low and gives 0.32 LSB.

## Kick capacitor on enable

To shorten the dark time at the fast corner, a MIM from a fast inverter of dis to enable dropped enable towards the pull-up's threshold at once. The output then rose 48 LSB at the slow corner and 114 LSB at the fast corner as it turned off, since the pull-up's current no longer grew from zero. The capacitor was taken out again, and the dark time at the fast corner stays at 195 ns.

## Landing current kicked the held gate

A landing current mirrored from the held gate and switched at its source kicked the held gate by 36 mV through its gate-source capacitance. The landing device is now a small diode on iref itself.

## Timestep too small at iref on release

ngspice stopped with a timestep too small at iref when the held gate was released while the landing still lifted iref. The timer now has two thresholds, so the hold ends about 1 V of timer after the landing, once iref has settled.

## Output lit after the brownout trip

Once the sense device was resized to trip at 0.83 to 0.97 V of vddd, a 1 ms fall at the typical corner left the output near 250 uA from the moment hold rose, at 0.884 V, until vddd reached 0.829 V, 46 us later. At the new trip the drivers' set devices are still on and pull sw low while hold pulls swb low, so both switches of every cell conduct. The old trip near 0.7 V hid this, because the set devices were then nearly off. isa_bias now lifts vbp through a current-limited pull-up and opens the strap while vddd is missing, as standby does, and in the scratch runs of this fix the output was dark within 0.72 us of the trip at worst over the four corners.

## Step collapse while the detector turns over on a slow ramp

On the 1 ms vddd ramps of the brownout bench, ngspice stopped with a timestep too small at iref while the detector turned over, on the rise at the typical and the slow corner and on one fall at the slow corner. The old sense device did the same at its own release near 0.7 V. So did the circuit without the brownout lift, without the drivers or without the switches, with the power-up bench's reference, and with KLU or the default solver. It ran through on the schematic array, without the array's extracted capacitors, and at a reltol of 1e-5 or a trtol of 1. The brownout bench runs at reltol 1e-5.

## Power-up runs stopped by the brownout lift

The first brownout lift took its gate from hold through a weak inverter, as standby takes enable from dis. The power-up bench then stopped with the same step collapse in its 1 ms vdd-first case in 7 of 12 runs over the four corners and three samples. Without the lift all 12 ran through. With the lift's gates on present they ran through too, but present's extra load to vdd raised the peak on the 1 us vdd-first ramp at the latch corner from 0.955 to 0.972 LSB. The lift now has an inverter of its own from missing, which runs all 12 through. The clean-clone CI run at commit 5cd4e68 then read 0.957 LSB on that ramp.

## Short disable locked the output dark

A 300 ns disable at code 1023 left the output under 15 LSB 25 us after dis fell at the fast corner. While the strap opened, the pull-up on vbp lifted iref to about 3.3 V, and the copy followed it. The timer was already charged when enable returned, so the copy hold caught the copy's gate there. The closing current and the timer's discharge current were mirrored from that held gate and stopped, vbc rose past 3 V, the replica's cascode turned off and the reference pulled iref to 0.1 V. Every request for standby is now stretched to about 1 us after it ends, so the copy has settled on iref before it is held, and neither current is mirrored from the held gate.

## Enable skipped on a return from brownout

After a 1 ms vddd rise at code 1023 the output peaked 0.83 LSB over its final current at the latch corner, since the timer, the copy hold and the landing acted on dis alone. A lost vddd now asks for standby as dis does, and the return runs the whole sequence.

## Operating point lost with a stretch resting at vdd

The first stretch was charged by a weak current and rested at vdd in normal operation, and a second version took that current from iref. With the benches' ideal reference both made ngspice's gmin and source stepping fail at the latch corner, and the transient operating point failed in the brownout bench. Under a large gmin the weak node sat near vss, so the circuit stood in standby, and it jumped to normal operation as gmin fell. The stretch is now charged at once on a request and drained by a weak current, so it rests at vss, where gmin pulls it too.

## Timestep too small at iref after the 1 ms disable

With the closing current mirrored from iref, and again with the timer's current mirrored from iref and the closing current from two long devices, the standby bench stopped with a timestep too small at iref as the strap closed after the 1 ms disable, at the slow and the fast corner. A pull-down that snapped the stretch to vss once it passed its threshold made the stop come earlier, at the end of a 300 ns disable. The standby bench now runs at reltol 1e-5, as the powerup and brownout benches do.

## Stretch and closing current from long devices

With the stretch drained and the strap closed by currents from two long devices, a 20 ns disable overshot by 53.7 LSB on its return at the fast corner, and dis_peak_lsb rose from 0.60 to 0.82 LSB there. The long devices gave about 6 uA at that corner, so the stretch ended 0.33 us after dis fell, before the copy had settled, and the stronger closing current held the strap closed longer while vbp was lifted. One unit finger now copies iref for the closing current, the timer and the stretch. The stretch then waits while the opening strap lifts iref, and the three currents keep the reference's spread.

## Open dis at power-up, vddd first

With dis open, every driver input high and vddd up before a 1 us vdd ramp, the output peaked at 5.9 to 14 LSB. A follow capacitor from vdd to dis now holds dis, standby and vbp at vdd from the first instant of the ramp, and the peak did not move (13.94 LSB at the latch corner, with vbp within 2 mV of vdd throughout). The peak is displacement current: every cell steers to iout, since the latches follow their inputs, and the n-well junctions and gate overlaps of the cells' internal nodes and switches charge from vdd at 3.6 V/us into iout. Standby turned the cells' sources off but could not steer the switches, so the drivers are now parked at the dump in standby (below).

## Slow operating points with the stretch set through a gate of both requests

In the first CI run of the stretched sequence, each run of the dnl bench took about 18 minutes against under 2 before, because every code's operating point starts gmin stepping from zero. The stretch was set through a gate of dis and missing and the standby gate took that gate's output too, both low with every node at zero, so the bias sat in standby through most of the gmin ladder and flipped late. The stretch is now set from inverters of dis and missing, which are high at zero, and standby follows the stretch alone. In a scratch timing of one slow-corner dnl run, the operating points then came as fast as with the sequence before this one.

## Parked switches kicked at power-up

The drivers now park every switch at the dump while standby is high. In the first version run was an inverter of standby. With dis open and a 1 us vdd ramp after vddd, standby fell at about 0.8 V of vdd before the stretch was set, run rose and opened the drivers' pull-downs, and once standby returned the park pulled every sw from about 0.6 of vdd to vdd within 8 ns. The overlaps of the output switches carried 4.4 uA of that edge into iout at the latch corner. run is now low while dis or standby is high, and dis follows vdd from the first instant of a ramp.

## Weak park and the rise while turning off

With a weak park device on swb (W 0.3 um, L 10 um) and a weak pull-up on sw, the open-dis power-up peaked at 0.61 LSB at the latch corner, but a disable then raised the output 2.54 LSB above its code at the fast corner. The swb load held swb up against the weak park device while the pull-up on sw turned the output switch off, so both switches of a cell were off and its drain charged up before the dump opened. The park device on swb now outdrives the load, and sw has no pull-up of its own, so sw rises through its load only once swb has fallen and the dump conducts first. The power-up peak rose to 0.63 LSB.

## Pull-downs opened at once

With run driven by a strong gate, the drivers' pull-downs opened within about 2 ns of dis rising. Their channel charge pulled each set device's source and every sw about 40 mV below vss, the output switches conducted harder and the cells' drains discharged into iout, so the output rose 4.6 LSB above its code before it fell, at the fast corner. park now rises at once and run falls over about 70 ns through a weak pull-down, so the dump conducts first and the pull-downs let go slowly. The rise became 0.28 LSB there and the output was dark within 49 ns.

## Output switches coupling a vdd ramp into iout

With the switches parked, the open-dis power-up still peaked at 1.09 uA at the latch corner. The drain junctions of the 67 output switches sit in n-wells at vdd and carried about 0.42 uA into iout throughout the 3.6 V/us ramp, and the rest came from their gate overlaps as the latches turned over. Both scale with the switch width, so the switches are now 3 um wide instead of 6 um, which halved the peak. The full-scale shift from 0.5 to 1.8 V of output stayed at 0.0044 LSB at the slow corner.

## Enable released during a slow vdd ramp

Under the planted pull-down on dis, the dis_open bench's 100 us and 1 ms power-up cases stopped with a timestep too small at iref at the slow corner. dis followed vdd through its capacitor and was then pulled low at about 0.7 V of vdd, the stretch drained on the few nanoamperes that the bench's 100 MOhm leaves on iref, and the sequence closed the strap at 1.4 V of vdd with iref near 0.6 V. A plain inverter and a Schmitt trigger on the stretch both stopped there, and so did a run at reltol 1e-4. The power-up cases now run in a deck of their own, so the fault's row no longer depends on them, and the case stays open in signoff/pending.

## Brownout rise without an operating point

In the first clean-clone CI run with the parked drivers, the brownout bench's rise case lost its operating point at the slow corner. With vddd at 0 from the start, dynamic and true gmin stepping and source stepping all failed, and the transient fallback stopped at dis. Taking park and run off the drivers, or widening the switches again, did not bring the operating point back in scratch runs. The rise case now starts at the full vddd of the falls, drops it to 0 over 1 us and holds it there for 20 us before the 1 ms rise, and its peak is taken from the last sample with vddd at 0.


## Operating points slowed by the drivers' latches

The clean-clone CI run at commit 12d02ac took 82 minutes on 8 cores, most of it in the dnl bench, whose 30 runs each spent about 11 CPU minutes at the slow corner where a record had once measured 106 s. Each code's operating point took about 500 Newton iterations of dynamic gmin stepping, about 5 s. With the drivers swapped for ideal gate sources in a scratch copy the same points took 1.4 s, so most of the iterations go to the 67 latches, whose weak loads only take over once gmin has fallen below their currents. Stepping gmin down by 3 in place of 10 (`gminfactor=3`) fails fewer steps and halved the bench with the same boundary DNL to six digits. The compliance and tc benches still ran the default sparse solver with a first Newton attempt from nothing, at minutes an operating point, and now run KLU from gmin stepping as the dnl bench does, 16 s and 34 s a run at the slow corner in place of 331 s and 499 s.

## Tracking capacitors dominating the switching power

With the code alternating 0 and 1023 at 50 MHz at the typical corner, each driver line took about 39.5 uW of switching power, against the 25 uW that leaves room for the modulation channel. The two 25 fF tracking capacitors from vdd to the latch nodes, which held both nodes together on a vdd ramp, took about 14 uW of it, since each swings the whole of vdd on every edge. Without them the 3 um steering switches let the power-up peak reach 1.24 LSB at the latch corner, because sw jumps to vdd once the loads turn on near 0.9 V and the switches' overlaps carry that edge into iout. The switches are now 1 um wide, which shrinks both that charge and the gate load, and in the scratch runs of the change a line took 19.2 uW and the power-up peak at the latch corner fell from 0.68 to 0.48 LSB. At the fast corner, with vddd up before vdd at code 0, the peak was then 0.93 LSB on the 1 us ramp. The reset pull-down sat behind a device on run, which is low until the bias is up, so swb floated above sw until about 0.7 V of vdd and the output switches carried the cells' junction charge into iout. The reset side only ever pulls toward the dump, so it lost its device on run, and holds swb low from the start of the ramp. The scratch run after the change gave 0.28 LSB at the fast corner.

## Output peak when the reference arrives after the supplies

With vdd and vddd ramped and no reference, the standby of the power-up charges the enable timer, and nothing discharges it until iref arrives. The timer then holds the copy's gate low, so the output reaches its code on a low vbc, and once the timer falls past its threshold several microseconds later vbc climbs and the output peaks above its code. It settles later than the 10 us that bias_start allows. The bias_start bench starts instead from an operating point in which gmin leaves the timer empty and vbc near vdd, a state that a power-up never reaches, and there too the output rises far above its code before it settles. Its post script reads only the time to settle, so neither peak was seen. The datasheet now requires the reference to come up with vdd. No circuit fix has gone in, and the case stays open in signoff/pending beside dis_late_release, whose fix, an enable sequence that waits for the reference, would serve both.

Design review
=============

The plan was reviewed before any circuit was designed, by reading alone, and a second review of the plan added one case (S1). The plan beyond the specification was reviewed by reading once every row was met, which added R21 to R24. Each row below gives the failing case that the review showed, its severity, the fix that went into the plan or the design, the test or run that covers it, and what that run gave. A row whose part is not built yet says so and names the work that brings it. Figures name the run that made them and are filled in from the records under runs/ by doc/results.py, through doc/figures.rst. The sign-off run is |signoff run|, whose figures are recorded in runs/signoff/.

.. include:: figures.rst

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 20 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - A single 67-bit output vector of the d_cosim wrapper comes out wrong, since vlnggen cannot pass a port wider than 32 bits.
     - Serious
     - One 12-bit input vector and outputs of at most 32 bits, in the order of the generated headers, which benches/stimulus.py reads.
     - The walk bench steps codes 1, 2, 4 to 512 and 1023 through the logic and buffers and checks all 67 driver inputs at each step (row code_walk).
     - walk_errors |walk typ walk_errors| at typical in the sign-off run. In a scratch copy, not recorded, two logic outputs swapped gave errors, so the check sees a port-order slip.
   * - R2
     - The switch had no dump node, so code 0 would shut every cell off instead of steering it.
     - Serious
     - isa_switch has a vss port for the dump drain.
     - The zero bench prints the vdd current at code 0.
     - idd_ma |zero slow_temp_95 idd_ma| mA slow, |zero typ_temp_95 idd_ma| mA typical and |zero fast_temp_95 idd_ma| mA fast, at 95 C in the sign-off run.
   * - R3
     - "The last time the output leaves the band" gives no answer for a step that enters once, and a wrong one for a dip that re-enters.
     - Serious
     - Settling runs to the last instant outside the band around the mean of the last 5 ns, and a trace still outside at the end has no figure.
     - tests/test_settling.py with a 3 ns first-order step (2.08 ns expected), a dip re-entering at 12 ns, both directions and a trace that never settles.
     - All pass in pytest.
   * - R4
     - The model's current had the wrong sign.
     - Serious
     - I(out) <+ -on x (I0 - G0 x (V(out) - V0)) with I0 and G0 positive.
     - tests/test_model.py runs the compiled model/isa_cell.va alone with every cell on into the load and checks the sign and size of its current, and fails on a model compiled with the sign or G0 reversed.
     - Passes in pytest. The model's INL agrees with the transistors' within |worst model_agreement| LSB at 32 codes in the sign-off run (row model_agreement).
   * - R5
     - Two decks at one seed do not draw the same devices.
     - Serious
     - The model bench takes cell data and transistor INL from one run of one deck.
     - fs_check of the model bench, which reads each cell's current and conductance from the core's own devices in the same deck and run.
     - fs_check is |model slow_sample_1 fs_check| at the slow corner and |model fast_sample_1 fs_check| at the fast corner, first mismatch sample of the sign-off run, against 1e-4.
   * - R6
     - Low codes reached from code 0 cannot settle in a short slot.
     - Serious
     - Code 0 is read from the settled reset, codes are visited from the top down and codes 3, 2 and 1 get 200 ns.
     - make agreement compares the func bench's currents with static operating points at the same codes.
     - From |agreement run| (runs/agreement.txt) at the typical corner, codes 1 to 32 agree within the record's 0.05 LSB. The worst difference is |agreement agreement_lsb| LSB, at code 1023, which the func bench reads low because of the bias lines' slow recovery from the step out of code 0 on the extracted array (doc/failures.md). That is past 0.05 LSB and stands in signoff/pending.
   * - R7
     - A fault planted in the array's schematic vanishes once the array is extracted.
     - Serious
     - Circuit faults go into blocks that stay schematic and the layout fault patches the layout script. Once a block is drawn, its circuit fault patches its layout script too (R23).
     - Each planted fault run by signoff.
     - The vbc sink left at the kit's minimum length (tests/faults/vbc_sink_length.patch) is caught by compliance at the slow corner in signoff's faults check of the sign-off run, and the gate strap fault fails LVS in the array's sign-off of the same run. The binary-swap fault (tests/faults/binary_swap.patch) and the decoder fault (tests/faults/decoder_late.patch) are caught by model_monotonic and logic_bench in signoff's faults check of the sign-off run.
   * - R8
     - With gates swinging 0 to vdd, a crossing at vdd/2 leaves both switches off and c flies up.
     - Serious
     - The driver's weak latch loads let the rising edge trail the falling one, by about 1.5 ns at the slow corner, so the switch that turns on conducts before the other lets go.
     - The carry bench at the slow corner (rows switch_overlap and cascode_excursion).
     - both_off_ns |carry slow both_off_ns| and c_excursion_v |carry slow c_excursion_v| V in the sign-off run.
   * - R9
     - The power row could not see the logic, which draws nothing in d_cosim.
     - Minor
     - The row takes vdd and vddd of the transistor circuit, and the flow's logic power is added in the datasheet.
     - The power bench with the code alternating 0 and 1023 every clock.
     - power_mw |power typ power_mw| at typical in the sign-off run, and the flow reports |flow typ logic_power_mw| mW for the logic at its worse corner.
   * - R10
     - Bridge defaults of 1 ns would eat the settling budget.
     - Minor
     - Bridges get 0.1 ns edges and 1 ps delay.
     - The carry bench prints the delay from the clock edge to the first driver input.
     - clock_to_driver_ns |carry slow clock_to_driver_ns| at the slow corner in the sign-off run.
   * - R11
     - With vdd up before vddd every latch state is undefined.
     - Minor
     - isa_bias drives hold to vdd while vddd is missing, and each driver holds swb low while hold is high (R17).
     - The powerup bench and its row powerup_peak_lsb.
     - See R17.
   * - R12
     - Budgets left out the layout checks, the faults, device stress at 3.6 V and the reference shunt.
     - Minor
     - The CI estimate counts them, the datasheet states the stress and the shunt is 100 MOhm.
     - The whole CI run's time and the benches' times in doc/benches.md.
     - The shunt is 100 MOhm in every bench. doc/datasheet.md states the device stress at 3.6 V, from the circuit and not from a bench. The whole CI run took |ci wall| on 8 cores.
   * - R13
     - The CI time had no margin on a two-core machine.
     - Serious
     - The dnl bench runs 128 codes, power has its own bench, func slots are 40 ns, and a bench past 1.25 times its budget is shortened.
     - Each bench's CPU time at the slow corner and the whole run's time in doc/benches.md.
     - Every code step of the dnl bench flips driver latches, so its first budget of 30 s could not hold. Its budget was planned again at 2 min a run with the extracted array (R16), and with one operating point a code and gmin stepping from the start a run takes |times dnl cpu_s| s of CPU at the slow corner (runs/bench_times.csv). The whole CI run took |ci wall| on 8 cores.
   * - R14
     - The planned unit ran near Vov 0.33 V when cold, where the stretch INL row fails.
     - Serious
     - Vov is pinned at 0.40 V at the slow corner with 6.5 um^2 a unit.
     - The dnl bench prints unit_vov_v at each corner.
     - |dnl slow_sample_1 unit_vov_v| V slow, |dnl typ_sample_1 unit_vov_v| V typical and |dnl fast_sample_1 unit_vov_v| V fast, first mismatch sample of the sign-off run. Over 200 draws a corner the yield bench finds a share of |worst model_inl_stretch| within 0.5 LSB (stretch row model_inl_stretch) at the worst corner.
   * - R15
     - A 0.05 LSB movement test accepts a slow exponential tail, and a code 0 read too early carries 0.67 LSB.
     - Serious
     - A slot counts only when its last 5 ns slope times the load's time constant is below 0.05 LSB, and code 0 is read after 1 us of reset.
     - tests/test_settling.py with a 46 ns tail leaving 0.4 LSB and a 45 fC / t decay, and the func bench at the fast corner after 1 us and 1.5 us of reset.
     - Both tails are rejected in pytest. Code 0 reads |reset 1us code_0_lsb| LSB and code 1 |reset 1us code_1_lsb| LSB after 1 us of reset, and |reset 1.5us code_0_lsb| LSB and |reset 1.5us code_1_lsb| LSB after 1.5 us (runs/reset_fast.txt).
   * - S1
     - The func bench dropped a slot that had not settled, so a code 15 tail left 0.6 LSB wrong at the slow corner would pass the row on the other codes.
     - Serious
     - Every listed slot is mandatory, and a slot that fails the slope test leaves the run with no code_error_lsb, so the row fails.
     - tests/test_post.py runs that case through benches/func_post.py.
     - No code_error_lsb comes out and the slot is named, in pytest.
   * - R16
     - Magic extracts one device for each gate finger, so the extracted array slows every bench that holds it past the CI budget.
     - Serious
     - layout/merge_fingers.py merges each device's fingers into one instance and keeps every extracted capacitor, and signoff's extracted key takes that netlist after matching it to the schematic. The dnl budget was planned again at 2 min a run, and the sweep was rebuilt as one operating point a code to stay within it.
     - One extracted dnl run at the slow corner, timed before the array's key went in, and each bench's CPU time and the whole CI time in doc/benches.md.
     - On Magic's own netlist a dnl run at the slow corner was still in gmin stepping, several times past the schematic's time, when it was stopped in a scratch run that is not recorded. The bench times with the merged netlist and the whole CI run's time are in doc/benches.md.
   * - R17
     - With vddd at 0 and vdd ramping over 1 ms, an asymmetric latch decides in weak inversion near 0.4 V, where its mismatch outweighs the asymmetry, so some drivers would power up with a 16 LSB cell on.
     - Serious
     - isa_bias drives hold to vdd while vddd is missing, and each isa_driver holds swb low while hold is high, so every latch settles on the dump side and stays symmetric in normal operation.
     - The powerup bench ramps vdd from 0 with vddd at 0 over 1 us, 100 us and 1 ms, then brings vddd up at code 0, and runs the other order too, with 3 fixed-seed mismatch samples at each corner of the row powerup_peak_lsb.
     - The worst peak above the settled code-0 current is |worst powerup_peak_lsb| LSB over every ramp, order, sample and corner of the sign-off run, and every latch ends on the dump side. The run logs show the largest peaks on the 1 us ramps (|powerup ramp_1us peak_lsb| LSB), where the out-side switch gates rise with vdd and couple into iout, against |powerup ramp_100us peak_lsb| LSB on the 100 us ramps and |powerup ramp_1ms peak_lsb| LSB on the 1 ms ramps.
   * - R18
     - No locked corner pairs vddd at 1.08 V with vdd at 3.6 V at -40 C, the latch's hardest flip.
     - Serious
     - The power-up hold of R17 keeps the latch loads equal. signoff/isacarry.toml adds the corner latch at sf, and the func bench runs there as the row latch_flip.
     - The row latch_flip, and the zero, compliance and carry benches at each of the crossings in runs/crossings.txt.
     - latch_flip is |worst latch_flip| LSB in the sign-off run. Every latch held at |crossings held| of |crossings count| crossings, with the 511 to 512 step between |crossings lowest step_lsb| and |crossings highest step_lsb| LSB, c_excursion_v at most |crossings highest c_excursion_v| V and both_off_ns at most |crossings highest both_off_ns|, from |crossings run|.
   * - R19
     - With capacitance-only extraction and no spatial mismatch term the array's row cannot see the placement, and the array holds no N+ area outside a well for LU.b.
     - Serious
     - The array's row is described as the extracted array's matching. A common-centroid order cancels a linear gradient pair by pair, the vdd and vbp straps are sized for a drop under 0.2 mV, and layout/rules.py measures LU.b and the wide-metal spacing on the GDS. A gradient still leaves a small error, which make gradient measures.
     - The drop that make gds prints, tests/test_rules.py, and the rule script on the array in CI.
     - make gds printed a worst vdd drop of |gds array vdd_drop_mv| mV from the pin to a source contact in the sign-off run, and vbp carries no DC current. The rule script finds each planted violation in pytest, and on the array it reports that no N+ area lies outside a well and that every wide-metal rule is met. unary_matching is in the README's results table. Under a linear gradient of 2 mV/mm in x the drawn order leaves |gradient x drawn inl_boundary_lsb| LSB of INL at the boundaries, against |gradient x raster inl_boundary_lsb| LSB for a row-by-row order, and under one in y |gradient y drawn inl_boundary_lsb| LSB against |gradient y raster inl_boundary_lsb| LSB, from |gradient run| (runs/gradient.txt).
   * - R20
     - A layout fault whose build runs the array's sign-off fails inside the build and never counts as caught.
     - Serious
     - make gds only writes the GDS, and the fault in signoff/array.toml names fails = "lvs:isa_unary_array".
     - signoff's faults check on signoff/array.toml.
     - The gate strap fault was caught by LVS in the array's sign-off of |signoff run|.
   * - R21
     - A standby that lifts vbc to vdd turns off every cascode, the reference's own too, so the mirror's loop is open at enable. At ss, -40 C and 3.0 V from code 1023, vbp then overshoots by about 45 mV and the cells come back about 24 % high, near 250 LSB, for about 0.5 us.
     - Serious
     - Standby turns off the cells alone. A PMOS switch takes the strap's place and a pull-up lifts the cells' vbp line, while the reference, the half-current copy and the vbc branch keep running. On enable the switch's gate falls over microseconds, so the output rises to its code from below. While a timer runs after the enable, the copy's gate is held and the cells land about 3 % low, which keeps small what vbp's charge in iref and the recharging of the cells' source nodes add to the output (doc/failures.md).
     - en_peak_lsb after a 1 ms standby at codes 16 and 1023, at the slow and fast corners.
     - From |standby run| (runs/standby.txt), the overshoot is |standby slow code 1023 en_peak_lsb| LSB at code 1023 and |standby slow code 16 en_peak_lsb| LSB at code 16 at the slow corner, and |standby fast code 1023 en_peak_lsb| LSB and |standby fast code 16 en_peak_lsb| LSB at the fast corner, against 0.5 LSB. The output settles within 0.5 LSB of its code in |standby slow en_settle_us| us at the slow corner and |standby fast en_settle_us| us at the fast corner.
   * - R22
     - benches/model.py reads each cell's current from the switch device inside the core. Once isa_switch is drawn, signoff simulates its extraction, whose devices are named otherwise, so all 67 reads fail and model_agreement cannot be judged. A unit's Vov read from a device inside a drawn block fails the same way.
     - Serious
     - Each cell's current is taken as iout with that cell alone steered there, less iout with every cell on the dump, in the same deck and draw, and the run is timed before the blocks' layout keys go in. The unit's Vov comes from a replica in the bench, as in the dnl bench.
     - model_agreement in the sign-off run with the switches drawn.
     - Not built yet. The step that draws the bias, the drivers and the switches brings it.
   * - R23
     - A circuit fault patches a block's schematic. Once the block is drawn, signoff simulates its extraction and never the patched schematic, so the binary swap leaves codes 1 and 2 in order, the short vbc sink leaves compliance near 0.005 LSB, and both faults escape.
     - Serious
     - A circuit fault patches the schematic and the block's layout script together, so that LVS still matches and the extraction carries the slip, and its build redraws and re-extracts the block. The binary-swap fault patches the array's layout script and cells/isa_binary.sp together, with make gds merged as its build. The vbc sink fault stays on cells/isa_bias.sp, which is still simulated as a schematic, until the bias is drawn.
     - signoff's faults check on signoff/isacarry.toml, in which the binary-swap fault must fail model_monotonic on the extracted array.
     - The binary-swap fault, built by make gds merged, was caught by model_monotonic on the extracted array in signoff's faults check of |signoff run|, where every model draw came out non-monotonic. The vbc sink fault was caught by compliance in the same check. Its patch on the bias's layout script comes with the bias's drawing.
   * - R24
     - The detector's sense device outruns its pull-up only about 0.1 V above threshold, so at ff and 95 C hold rises near 0.70 V. With vddd falling over 100 us from code 1023, the output stays up for about 8 us after vddd passes 0.8 V, and for about 85 us on a 1 ms fall, while the logic below its rated supply may already have lost its code. The check recorded with the review used a 1 us fall alone.
     - Serious
     - The sense device is sized to outrun the pull-up about 0.25 V above threshold, so hold rises between about 0.83 and 0.97 V of vddd over the corners, still below the 1.08 V that the logic is specified from. The trip and the release become rows at every corner, on falls of 1 us, 100 us and 1 ms. At the higher trip the drivers' set devices still conduct beside the hold devices, so while vddd is missing the bias also turns the cells off through vbp, as standby does (doc/failures.md).
     - Rows brownout_trip_v (at least 0.8 V), hold_release_v (at most 1.0 V) and brownout_dark_us (at most 1 us) at every corner.
     - In |signoff run| the output went dark on the 1 ms fall at a vddd of no less than |worst brownout_trip_v| V and hold fell on the 1 ms rise at no more than |worst hold_release_v| V, over the four corners, and on the three falls the output was dark within |worst brownout_dark_us| us of vddd passing the trip. powerup_peak_lsb stayed at |worst powerup_peak_lsb| LSB.
   * - R25
     - vdd up, code 1023 held in the register, vddd dips and comes back over 1 ms. The enable timer charged only while dis was high, so the return closed the strap through the bare path, with the copy following iref and no landing. The brownout bench's rise peaked 0.20 to 0.83 LSB over the final current over the four corners.
     - Serious
     - A lost vddd asks for standby as dis does, by setting the same stretch, so the return from a brownout runs the stretch, the timer, the copy hold and the landing (doc/failures.md).
     - Row brownout_return_peak_lsb, at most 0.5 LSB at every corner, from the brownout bench's 1 ms rise at code 1023.
     - In |signoff run| the peak over the final current was |worst brownout_return_peak_lsb| LSB at worst over the four corners.
   * - R27
     - The power row would not see the modulation channel switching. At typical and 3.3 V with the code alternating 0 and 1023 at 50 MHz the power bench read 6.10 mW, of which 2.70 mW was switching, about 40 uW a driver line, so the channel's 19 more lines and its 0.82 mW of steered current would leave little under the locked 8 mW.
     - Serious
     - The drivers' switching power is cut before the channel goes in. The tracking capacitors from vdd to both latch nodes took about 14 uW a line and are gone, and the steering switches are 1 um wide in place of 3 um, which keeps the power-up peak down without them (doc/failures.md).
     - Row line_power_uw, the power above the static full-scale power over the 67 lines that toggle, at most 25 uW, on the power bench at the typical corner. powerup_peak_lsb is held to 0.75 LSB at every corner.
     - In |signoff run| line_power_uw was |worst line_power_uw| uW, and the worst power-up peak over its 12 runs was |worst powerup_peak_lsb| LSB.
   * - R29
     - Code 1023, dis high for 300 ns, fast corner. The opening strap lifted iref and the copy followed it, and the timer was already charged at enable, so the copy hold caught the copy's gate near vdd. The closing current and the timer's current were mirrored from that held gate and stopped, and the output stayed dark.
     - Critical
     - Every request for standby is stretched to about 1 us after it ends, so the strap is open, vbp is at vdd and the copy has settled on iref before the enable sequence starts, and the copy is held only at a settled value. The closing current, the timer's current and the stretch's drain come from one unit finger on iref, so none of them mirrors the held gate, and the stretch waits while the opening strap lifts iref (doc/failures.md).
     - en_peak_lsb and en_settle_us as the worst over disables of 20 ns, 100 ns, 300 ns, 1 us, 3 us, 10 us and 1 ms at codes 16 and 1023, at the slow and fast corners.
     - In |signoff run| the worst overshoot over the widths was |worst en_peak_lsb| LSB and the output was back within 0.5 LSB of its code within |worst en_settle_us| us of dis falling.
   * - R30
     - dis open, driver inputs high, vddd up first, then vdd over 1 us: iout peaked at 5.9 to 14 LSB. The review took the cause to be the pin's weak pull-up, which lets enable stay high until dis catches up.
     - Serious
     - A capacitor from vdd to dis makes the pin follow vdd from the first instant of a ramp, so standby holds vbp at vdd throughout. That alone left the peak at 13.9 LSB, because it is displacement current from the cells' junction and overlap capacitances, which the switches steered to iout while the latches followed their inputs. Every driver therefore has a park device on its dump side and a device that opens its set pull-down, driven from isa_bias by park and run while dis or standby is high, so every switch rests on the dump in standby. The output switches were narrowed from 6 um, first to 3 um here and then to 1 um with R27, which shrinks what their drain junctions and overlaps couple from a vdd ramp into iout (doc/failures.md).
     - Row dis_open_powerup_peak_lsb, at most 1 LSB at every corner, both supply orders, ramps of 1 us, 100 us and 1 ms, from the dis_open_powerup bench.
     - In |signoff run| the worst peak was |worst dis_open_powerup_peak_lsb| LSB.

Blocks in the drawn array
-------------------------

The binary cells and the reference replica of isa_bias are drawn in the array (R23 and the first step beyond the specification), yet each block keeps one file. The drawn leaf that signoff lists is isa_unary_array, and its schematic, cells/isa_unary_array.sp, holds the 63 unary cells and the two halves of the replica and includes cells/isa_binary.sp for its one instance of isa_binary. LVS therefore compares the whole drawn leaf with one schematic, the binary cells stay in a file of their own that their planted fault patches, and signoff finds isa_binary in the array's own files without listing it as a block, since a listed parent would hide its child's layout. cells/isa_bias.sp keeps the half-current copy, the vbc branch, the strap switch from iref to vbp with the standby circuit, and the missing-vddd detector, and is still simulated as a schematic.

Disable time and the rise while turning off
-------------------------------------------

dis_dark_ns and dis_peak_lsb met their limits with less than 20 % margin while standby turned off the cells through vbp alone (R28). The output then fell only as fast as the pull-up lifted vbp, and a faster lift raised the output as it turned off, because each cell's drain follows vbp and the cascode passes that charge into iout. Standby now also parks every switch at the dump. park turns the dump side on within a few nanoseconds, and run opens the drivers' set pull-downs over tens of nanoseconds, so the output switches let go behind the dump. In |standby run| (runs/standby.txt) the output is dark within |standby fast dis_dark_ns| ns at worst over the three corners, at the fast corner, against 200 ns, and rises at most |standby typ dis_peak_lsb| LSB above its code while it turns off, at the typical corner, against 1 LSB. In a signoff sim run at the fast corner made during the design and not recorded under runs/, with run falling in about 2 ns, the channel charge of the 134 opening pull-downs pulled every sw below vss and raised the output by 4.6 LSB at the fast corner (doc/failures.md), so run's pull-down is kept weak.

Thin margins
------------

The README's results table gives each row's margin, how far its worst value in the sign-off run sits inside its limit, in % of the limit. The rows below sit under 20 %, and each paragraph shows what limits it.

model_inl (|margin model_inl|), model_inl_stretch (|margin model_inl_stretch|) and model_monotonic (|margin model_monotonic|) count the share of 200 model draws that meet a bound. A share cannot pass 1, so these rows can gain no more than 5 % over their 0.95 limit, and none over model_monotonic's 1, however good the circuit. Their margin lies in the draws themselves. The largest endpoint INL over every draw of the sign-off run was |largest yield inl_lsb| LSB, against the 1.0 LSB that model_inl counts and the 0.5 LSB of its stretch row.

clock_period and timing_derate are the period and the derate at which the flow times the logic, so each meets its limit exactly. Their margin lies in the slack, |worst setup_slack| ns of setup and |worst hold_slack| ns of hold in the sign-off run, each after 100 ps of clock uncertainty. The hold path is the direct one from the input register's code_q[9] to the output register's therm[31] at the fast library (runs/sta.txt), which no decoding delays.

brownout_trip_v (|margin brownout_trip_v|) and hold_release_v (|margin hold_release_v|) sit near opposite edges of the window from 0.8 to 1.0 V. The trip is lowest at the fast corner and the release highest at the latch corner. The detector compares vddd with the threshold of one sg13_hv_nmos and its pull-up, so its trip moves with that threshold over process and -40 to 95 C, which spans most of the 0.2 V window. The window's centre already lies at the centre of that spread, so neither edge can gain without the other losing. A trip set by a reference in place of a threshold would spread less, but the detector must act while vddd and iref are both absent at power-up, so it would need a reference of its own on vdd, with its own start-up and several microamperes of standby current. We keep the threshold detector.

standby_uw (|margin standby_uw|) is worst at the fast corner, at 3.6 V. A scratch run of the standby_power bench at that corner, with a 0 V source in each vdd branch of isa_bias and not recorded under runs/, found 35.3 uA from vdd. Of it 15.6 uA is the reference current through the replica, 7.9 uA the half-current copy and 8.0 uA the vbc branch, 1.6 uA the detector's pull-up, 1.1 uA the stretch held against its drain and 1.0 uA the sequence copy, with 0.26 uA from vddd. The reference, the copy and the vbc branch keep running in standby so that an enable returns without overshoot (R21), and they draw 89 % of the total. Running the copy and the vbc branch at a quarter of the reference would save about 29 uW but double the impedance of vbc, whose kick from the cascodes' edges sets how far the output departs after a large code step (doc/failures.md). The stretch's 4 uW could be saved by opening its drain while a request holds it, which would still leave the row under 20 %.

# Benches

Every bench is a plain ngspice deck under benches/, run by signoff at the corners of its rows. The whole-circuit decks include the logic through d_cosim, with its bridges and kit buffers in benches/stimulus/harness.sp, and the analog-core decks drive the driver inputs from bench sources through 50 Ohm. All decks share the load in benches/load.sp, a diode-connected sg13_hv_nmos with 1 pF, and the bench reference of 15.625 uA with 100 MOhm and 1 pF in parallel. The decks that do not test the standby mode drive dis low through 50 Ohm.

## Benches in CI

| Bench | What it runs | Figures | Runs in CI |
|---|---|---|---|
| func | Whole DAC with logic, code 0 from reset, then 14 slots of 40 ns from the top down and codes 3, 2, 1 at 200 ns | code_error_lsb, code_0_lsb, code_1_lsb | 4 |
| power | Whole DAC with logic, code alternating 0 and 1023 every clock for 8 cycles after full scale | power_mw, static_power_mw, line_power_uw | 1 |
| carry | Whole DAC with logic, 511 to 512 and back, 200 ns each | settle_ns, settle_back_ns, glitch_fc, both_off_ns, c_excursion_v, clock_to_driver_ns | 1 |
| walk | Whole DAC with logic, codes 1, 2, 4 to 512 and 1023, every driver input checked | walk_errors | 1 |
| dnl | Analog core, one operating point for each of the 128 codes that the boundary row needs | boundary_dnl_lsb, inl_boundary_lsb, unit_vov_v | 30 |
| zero | Analog core at code 0, 1 us transient from a settled start | iout_lsb, idd_ma | 4 |
| tc | Analog core at code 1023, operating points from -40 to 95 C | gain_tc_ppm | 4 |
| compliance | Analog core at code 1023, output forced to 0.5 and 1.8 V | fs_shift_lsb | 1 |
| bias_step | Analog core at code 1023, reference current up 10 % at 1 us and back at 6 us | vbp_overshoot_pct, vbp_ringing_pct | 2 |
| bias_start | Analog core at code 1023, reference current from zero at 1 us | start_us | 2 |
| step_tail | Analog core, every driver input from one source through 50 Ohm with 0.2 ns edges, code 0 to 1023 at 100 ns, the final value from the operating point at code 1023 in the same deck | step_tail_lsb | 2 |
| standby | Analog core at codes 1023 and 16, dis raised through 50 Ohm with 2 ns edges for 1 ms from 5 us, then for 20 ns, 100 ns, 300 ns, 1 us, 3 us and 10 us, each disable followed by 30 us enabled | dis_dark_ns, dis_peak_lsb, en_settle_us, en_peak_lsb | 2 |
| standby_power | Analog core at code 1023 with dis held high, vdd and vddd power and the output over the last 5 us of 20 us | standby_uw | 2 |
| dis_open | Analog core at code 1023 with dis connected to nothing, the output over the last 5 us of 20 us with the supplies up | dis_open_lsb | 2 |
| dis_open_powerup | Analog core with dis connected to nothing and every driver input tied to vddd, vdd then vddd and vddd then vdd, each ramped over 1 us, 100 us and 1 ms, then 30 us held, every switch checked parked at the end | dis_open_powerup_peak_lsb | 4 |
| brownout | Analog core at code 1023 with vdd up and every driver input tied to vddd, vddd falling over 1 us, 100 us and 1 ms, then, after a 1 us fall and 20 us at 0, rising over 1 ms and held 30 us | brownout_trip_v, hold_release_v, brownout_dark_us, brownout_return_peak_lsb | 4 |
| powerup | Analog core at code 0, vdd then vddd and vddd then vdd, each ramped over 1 us, 100 us and 1 ms, then 30 us held | powerup_peak_lsb | 12 |
| model (command) | One deck on one draw: the cells' currents and conductances read inside the core at code 1023, the core at 32 codes (0, 33 to 1023) and the Verilog-A model at the same codes into its own copy of the load | inl_error_lsb, fs_check | 9 |
| yield (command) | The cell data of the run's draw from a deck of the bias and the extracted array with its binary cells, then the compiled model over all 1024 codes | inl_lsb, inl_pass, inl_half_pass, monotonic | 600 |
| logic (command) | The Verilator bench of the register and decoder against a reference model in C++ over all 1024 codes in both orders with resets mid-stream, then the Icarus reset test | failures, unknown_outputs | 1 |
| flow (command) | The stock OpenROAD flow of isa_logic on sg13g2_stdcell at 20 ns with 5 % derate, routed, timed at the kit's slow and fast libraries | period_ns, derate_pct, setup_slack_ns, hold_slack_ns, route_violations, logic_power_mw | 1 |
| array | Bias and the extracted array alone, the drains of every unary and binary cell held at 1.0 V (signoff/array.toml) | cell_departure_lsb, binary_departure_lsb | 10 |

The corner latch, which signoff/isacarry.toml adds for the latch's hardest flip, runs the func, powerup, dis_open_powerup and brownout benches for their rows there, and the zero and tc benches for rows that name no corner. With the drawn array in signoff/isacarry.toml, every bench simulates its extracted netlist, with each device's fingers merged into one instance by layout/merge_fingers.py.

The planted fault tests/faults/dis_pulldown.patch reruns the dis_open bench at the slow and fast corners of dis_open_lsb. The power-up cases with dis open have a deck of their own, since under the fault they stopped with a timestep too small (doc/failures.md).

The standby bench runs at reltol 1e-5, since at 1e-4 the step collapses at iref as the strap closes (doc/failures.md). A run took about 10 minutes at the fast corner with `signoff sim` while this enable sequence was designed, with six runs sharing the machine, so its time-out is 30 minutes.

## Run times

`make times` runs every bench above but array at the slow corner at once, one ngspice thread each, and records each run's CPU and wall time in runs/bench_times.csv. The table and the CI time below are generated from the records by doc/results.py.

<!-- times begin -->
The whole CI run, `bash .ci/run` (make test) in a clean clone at commit ca9e3c3, which ended SIGNOFF PASS, took 55m21.513s of wall time and 336m19.694s of user CPU time on 8 cores, against the aim of 30 minutes.

Measured by make times at commit 9a9d33c, 15 benches at once on 8 cores.

| Bench | Budget a run | CPU a run | Wall a run |
|---|---|---|---|
| func | 8 min | 156 s | 182 s |
| power | 3 min | 153 s | 178 s |
| carry | 5 min | 96 s | 122 s |
| walk | none in the plan | 150 s | 176 s |
| dnl | 6 min, planned again | 106 s | 131 s |
| zero | 1 min | 25 s | 42 s |
| tc | 1 min | 55 s | 84 s |
| compliance | 1 min | 31 s | 51 s |
| bias_step | none in the plan | 24 s | 43 s |
| bias_start | none in the plan | 26 s | 45 s |
| powerup | none in the plan | 133 s | 160 s |
| model | 2 min | 66 s | 89 s |
| yield | 1 s | 10 s | 18 s |
| logic | 1 min | 13 s | 15 s |
| flow | 8 min | 211 s | 174 s |

From bash's time of `make -o merged -o gds mc` at commit 5522e79, copied from its output by grep (runs/mc_time.txt), make mc took 69m29.425s of wall time and 529m24.692s of user CPU time on 8 cores, against its budget of 45 minutes.
<!-- times end -->

The dnl bench was planned at 30 s a run and went past it in the first record, because every code step flips driver latches. Its budget was planned again at 2 min once the extracted array was timed (R16 in the design review). The record at commit 839e96e then went past 1.25 times that budget, and the sweep was rebuilt as one operating point a code with gmin stepping from the start (doc/failures.md), which brought it back within it. Its budget is now planned again at 6 min a run. Since the standby circuit and the parked drivers went in, each code's operating point takes several times as many gmin steps, most of them spent while the 67 latches take up their states, and stepping gmin more finely only halved the time (doc/failures.md). The yield bench's time is that of one signoff sim call, most of which is set-up, and a yield run inside the sign-off's sweep of 600 draws costs a small part of it. The flow runs on two threads, so its CPU time passes its wall time.

## Records outside CI

| Bench or target | What it runs | Record |
|---|---|---|
| make typ (bench typ) | Whole DAC with logic at typical through full scale and both sides of all 63 segment boundaries, 40 ns a code, DNL and INL at each boundary | runs/typ.txt |
| make agreement (benches func and static) | The func bench's currents against static operating points of the analog core at the same codes, typical corner | runs/agreement.txt |
| make times | Each CI bench at the slow corner, CPU and wall time | runs/bench_times.csv |
| make carry | The carry bench at the slow corner | printed only |
| make glitch (benches carry and func) | Glitch area of the 511 to 512 carry and the largest spike of the func run at typ, slow and fast, extracted array | runs/glitch.txt |
| make model (bench model) | The model bench at the three corners with three fixed-seed samples each | runs/model.txt |
| make mc (benches mc and yield) | All 1024 codes on the transistors with the extracted array for 16 seeds at the slow corner, and the model's INL over 200 draws of the yield bench at the same corner | runs/mc.txt, runs/mc_codes.csv |
| make sta | OpenSTA on the routed logic at the slow and fast libraries, setup, hold, recovery and removal, and the decoder's paths | runs/sta.txt |
| make curves (benches fullscale_temp and fullscale_vout) | Full scale against temperature into the load and against a forced output voltage, three corners | runs/fullscale_temp.csv, runs/fullscale_vout.csv |
| make standby (benches standby, standby_power and dis_open) | The standby benches at typ, slow and fast, extracted array, with the settling time and overshoot after each disable width, and each corner's 1 ms and 300 ns disables at code 1023 sampled, the slow corner's for the datasheet | runs/standby.txt, runs/standby_trace.csv |
| make plots | The datasheet's plots from the records above | doc/*.png |
| make crossings (benches zero, compliance and carry) | The crossings of the specification's ranges in signoff/crossings.toml, each at its own temperature, extracted array | runs/crossings.txt |
| make gds | The array's GDS under build/, unary cells, binary cells and replica, with the worst vdd drop printed | printed only |
| make layout | make gds, the rule script and signoff/array.toml | printed only |
| make picture | A PNG of the array's layout | doc/isa_unary_array.png |
| make merged | The array's extraction with each device's fingers merged, for the DAC's benches | build/ only |
| make gradient (bench dnl) | The static boundary sweep at typical without mismatch on copies of the merged array whose sources carry a linear or bowl-shaped threshold gradient, in the drawn order and row by row | runs/gradient.txt |

# Benches

Every bench is a plain ngspice deck under benches/, run by signoff at the corners of its rows. The whole-circuit decks include the logic through d_cosim, with its bridges and kit buffers in benches/stimulus/harness.sp, and the analog-core decks drive the driver inputs from bench sources through 50 Ohm. All decks share the load in benches/load.sp, a diode-connected sg13_hv_nmos with 1 pF, and the bench reference of 15.625 uA with 100 MOhm and 1 pF in parallel.

## Benches in CI

The times were measured with `/usr/bin/time signoff sim signoff/isacarry.toml BENCH --corner slow --samples 0` at commit b5c526b, with all eight benches running at once on the 8-core machine. Each run uses one thread, so its wall time is close to its CPU time.

| Bench | What it runs | Figures | Runs in CI | Budget a run | CPU a run | Wall a run |
|---|---|---|---|---|---|---|
| func | Whole DAC with logic, code 0 from reset, then 14 slots of 40 ns from the top down and codes 3, 2, 1 at 200 ns | code_error_lsb, code_0_lsb, code_1_lsb | 3 | 8 min | 101 s | 105 s |
| power | Whole DAC with logic, code alternating 0 and 1023 every clock for 8 cycles after full scale | power_mw, static_power_mw | 1 | 3 min | 98 s | 102 s |
| carry | Whole DAC with logic, 511 to 512 and back, 200 ns each | settle_ns, settle_back_ns, glitch_fc, both_off_ns, c_excursion_v, clock_to_driver_ns | 1 | 5 min | 59 s | 64 s |
| walk | Whole DAC with logic, codes 1, 2, 4 to 512 and 1023, every driver input checked | walk_errors | 1 | none in the plan | 97 s | 102 s |
| dnl | Analog core, one operating point for each of the 128 codes that the boundary row needs | boundary_dnl_lsb, inl_boundary_lsb, unit_vov_v | 30 | 0.5 min | 130 s | 135 s |
| zero | Analog core at code 0, 1 us transient from a settled start | iout_lsb, idd_ma | 3 | 1 min | 13 s | 15 s |
| tc | Analog core at code 1023, operating points from -40 to 95 C | gain_tc_ppm | 3 | 1 min | 32 s | 36 s |
| compliance | Analog core at code 1023, output forced to 0.5 and 1.8 V | fs_shift_lsb | 1 | 1 min | 4 s | 5 s |

The dnl bench is more than 1.25 times its budget. Every code step flips driver latches, and each flip costs the solver about 200 iterations, so the sweep stays near 100 s on an idle core. Its 30 runs take about 50 of the whole run's 59 CPU minutes. It stays open in signoff/pending until a faster static method is found.

The whole `signoff run signoff/isacarry.toml` at commit 9a4ca70 took 8 min 17 s of wall time and 59 CPU minutes on 8 cores. The whole CI run, `bash .ci/run` in a clean clone at commit fa950e4 with its installs, took 9 min 4 s of wall time and 66 CPU minutes on 8 cores, which is about 33 minutes on a 2-core machine.

## Records outside CI

| Bench or target | What it runs | Record |
|---|---|---|
| make typ (bench typ) | Whole DAC with logic at typical through full scale and both sides of all 63 segment boundaries, 40 ns a code, DNL and INL at each boundary | runs/typ.txt |
| make agreement (benches func and static) | The func bench's currents against static operating points of the analog core at the same codes, typical corner | runs/agreement.txt |
| make carry | The carry bench at the slow corner | printed |

# Isacarry

Isacarry is a 10-bit current-steering DAC that sets the bias current of a VCSEL driver. It sources 0 to 0.999 mA into the driver's NMOS mirror input from a 3.0 to 3.6 V supply, at -40 to 95 C, and is built from IHP SG13G2 sg13_hv devices. The six MSBs are decoded to 63 equal unary cells of 16 LSB and the four LSBs drive binary cells of 1, 2, 4 and 8 unit cells. Each segment boundary (code 16k-1 to 16k) then sets one unary cell against the binary cells alone, so no code step pits the MSB against all lower bits and the unit area is sized for that one step. The register and the thermometer decoder are SystemVerilog and run inside the whole-circuit transient through ngspice's d_cosim with Verilator.

```
 code[9:0], clk, rst_n (1.2 V)
        |
   isa_logic            input register, 6-to-63 thermometer decoder, output register
        |  therm[62:0], bin[3:0] through kit buffers at vddd
   isa_driver x67       level-shifting latch, 0 to vdd gate drive, falling edge first
        |  sw, swb
   isa_switch x67       PMOS pair, out side to iout, dump side to vss
        |  cascode drains
   isa_unary_array      63 unary cells of 16 units, binary cells of 1, 2, 4 and 8 units,
        |               and the reference replica of isa_bias, drawn as one array
        |  vbp, vbc (decoupled to vdd)
   isa_bias             <- iref, 15.625 uA sunk by the bench reference
        iout --> diode-connected sg13_hv_nmos and 1 pF (the next stage)
```

## Results

<!-- results begin -->
Figures from `bash .ci/run` (make test) in a clean clone at commit ca9e3c3, which ended SIGNOFF PASS, as recorded in runs/signoff/. A status on the extracted array means that the run simulated the array with its unary cells, binary cells and the reference replica of isa_bias drawn and extracted, and the bias's remaining devices, the drivers and the switches as schematics with estimated wire loads. The margin is how far the worst value sits inside its limit, in % of the limit, and a row whose limit is zero has none to give. doc/design_review.rst, Thin margins, takes up every row under 20 %.

| Row | Limit | Worst | Unit | Margin | Runs | Status |
|---|---|---|---|---|---|---|
| boundary_dnl | at most 0.5 | 0.1608 | LSB | 68 % | 30 | met on the extracted array |
| model_inl | at least 0.95 | 1 |  | 5 % | 3 | met by the model |
| model_monotonic | at least 1 | 1 |  | 0 % | 600 | met by the model |
| zero_code | at most 0.1 | 0.0008197 | LSB | 99 % | 4 | met on the extracted array |
| gain_tc | at most 30 | 0.1025 | ppm/C | 100 % | 4 | met on the extracted array |
| compliance | at most 0.5 | 0.004142 | LSB | 99 % | 1 | met on the extracted array |
| settling | at most 20 | 3.274 | ns | 84 % | 1 | met on the extracted array |
| power | at most 8 | 4.693 | mW | 41 % | 1 | met on the extracted array |
| function_typ | at most 0.5 | 0.01376 | LSB | 97 % | 1 | met on the extracted array |
| function | at most 0.5 | 0.01636 | LSB | 97 % | 4 | met on the extracted array |
| model_agreement | at most 0.1 | 0.000424 | LSB | 100 % | 9 | met by the model |
| logic_bench | at most 0 | 0 |  | zero limit | 1 | met on the RTL |
| logic_reset | at most 0 | 0 |  | zero limit | 1 | met on the RTL |
| clock_period | at most 20 | 20 | ns | 0 % | 1 | met on the routed logic |
| timing_derate | at least 5 | 5 | % | 0 % | 1 | met on the routed logic |
| setup_slack | at least 0 | 0.9701 | ns | zero limit | 1 | met on the routed logic |
| hold_slack | at least 0 | 0.06083 | ns | zero limit | 1 | met on the routed logic |
| route_violations | at most 0 | 0 |  | zero limit | 1 | met on the routed logic |
| model_inl_stretch | at least 0.95 | 0.995 |  | 5 % | 3 | met by the model (stretch) |
| gain_tc_stretch | at most 15 | 0.1025 | ppm/C | 99 % | 4 | met on the extracted array (stretch) |
| code_walk | at most 0 | 0 |  | zero limit | 1 | met on the extracted array |
| switch_overlap | at most 0.3 | 0 | ns | 100 % | 1 | met on the extracted array |
| cascode_excursion | at most 0.3 | 0.07351 | V | 75 % | 1 | met on the extracted array |
| line_power_uw | at most 25 | 19.02 | uW | 24 % | 1 | met on the extracted array |
| bias_overshoot | at most 10 | 0.1114 | % | 99 % | 2 | met on the extracted array |
| bias_ringing | at most 2 | 0.01169 | % | 99 % | 2 | met on the extracted array |
| bias_start | at most 10 | 6.645 | us | 34 % | 2 | met on the extracted array |
| step_tail_lsb | at most 0.05 | 0.01901 | LSB | 62 % | 2 | met on the extracted array |
| powerup_peak_lsb | at most 0.75 | 0.3287 | LSB | 56 % | 12 | met on the extracted array |
| latch_flip | at most 0.5 | 0.01636 | LSB | 97 % | 1 | met on the extracted array |
| dis_dark_ns | at most 200 | 32.96 | ns | 84 % | 2 | met on the extracted array |
| dis_peak_lsb | at most 1 | 0.246 | LSB | 75 % | 2 | met on the extracted array |
| en_settle_us | at most 10 | 6.897 | us | 31 % | 2 | met on the extracted array |
| en_peak_lsb | at most 0.5 | 0.1712 | LSB | 66 % | 2 | met on the extracted array |
| standby_uw | at most 150 | 127.4 | uW | 15 % | 2 | met on the extracted array |
| dis_open_lsb | at most 0.1 | 0.0008196 | LSB | 99 % | 2 | met on the extracted array |
| dis_open_powerup_peak_lsb | at most 1 | 0.3482 | LSB | 65 % | 4 | met on the extracted array |
| brownout_trip_v | at least 0.8 | 0.8363 | V | 5 % | 4 | met on the extracted array |
| hold_release_v | at most 1 | 0.9675 | V | 3 % | 4 | met on the extracted array |
| brownout_dark_us | at most 1 | 0.4631 | us | 54 % | 4 | met on the extracted array |
| brownout_return_peak_lsb | at most 0.5 | 0.1929 | LSB | 61 % | 4 | met on the extracted array |
| unary_matching | at most 0.25 | 0.1165 | LSB | 53 % | 10 | met on the extracted array |
| binary_matching | at most 0.25 | 0.05492 | LSB | 78 % | 10 | met on the extracted array |
<!-- results end -->

## Sign-off

The project needs the `signoff` command, which judges every row of the specification on the project's own benches at the typical, slow and fast corners. Only a run that ends in SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failures, each of which stands with its reason in signoff/pending, and that list is printed at the end of every test run. The configuration is signoff/isacarry.toml, which includes the specification's limits in signoff/isacarry.limits.toml unchanged.

The other tools are ngspice 45 with XSPICE d_cosim, Verilator, Icarus Verilog, OpenVAF, KLayout, Magic and Netgen (through signoff), Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, GNU make, and Python 3 with NumPy, pytest and the klayout package.

## Commands

| Command | What it does |
|---|---|
| `make typ` | Steps the whole DAC with its logic at the typical corner through the codes on both sides of every segment boundary and prints DNL and INL there |
| `make carry` | Runs the 511-to-512 transient and back at the slow corner |
| `make agreement` | Compares the func bench's currents with static operating points at the same codes, typical corner |
| `make times` | Measures each CI bench's CPU and wall time at the slow corner |
| `make glitch` | Runs the carry and func benches at the three corners on the extracted array and records the glitch area and the largest spike |
| `make crossings` | Runs the blocks' shortest benches at the crossings of the supply, temperature and process ranges that no corner holds |
| `make gds` | Draws the array of unary cells, binary cells and reference replica with the kit's PCells in KLayout into build/layout/ |
| `make layout` | Draws the array, checks it with layout/rules.py and signs it off alone through signoff/array.toml |
| `make merged` | Extracts the drawn array and merges each device's fingers into the netlist that the benches simulate |
| `make picture` | Redraws doc/isa_unary_array.png from the GDS |
| `make gradient` | Runs the dnl bench's boundary sweep at the typical corner on the extracted array under linear and bowl gradients of threshold, with the drawn order and a row-by-row order, and records boundary DNL and INL |
| `make curves` | Runs full scale against temperature and against output voltage at the three corners and records both curves |
| `make standby` | Runs the disable and enable transients, the standby power and the open dis pin at the three corners and records their figures, the enable after each disable width, and each corner's edges at code 1023 |
| `make plots` | Redraws the datasheet's plots from the records under runs/ |
| `make model` | Compares the Verilog-A cell model with the transistors at 32 codes on one draw at each corner and records the table |
| `make mc` | Sweeps all 1024 codes on the transistors with the extracted array for 16 fixed seeds at the slow corner, and records each seed's DNL, INL and monotonicity beside the model's INL over its own draws |
| `make logic-bench` | Builds and runs the Verilator bench of the register and decoder against its reference model, and the Icarus reset test |
| `make flow` | Runs the stock OpenROAD flow of isa_logic on sg13g2_stdcell and prints its timing, routing and power figures |
| `make sta` | Times the decoder at the slow and fast corners on the routed logic and records the report |
| `make test` | Builds the logic library and the extracted array, runs the unit tests, the rule script, the array's sign-off and the whole sign-off, then prints signoff/pending |

`make typ` and `make test` install the Python packages they need first, so a machine with the kit and the tools needs nothing else. `make plots` installs matplotlib, which only the plots need. `make test` is the test command, and CI runs it through .ci/run. make typ, make agreement, make times, make glitch, make crossings, make curves, make standby, make model, make mc, make sta and make gradient write their records to runs/, each naming the command and commit that made it, and doc/results.py turns the records into the generated parts of this README and of doc/.

## Documents

doc/datasheet.md describes the DAC for its users, with its pins, its electrical characteristics at each corner, its power-up behaviour and its main curves. doc/design_review.rst holds the design review table, with the test or run that answers each finding and what it gave. doc/benches.md lists the benches with their measured CPU times, and doc/failures.md the design failures met so far, with their causes and fixes.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One analog block a file, and cells/isa_dac.sp, the top level that only wires them |
| rtl/ | The register and decoder, and their d_cosim wrapper |
| benches/ | The ngspice decks and their post scripts |
| layout/ | The array's layout script, the finger merge for its extracted netlist, the gradient record's script, the rule script and the picture script |
| isacarry/ | The measurement code (INL, DNL, settling, glitch area, spikes, step response) |
| signoff/ | The sign-off configurations of the DAC, the array and the crossings, the specification's limits and the list of open items |
| tests/ | Unit tests of the measurement code and the rule script, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | The datasheet with its plots and their script, the design review table, the bench table and the design failures |
| runs/ | Results of the long make targets, each naming the command and commit that made it |

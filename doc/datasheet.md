# Isacarry datasheet

Isacarry is a 10-bit current-steering DAC that sets the bias current of a VCSEL driver. It sources 0 to 0.999 mA into the driver's NMOS mirror input, from a 3.0 to 3.6 V supply and at -40 to 95 C, and is built from IHP SG13G2 sg13_hv devices with its register and decoder in SystemVerilog.

The six MSBs of the code drive 63 equal unary cells of 16 LSB through a thermometer decoder, and the four LSBs drive binary cells of 1, 2, 4 and 8 unit cells. A segment boundary (code 16k-1 to 16k) then sets one unary cell against the binary cells alone, so the major carry of a binary DAC never occurs and the unit area is sized for that one step. Every cell is a cascoded PMOS source whose current is steered by a PMOS switch pair either to iout or to the dump at vss, so the supply current does not depend on the code. All errors are untrimmed. A pin dis turns every cell off for a laser-safe standby, and the output also goes dark when the logic supply fails.

## Block diagram

```
 code[9:0], clk, rst_n (1.2 V)
        |
   isa_logic            input register, 6-to-63 thermometer decoder, output register
        |  therm[62:0], bin[3:0] through kit buffers at vddd
   isa_driver x67       level-shifting latch, 0 to vdd gate drive, falling edge first,
        |               parked at the dump in standby
        |  sw, swb
   isa_switch x67       PMOS pair, out side to iout, dump side to vss
        |  cascode drains
   isa_unary_array      63 unary cells of 16 units, binary cells of 1, 2, 4 and 8 units,
        |               and the reference replica of isa_bias, drawn as one array
        |  vbp, vbc (decoupled to vdd)
   isa_bias             <- iref, 15.625 uA sunk by the reference
                        <- dis, standby; run and park to the drivers
        iout --> next stage, a diode-connected NMOS mirror input
```

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | Current cells, bias, drivers and switches |
| vddd | supply | 1.08 to 1.32 V | Logic, kit buffers and the drivers' input stage |
| vss | ground | | Common ground and the dump of the steered current |
| iref | input | vdd | Reference current of 15.625 uA, sunk from the pin by a cascoded reference that comes up with vdd (see Power-up) |
| iout | output | vdd | DAC current into the next stage, 0.5 to 1.8 V |
| dis | input | vdd | Standby, active high, driven to 0 or vdd. Pulled up inside by about 1 uA and coupled to vdd by about 0.4 pF, so an open pin disables from the first instant of a vdd ramp. A pulse of any width disables for at least about 1 us |
| code[9:0] | input | vddd | Code, sampled on the rising edge of clk |
| clk | input | vddd | Clock, at most 50 MHz |
| rst_n | input | vddd | Asynchronous reset, active low, clears both registers to code 0. Hold it low while vddd comes up, since the registers' flip-flops power up in any state |

## Operation

The code is sampled by the input register, decoded, and presented by the output register, so a new code reaches the drivers two clock edges after it is applied. Each driver is a cross-coupled hv latch set and reset from the 1.2 V domain. It swings its switch gates between 0 and vdd, and its rising edge trails the falling one, so one switch of a pair conducts before the other lets go and the cascode drain does not fly up at a crossing.

The output current is

I(iout) = code x 0.9766 uA

with the reference at 15.625 uA. The gain follows the reference current, and the figures below are relative to it. The error is the mirror's and is not trimmed.

<!-- fullscale begin -->
At code 1023 with the output forced to 1.0 V the output is 1000.18 uA at the slow corner, 1000.43 uA at typical and 1000.65 uA at the fast corner, 0.12 to 0.16 % from the nominal 999.02 uA (runs/fullscale_vout.csv).
<!-- fullscale end -->

## Electrical characteristics

The figures of the standby mode are given with the modes below.

<!-- characteristics begin -->
Each figure is the worst at its corner. Corners typ, slow and fast are the specification's, and latch pairs sf, 3.6 V and -40 C with vddd at 1.08 V, where the latch's flip is hardest. A dash marks a corner where the row does not run.

| Parameter | Row | typ | slow | fast | latch | Limit | Unit | Netlist |
|---|---|---|---|---|---|---|---|---|
| Worst segment-boundary DNL, 10 fixed-seed mismatch samples a corner | boundary_dnl | 0.1427 | 0.1608 | 0.1277 | - | at most 0.5 | LSB | transistors, extracted array |
| Worst endpoint INL over the func bench's codes, whole DAC with its logic | function | 0.01376 | 0.01369 | 0.01404 | 0.01636 | at most 0.5 | LSB | transistors, extracted array |
| Output current at code 0 and 95 C | zero_code | 0.0001245 | 4.059e-05 | 0.0008197 | 0.0003639 | at most 0.1 | LSB | transistors, extracted array |
| Full-scale gain TC from -40 to 95 C, against the bench reference | gain_tc | 0.07881 | 0.07647 | 0.1025 | 0.07558 | at most 30 | ppm/C | transistors, extracted array |
| Full-scale shift with the output forced from 0.5 to 1.8 V | compliance | - | 0.004142 | - | - | at most 0.5 | LSB | transistors, extracted array |
| Settling of the 511 to 512 step to 0.5 LSB into the load | settling | - | 3.274 | - | - | at most 20 | ns | transistors, extracted array |
| Power of vdd and vddd, code alternating 0 and 1023 at 50 MHz | power | 4.693 | - | - | - | at most 8 | mW | transistors, extracted array |
| Peak output above the settled code-0 current while the supplies come up | powerup_peak_lsb | 0.2595 | 0.2863 | 0.2766 | 0.3287 | at most 0.75 | LSB | transistors, extracted array |
| vddd at which the output goes dark on a 1 ms fall from code 1023 | brownout_trip_v | 0.8847 | 0.918 | 0.8363 | 0.9675 | at least 0.8 | V | transistors, extracted array |
| vddd at which hold falls on a 1 ms rise | hold_release_v | 0.8857 | 0.9193 | 0.8358 | 0.9675 | at most 1 | V | transistors, extracted array |
| Time from vddd passing the trip to the output at or under 1 LSB, falls of 1 us to 1 ms | brownout_dark_us | 0.4631 | 0.4575 | 0.3994 | 0.3096 | at most 1 | us | transistors, extracted array |
| Peak over the final current after vddd returns over 1 ms, code 1023 | brownout_return_peak_lsb | 0.187 | 0.1929 | 0.1878 | 0.183 | at most 0.5 | LSB | transistors, extracted array |
| Peak output with dis open through a power-up in either order, ramps of 1 us to 1 ms, driver inputs high | dis_open_powerup_peak_lsb | 0.2644 | 0.3082 | 0.2797 | 0.3482 | at most 1 | LSB | transistors, extracted array |
| Time for code 1023 to settle within 0.5 LSB once iref starts from zero, from an operating point with the supplies up | bias_start | - | 5.515 | 6.645 | - | at most 10 | us | transistors, extracted array |
| Share of 200 draws with endpoint INL within 1.0 LSB over all 1024 codes | model_inl | 1 | 1 | 1 | - | at least 0.95 |  | model, cell data from the transistors with the extracted array |
| Share of 200 draws with endpoint INL within 0.5 LSB over all 1024 codes | model_inl_stretch | 1 | 0.995 | 1 | - | at least 0.95 |  | model, cell data from the transistors with the extracted array |
| Every one of 200 draws monotonic over all 1024 codes (1 if so) | model_monotonic | 1 | 1 | 1 | - | at least 1 |  | model, cell data from the transistors with the extracted array |
| Model INL against the transistors' at 32 codes on one draw | model_agreement | 7.415e-06 | 1.254e-05 | 0.000424 | - | at most 0.1 | LSB | model, cell data from the transistors with the extracted array |

Run: the sign-off run (runs/signoff/values.csv), on the array with its unary cells, binary cells and the reference replica of isa_bias drawn and extracted, and the bias's remaining devices, the drivers and the switches as schematics with estimated wire loads.
<!-- characteristics end -->

The stretch row of gain TC, 15 ppm/C, is met as well. The INL rows over 200 draws come from the Verilog-A cell model (model/isa_cell.va), whose cells take their currents and output conductances from the transistors of the run's own draw, and the model's agreement with the transistors is the last row.

The bias_start row starts from an operating point with vdd and vddd up and iref at zero, a state that a power-up does not reach. There the enable timer is empty, so the half-current copy follows iref and vbc sits near vdd, and the cells turn on while vbc is far from its operating point. The output therefore rises far above its code before it settles, and the row judges only the time to settle. A reference that arrives after the supplies have come up fails the row, as described under Power-up.

## Modes

Isacarry has three modes. In normal operation the output follows the code. In standby every cell is turned off, while the bias keeps running so that the output can return to its code without overshoot. In brownout the logic supply has fallen too low to trust the registers, and every cell is steered to the dump and turned off whatever the registers hold.

| Mode | Entered when | Output | Bias |
|---|---|---|---|
| Normal | dis low and vddd valid | the code, as under Operation | running |
| Standby | dis high or open, and about 1 us after dis falls | dark, every switch parked at the dump | reference, copy and vbc branch running, vbp held at vdd |
| Brownout | vddd below the detector's trip with vdd up, dis either way | dark, every switch parked at the dump | reference, copy and vbc branch running, vbp held at vdd, hold high |

### Standby

The pin dis lies in the vdd domain and takes 3.3 V CMOS levels. Two long PMOS devices in series pull it up inside, so that a module that leaves its TX disable line open keeps the laser dark. In normal operation a PMOS switch of about 80 Ohm, the strap, joins the reference's gate node to the cells' vbp line. While dis is high that switch is open and a pull-up holds vbp at vdd, so every cell is off whatever its latch holds. The reference, the half-current copy and the vbc branch keep running, so vbc and the reference's own gate stay at their operating points.

Standby also parks every switch pair at the dump. Two lines from isa_bias reach all 67 drivers. park turns on a device in each driver that pulls the dump side's gate low, so the dump conducts within a few nanoseconds of dis rising, and run then falls over tens of nanoseconds and opens each driver's set pull-down, after which each latch rests with its output switch off whatever its input holds. The output is therefore dark well before vbp reaches vdd, and the cells' internal nodes discharge into the dump and not into iout. On an enable the set pull-downs close again while the cells are still off, and each latch takes up its input before the strap closes.

A request for standby comes from dis or from a lost vddd (see Brownout), and every request is stretched to last at least about 1 us, however short the pulse on dis. The internal enable falls over tens of nanoseconds once a request begins, so the pull-up on vbp turns on gently, and the strap switch opens behind it. A fast step on vbp would couple through each cell's gate-drain capacitance and its cascode into iout, and the output would rise before it falls. By the end of the stretch the strap is open, vbp is at vdd and the half-current copy has settled on the reference again, so every return starts from the same state.

On an enable, the strap switch's gate falls over about a microsecond, and the closed loop then takes vbp down from vdd, so the output rises to its code from below. The charge that vbp releases lifts iref for a few microseconds. A timer, about 1 pF discharged at about 0.3 uA from a copy of the reference, therefore holds the copy's gate while it runs, so that vbc stays put. While the timer is above about 2 V a small diode on iref supplies a share of the reference current, so the replica and the cells land about 3 % low, and the last 3 % comes from below once the diode lets go. A disable of any width is followed by the same return.

<!-- standby begin -->
| Parameter | Row | typ | slow | fast | Limit | Unit |
|---|---|---|---|---|---|---|
| Time from dis rising to the output at or under 1 LSB, code 1023 | dis_dark_ns | 28.6 | 24.9 | 33 | at most 200 | ns |
| Rise of the output above its value before the disable while it turns off, worse of codes 16 and 1023 | dis_peak_lsb | 0.233 | 0.246 | 0.206 | at most 1 | LSB |
| Time from dis falling to the output within 0.5 LSB of its final value, worst over disables of 20 ns to 1 ms at codes 16 and 1023 | en_settle_us | 6.95 | 6.9 | 6.47 | at most 10 | us |
| Overshoot above the final current on enable, worst over disables of 20 ns to 1 ms at codes 16 and 1023 | en_peak_lsb | 0.154 | 0.171 | 0.141 | at most 0.5 | LSB |
| Power of vdd and vddd with dis high, code 1023 | standby_uw | 116 | 105 | 127 | at most 150 | uW |
| Output at code 1023 with dis left open | dis_open_lsb | 8.84e-06 | 7.35e-10 | 0.00082 | at most 0.1 | LSB |

Run: runs/standby.txt, on the array with its unary cells, binary cells and the reference replica of isa_bias drawn and extracted, and the bias's remaining devices, the drivers and the switches as schematics with estimated wire loads.
<!-- standby end -->

The rows of the standby mode are judged at the slow and the fast corner, and standby_uw at the typical and the fast corner. The typical column is given for reference. Both the dark time and the return lie far inside the 10 us and 1 ms that an SFP module allows for TX disable and its release. Standby power is that of the reference, the copy, the vbc branch, the detector and the pull-ups.

![Disable and enable at code 1023, slow corner](standby.png)

The plot shows dis, vbp and iout at code 1023 at the slow corner for the start and the end of a 1 ms disable and for a 300 ns disable, which the IP stretches to its minimum standby, from runs/standby_trace.csv. Time runs from dis passing half its swing.

### Brownout

The missing-vddd detector in isa_bias is also the brownout guard. It runs in the vdd domain and takes no bias from iref. While vddd is below the detector's trip and vdd is up, missing is high, and three things follow. hold rises, and the hold device of each driver pulls swb low. The bias lifts vbp through a current-limited pull-up and opens the strap behind it, so the cells are off, since near the trip the drivers' set devices still conduct and hold alone would leave both switches of a cell on and the output near a quarter of the code. A lost vddd also asks for standby, as dis does, so the drivers' set pull-downs open and every switch is parked at the dump.

When vddd returns, hold falls once vddd passes the release, below the 1.08 V from which the logic is specified, and the output comes back to its code through the same stretch and enable sequence as after a standby, from below and without overshoot. The detector's sense device is sized to outrun its pull-up about 0.25 V above its threshold, so that hold rises while vddd is still near the logic's lowest supply and not only once it has nearly gone.

The flip-flops of the registers may lose their state below the logic's rated supply, so rst_n is held low while vddd recovers, as at power-up. The trip, the release, the time to dark and the return are given in the table of electrical characteristics as brownout_trip_v, hold_release_v, brownout_dark_us and brownout_return_peak_lsb.

### Power-up

Until vddd is valid the detector holds missing high, so every latch is held on the dump side, vbp is held at vdd and the strap is open, whatever the order of the supplies. The flip-flops of the input and output registers power up in any state, so rst_n must be held low while vddd comes up. The output then stays near the code-0 current until the reset has loaded code 0 and the first valid code is clocked in. The peak above the code-0 current over both supply orders and ramps of 1 us to 1 ms is powerup_peak_lsb in the table of electrical characteristics. It comes on the 1 us ramps, from the switches' junctions and overlaps charging with vdd.

With dis left open, the pin follows vdd from the first instant of a ramp through a capacitor inside the IP, so the bias is in standby and the switches are parked at the dump as vdd rises, whatever the register outputs hold. What reaches iout is displacement current from the n-well junctions and overlaps of the output switches, which charge from vdd, and the turning over of the latches into their parked state. Its peak over both orders and the three ramps is dis_open_powerup_peak_lsb in the table of electrical characteristics, and it scales with the ramp rate.

The power-up and standby figures hold for a reference that comes up with vdd, and iref must do so. A reference that starts later, or that drops and returns while the supplies stay up, makes the output peak above its code before it settles. When the reference comes after the supplies, the standby of the power-up has charged the enable timer, and nothing discharges it until the reference comes. The output then reaches its code on a low vbc, since the timer holds the copy's gate. Several microseconds later the timer falls past its threshold and lets the gate go, vbc climbs, and the output peaks above its code. It settles more than 10 us after the reference arrives, later than bias_start allows.

## Curves

### Linearity

Static linearity over all 1024 codes is swept on the transistors for 16 fixed-seed mismatch draws at the slow corner, one operating point a code. INL is the endpoint INL. The plot shows the range of INL and DNL at each code over the draws, from runs/mc_codes.csv.

![INL and DNL over the seeds](linearity.png)

<!-- linearity begin -->
Worst DNL over 16 seeds is 0.1608 LSB, at seed 5. Worst boundary DNL over 16 seeds is 0.1608 LSB, at seed 5. Worst INL over 16 seeds is 0.3623 LSB, at seed 1. 16 of 16 seeds are monotonic.

The model's INL over 200 draws of its own at the same corner is spread as follows.

| Draws | Median abs INL (LSB) | 95th percentile (LSB) | Largest (LSB) | Within 1.0 LSB | Within 0.5 LSB | Monotonic |
|---|---|---|---|---|---|---|
| 200 | 0.2268 | 0.3695 | 0.5040 | 100.0 % | 99.5 % | 200 of 200 |

Run: runs/mc.txt, slow corner, on the array with its unary cells, binary cells and the reference replica of isa_bias drawn and extracted, and the bias's remaining devices, the drivers and the switches as schematics with estimated wire loads.
<!-- linearity end -->

### Full scale against temperature and output voltage

![Full scale against temperature](fullscale_temperature.png)

![Full scale against output voltage](fullscale_output.png)

The current against temperature flows into the next stage, and the current against output voltage is taken with the output forced.

<!-- curves begin -->
Run: runs/fullscale_temp.csv and runs/fullscale_vout.csv, code 1023 at the three corners, on the array with its unary cells, binary cells and the reference replica of isa_bias drawn and extracted, and the bias's remaining devices, the drivers and the switches as schematics with estimated wire loads.
<!-- curves end -->

### Dynamic behaviour

![Carry at the slow corner](carry.png)

The 511 to 512 carry at the slow corner is shown above, from runs/carry_trace.csv. The switch gates swing 0 to vdd, and their gate-drain capacitance couples each edge into iout, which gives a short dip and an overshoot before the output settles. The table gives the carry's glitch area and largest spike, and the largest spike of the func run, whose codes include no falling full-scale step. Every spike is measured in the current into the next stage. A falling full-scale step, such as 1023 to 15, takes the output farther outside the span of its two codes than any spike in the table, and no bench of the project records it.

<!-- glitch begin -->
| Figure | typ | slow | fast | Unit |
|---|---|---|---|---|
| Glitch area of the 511 to 512 carry | 2.11 | 1.22 | 2.31 | fC |
| Largest spike of the 511 to 512 carry | 7.98 | 5.18 | 9 | LSB |
| Largest spike of the func run, at its 1007 to 513 step | 142 | 87.8 | 162 | LSB |

Run: runs/glitch.txt, on the array with its unary cells, binary cells and the reference replica of isa_bias drawn and extracted, and the bias's remaining devices, the drivers and the switches as schematics with estimated wire loads.
<!-- glitch end -->

## Power

The power of vdd and vddd is that of the transistor circuit with dis low and the code alternating between 0 and 1023 on every clock at 50 MHz. The logic's power is taken from the OpenROAD flow's report at the flow's default switching activity.

<!-- power begin -->
| Part | Power | Source |
|---|---|---|
| Transistor circuit, code alternating 0 and 1023 at 50 MHz, typical, 3.3 V | 4.69 mW | power bench |
| Transistor circuit, static at code 1023 | 3.42 mW | power bench |
| Logic, worse of the slow and fast corners | 0.354 mW | flow report |
| Total, switching | 5.05 mW | sum |

Run: the sign-off run (runs/signoff/figures.csv), on the array with its unary cells, binary cells and the reference replica of isa_bias drawn and extracted, and the bias's remaining devices, the drivers and the switches as schematics with estimated wire loads.
<!-- power end -->

## Device stress

Every node of the analog core lies between vss and vdd, so no hv device sees more than vdd, 3.6 V at the top of the supply range, across any pair of its terminals. The switch gates swing the full 0 to vdd. The lv devices of the driver's input inverter and the kit buffers sit on vddd alone. This follows from the circuit and is not measured by a bench.

## Layout

![Current source array](isa_unary_array.png)

The whole array is at the top of the picture, and below it is the binary slot next to the centre, between rows of unary cells, with its four cascodes standing into its routing channel.

The current sources are drawn as one array with the kit's PCells, an 8 by 8 grid of cell slots in a ring of dummies. The 63 unary cells take 63 slots on a common-centroid switching sequence whose pairs are point-symmetric about the centre, so that a linear gradient cancels pair by pair. A slot is about twelve times wider than it is tall, so the pairs are taken one from each column distance in turn, which keeps the error of a bowl-shaped gradient from building up along the code. The slot next to the centre holds the binary cells, 15 unit fingers and one dummy finger, so that a linear gradient moves the binary sum least against any unary cell. Within the slot b1, b2 and b3 are placed symmetric about its centre, and the four binary cascodes stand in a line from the slot's cascode place into its routing channel. The reference replica of isa_bias, 16 unit fingers and a cascode carrying iref, takes two slots of the dummy ring with 8 fingers each, point-symmetric about the centre, so that a linear gradient leaves the mirror ratio as drawn. Each slot takes vbp and vbc from ties at the two ends of its own routing channel, which are joined along the top ring row, and vdd shields run on both sides of the channel's output tracks, so that no output track crosses or runs beside vbp, vbc or iref. A full-scale step would otherwise couple the cells' drains into the bias lines and leave the output low for several hundred nanoseconds. The array passes DRC and LVS.

<!-- drop begin -->
The worst vdd drop from the pin to a cell's source is 0.0876 mV, under the 0.2 mV that the straps are sized for (the sign-off run, runs/signoff/figures.csv).
<!-- drop end -->

The kit's mismatch has no spatial term, so the array's response to a gradient is found by giving each source device the threshold shift of the gradient at its centroid on the drawn GDS, the binary slot and the replica's two slots included. The table gives the worst boundary DNL and the worst INL at the boundary codes under a linear gradient of 2 mV/mm in x, one of 2 mV/mm in y (about 1 C/mm of thermal gradient) and a bowl rising to 2 mV at 1 mm from the centre, each with the drawn switching order and with a row-by-row order of the same slots.

<!-- gradient begin -->
| Gradient | Switching order | Boundary DNL (LSB) | INL at the boundaries (LSB) |
|---|---|---|---|
| None | Either | 0.0001 | 0.0001 |
| Linear in x, 2 mV/mm | Drawn, common centroid | 0.0516 | 0.0522 |
| Linear in x, 2 mV/mm | Row by row | 0.0516 | 0.111 |
| Linear in y, 2 mV/mm | Drawn, common centroid | 0.0043 | 0.0038 |
| Linear in y, 2 mV/mm | Row by row | 0.0043 | 0.0702 |
| Bowl, 2 mV at 1 mm from the centre | Drawn, common centroid | 0.0156 | 0.0132 |
| Bowl, 2 mV at 1 mm from the centre | Row by row | 0.0156 | 0.0169 |

Run: runs/gradient.txt, typical corner without mismatch, on the array with its unary cells, binary cells and the reference replica of isa_bias drawn and extracted, and the bias's remaining devices, the drivers and the switches as schematics with estimated wire loads.

The bowl moves the drawn order's boundary DNL by 0.0155 LSB and its INL by 0.0131 LSB against the case without gradient, within the 0.1 and 0.25 LSB beyond which the slots' 16 fingers would be folded into rows.
<!-- gradient end -->

The boundary DNL does not depend on the order, because its worst step sets the unary cell farthest from the centre against the binary slot beside it, whatever the cell's number. The order shows in the INL, where the point-symmetric pairs cancel a linear gradient pair by pair and the sequence of column distances keeps a bowl's error from building up along the code.

The bias's remaining devices, the drivers and the switches are not drawn yet.

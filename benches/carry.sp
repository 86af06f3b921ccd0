Isacarry whole DAC with its logic, major carry 511 to 512 and back

.include ../cells/isa_dac.sp
.include $ROOT/benches/stimulus/harness.sp
.include $ROOT/benches/stimulus/carry.sp

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference, a cascoded reference output
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* next stage
.include load.sp

* Threshold of the steering switches of cell 32, the cell that turns on at 511 to 512. A copy
* of the switch device carries 100 nA x W/L with its source following c through a buffer,
* which draws nothing from c. |Vtp| is its source-gate voltage at the operating point.
ethreshold threshold_source 0 xdac.cu32 0 1
xthreshold threshold_gate threshold_gate threshold_source vdd sg13_hv_pmos w=1u l=0.4u ng=1  ; the switch
ithreshold threshold_gate 0 250n

* Use KLU, because the default sparse solver spends most of a run factoring this matrix.
.option klu

.model isa_logic_cosim d_cosim simulation="$ROOT/build/logic/isa_logic_cosim.so" delay=1p
.csparam vddd_half={vddd/2}

.control
set num_threads=1
save i(vsense) v(t32) v(xdac.cu32) v(xdac.swu32) v(xdac.swbu32)
save v(threshold_source) v(threshold_gate)

* Run the operating point on its own first. A failed one leaves no vectors, so the let
* below stops the run instead of letting the transient start from a guess.
op
let reset_current = i(vsense)
let threshold = v(threshold_source) - v(threshold_gate)
echo "operating point with reset asserted, iout $&reset_current A, switch |Vtp| $&threshold V"
set switch_threshold = "$&threshold"

tran 0.1n $&stop_time 0 1n

* switches of cell 32 during 511 to 512
let window_start = carry_up_edge
let window_stop = carry_up_edge + 20e-9
let before_start = carry_up_edge - 5e-9
let output_off = v(xdac.swu32) gt (v(xdac.cu32) - $switch_threshold)
let dump_off = v(xdac.swbu32) gt (v(xdac.cu32) - $switch_threshold)
let both_off = output_off * dump_off

* A failed meas leaves its vector as it was, so each starts from a value that it cannot return.
let both_off_time = -1
let c_before = -1
let c_high = -1
let c_low = -1
let driver_edge = -1
meas tran both_off_time integ both_off from=$&window_start to=$&window_stop
meas tran c_before avg v(xdac.cu32) from=$&before_start to=$&window_start
meas tran c_high max v(xdac.cu32) from=$&window_start to=$&window_stop
meas tran c_low min v(xdac.cu32) from=$&window_start to=$&window_stop
meas tran driver_edge when v(t32)=$&vddd_half rise=1 from=$&window_start

* figures
if both_off_time ge 0
  let both_off_ns = both_off_time * 1e9
  echo "both_off_ns = $&both_off_ns"
end
if c_before gt 0 & c_high gt 0 & c_low gt 0
  let c_rise = c_high - c_before
  let c_excursion_v = c_before - c_low
  if c_rise gt c_excursion_v
    let c_excursion_v = c_rise
  end
  echo "c_excursion_v = $&c_excursion_v"
end
if driver_edge gt window_start
  let clock_to_driver_ns = (driver_edge - carry_up_edge) * 1e9
  echo "clock_to_driver_ns = $&clock_to_driver_ns"
end

* output current for the settling and glitch script
linearize i(vsense)
let iout = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata carry.txt iout
quit
.endc

.end

Isacarry whole DAC with its logic, supply power with the code alternating 0 and 1023

.include ../cells/isa_dac.sp
.include $ROOT/benches/stimulus/harness.sp
.include $ROOT/benches/stimulus/power.sp

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference, a cascoded reference output
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* next stage
.include load.sp

* Use KLU, because the default sparse solver spends most of a run factoring this matrix.
.option klu

.model isa_logic_cosim d_cosim simulation="$ROOT/build/logic/isa_logic_cosim.so" delay=1p
.csparam vdd_level={vdd}
.csparam vddd_level={vddd}

.control
set num_threads=1
save i(vdd) i(vddd)

* Run the operating point on its own first. A failed one leaves no vectors, so the let
* below stops the run instead of letting the transient start from a guess.
op
let reset_current = -i(vdd)
echo "operating point with reset asserted, vdd current $&reset_current A"

tran 0.1n $&stop_time

* The logic runs in d_cosim and draws nothing, so these are the transistor circuit's supplies.
* A failed meas leaves its vector as it was, so each starts from a value that it cannot return.
let vdd_switching = 1
let vddd_switching = 1
let vdd_static = 1
let vddd_static = 1
meas tran vdd_switching avg i(vdd) from=$&power_start to=$&power_stop
meas tran vddd_switching avg i(vddd) from=$&power_start to=$&power_stop
meas tran vdd_static avg i(vdd) from=$&static_start to=$&static_stop
meas tran vddd_static avg i(vddd) from=$&static_start to=$&static_stop

* figures, in mW
let power_mw = -1
let static_power_mw = -1
if vdd_switching lt 0 & vddd_switching le 0
  let power_mw = -(vdd_switching * vdd_level + vddd_switching * vddd_level) * 1e3
  echo "power_mw = $&power_mw"
end
if vdd_static lt 0 & vddd_static le 0
  let static_power_mw = -(vdd_static * vdd_level + vddd_static * vddd_level) * 1e3
  echo "static_power_mw = $&static_power_mw"
end

* switching power of each driver line that toggles, in uW
if power_mw gt 0 & static_power_mw gt 0
  let line_power_uw = (power_mw - static_power_mw) * 1e3 / power_lines
  echo "line_power_uw = $&line_power_uw"
end
quit
.endc

.end

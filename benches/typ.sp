Isacarry whole DAC with its logic, both sides of every segment boundary

.include ../cells/isa_dac.sp
.include $ROOT/benches/stimulus/harness.sp
.include $ROOT/benches/stimulus/typ.sp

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

.control
set num_threads=1
save i(vsense)

* Run the operating point on its own first. A failed one leaves no vectors, so the let
* below stops the run instead of letting the transient start from a guess.
op
let reset_current = i(vsense)
echo "operating point with reset asserted, iout $&reset_current A"

tran 0.1n $&stop_time 0 1n

* output current on a 0.1 ns grid
linearize i(vsense)
let iout = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata typ.txt iout
quit
.endc

.end

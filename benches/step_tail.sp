Isacarry analog core stepped from code 0 to 1023, tail on the bias lines

.include ../cells/isa_dac.sp

* KLU for the 800 devices of the core
.option klu

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* code 0 to 1023 at 100 ns, every driver input from one source with 0.2 ns edges
vdrive drive 0 pwl(0 0 100n 0 100.2n {vddd})
.include $ROOT/benches/stimulus/step_inputs.sp
.csparam vddd_level={vddd}

* enabled, dis low through 50 Ohm
vdis disdrive 0 0
rdis disdrive dis 50

xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

* latch outputs against their inputs
.include $ROOT/benches/stimulus/latch_check.sp

.control
* Take the final value from the operating point at code 1023, which the tail reaches only
* after several microseconds (plot op1).
alter @vdrive[pwl] = [ 0 $&vddd_level 1 $&vddd_level ]
op

* step from the operating point at code 0 (plot tran1)
alter @vdrive[pwl] = [ 0 0 100e-9 0 100.2e-9 $&vddd_level ]
save i(vsense) v(xdac.vbp) v(xdac.vbc) v(faults)
tran 0.1n 320n 0 1n
meas tran tail_current find i(vsense) at=300n
meas tran tail_faults find v(faults) at=300n
let final_current = op1.i(vsense)
let final_faults = op1.v(faults)

if final_faults < 0.5 & tail_faults < 0.5 & final_current > 0
  let step_tail_lsb = abs(tail_current - final_current)/0.9766e-6
  echo step_tail_lsb = $&step_tail_lsb
else
  echo latch outputs wrong at code 1023, no step_tail_lsb
end

set wr_singlescale
set wr_vecnames
let iout = i(vsense)
let vbp = v(xdac.vbp)
let vbc = v(xdac.vbc)
wrdata step_tail.txt iout vbp vbc
.endc

.end

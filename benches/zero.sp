Isacarry output current at code 0

.include ../cells/isa_dac.sp

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* code 0, driver inputs through 50 Ohm
vcode code 0 0
.include $ROOT/benches/stimulus/core_inputs.sp

* enabled, dis low through 50 Ohm
vdis disdrive 0 0
rdis disdrive dis 50

xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

* latch outputs against their inputs
.include $ROOT/benches/stimulus/latch_check.sp

.control
* Start from the operating point at code 0 and hold it for 1 us, so the load node has
* settled to the leakage current that it carries.
tran 1n 1u
meas tran iout_late avg i(vsense) from=995n to=1u
meas tran iout_early avg i(vsense) from=895n to=900n
meas tran idd avg i(vdd) from=995n to=1u
meas tran faults_end find v(faults) at=1u

let drift = abs(iout_late - iout_early)/0.9766e-6
if faults_end < 0.5 & drift < 0.01
  let iout_lsb = iout_late/0.9766e-6
  let idd_ma = -idd*1e3
  echo iout_lsb = $&iout_lsb
  echo idd_ma = $&idd_ma
else
  echo code 0 not held or not settled, $&faults_end latch outputs wrong, drift $&drift LSB
end
.endc

.end

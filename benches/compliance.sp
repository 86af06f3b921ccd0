Isacarry full-scale current against output voltage

.include ../cells/isa_dac.sp

* KLU with a 1 TOhm shunt on every node and gmin stepping from zero, as in the dnl bench.
* The default sparse solver and a first Newton attempt from nothing took minutes an op.
.option klu rshunt=1e12 noopiter gminfactor=3

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* code 1023, driver inputs through 50 Ohm
vcode code 0 1023
.include $ROOT/benches/stimulus/core_inputs.sp

* enabled, dis low through 50 Ohm
vdis disdrive 0 0
rdis disdrive dis 50

xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* output forced in place of the next stage
vforce iout 0 0.5

* latch outputs against their inputs
.include $ROOT/benches/stimulus/latch_check.sp

.control
* full scale at 0.5 V and 1.8 V (plots op1, op2)
op
alter vforce dc = 1.8
op

let low_current = op1.i(vforce)
let high_current = op2.i(vforce)
let low_voltage = op1.v(iout)
let high_voltage = op2.v(iout)
let faults = op1.v(faults) + op2.v(faults)
if faults < 0.5 & abs(low_voltage - 0.5) < 1e-6 & abs(high_voltage - 1.8) < 1e-6 & low_current > 0 & high_current > 0
  let fs_shift_lsb = abs(low_current - high_current)/0.9766e-6
  echo fs_shift_lsb = $&fs_shift_lsb
else
  echo $&faults latch outputs wrong or output not forced, no fs_shift_lsb
end
.endc

.end

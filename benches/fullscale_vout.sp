Isacarry full-scale current against output voltage

.include ../cells/isa_dac.sp

* KLU with the 1 TOhm shunt, as in the other static decks
.option klu rshunt=1e12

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

* output forced in place of the next stage, swept past both ends of the compliance range
vforce iout 0 1.0

* latch outputs against their inputs
.include $ROOT/benches/stimulus/latch_check.sp

.control
set wr_singlescale
set wr_vecnames

dc vforce 0 2.4 0.05
let points = length(v(iout))
let wrong = vecmax(v(faults))
if points = 49 & wrong = 0
  let current = i(vforce)
  wrdata fullscale_vout.txt current
  let span_lsb = (vecmax(current) - vecmin(current))/0.9766e-6
  echo fullscale_span_lsb = $&span_lsb
else
  echo sweep has $&points of 49 voltages, $&wrong latch outputs wrong, no fullscale_vout.txt
end
.endc

.end

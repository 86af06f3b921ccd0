Isacarry bias loop, reference current stepped by 10 %

.include ../cells/isa_dac.sp

* KLU for the 800 devices of the core
.option klu

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference, up 10 % at 1 us and back at 6 us, 10 ns edges
iref iref 0 pwl(0 15.625u 1u 15.625u 1.01u 17.1875u 6u 17.1875u 6.01u 15.625u)
rref iref 0 100meg
cref iref 0 1p

* code 1023, driver inputs through 50 Ohm
vcode code 0 1023
.include $ROOT/benches/stimulus/core_inputs.sp

* enabled, dis low through 50 Ohm
vdis disdrive 0 0
rdis disdrive dis 50

xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

.control
set wr_singlescale
set wr_vecnames
save v(xdac.vbp) v(xdac.vbc) i(vsense)

* The PWL holds its first value at the operating point, so the loop starts settled.
tran 10n 11u
let vbp = v(xdac.vbp)
let vbc = v(xdac.vbc)
let iout = i(vsense)
wrdata bias_step.txt vbp vbc iout
.endc

.end

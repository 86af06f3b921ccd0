Isacarry analog core with dis left open, code 1023

.include ../cells/isa_dac.sp

* KLU with a 1 TOhm shunt on every node, as in the powerup bench
.option klu rshunt=1e12

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* The bench reference is a cascoded sink on vdd, as in the powerup bench, whose current
* falls away as its output nears 0 V.
biref iref 0 i = 15.625u*0.5*(1 + tanh((v(vdd) - 2.7)/0.05))*tanh(v(iref)/0.1)
rref iref 0 100meg
cref iref 0 1p

* code 1023, driver inputs through 50 Ohm
vcode code 0 1023
.include $ROOT/benches/stimulus/core_inputs.sp

* dis is connected to nothing outside the DAC
xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

.control
save i(vsense) v(dis)
tran 10n 20u 0 0.2u

let output = i(vsense)
let output_mean = -1
let dis_end = -1
meas tran output_mean avg output from=15u to=20u
meas tran dis_end find v(dis) at=20u
if output_mean gt -1 & dis_end gt -1
  let output_lsb = output_mean/0.9766e-6
  echo "# dis floats to $&dis_end V"
  echo "dis_open_lsb = $&output_lsb"
else
  echo "no dis_open_lsb: the output or dis measurement failed"
end
.endc

.end

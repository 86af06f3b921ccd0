Isacarry analog core in standby, dis held high, code 1023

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

* disabled, dis high through 50 Ohm
vdis disdrive 0 {vdd}
rdis disdrive dis 50

xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

.csparam supply_vdd={vdd}
.csparam supply_vddd={vddd}

.control
save i(vdd) i(vddd) i(vsense)
tran 10n 20u 0 0.2u

* Power over the last 5 us. Both sources deliver current out of their positive node.
let supply_power = -(supply_vdd*i(vdd) + supply_vddd*i(vddd))
let output = i(vsense)
let power = -1
let output_mean = -1
meas tran power avg supply_power from=15u to=20u
meas tran output_mean avg output from=15u to=20u
if power gt 0 & output_mean gt -1
  let power_uw = power*1e6
  let output_lsb = output_mean/0.9766e-6
  echo "# output $&output_lsb LSB in standby"
  echo "standby_uw = $&power_uw"
else
  echo "no standby_uw: the supply or output measurement failed"
end
.endc

.end

Isacarry full-scale gain over temperature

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

* next stage
.include load.sp

* simulation temperature, read back
btemperature temperature 0 v = temper

* latch outputs against their inputs
.include $ROOT/benches/stimulus/latch_check.sp

.control
* box method over -40 .. 95 C, one operating point per temperature (plots op1 .. op11)
set temperatures = ( -40 -25 -10 5 20 27 40 55 70 85 95 )
foreach t $temperatures
  option temp = $t
  op
end

setplot new
let currents = vector(11)
let temperature = vector(11)
let faults = 0
let n = 0
while n < 11
  let p = n + 1
  let currents[n] = op{$&p}.i(vsense)
  let temperature[n] = op{$&p}.v(temperature)
  let faults = faults + op{$&p}.v(faults)
  let n = n + 1
end
let misplaced = abs(temperature[0] + 40) + abs(temperature[5] - 27) + abs(temperature[10] - 95)

if faults < 0.5 & misplaced < 0.01 & vecmin(currents) > 0
  let gain_tc_ppm = (vecmax(currents) - vecmin(currents))/(currents[5]*135)*1e6
  echo gain_tc_ppm = $&gain_tc_ppm
else
  echo $&faults latch outputs wrong or temperatures out of place, no gain_tc_ppm
end
.endc

.end

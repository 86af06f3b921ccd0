Isacarry analog core at the func bench's codes, static

.include ../cells/isa_dac.sp
.include $ROOT/benches/stimulus/static_codes.sp

* KLU with a 1 TOhm shunt on every node and gmin stepping from zero, as in the dnl bench
.option klu rshunt=1e12 noopiter gminfactor=3

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* driver inputs from the code, through 50 Ohm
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
* one operating point per code (plots op1, op2 ..)
let index = 0
while index lt static_count
  set index = "$&index"
  let code = static_code_$index
  alter vcode dc = $&code
  op
  let index = index + 1
end

setplot new
let code = vector(static_count)
let iout = vector(static_count)
let wrong = 0
let index = 0
while index lt static_count
  let plot = index + 1
  set index = "$&index"
  let code[index] = static_code_$index
  let iout[index] = op{$&plot}.i(vsense)
  let wrong = wrong + op{$&plot}.v(faults)
  let index = index + 1
end

if wrong < 0.5
  set wr_singlescale
  set wr_vecnames
  setscale code
  wrdata static.txt iout
else
  echo $&wrong latch outputs wrong, no static.txt
end
.endc

.end

Isacarry static sweep of all 1024 codes

.include ../cells/isa_dac.sp

* KLU with a 1 TOhm shunt on every node, and gmin stepping from zero at every code in steps
* of 3 (noopiter), as in the dnl bench
.option klu rshunt=1e12 noopiter gminfactor=3

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* enabled, dis low through 50 Ohm
vdis disdrive 0 0
rdis disdrive dis 50

xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

* code, set by the control loop
vcode code 0 0
.include $ROOT/benches/stimulus/core_inputs.sp
.include $ROOT/benches/stimulus/latch_check.sp

.control
* one operating point per code
setplot const
let codes = vector(1024)
let currents = vector(1024)
let solved = 0
let wrong = 0
let misplaced = 0
save i(vsense) v(code) v(faults)
let index = 0
while index lt 1024
  setplot const
  let value = codes[index]
  alter vcode dc = $&value
  op
  set result = $curplot
  setplot const
  let solved = solved + length({$result}.i(vsense))
  let currents[index] = {$result}.i(vsense)
  let wrong = wrong + {$result}.v(faults)
  let misplaced = misplaced + (abs({$result}.v(code) - value) gt 0.01)
  let index = index + 1
end

* every code solved where it was set, and each latch on the side that its input commands
if solved = 1024 & misplaced = 0 & wrong = 0
  setplot new
  let code = const.codes
  let iout = const.currents
  set wr_singlescale
  set wr_vecnames
  setscale code
  wrdata mc.txt iout
else
  echo $&solved of 1024 codes solved, $&misplaced misplaced, $&wrong latch outputs wrong, no mc.txt
end
.endc

.end

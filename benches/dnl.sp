Isacarry static linearity at the segment boundaries

.include ../cells/isa_dac.sp

* KLU halves the time of each operating point. At -40 C it needs the 1 TOhm shunt on every
* node to converge, which moves iout by about 1 pA.
* Each code's operating point goes straight to gmin stepping from zero (noopiter), because
* Newton from the previous code's solution mostly ends in NaN where a driver latch flips.
* Gmin falls by a factor of 3 a step in place of 10, so fewer steps fail at the latches.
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

* code, set by the control loop below
vcode code 0 0

.include $ROOT/benches/stimulus/core_inputs.sp
.include $ROOT/benches/stimulus/latch_check.sp

* Unit source replica for its overdrive, gates copied from the bias lines. It draws no
* mismatch of its own, so the figure moves only with the bias lines.
bunitgate unitgate 0 v = v(xdac.vbp)
bunitcascodegate unitcascodegate 0 v = v(xdac.vbc)
xunitsource unitmid unitgate vdd vdd sg13_hv_pmos w=1.4u l=4.65u ng=1 mm_ok=0    ; one unit finger
xunitcascode 0 unitcascodegate unitmid vdd sg13_hv_pmos w=1.25u l=1u ng=1 mm_ok=0 ; 1/16 of a unary cascode

.control
set wr_singlescale
set wr_vecnames

* unit overdrive at code 0
* Vov is taken as Vsg - |Vth| of the operating point (PSP vgt).
op
let unit_vov = @n.xunitsource.nsg13_hv_pmos[vgt]
let unit_current = @n.xunitsource.nsg13_hv_pmos[ids]
if unit_current > 0.7e-6 & unit_current < 1.3e-6
  echo unit_vov_v = $&unit_vov
else
  echo unit replica current $&unit_current A is off nominal, no unit_vov_v
end

* the 128 codes 0, 15, 16, 31, 32 .. 1007, 1008, 1023, one operating point each
setplot const
let codes = vector(128)
let codes = 16*floor((codes+1)/2+0.25) - (codes - 2*floor(codes/2+0.25))
let currents = vector(128)
let solved = 0
let wrong = 0
let misplaced = 0
save i(vsense) v(code) v(faults)
let index = 0
while index lt 128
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

* each code solved where it was set, and each latch on the side that its input commands
if solved = 128 & misplaced = 0 & wrong = 0
  setplot new
  let code = const.codes
  let iout = const.currents
  setscale code
  wrdata dnl.txt iout
else
  echo $&solved of 128 codes solved, $&misplaced misplaced, $&wrong latch outputs wrong, no dnl.txt
end
.endc

.end

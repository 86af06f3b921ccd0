Isacarry analog core, vddd falling and rising at code 1023 with vdd up

.include ../cells/isa_dac.sp

* supplies, vddd shaped by the control block
vdd vdd 0 {vdd}
vddd vddd 0 pwl(0 {vddd} 1 {vddd})

* bench reference
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* Code 1023 from the logic's buffers, each through 50 Ohm. They run on vddd, so every input
* follows it down and up.
rt1 vddd t1 50
rt2 vddd t2 50
rt3 vddd t3 50
rt4 vddd t4 50
rt5 vddd t5 50
rt6 vddd t6 50
rt7 vddd t7 50
rt8 vddd t8 50
rt9 vddd t9 50
rt10 vddd t10 50
rt11 vddd t11 50
rt12 vddd t12 50
rt13 vddd t13 50
rt14 vddd t14 50
rt15 vddd t15 50
rt16 vddd t16 50
rt17 vddd t17 50
rt18 vddd t18 50
rt19 vddd t19 50
rt20 vddd t20 50
rt21 vddd t21 50
rt22 vddd t22 50
rt23 vddd t23 50
rt24 vddd t24 50
rt25 vddd t25 50
rt26 vddd t26 50
rt27 vddd t27 50
rt28 vddd t28 50
rt29 vddd t29 50
rt30 vddd t30 50
rt31 vddd t31 50
rt32 vddd t32 50
rt33 vddd t33 50
rt34 vddd t34 50
rt35 vddd t35 50
rt36 vddd t36 50
rt37 vddd t37 50
rt38 vddd t38 50
rt39 vddd t39 50
rt40 vddd t40 50
rt41 vddd t41 50
rt42 vddd t42 50
rt43 vddd t43 50
rt44 vddd t44 50
rt45 vddd t45 50
rt46 vddd t46 50
rt47 vddd t47 50
rt48 vddd t48 50
rt49 vddd t49 50
rt50 vddd t50 50
rt51 vddd t51 50
rt52 vddd t52 50
rt53 vddd t53 50
rt54 vddd t54 50
rt55 vddd t55 50
rt56 vddd t56 50
rt57 vddd t57 50
rt58 vddd t58 50
rt59 vddd t59 50
rt60 vddd t60 50
rt61 vddd t61 50
rt62 vddd t62 50
rt63 vddd t63 50
rb0 vddd b0 50
rb1 vddd b1 50
rb2 vddd b2 50
rb3 vddd b3 50

* enabled, dis low through 50 Ohm
vdis disdrive 0 0
rdis disdrive dis 50

xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

* latch outputs against their inputs
.include $ROOT/benches/stimulus/latch_check.sp

* KLU with the 1 TOhm shunt on every node, as in the power-up bench. At the usual reltol of
* 1e-4 the step collapses at iref while the detector turns over on a slow ramp, so the bench
* runs at a tenth of it.
.option klu rshunt=1e12 reltol=1e-5

.csparam full_vddd={vddd}

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vddd) v(xdac.hold) i(vsense) v(faults)

* Each fall holds code 1023 for 1 us, takes vddd to 0 over the ramp time and stays there for
* 3 us or a tenth of the ramp, whichever is longer. The step limit is a two-hundredth of the
* ramp, and the solver shortens the step itself at the detector's and the latches' edges.
foreach microseconds 1 100 1000
  let ramp_time = $microseconds*1e-6
  let fall_start = 1e-6
  let fall_end = fall_start + ramp_time
  let tail = ramp_time/10
  if tail lt 3e-6
    let tail = 3e-6
  end
  let stop_time = fall_end + tail
  let step_limit = ramp_time/200
  alter @vddd[pwl] = [ 0 $&full_vddd $&fall_start $&full_vddd $&fall_end 0 ]
  set stop = "$&stop_time"
  tran 1n $stop 0 $&step_limit
  let vdd = v(vdd)
  let vddd = v(vddd)
  let hold = v(xdac.hold)
  let iout = i(vsense)
  wrdata brownout_fall_{$microseconds}us.txt vdd vddd hold iout
end

* The rise starts from the brownout that a 1 us fall leaves, holds vddd at 0 for 20 us, takes it
* to the corner's value over 1 ms and holds that for 30 us, so the latches have taken the code
* by the end. An operating point with vddd at 0 failed gmin and source stepping at the slow
* corner once the drivers parked in standby.
let rise_start = 22e-6
let rise_end = rise_start + 1e-3
let stop_time = rise_end + 30e-6
alter @vddd[pwl] = [ 0 $&full_vddd 1e-6 $&full_vddd 2e-6 0 $&rise_start 0 $&rise_end $&full_vddd ]
set stop = "$&stop_time"
tran 1n $stop 0 5u
let vdd = v(vdd)
let vddd = v(vddd)
let hold = v(xdac.hold)
let iout = i(vsense)
let faults = v(faults)
wrdata brownout_rise_1000us.txt vdd vddd hold iout faults
.endc

.end

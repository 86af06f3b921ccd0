Isacarry analog core with dis left open through power-up, every driver input following vddd

.include ../cells/isa_dac.sp

* supplies, shaped by the control block
vdd vdd 0 pwl(0 0 1 0)
vddd vddd 0 pwl(0 0 1 0)

* The bench reference is a cascoded sink on vdd, as in the powerup bench, whose current
* falls away as its output nears 0 V.
biref iref 0 i = 15.625u*0.5*(1 + tanh((v(vdd) - 2.7)/0.05))*tanh(v(iref)/0.1)
rref iref 0 100meg
cref iref 0 1p

* Code 1023 from the logic's buffers, each through 50 Ohm, as in the brownout bench. They run
* on vddd, so every input follows it up.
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

* dis is connected to nothing outside the DAC
xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

* switches left on the output side
.include $ROOT/benches/stimulus/park_check.sp

* KLU with the 1 TOhm shunt on every node and a tenth of the usual reltol, as in the power-up
* bench
.option klu rshunt=1e12 reltol=1e-5

.csparam full_vdd={vdd}
.csparam full_vddd={vddd}

.control
save i(vsense) v(dis) v(xdac.hold) v(unparked)

* power-up cases
* Each case ramps one supply from 0 over the ramp time, then the other, and holds both for
* 30 us, as the powerup bench does. The output should stay dark throughout, so its peak is
* taken as it is, with no settled current beneath it. A case counts once every switch is
* parked at the dump at its end with hold low.
* Plots change with every run, so the running results are kept in variables.
set worst_peak = -1
set failed_cases = 0

foreach order 1 2
  foreach ramp 1e-6 100e-6 1e-3
    let hold_time = 30e-6
    let ramp_time = $ramp
    let start = 10e-9
    let first_top = start + ramp_time
    let second_start = first_top + 10e-9
    let second_top = second_start + ramp_time
    let stop_time = second_top + hold_time

    * at least 1000 steps a case, whatever its ramp
    let step_limit = stop_time/1000

    if $order eq 1
      set order_name = vdd_first
      alter @vdd[pwl] = [ 0 0 $&start 0 $&first_top $&full_vdd ]
      alter @vddd[pwl] = [ 0 0 $&second_start 0 $&second_top $&full_vddd ]
    else
      set order_name = vddd_first
      alter @vddd[pwl] = [ 0 0 $&start 0 $&first_top $&full_vddd ]
      alter @vdd[pwl] = [ 0 0 $&second_start 0 $&second_top $&full_vdd ]
    end

    set stop = "$&stop_time"
    tran 1n $stop 0 $&step_limit

    * A failed meas keeps its vector, so each starts from a value that it cannot return.
    let magnitude = abs(i(vsense))
    let peak = -1
    let dis_end = -1
    let unparked_end = -1
    let hold_end = -1
    let lsb = 0.9766e-6
    let stop_time = $stop
    meas tran peak max magnitude from=0 to=$&stop_time
    meas tran dis_end find v(dis) at=$&stop_time
    meas tran unparked_end find v(unparked) at=$&stop_time
    meas tran hold_end find v(xdac.hold) at=$&stop_time

    if peak gt -1 & dis_end gt -1 & unparked_end gt -0.5 & unparked_end lt 0.5 & hold_end gt -0.5 & hold_end lt 0.1
      let peak_lsb = peak/lsb
      echo "case $order_name ramp $ramp s: peak $&peak_lsb LSB, dis at $&dis_end V at the end"
      let worst_so_far = $worst_peak
      if peak_lsb gt worst_so_far
        set worst_peak = "$&peak_lsb"
      end
    else
      echo "case $order_name ramp $ramp s failed: $&unparked_end switch gates not parked, hold $&hold_end V, dis $&dis_end V"
      set failed_cases = 1
    end
  end
end

if $failed_cases eq 0
  echo "dis_open_powerup_peak_lsb = $worst_peak"
else
  echo "no dis_open_powerup_peak_lsb: a case did not end with every switch parked and hold low"
end
.endc

.end

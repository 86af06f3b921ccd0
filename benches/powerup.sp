Isacarry analog core at power-up, both supply orders, code 0

.include ../cells/isa_dac.sp

* supplies, shaped by the control block
vdd vdd 0 pwl(0 0 1 0)
vddd vddd 0 pwl(0 0 1 0)

* The bench reference is a cascoded sink in a block of its own on vdd, which comes up between
* about 2.6 and 2.8 V of vdd, and its current falls away as its output nears 0 V. Started at a
* lower vdd, the bias loop stalls at the slow corner with a timestep too small at iref.
biref iref 0 i = 15.625u*0.5*(1 + tanh((v(vdd) - 2.7)/0.05))*tanh(v(iref)/0.1)
rref iref 0 100meg
cref iref 0 1p

* code 0, driver inputs through 50 Ohm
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

* KLU cuts the time of each step several times. It needs the 1 TOhm shunt on every node, or
* Newton takes tens of iterations a step once the supplies are up. The shunt moves iout by
* under 1 pA. At the usual reltol of 1e-4 the step can collapse at iref while the detector
* turns over on the 1 ms ramps, as in the brownout bench, so this bench runs at a tenth of it.
.option klu rshunt=1e12 reltol=1e-5

.csparam full_vdd={vdd}
.csparam full_vddd={vddd}

.control
save i(vsense) v(vdd) v(vddd) v(xdac.hold) v(faults)

* Each case ramps one supply from 0 over the ramp time, then the other, and holds both for
* 30 us, long enough for vbp to settle after the reference comes up. The settled current is
* read over the last 5 us and must agree with the one 10 us earlier within 0.05 LSB.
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
    let peak = -1
    let settled = -1
    let settled_early = -1
    let faults_end = -1
    let hold_end = -1
    let lsb = 0.9766e-6
    let stop_time = $stop
    let late_start = stop_time - 5e-6
    let early_start = stop_time - 15e-6
    let early_stop = stop_time - 10e-6
    meas tran peak max i(vsense) from=0 to=$&stop_time
    meas tran settled avg i(vsense) from=$&late_start to=$&stop_time
    meas tran settled_early avg i(vsense) from=$&early_start to=$&early_stop
    meas tran faults_end find v(faults) at=$&stop_time
    meas tran hold_end find v(xdac.hold) at=$&stop_time

    let drift = abs(settled - settled_early)/lsb
    if peak gt -1 & settled gt -1 & faults_end gt -0.5 & faults_end lt 0.5 & hold_end gt -0.5 & hold_end lt 0.1 & drift lt 0.05
      let peak_lsb = (peak - settled)/lsb
      let settled_lsb = settled/lsb
      echo "case $order_name ramp $ramp s: peak $&peak_lsb LSB above the settled $&settled_lsb LSB"
      let worst_so_far = $worst_peak
      if peak_lsb gt worst_so_far
        set worst_peak = "$&peak_lsb"
      end
    else
      echo "case $order_name ramp $ramp s failed: $&faults_end latch outputs wrong, hold $&hold_end V, drift $&drift LSB"
      set failed_cases = 1
    end
  end
end

* figures
if $failed_cases eq 0
  echo "powerup_peak_lsb = $worst_peak"
else
  echo "no powerup_peak_lsb: a case did not settle with every latch on the dump side"
end
.endc

.end

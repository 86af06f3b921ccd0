Isacarry whole DAC with its logic, code walk through the driver inputs

.include ../cells/isa_dac.sp
.include $ROOT/benches/stimulus/harness.sp
.include $ROOT/benches/stimulus/walk.sp

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* bench reference, a cascoded reference output
iref iref 0 15.625u
rref iref 0 100meg
cref iref 0 1p

* next stage
.include load.sp

* Use KLU, because the default sparse solver spends most of a run factoring this matrix.
.option klu

.model isa_logic_cosim d_cosim simulation="$ROOT/build/logic/isa_logic_cosim.so" delay=1p
.csparam vddd_half={vddd/2}

.control
set num_threads=1
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13)
save v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25)
save v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32) v(t33) v(t34) v(t35) v(t36) v(t37)
save v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49)
save v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61)
save v(t62) v(t63) v(b0) v(b1) v(b2) v(b3)

* Run the operating point on its own first. A failed one leaves no vectors, so the let
* below stops the run instead of letting the transient start from a guess.
op
let reset_t1 = v(t1)
echo "operating point with reset asserted, t1 at $&reset_t1 V"

tran 0.1n $&stop_time
linearize

* every driver input at the end of every step against the code applied
let errors = 0
let checked = 0
let step = 0
while step lt walk_steps
  set step = "$&step"
  let code = floor(walk_code_$step + 0.5)
  let units = floor(code / 16)
  let low_bits = code - 16 * units
  let sample = floor(walk_check_$step / 0.1e-9 + 0.5)
  set sample = "$&sample"

  let k = 1
  while k le 63
    set k = "$&k"
    let expected = k le units
    let seen = v(t$k)[$sample] gt vddd_half
    if seen ne expected
      let errors = errors + 1
      echo "code $&code: t$k is $&seen, expected $&expected"
    end
    let checked = checked + 1
    let k = k + 1
  end

  let k = 0
  let weight = 1
  while k lt 4
    set k = "$&k"
    let expected = floor(low_bits / weight) - 2 * floor(low_bits / (2 * weight))
    let seen = v(b$k)[$sample] gt vddd_half
    if seen ne expected
      let errors = errors + 1
      echo "code $&code: b$k is $&seen, expected $&expected"
    end
    let checked = checked + 1
    let k = k + 1
    let weight = 2 * weight
  end
  let step = step + 1
end

* figure, only when every input of every step was read
if checked eq walk_steps * 67
  let walk_errors = errors
  echo "walk_errors = $&walk_errors"
end
quit
.endc

.end

Isacarry analog core, disable and enable around a 1 ms standby and six short disables, codes 1023 and 16

.include ../cells/isa_dac.sp

* KLU with a 1 TOhm shunt on every node, and reltol 1e-5, as in the powerup bench. At the usual
* reltol of 1e-4 the step collapses at iref as the strap closes after the 1 ms disable.
.option klu rshunt=1e12 reltol=1e-5

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}

* The bench reference is a cascoded sink on vdd, as in the powerup bench, whose current
* falls away as its output nears 0 V.
biref iref 0 i = 15.625u*0.5*(1 + tanh((v(vdd) - 2.7)/0.05))*tanh(v(iref)/0.1)
rref iref 0 100meg
cref iref 0 1p

* code, set by the control loop below, driver inputs through 50 Ohm
vcode code 0 1023
.include $ROOT/benches/stimulus/core_inputs.sp

* dis from a 50 Ohm source with 2 ns edges, high for 1 ms from 5 us, then for 20 ns, 100 ns,
* 300 ns, 1 us, 3 us and 10 us, each disable followed by 30 us enabled. isacarry/standby.py
* holds the same widths in the same order.
vdis disdrive 0 pwl(0 0
+ 5u 0 5.002u {vdd} 1005u {vdd} 1005.002u 0
+ 1035u 0 1035.002u {vdd} 1035.02u {vdd} 1035.022u 0
+ 1065.02u 0 1065.022u {vdd} 1065.12u {vdd} 1065.122u 0
+ 1095.12u 0 1095.122u {vdd} 1095.42u {vdd} 1095.422u 0
+ 1125.42u 0 1125.422u {vdd} 1126.42u {vdd} 1126.422u 0
+ 1156.42u 0 1156.422u {vdd} 1159.42u {vdd} 1159.422u 0
+ 1189.42u 0 1189.422u {vdd} 1199.42u {vdd} 1199.422u 0)
rdis disdrive dis 50

xdac vdd vddd 0 iref dis iout t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 b0 b1 b2 b3 isa_dac

* next stage
.include load.sp

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(dis) v(xdac.vbp) i(vsense)

* The standby and the quiet times step far longer than the edges, which the step control
* resolves on its own at the source's breakpoints.
foreach code 1023 16
  alter vcode dc = $code
  tran 10n 1.23m 0 0.5u
  let vbp = v(xdac.vbp)
  let iout = i(vsense)
  wrdata standby_{$code}.txt dis vbp iout
end
.endc

.end

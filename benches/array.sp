Isacarry array matching, every unary and binary cell into a fixed drain

.include $ROOT/cells/isa_bias.sp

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
xbias vdd vddd 0 iref dis vbp vbc hold run park isa_bias
xarray vdd vbp vbc iref u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18 u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35 u36 u37 u38 u39 u40 u41 u42 u43 u44 u45 u46 u47 u48 u49 u50 u51 u52 u53 u54 u55 u56 u57 u58 u59 u60 u61 u62 u63 b0 b1 b2 b3 isa_unary_array

* drains held at the load's 1.0 V
.param drain = 1.0
vu1 u1 0 {drain}
vu2 u2 0 {drain}
vu3 u3 0 {drain}
vu4 u4 0 {drain}
vu5 u5 0 {drain}
vu6 u6 0 {drain}
vu7 u7 0 {drain}
vu8 u8 0 {drain}
vu9 u9 0 {drain}
vu10 u10 0 {drain}
vu11 u11 0 {drain}
vu12 u12 0 {drain}
vu13 u13 0 {drain}
vu14 u14 0 {drain}
vu15 u15 0 {drain}
vu16 u16 0 {drain}
vu17 u17 0 {drain}
vu18 u18 0 {drain}
vu19 u19 0 {drain}
vu20 u20 0 {drain}
vu21 u21 0 {drain}
vu22 u22 0 {drain}
vu23 u23 0 {drain}
vu24 u24 0 {drain}
vu25 u25 0 {drain}
vu26 u26 0 {drain}
vu27 u27 0 {drain}
vu28 u28 0 {drain}
vu29 u29 0 {drain}
vu30 u30 0 {drain}
vu31 u31 0 {drain}
vu32 u32 0 {drain}
vu33 u33 0 {drain}
vu34 u34 0 {drain}
vu35 u35 0 {drain}
vu36 u36 0 {drain}
vu37 u37 0 {drain}
vu38 u38 0 {drain}
vu39 u39 0 {drain}
vu40 u40 0 {drain}
vu41 u41 0 {drain}
vu42 u42 0 {drain}
vu43 u43 0 {drain}
vu44 u44 0 {drain}
vu45 u45 0 {drain}
vu46 u46 0 {drain}
vu47 u47 0 {drain}
vu48 u48 0 {drain}
vu49 u49 0 {drain}
vu50 u50 0 {drain}
vu51 u51 0 {drain}
vu52 u52 0 {drain}
vu53 u53 0 {drain}
vu54 u54 0 {drain}
vu55 u55 0 {drain}
vu56 u56 0 {drain}
vu57 u57 0 {drain}
vu58 u58 0 {drain}
vu59 u59 0 {drain}
vu60 u60 0 {drain}
vu61 u61 0 {drain}
vu62 u62 0 {drain}
vu63 u63 0 {drain}
vb0 b0 0 {drain}
vb1 b1 0 {drain}
vb2 b2 0 {drain}
vb3 b3 0 {drain}

.control
op

* cell currents, sourced into the drains
let currents = vector(63)
let k = 1
while k <= 63
  let currents[k-1] = i(vu$&k)
  let k = k + 1
end
let average = mean(currents)
let lowest = vecmin(currents)
let highest = vecmax(currents)

* departure in LSB of the array's own cells, 16 LSB each
if lowest > 10e-6 & highest < 22e-6
  let cell_departure_lsb = vecmax(abs(currents - average))/(average/16)
  let cell_current_ua = average*1e6
  echo cell_departure_lsb = $&cell_departure_lsb
  echo cell_current_ua = $&cell_current_ua
else
  echo cell currents from $&lowest to $&highest A are off nominal, no cell_departure_lsb
end

* binary cells' sum against 15 LSB of the mean unary cell
let binary_current = i(vb0) + i(vb1) + i(vb2) + i(vb3)
let binary_nominal = average*15/16
if binary_current > binary_nominal*0.5 & binary_current < binary_nominal*1.5
  let binary_departure_lsb = abs(binary_current - binary_nominal)/(average/16)
  echo binary_departure_lsb = $&binary_departure_lsb
else
  echo binary cells carry $&binary_current A against $&binary_nominal A, no binary_departure_lsb
end
.endc

.end

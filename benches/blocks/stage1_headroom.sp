batrim_stage1 headroom bench at both ends of the input range

.param xw=160 iunit=10u

vdd vdd 0 {vdd}

* bench bias, stands in for batrim_bias
xpb na vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc vbp vbpc na vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ia vbp 0 {iunit}
xpd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ib vbpc 0 {iunit}
.nodeset v(na)={vdd-0.2} v(vbp)={vdd-0.7} v(vbpc)={vdd-0.85}

* x level, the gate of stage 2's common-source device at 220 uA
ics vdd level {22*iunit}
xcs level level 0 0 sky130_fd_pr__nfet_01v8_lvt w={xw} l=0.15 ad={0.29*xw} as={0.29*xw} pd={2*(xw+0.29)} ps={2*(xw+0.29)}

* differential drive
vcm cm 0 0.45
vd diff 0 dc 0 ac 1
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

vsupply vdd supply 0
xs1 supply 0 inp inn vbp x batrim_stage1
ehold hold 0 level 0 1
vx x hold 0

.control
set num_threads=1
save vx#branch vsupply#branch supply x level xs1.tail xs1.source_p xs1.source_n xs1.diode

set end = lo
foreach level_cm 0.15 0.75
  alter vcm dc=$level_cm
  op
  let vsd_x_mv = (v(xs1.source_p) - v(x))*1e3
  let vsd_diode_mv = (v(xs1.source_n) - v(xs1.diode))*1e3
  let vsd_tail_mv = (v(supply) - v(xs1.tail))*1e3
  let diode_v = v(xs1.diode)
  let x_v = v(x)
  let i_tail_ua = i(vsupply)*1e6
  echo "vsd_x_{$end}_mv = $&vsd_x_mv"
  echo "vsd_diode_{$end}_mv = $&vsd_diode_mv"
  echo "vsd_tail_{$end}_mv = $&vsd_tail_mv"
  echo "diode_{$end}_v = $&diode_v"
  echo "x_{$end}_v = $&x_v"
  echo "i_tail_{$end}_ua = $&i_tail_ua"
  ac lin 1 1k 1k
  let gm1_us = mag(i(vx))*1e6
  echo "gm1_{$end}_us = $&gm1_us"
  set end = hi
end
.endc

.end

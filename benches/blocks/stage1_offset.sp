batrim_stage1 input offset bench

.param cm=0.45 xw=160 iunit=10u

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

vinp inp 0 {cm}
xs1 vdd 0 inp inn vbp x batrim_stage1
ehold hold 0 level 0 1
vx x hold 0

* The servo drives inn until x carries no current at the level, with a loop gain near 1e4.
hservo inn inp vx -1e8

.control
set num_threads=1
save vx#branch inp inn
op
let offset_mv = (v(inn) - v(inp))*1e3
let residual_na = i(vx)*1e9
echo "offset_mv = $&offset_mv"
echo "residual_na = $&residual_na"
.endc

.end

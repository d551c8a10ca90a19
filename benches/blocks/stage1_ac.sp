batrim_stage1 small-signal and limit bench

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

* differential drive
vcm cm 0 {cm}
vd diff 0 dc 0 ac 1
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

* short-circuit output current
vsupply vdd supply 0
xs1 supply 0 inp inn vbp xshort batrim_stage1
ehold hold 0 level 0 1
vx xshort hold 0

* Output impedance copy with inputs at cm. The inductor holds x at the level in DC only, and the
* test current is 1 uA to keep its swing off the shared bias.
xs2 vdd 0 cm cm vbp xopen batrim_stage1
lhold xopen hold 1e9
cload xopen 0 100f
itest 0 xopen dc 0 ac 1u

.control
set num_threads=1
save vx#branch vsupply#branch xopen level

op
let i_tail_ua = i(vsupply)*1e6
let x_level_v = v(level)
let ix0 = i(vx)
echo "i_tail_ua = $&i_tail_ua"
echo "x_level_v = $&x_level_v"

ac dec 20 1k 1g
let gm1 = -i(vx)
let gm1_mag = mag(gm1)
let gm1_ph = 180/pi*cph(gm1)
let zout = v(xopen)/1u
let zout_mag = mag(zout)
let c_x = imag(1/zout)/(2*pi*frequency)
meas ac gm1_low find gm1_mag at=1k
meas ac ph32 find gm1_ph at=32e6
meas ac gm32 find gm1_mag at=32e6
meas ac rout_low find zout_mag at=1k
meas ac c_x10 find c_x at=10e6
let gm1_us = gm1_low*1e6
let gm32_us = gm32*1e6
let ph32_deg = ph32
let rout_kohm = rout_low/1e3
let c1_ff = (c_x10 - 100e-15)*1e15
let a1_db = 20*log10(gm1_low*rout_low)
let sys_offset_mv = -op1.ix0/gm1_low*1e3
echo "gm1_us = $&gm1_us"
echo "gm32_us = $&gm32_us"
echo "ph32_deg = $&ph32_deg"
echo "rout_kohm = $&rout_kohm"
echo "a1_db = $&a1_db"
echo "c1_ff = $&c1_ff"
echo "sys_offset_mv = $&sys_offset_mv"

dc vd -0.8 0.8 0.01
let iout = i(vx)
meas dc i_neg find iout at=0.8
meas dc i_pos find iout at=-0.8
let imax_ua = (i_pos - i_neg - abs(i_pos + i_neg))/2*1e6
let imax_pos_ua = i_pos*1e6
let imax_neg_ua = -i_neg*1e6

echo "imax_ua = $&imax_ua"
echo "imax_pos_ua = $&imax_pos_ua"
echo "imax_neg_ua = $&imax_neg_ua"
.endc

.end

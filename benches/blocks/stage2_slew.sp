batrim_stage2 output current limits

vsup vdd 0 {vdd}

* bench bias, stands in for batrim_bias
xpb na vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc vbp vbpc na vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ia vbp 0 10u
xpd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ib vbpc 0 10u
.nodeset v(vbp)={vdd-0.75} v(vbpc)={vdd-0.9}

* out held at the ends of the output range, x swept
vx x 0 0
vlow out_low 0 0.15
xlow vdd 0 x out_low vbp vbpc batrim_stage2
vhigh out_high 0 0.75
xhigh vdd 0 x out_high vbp vbpc batrim_stage2

* transient slopes into 3 pF with x pulled to each rail
vxr xr 0 pwl(0 1.0 10n 1.0 10.1n 0 40n 0 40.1n 1.0 70n 1.0)
xstep vdd 0 xr out_step vbp vbpc batrim_stage2
cstep out_step 0 3p

.control
set num_threads=1
save x i(vlow) i(vhigh) out_step
dc vx 0 1.2 0.01
* current out of the cell flows into each source
let isrc = i(vlow)
let isnk = -i(vhigh)
meas dc isrc0 find isrc at=0
meas dc isnk10 find isnk at=1.0
meas dc isnk06 find isnk at=0.6
let isource_ua = isrc0*1e6
let isink_ua = isnk10*1e6
let isink_x06_ua = isnk06*1e6
echo "isource_ua = $&isource_ua"
echo "isink_ua = $&isink_ua"
echo "isink_x06_ua = $&isink_x06_ua"

tran 0.05n 70n
meas tran trise trig v(out_step) val=0.3 rise=1 targ v(out_step) val=0.6 rise=1
meas tran tfall trig v(out_step) val=0.6 fall=1 targ v(out_step) val=0.3 fall=1
let sr_rise_vus = 0.3/trise/1e6
let sr_fall_vus = 0.3/tfall/1e6
echo "sr_rise_vus = $&sr_rise_vus"
echo "sr_fall_vus = $&sr_fall_vus"
.endc
.end

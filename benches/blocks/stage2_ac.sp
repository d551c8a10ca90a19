batrim_stage2 small-signal bench

vsup vdd 0 {vdd}

* bench bias, stands in for batrim_bias
xpb na vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpc vbp vbpc na vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
ia vbp 0 10u
xpd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
ib vbpc 0 10u
.nodeset v(vbp)={vdd-0.75} v(vbpc)={vdd-0.9}

* dc servo, holds out_servo at 0.45 V
vref ref 0 0.45
vxoff xoff 0 0.6
eservo xservo xoff out_servo ref 1000
vi2 vdd vdd_servo 0
xservo vdd_servo 0 xservo out_servo vbp vbpc batrim_stage2
cservo out_servo 0 3p
.nodeset v(xservo)=0.6

* x driven with out shorted, for gm2, cc and c1
ex xa_dc 0 xservo 0 1
vxa xa xa_dc dc 0 ac 1
vouta out_a ref dc 0 ac 0
xa vdd 0 xa out_a vbp vbpc batrim_stage2

* out driven with x shorted, for r2 and cout
ex2 xb 0 xservo 0 1
voutb out_b ref dc 0 ac 1
xb vdd 0 xb out_b vbp vbpc batrim_stage2

* follower loop with an ideal stage 1, broken for ac by lbreak and cbreak
vinp inp 0 0.45
gstage1 0 xloop fb inp 160u
rstage1 xloop 0 1meg
xloop vdd 0 xloop out_loop vbp vbpc batrim_stage2
cload out_loop 0 3p
lbreak out_loop fb 1t
cbreak fb drive 1
vdrive drive 0 dc 0 ac 1
.nodeset v(xloop)=0.6 v(out_loop)=0.45

.control
set num_threads=1
save vdd xservo out_servo xa out_a i(vxa) i(vouta) out_b i(voutb) out_loop fb i(vi2) vbp vbpc
op
let vx_v = v(xservo)
let vout_v = v(out_servo)
let i2_ua = i(vi2)*1e6
echo "i2_ua = $&i2_ua"
echo "vx_v = $&vx_v"
echo "vout_servo_v = $&vout_v"
echo "vbp_v = $&v(vbp)"

ac dec 40 1k 10g

* current into the short at out is (yc - gm2) vx
let y21 = i(vouta)
let yx = -i(vxa)
let yout = -i(voutb)
let w = 2*pi*frequency
let y21re = re(y21)
let youtre = re(yout)
let y21im = imag(y21)
let yxim = imag(yx)
let youtim = imag(yout)
meas ac gm2neg find y21re at=10k
let gm2 = -gm2neg
meas ac r2inv find youtre at=10k
meas ac cctot find y21im at=1meg
meas ac cxtot find yxim at=1meg
meas ac cotot find youtim at=1meg
let cc_ff = cctot/(2*pi*1e6)*1e15
let c1_ff = cxtot/(2*pi*1e6)*1e15 - cc_ff
let cout_ff = cotot/(2*pi*1e6)*1e15 - cc_ff
let gm2_ms = gm2*1e3
let r2_kohm = 1/r2inv/1e3
echo "gm2_ms = $&gm2_ms"
echo "r2_kohm = $&r2_kohm"
echo "cc_ff = $&cc_ff"
echo "c1_ff = $&c1_ff"
echo "cout_ff = $&cout_ff"

* split the miller branch into rz, the mim cap and the gate-drain cap
* The real part of the branch admittance is read at 0.1 and 1 GHz, because above that
* the device's own roll-off spoils the subtraction of gm2.
let gc = y21re + gm2
meas ac gchigh find gc at=1g
meas ac gclow find gc at=100meg
let whigh = 2*pi*1e9
let wlow = 2*pi*1e8
let ratio = gchigh/gclow
let tau = sqrt((whigh^2 - ratio*wlow^2)/(whigh^2*wlow^2*(ratio - 1)))
let rz = whigh^2*tau^2/((1 + whigh^2*tau^2)*gchigh)
let cmim = tau/rz
let cgd = cctot/(2*pi*1e6) - cmim
let rz_ohm = rz
let cmim_ff = cmim*1e15
let cgd_ff = cgd*1e15
echo "rz_ohm = $&rz_ohm"
echo "cmim_ff = $&cmim_ff"
echo "cgd_ff = $&cgd_ff"

* poles and zero from the figures above
let cc = cc_ff*1e-15
let c1 = c1_ff*1e-15
let cl = 3e-12 + cout_ff*1e-15
let p2 = gm2*cc/(c1*cc + c1*cl + cc*cl)
let qa = cgd*rz*cmim
let qb = gm2*rz*cmim - cmim - cgd
let zlhp = (sqrt(qb*qb + 4*qa*gm2) - qb)/(2*qa)
let p3 = (c1 + cmim)/(rz*c1*cmim)
let wu = 160e-6/cc
let p2_mhz = p2/(2*pi*1e6)
let z_mhz = zlhp/(2*pi*1e6)
let p3_mhz = p3/(2*pi*1e6)
let p2_over_wu = p2/wu
echo "p2_mhz = $&p2_mhz"
echo "z_mhz = $&z_mhz"
echo "p3_mhz = $&p3_mhz"
echo "p2_over_wu = $&p2_over_wu"

* loop gain
let tloop = -v(out_loop)/v(fb)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf when tmag=1 fall=1
meas ac phugf find tph when tmag=1 fall=1
meas ac a0 find tmag at=1k
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phugf
let a0_db = 20*log10(a0)
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "a0_db = $&a0_db"
.endc
.end

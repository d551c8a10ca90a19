batrim_ref and batrim_bias operating points
.include ../trim_code.spi
.include ../en_high.spi
.csparam trimcode={code}

* supply, then 1.8, 1.7 and 1.9 v
vsup vdd 0 pwl(0 0 2u {vdd} 20u {vdd} 20.1u 1.8 30u 1.8 30.1u 1.7 40u 1.7 40.1u 1.9 50u 1.9 50.1u {vdd})

* code bits: param code, then 8, 24, 0 and 31
vb0 code0 0 pwl(0 {b0} 70u {b0} 70.1u 0 100u 0 100.1u 1)
vb1 code1 0 pwl(0 {b1} 70u {b1} 70.1u 0 100u 0 100.1u 1)
vb2 code2 0 pwl(0 {b2} 70u {b2} 70.1u 0 100u 0 100.1u 1)
vb3 code3 0 pwl(0 {b3} 70u {b3} 70.1u 1 90u 1 90.1u 0 100u 0 100.1u 1)
vb4 code4 0 pwl(0 {b4} 70u {b4} 80u {b4} 80.1u 1 90u 1 90.1u 0 100u 0 100.1u 1)
bt0 t0 0 v=v(vdd)*v(code0)
bt1 t1 0 v=v(vdd)*v(code1)
bt2 t2 0 v=v(vdd)*v(code2)
bt3 t3 0 v=v(vdd)*v(code3)
bt4 t4 0 v=v(vdd)*v(code4)

* tester pin at 0.9 v, then 0.3 and 1.2 v, and tied to vdd at the end
vtest ibias 0 pwl(0 0.9 50u 0.9 50.1u 0.3 60u 0.3 60.1u 1.2 70u 1.2 70.1u 0.9 110u 0.9 110.1u {vdd})

xref vdd 0 t0 t1 t2 t3 t4 iref ibias en batrim_ref
vref iref irefin 0
xbias vdd 0 irefin vbp vbp2 vbpc en batrim_bias

* bias consumers, 4 units plain and 22 units cascoded
xload4 load4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
vload4 load4 0 pwl(0 0 2u {vdd-0.4} 20u {vdd-0.4} 20.1u 1.4 30u 1.4 30.1u 1.3 40u 1.3 40.1u 1.5 50u 1.5 50.1u {vdd-0.4})
xload22 drain22 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=1 ad=63.8 as=63.8 pd=440.58 ps=440.58
xcasc22 load22 vbpc drain22 vdd sky130_fd_pr__pfet_01v8_lvt w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58
vload22 load22 0 0.45

.save i(vtest) i(vref) i(vload4) i(vload22) v(vdd) v(vbp) v(vbpc) v(drain22)
.save @m.xref.xn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xref.xpull1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xref.xkick.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
tran 20n 120u
let core = @m.xref.xn1.msky130_fd_pr__nfet_01v8[id]
let start = abs(@m.xref.xpull1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xref.xkick.msky130_fd_pr__nfet_01v8_lvt[id])
meas tran core_a find core at=19.9u
meas tran ibias_a find i(vtest) at=19.9u
meas tran iref_a find i(vref) at=19.9u
meas tran start_a find start at=19.9u
meas tran load4_a find i(vload4) at=19.9u
meas tran load22_a find i(vload22) at=19.9u
meas tran vbp_v find v(vbp) at=19.9u
meas tran vbpc_v find v(vbpc) at=19.9u
meas tran vdd_v find v(vdd) at=19.9u
meas tran drop_v find v(drain22) at=19.9u
meas tran core17 find core at=39.9u
meas tran core19 find core at=49.9u
meas tran core18 find core at=29.9u
meas tran i18 find i(vtest) at=29.9u
meas tran i17 find i(vtest) at=39.9u
meas tran i19 find i(vtest) at=49.9u
meas tran i03 find i(vtest) at=59.9u
meas tran i12 find i(vtest) at=69.9u
meas tran i8 find i(vtest) at=79.9u
meas tran i24 find i(vtest) at=89.9u
meas tran i0 find i(vtest) at=99.9u
meas tran i31 find i(vtest) at=109.9u
meas tran itied find i(vtest) at=119.9u
meas tran iref8 find i(vref) at=79.9u
meas tran iref24 find i(vref) at=89.9u
let i_core_ua = core_a*1e6
let ibias_ua = ibias_a*1e6
let iref_ua = iref_a*1e6
let i_start_ua = start_a*1e6
let ibias_code8_ua = i8*1e6
let ibias_code24_ua = i24*1e6
let ibias_code0_ua = i0*1e6
let ibias_code31_ua = i31*1e6
let iref_code8_ua = iref8*1e6
let iref_code24_ua = iref24*1e6
let law_code8_pct = (i8/(ibias_a*28/(20 + trimcode)) - 1)*100
let law_code24_pct = (i24/(ibias_a*44/(20 + trimcode)) - 1)*100
let law_code0_pct = (i0/(ibias_a*20/(20 + trimcode)) - 1)*100
let law_code31_pct = (i31/(ibias_a*51/(20 + trimcode)) - 1)*100
let supply_low_pct = (i17 - i18)/i18*100
let supply_high_pct = (i19 - i18)/i18*100
let core_low_pct = (core17 - core18)/core18*100
let core_high_pct = (core19 - core18)/core18*100
let ibias_at_0v3_ua = i03*1e6
let ibias_at_1v2_ua = i12*1e6
let ibias_tied_ua = itied*1e6
let load4_ua = load4_a*1e6
let load22_ua = load22_a*1e6
let unit_drop_v = vdd_v - drop_v
echo "i_core_ua = $&i_core_ua"
echo "ibias_ua = $&ibias_ua"
echo "iref_ua = $&iref_ua"
echo "i_start_ua = $&i_start_ua"
echo "ibias_code8_ua = $&ibias_code8_ua"
echo "ibias_code24_ua = $&ibias_code24_ua"
echo "ibias_code0_ua = $&ibias_code0_ua"
echo "ibias_code31_ua = $&ibias_code31_ua"
echo "iref_code8_ua = $&iref_code8_ua"
echo "iref_code24_ua = $&iref_code24_ua"
echo "law_code0_pct = $&law_code0_pct"
echo "law_code8_pct = $&law_code8_pct"
echo "law_code24_pct = $&law_code24_pct"
echo "law_code31_pct = $&law_code31_pct"
echo "supply_low_pct = $&supply_low_pct"
echo "supply_high_pct = $&supply_high_pct"
echo "ibias_at_0v3_ua = $&ibias_at_0v3_ua"
echo "ibias_at_1v2_ua = $&ibias_at_1v2_ua"
echo "ibias_tied_ua = $&ibias_tied_ua"
echo "load4_ua = $&load4_ua"
echo "load22_ua = $&load22_ua"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "unit_drop_v = $&unit_drop_v"
echo "core_low_pct = $&core_low_pct"
echo "core_high_pct = $&core_high_pct"
.endc
.end

batrim_ref start-up from a supply ramp
.include ../trim_code.spi
.include ../en_high.spi

vsup vdd 0 pwl(0 0 {tramp} {vdd})
bt0 t0 0 v=v(vdd)*{b0}
bt1 t1 0 v=v(vdd)*{b1}
bt2 t2 0 v=v(vdd)*{b2}
bt3 t3 0 v=v(vdd)*{b3}
bt4 t4 0 v=v(vdd)*{b4}
vtest ibias 0 0.9

xref vdd 0 t0 t1 t2 t3 t4 iref ibias en batrim_ref
xbias vdd 0 iref vbp vbp2 vbpc en batrim_bias

.save i(vtest) v(vdd)
.save @m.xref.xpull1.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xref.xkick.msky130_fd_pr__nfet_01v8_lvt[id]
.tran {tramp/1000} {tramp + 40u} 0 {min(tramp/100, 20n)}

.control
set num_threads=1
run
let ibias = i(vtest)
let final = ibias[length(ibias) - 1]
let supply = v(vdd)
let above = supply ge 0.9*supply[length(supply) - 1]
let t90 = vecmin(time + (1 - above))
let outside = abs(ibias - final) gt 0.05*abs(final)
let last_outside = vecmax(time*outside)
let startup_us = (last_outside - t90)*1e6
if startup_us lt 0
  let startup_us = 0
end
let start = abs(@m.xref.xpull1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xref.xkick.msky130_fd_pr__nfet_01v8_lvt[id])
let i_start_ua = start[length(start) - 1]*1e6
let ibias_final_ua = final*1e6
echo "ibias_final_ua = $&ibias_final_ua"
echo "i_start_ua = $&i_start_ua"
if final lt 5e-6
  echo "reference dead, final ibias below 5 ua"
else
  echo "startup_us = $&startup_us"
end
.endc
.end

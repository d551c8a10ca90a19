BATRIM full-scale steps into 3 pF
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

* The bias is settled by 3.5 us at every corner, so the rising edge comes at 4 us and each edge
* has 2.1 us to settle. edges=1 runs the rising edge alone, for the mismatch samples of x's dip.
.param edges=2 trise=4u tfall={trise + 2.1u}
.csparam edges={edges}
.csparam trise={trise}
.csparam tfall={tfall}

vdd vdd 0 pwl(0 0 1u {vdd})
vin in 0 pwl(0 0.15 {trise} 0.15 {trise+1n} 0.75 {tfall} 0.75 {tfall+1n} 0.15)
rin in inp 1k
vibias ibias 0 0.9

.include trim_pins.spi
xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en batrim
cload out 0 3p

.control
set num_threads=1
save inp out vibias#branch xdut.xamp.x xdut.xamp.xstage1.source_p xdut.xamp.xstage1.tail vdd
let before_rise = trise - 10n
let before_fall = tfall - 10n
let rise_window = trise + 2u
let fall_window = tfall + 2u
let rise_late_at = trise + 70n
let fall_late_at = tfall + 70n
let rise_dip_to = trise + 1u
let tend = tfall
if edges > 1
  let tend = tfall + 2.1u
end
* At tt, steps of at most 0.5 ns give the settling times within 0.011 ns and the overshoots within
* 1.6 % of a run at 0.1 ns.
tran 0.2n $&tend 0 0.5n

let iref_from = trise - 1u
meas tran iref_avg avg vibias#branch from=$&iref_from to=$&trise
let iref_ua = iref_avg * 1e6
echo "iref_ua = $&iref_ua"

* settled levels and their tracking of the input at both ends of the range
meas tran low_end find v(out) at=$&before_rise
meas tran low_in find v(inp) at=$&before_rise
meas tran high_end find v(out) at=$&before_fall
meas tran high_in find v(inp) at=$&before_fall

* rising edge: slope between 20 % and 80 %, the last time out lies outside 0.3 mV of its value
* 2 us after the edge, out's distance from that value 70 ns after the edge, the dip of x and the
* overshoot
meas tran t20r when v(out)=0.27 rise=1 from=$&trise
meas tran t80r when v(out)=0.63 rise=1 from=$&trise
meas tran rise_final find v(out) at=$&rise_window
let rise_error = abs(v(out) - rise_final)
meas tran rise_settled when rise_error=0.3m cross=last from=$&trise to=$&rise_window
meas tran rise_late find v(out) at=$&rise_late_at
meas tran x_min_rise min xdut.xamp.x from=$&trise to=$&rise_dip_to
meas tran x_settled_high find xdut.xamp.x at=$&before_fall
meas tran out_max_rise max v(out) from=$&trise to=$&rise_window

* headroom of the pair at the bottom of the range and of the tail at the top
meas tran source_low find v(xdut.xamp.xstage1.source_p) at=$&before_rise
meas tran x_low find v(xdut.xamp.x) at=$&before_rise
meas tran tail_high find v(xdut.xamp.xstage1.tail) at=$&before_fall
meas tran vdd_high find v(vdd) at=$&before_fall

if iref_ua < 5
  echo "reference current below 5 uA: the bias is in its zero-current state"
else
  let sr_rise_vus = 0.36 / (t80r - t20r) / 1e6
  let settle_rise_ns = (rise_settled - trise) * 1e9
  let track_low_mv = (low_end - low_in) * 1e3
  let track_high_mv = (high_end - high_in) * 1e3
  let x_dip_mv = (x_settled_high - x_min_rise) * 1e3
  let tail_rise_mv = abs(rise_late - rise_final) * 1e3
  let overshoot_rise_mv = (out_max_rise - rise_final) * 1e3
  let pair_vsd_low_v = source_low - x_low
  let tail_vsd_high_v = vdd_high - tail_high
  echo "sr_rise_vus = $&sr_rise_vus"
  echo "settle_rise_ns = $&settle_rise_ns"
  echo "track_low_mv = $&track_low_mv"
  echo "track_high_mv = $&track_high_mv"
  echo "x_min_rise_v = $&x_min_rise"
  echo "x_dip_mv = $&x_dip_mv"
  echo "tail_rise_mv = $&tail_rise_mv"
  echo "overshoot_rise_mv = $&overshoot_rise_mv"
  echo "pair_vsd_low_v = $&pair_vsd_low_v"
  echo "tail_vsd_high_v = $&tail_vsd_high_v"
end

* falling edge, the same figures
if edges > 1
  meas tran t80f when v(out)=0.63 fall=1 from=$&tfall
  meas tran t20f when v(out)=0.27 fall=1 from=$&tfall
  meas tran fall_final find v(out) at=$&fall_window
  let fall_error = abs(v(out) - fall_final)
  meas tran fall_settled when fall_error=0.3m cross=last from=$&tfall to=$&fall_window
  meas tran fall_late find v(out) at=$&fall_late_at
  meas tran out_min_fall min v(out) from=$&tfall to=$&fall_window
  if iref_ua >= 5
    let sr_fall_vus = 0.36 / (t20f - t80f) / 1e6
    let settle_fall_ns = (fall_settled - tfall) * 1e9
    let tail_fall_mv = abs(fall_late - fall_final) * 1e3
    let overshoot_fall_mv = (fall_final - out_min_fall) * 1e3
    echo "sr_fall_vus = $&sr_fall_vus"
    echo "settle_fall_ns = $&settle_fall_ns"
    echo "tail_fall_mv = $&tail_fall_mv"
    echo "overshoot_fall_mv = $&overshoot_fall_mv"
  end
end
.endc
.end

BATRIM full-scale steps into 3 pF
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

.param trise=5u tfall=8u tend=11u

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
tran 0.2n 11u 0 0.2n

meas tran iref_avg avg vibias#branch from=4u to=5u
let iref_ua = iref_avg * 1e6
echo "iref_ua = $&iref_ua"

* settled levels and their tracking of the input at both ends of the range
meas tran low_end find v(out) at=4.99u
meas tran low_in find v(inp) at=4.99u
meas tran high_end find v(out) at=7.99u
meas tran high_in find v(inp) at=7.99u
meas tran low_final find v(out) at=10.99u

* slope between 20 % and 80 % of each step
meas tran t20r when v(out)=0.27 rise=1 from=5u
meas tran t80r when v(out)=0.63 rise=1 from=5u
meas tran t80f when v(out)=0.63 fall=1 from=8u
meas tran t20f when v(out)=0.27 fall=1 from=8u

* settling: last time out lies outside 0.3 mV of its value 2 us after the edge
meas tran rise_final find v(out) at=7u
meas tran fall_final find v(out) at=10u
let rise_error = abs(v(out) - rise_final)
let fall_error = abs(v(out) - fall_final)
meas tran rise_settled when rise_error=0.3m cross=last from=5u to=7u
meas tran fall_settled when fall_error=0.3m cross=last from=8u to=10u

* tail after linear settling, out's distance from its final value 70 ns after each edge
meas tran rise_late find v(out) at=5.07u
meas tran fall_late find v(out) at=8.07u

* stage 2 headroom on the rising step, and the overshoot of each edge
meas tran x_min_rise min xdut.xamp.x from=5u to=6u
meas tran x_settled_high find xdut.xamp.x at=7.99u
meas tran out_max_rise max v(out) from=5u to=7u
meas tran out_min_fall min v(out) from=8u to=10u

* headroom of the pair at the bottom of the range and of the tail at the top
meas tran source_low find v(xdut.xamp.xstage1.source_p) at=4.99u
meas tran x_low find v(xdut.xamp.x) at=4.99u
meas tran tail_high find v(xdut.xamp.xstage1.tail) at=7.99u
meas tran vdd_high find v(vdd) at=7.99u

if iref_ua < 5
  echo "reference current below 5 uA: the bias is in its zero-current state"
else
  let sr_rise_vus = 0.36 / (t80r - t20r) / 1e6
  let sr_fall_vus = 0.36 / (t20f - t80f) / 1e6
  let settle_rise_ns = (rise_settled - 5u) * 1e9
  let settle_fall_ns = (fall_settled - 8u) * 1e9
  let track_low_mv = (low_end - low_in) * 1e3
  let track_high_mv = (high_end - high_in) * 1e3
  echo "sr_rise_vus = $&sr_rise_vus"
  echo "sr_fall_vus = $&sr_fall_vus"
  echo "settle_rise_ns = $&settle_rise_ns"
  echo "settle_fall_ns = $&settle_fall_ns"
  echo "track_low_mv = $&track_low_mv"
  echo "track_high_mv = $&track_high_mv"
  echo "x_min_rise_v = $&x_min_rise"
  let x_dip_mv = (x_settled_high - x_min_rise) * 1e3
  let overshoot_rise_mv = (out_max_rise - rise_final) * 1e3
  let overshoot_fall_mv = (fall_final - out_min_fall) * 1e3
  echo "x_dip_mv = $&x_dip_mv"
  let tail_rise_mv = abs(rise_late - rise_final) * 1e3
  let tail_fall_mv = abs(fall_late - fall_final) * 1e3
  echo "tail_rise_mv = $&tail_rise_mv"
  echo "tail_fall_mv = $&tail_fall_mv"
  echo "overshoot_rise_mv = $&overshoot_rise_mv"
  echo "overshoot_fall_mv = $&overshoot_fall_mv"
  let pair_vsd_low_v = source_low - x_low
  let tail_vsd_high_v = vdd_high - tail_high
  echo "pair_vsd_low_v = $&pair_vsd_low_v"
  echo "tail_vsd_high_v = $&tail_vsd_high_v"
end
.endc
.end

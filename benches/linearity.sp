BATRIM follower linearity over the input range
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

vdd vdd 0 {vdd}
vin in 0 0.45
rin in inp 1k
vibias ibias 0 0.9

.include trim_pins.spi
xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en batrim
cload out 0 3p

.control
set num_threads=1
save inp out vibias#branch

* In HSPICE compatibility ngspice solves every point of a .dc sweep from scratch, with gmin
* stepping, which with the drawn reference and bias took about four minutes for 121 points. Steps
* of 10 mV give the same bend and slope to the printed digit as 5 mV at fs_hot, sf_cold and
* ff_cold, where the bend peaks at 0.2, 0.56 and 0.35 V.
dc vin 0.15 0.75 10m

* the sweep runs from the operating point, which can be the reference's zero-current state
let iref = vibias#branch
let iref_ua = vecmin(iref) * 1e6
echo "iref_ua = $&iref_ua"

let last = length(out) - 1
let slope = (out[last] - out[0]) / (inp[last] - inp[0])
let line = out[0] + slope * (inp - inp[0])
let bend = abs(out - line)
let inl_mv = vecmax(bend) * 1e3
let slope_error_pct = (slope - 1) * 100
echo "slope_error_pct = $&slope_error_pct"

* a dead output is a straight line too, so the bend counts only with a live bias and unit slope
if iref_ua < 5
  echo "reference current below 5 uA: the bias is in its zero-current state"
else
  if abs(slope_error_pct) > 1
    echo "end-to-end slope more than 1 % from 1: the follower is not following"
  else
    echo "inl_mv = $&inl_mv"
  end
end
.endc
.end

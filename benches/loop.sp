BATRIM loop gain, Tian probe between out and inn
.include ../ip/batrim_amp.spice

vdd vdd 0 {vdd}
vin in 0 0.45
rin in inp 1k
vibias ibias 0 0.9

.include trim_pins.spi
xdut vdd 0 inp inn out t0 t1 t2 t3 t4 ibias en batrim_amp
cload out 0 3p

* probe: series source from out to inn, current injected at inn
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
save inn out vprobe#branch vibias#branch
op
let iref_ua = i(vibias) * 1e6
echo "iref_ua = $&iref_ua"

ac dec 40 1k 2g
let v1 = v(inn)
let i1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 2g
let v2 = v(inn)
let i2 = i(vprobe)
let loop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)

meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_deg at=ugf
meas ac dc_gain_db find loop_db at=1k

if op1.iref_ua < 5
  echo "reference current below 5 uA: the operating point is the zero-current state"
else
  let ugf_mhz = ugf / 1e6
  let pm_deg = 180 + phase_at_ugf
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "dc_gain_db = $&dc_gain_db"
end
.endc
.end

BATRIM multiplexed acquisition after power-up
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

* eight samples of 1 us from 4 us, each edge 1 ns
vdd vdd 0 pwl(0 0 1u {vdd})
vin in 0 pwl(0 0.45 4u 0.45 4.001u 0.15 5u 0.15 5.001u 0.75 6u 0.75 6.001u 0.15
+ 7u 0.15 7.001u 0.75 8u 0.75 8.001u 0.45 9u 0.45 9.001u 0.46 10u 0.46 10.001u 0.455
+ 11u 0.455 11.001u 0.15)
rin in inp 1k
vibias ibias 0 0.9

.include trim_pins.spi
xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en batrim
cload out 0 3p

.control
set num_threads=1
save out vibias#branch
* steps of at most 1 ns, which give every window's error as steps of 0.5 ns do, to 0.1 uV
tran 0.2n 12u 0 1n

meas tran iref_avg avg vibias#branch from=3u to=4u
let iref_ua = iref_avg * 1e6
echo "iref_ua = $&iref_ua"

* error at the end of each 150 ns window against the sample's final value
let worst = 0
let sample = 0
while sample < 8
  let start = 4u + sample * 1u
  let window = start + 150n
  let last = start + 999n
  * a failed measure keeps its old value, so both start far apart
  let at_window = 1e3
  let at_last = -1e3
  meas tran at_window find v(out) at=$&window
  meas tran at_last find v(out) at=$&last
  let error = abs(at_window - at_last)
  if error > worst
    let worst = error
  end
  let error_mv = error * 1e3
  echo "sample $&sample error $&error_mv mV"
  let sample = sample + 1
end

if iref_ua < 5
  echo "reference current below 5 uA: the bias is in its zero-current state"
else
  let err_mv = worst * 1e3
  echo "err_mv = $&err_mv"
end
.endc
.end

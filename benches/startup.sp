BATRIM reference start-up from a supply ramp
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

.param tramp=100u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vin in 0 0.45
rin in inp 1k
vibias ibias 0 0.9

.include trim_pins.spi
xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en batrim
cload out 0 3p

* Steps of at most 50 ns, which move the start-up time by 2 ns at most against steps of 5 ns
* (tt and ss_hot). The supply's corners are breakpoints, so the fast ramp keeps its edge.
.tran {min(tramp/20, 50n)} {2*tramp + 40u} 0 50n

.control
set num_threads=1
save vdd vibias#branch
run

let stop = time[length(time) - 1]
let tail = stop - 5u
let ibias_ua = vibias#branch * 1e6
meas tran final avg ibias_ua from=$&tail to=$&stop
let vdd_90 = 0.9 * v(vdd)[length(time) - 1]
meas tran t_supply when v(vdd)=$&vdd_90 rise=1

* last time the current lies outside 5 % of its final value
let band = abs(ibias_ua - final) - 0.05 * final
meas tran t_outside when band=0 cross=last

echo "ibias_final_ua = $&final"
if final < 5
  echo "final current below 5 uA: the reference did not start"
else
  let startup_us = (t_outside - t_supply) * 1e6
  if startup_us < 0
    let startup_us = 0
  end
  echo "startup_us = $&startup_us"
end
.endc
.end

BATRIM supply current after power-up
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vin in 0 0.45
rin in inp 1k

* ibias tied to vdd as in use
.include trim_pins.spi
xdut vdd 0 inp out t0 t1 t2 t3 t4 vdd en batrim
cload out 0 3p

.control
set num_threads=1
save vdd#branch inp out
* the bias is settled by 3.5 us at every corner, and the current is read over 1 us, so steps
* of 20 ns suffice
tran 20n 4.5u 0 20n

meas tran idd_avg avg vdd#branch from=3.5u to=4.5u
meas tran out_settled avg v(out) from=4u to=4.5u
meas tran inp_settled avg v(inp) from=4u to=4.5u
let tracking_mv = (out_settled - inp_settled) * 1e3
echo "tracking_mv = $&tracking_mv"

* a part whose bias never started draws almost nothing, so it must not pass as frugal
if abs(tracking_mv) > 15
  echo "out does not follow inp: the buffer is not working"
else
  let idd_ua = -idd_avg * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end

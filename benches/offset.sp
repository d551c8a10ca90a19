BATRIM input offset of the follower, one mismatch sample a run
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vin in 0 0.45
rin in inp 1k
vibias ibias 0 0.9

.include trim_pins.spi
xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en batrim
cload out 0 3p

.control
set num_threads=1
save inp out vibias#branch
* the bias is settled by 3.5 us at every corner, and steps of 20 ns read the same offset to
* 1 uV as steps of 5 ns
tran 20n 4.5u 0 20n

meas tran iref_avg avg vibias#branch from=3.5u to=4.5u
meas tran out_settled avg v(out) from=4u to=4.5u
meas tran inp_settled avg v(inp) from=4u to=4.5u
let iref_ua = iref_avg * 1e6
echo "iref_ua = $&iref_ua"

if iref_ua < 5
  echo "reference current below 5 uA: the bias is in its zero-current state"
else
  let offset_mv = (out_settled - inp_settled) * 1e3
  echo "offset_mv = $&offset_mv"
end
.endc
.end

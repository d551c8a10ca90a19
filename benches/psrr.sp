BATRIM supply rejection of the follower into 3 pF
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

vdd vdd 0 dc {vdd} ac 1
vin in 0 0.45
rin in inp 1k
vibias ibias 0 0.9

* the trim pins follow the supply, ripple included, as when they are tied in use
.include trim_pins.spi
xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en batrim
cload out 0 3p

.control
set num_threads=1
save inp out vibias#branch
op
let iref_ua = i(vibias) * 1e6
echo "iref_ua = $&iref_ua"

ac dec 20 1 1g
let rejection_db = -db(v(out))
meas ac rejection_10 find rejection_db at=10
meas ac rejection_1m find rejection_db at=1meg

if op1.iref_ua < 5
  echo "reference current below 5 uA: the operating point is the zero-current state"
else
  let psrr_dc_db = rejection_10
  let psrr_1m_db = rejection_1m
  echo "psrr_dc_db = $&psrr_dc_db"
  echo "psrr_1m_db = $&psrr_1m_db"
end
.endc
.end

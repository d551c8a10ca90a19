BATRIM core transconductances, each stage biased by the reference and loaded by the next
.include ../ip/batrim_ref.spice
.include ../ip/batrim_bias.spice

vdd vdd 0 {vdd}
vin in 0 dc 0.45 ac 1
rin in inp 1k

.include trim_pins.spi

* The loop is closed for DC only, so each copy settles at the follower's operating point at
* inp = 0.45 V while the AC drive reaches stage 1 open loop.
* copy 1: x shorted for AC, the short-circuit current of stage 1
xref1 vdd 0 t0 t1 t2 t3 t4 iref1 ibias1 en batrim_ref
vibias1 ibias1 0 0.9
xbias1 vdd 0 iref1 vbpa1 vbpb1 vbpc1 en batrim_bias
xstage1a vdd 0 inp inn1 vbpa1 x1 batrim_stage1
xstage2a vdd 0 x1 out1 vbpb1 vbpc1 batrim_stage2
cload1 out1 0 3p
lloop1 out1 inn1 1e6
cloop1 inn1 0 1
vsense1 x1 xac1 0
cshort1 xac1 0 1

* copy 2: out shorted for AC, stage 2's current against its input
xref2 vdd 0 t0 t1 t2 t3 t4 iref2 ibias2 en batrim_ref
vibias2 ibias2 0 0.9
xbias2 vdd 0 iref2 vbpa2 vbpb2 vbpc2 en batrim_bias
xstage1b vdd 0 inp inn2 vbpa2 x2 batrim_stage1
xstage2b vdd 0 x2 out2 vbpb2 vbpc2 batrim_stage2
lloop2 out2 inn2 1e6
cloop2 inn2 0 1
vsense2 out2 outac2 0
cshort2 outac2 0 1

.control
set num_threads=1
save vibias1#branch vibias2#branch vsense1#branch vsense2#branch x2 inp
op
let iref1_ua = i(vibias1) * 1e6
let iref2_ua = i(vibias2) * 1e6
echo "iref1_ua = $&iref1_ua"
echo "iref2_ua = $&iref2_ua"

ac dec 10 1k 10k
let gm1 = mag(i(vsense1) / v(inp))
let gm2 = mag(i(vsense2) / v(x2))
meas ac gm1_low find gm1 at=1k
meas ac gm2_low find gm2 at=1k

if op1.iref1_ua < 5 or op1.iref2_ua < 5
  echo "reference current below 5 uA: the operating point is the zero-current state"
else
  let gm1_us = gm1_low * 1e6
  let gm2_ms = gm2_low * 1e3
  echo "gm1_us = $&gm1_us"
  echo "gm2_ms = $&gm2_ms"
end
.endc
.end

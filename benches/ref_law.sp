BATRIM reference alone, its trim law over the codes that weigh every binary group
.include ../ip/batrim_bias.spice
.include en_high.spi

* supply, then codes 0, 1, 2, 4, 8, 16 and 31 for 5 us each
vsup vdd 0 pwl(0 0 1u {vdd})
vb0 code0 0 pwl(0 0 5u 0 5.01u 1 10u 1 10.01u 0 30u 0 30.01u 1)
vb1 code1 0 pwl(0 0 10u 0 10.01u 1 15u 1 15.01u 0 30u 0 30.01u 1)
vb2 code2 0 pwl(0 0 15u 0 15.01u 1 20u 1 20.01u 0 30u 0 30.01u 1)
vb3 code3 0 pwl(0 0 20u 0 20.01u 1 25u 1 25.01u 0 30u 0 30.01u 1)
vb4 code4 0 pwl(0 0 25u 0 25.01u 1)
bt0 t0 0 v=v(vdd)*v(code0)
bt1 t1 0 v=v(vdd)*v(code1)
bt2 t2 0 v=v(vdd)*v(code2)
bt3 t3 0 v=v(vdd)*v(code3)
bt4 t4 0 v=v(vdd)*v(code4)

* iref into the bias block, ibias into the tester at 0.9 v
xref vdd 0 t0 t1 t2 t3 t4 iref ibias en batrim_ref
vref iref irefin 0
xbias vdd 0 irefin vbp vbp2 vbpc en batrim_bias
vtest ibias 0 0.9

.save i(vref) i(vtest)

* Trapezoidal integration rings undamped in the output currents after each code step, about 1.6 %
* at fs_hot, so this deck integrates by gear.
.options method=gear

.control
set num_threads=1
tran 20n 35u
let codes = vector(7)
let codes[1] = 1
let codes[2] = 2
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
let iref_read = vector(7)
let ibias_read = vector(7)
let index = 0
while index < 7
  let when = 4.9u + 5u*index
  let iref_at = 0
  let ibias_at = 0
  meas tran iref_at find i(vref) at=$&when
  meas tran ibias_at find i(vtest) at=$&when
  let iref_read[index] = iref_at
  let ibias_read[index] = ibias_at
  let index = index + 1
end

* the core current is 33/20 of the code-0 current, and below 5 ua it is the zero-current state
let core_ua = ibias_read[0]*33/20*1e6
echo "core_ua = $&core_ua"
if core_ua < 5
  echo "reference current below 5 uA: the core did not start"
else
  let law = (20 + codes)/20
  let iref_err = abs(iref_read/iref_read[0]/law - 1)*100
  let ibias_err = abs(ibias_read/ibias_read[0]/law - 1)*100
  let iref_law_err_pct = vecmax(iref_err)
  let ibias_law_err_pct = vecmax(ibias_err)
  let both = vector(2)
  let both[0] = iref_law_err_pct
  let both[1] = ibias_law_err_pct
  let law_err_pct = vecmax(both)
  echo "iref_law_err_pct = $&iref_law_err_pct"
  echo "ibias_law_err_pct = $&ibias_law_err_pct"
  echo "law_err_pct = $&law_err_pct"
end
.endc
.end

BATRIM input-referred noise of the follower into 3 pF
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

vdd vdd 0 {vdd}
vin in 0 dc 0.45 ac 1
rin in inp 1k
vibias ibias 0 0.9

.include trim_pins.spi
xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en batrim
cload out 0 3p

* one degeneration resistor alone, in the form the extraction gives, read with 1 uA
vrpoly rpoly_low 0 dc 0 ac 1
irpoly 0 rpoly_high 1u
xrpoly rpoly_high rpoly_low 0 sky130_fd_pr__res_high_po_1p41 l=6.2
btemp celsius 0 v = temper

* KLU breaks .noise
.options sparse

.control
set num_threads=1
save inp out rpoly_high celsius vibias#branch
op
let iref_ua = i(vibias) * 1e6
echo "iref_ua = $&iref_ua"
let rpoly = v(rpoly_high) / 1u
let kelvin = v(celsius) + 273.15

* The output noise is an estimate from .noise over 1 Hz to 1 GHz, which covers the closed
* loop's bandwidth. ngspice has no periodic noise analysis and its devices are silent in
* transient, so the noise sampled on the 3 pF load is not simulated. The 1 kohm source
* resistor is part of the input-referred density, as in use.
save all
noise v(out) vin dec 20 1 1g

* meas does not read noise plots, so the decade points are taken by index
setplot noise1
let in_1k = inoise_spectrum[60]
let in_1m = inoise_spectrum[120]
let grid_error = abs(frequency[60] / 1k - 1) + abs(frequency[120] / 1meg - 1)
setplot noise2
let out_total = onoise_total

* open-circuit noise of the lone resistor at 1 kHz
noise v(rpoly_high) vrpoly dec 10 100 10k
setplot noise3
let rpoly_density = onoise_spectrum[10]
let rpoly_grid_error = abs(frequency[10] / 1k - 1)

if op1.iref_ua < 5
  echo "reference current below 5 uA: the operating point is the zero-current state"
else
  if noise1.grid_error > 1e-6
    echo "the noise sweep misses 1 kHz or 1 MHz"
  else
    let noise_1k_nv = noise1.in_1k * 1e9
    let noise_1m_nv = noise1.in_1m * 1e9
    let out_noise_uv = noise2.out_total * 1e6
    echo "noise_1k_nv = $&noise_1k_nv"
    echo "noise_1m_nv = $&noise_1m_nv"
    echo "out_noise_uv = $&out_noise_uv"
  end
end

if noise3.rpoly_grid_error > 1e-6
  echo "the resistor sweep misses 1 kHz"
else
  let rpoly_noise_ratio = noise3.rpoly_density / sqrt(4 * boltz * op1.kelvin * op1.rpoly)
  let rpoly_kohm = op1.rpoly / 1e3
  echo "rpoly_kohm = $&rpoly_kohm"
  echo "rpoly_noise_ratio = $&rpoly_noise_ratio"
end
.endc
.end

BATRIM power-down and wake
.include ../ip/batrim_amp.spice
.include ../ip/batrim.spice

* en falls at tfall after power-up, stays low for tlow, and the deck runs tafter past its rise
.param tfall=8u
.param tlow=20u
.param tafter=12u
.param trise={tfall + 1n + tlow}
.param tstop={trise + tafter}
* the step limit grows with a long power-down, whose nodes only drift
.param tmax={max(10n, tlow/2000)}
.csparam t_fall={tfall}
.csparam t_rise={trise}
.csparam t_low={tlow}
.csparam supply={vdd}

vdd vdd 0 pwl(0 0 1u {vdd})
vin in 0 0.75
rin in inp 1k
vibias ibias 0 0.9

* The include ties node en to vdd for every other bench. Here the host's inverter drives the pin,
* en_host, with 1 ns edges, high from power-up.
.include trim_pins.spi
ven en_logic 0 pwl(0 0 {tfall} 0 {tfall + 1n} {vdd} {trise} {vdd} {trise + 1n} 0)
xdrivep en_host en_logic vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdriven en_host en_logic 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdut vdd 0 inp out t0 t1 t2 t3 t4 ibias en_host batrim
cload out 0 3p

* the converter's last sample at the other end of the range holds the load while en is low
vhold hold 0 0.15
vhg hg 0 pwl(0 0 {tfall + 2n} 0 {tfall + 3n} {vdd} {trise} {vdd} {trise + 1n} 0)
xhold out hg hold 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Beyond 20 us low the step limit follows tlow, so the wake would be read on coarse steps. The
* corners of this clock from en's rise are breakpoints, 50 ns apart, which hold the step there.
.param tclock={tlow > 20u ? trise : 2 * tstop}
vstep step 0 pulse(0 1 {tclock} 50n 50n 0 100n)
rstep step 0 1meg

.tran {tmax} {tstop} 0 {tmax}

.control
set num_threads=1
save vdd#branch vibias#branch en_host out inp xdut.xamp.vbp xdut.xamp.vbp2
run

let ibias_ua = vibias#branch * 1e6
let idd_ua = -vdd#branch * 1e6
let vbp = v(xdut.xamp.vbp)
let vbp2 = v(xdut.xamp.vbp2)
let t_pre = t_fall - 1u
let stop = time[length(time) - 1]
let tail = stop - 1u

* with en high, before it falls
meas tran out_pre avg v(out) from=$&t_pre to=$&t_fall
meas tran inp_pre avg v(inp) from=$&t_pre to=$&t_fall
meas tran ibias_pre avg ibias_ua from=$&t_pre to=$&t_fall
meas tran vbp_pre avg vbp from=$&t_pre to=$&t_fall
meas tran vbp2_pre avg vbp2 from=$&t_pre to=$&t_fall
meas tran idd_on avg idd_ua from=$&t_pre to=$&t_fall

* en low
* over its last 5 us, when it lasts that long
let pd_from = t_rise - 5u
if t_low >= 5u
  meas tran pd_avg avg idd_ua from=$&pd_from to=$&t_rise
end

* after en rises, counted from en at half supply
let en_half = 0.5 * supply
let t_look = t_rise - 1n
meas tran t_en when v(en_host)=$&en_half rise=1 td=$&t_look
meas tran vbp_low min vbp from=$&t_en to=$&stop
meas tran vbp2_low min vbp2 from=$&t_en to=$&stop
meas tran idd_peak max idd_ua from=$&t_fall to=$&stop
meas tran ibias_end avg ibias_ua from=$&tail to=$&stop
meas tran out_end avg v(out) from=$&tail to=$&stop

let tracking_mv = (out_pre - inp_pre) * 1e3
let ibias_back_pct = (ibias_end - ibias_pre) / ibias_pre * 100
let out_end_mv = (out_end - out_pre) * 1e3
echo "tracking_pre_mv = $&tracking_mv"
echo "ibias_pre_ua = $&ibias_pre"
echo "ibias_back_pct = $&ibias_back_pct"
echo "vbp_pre_v = $&vbp_pre"
echo "vbp_min_v = $&vbp_low"
echo "vbp2_pre_v = $&vbp2_pre"
echo "vbp2_min_v = $&vbp2_low"

* A dead part holds the load where the switch left it and draws nothing, so nothing is printed
* unless the buffer worked before en fell and its bias is back at the end.
if abs(tracking_mv) > 15 or ibias_pre < 5
  echo "the buffer was not working before en fell"
else
  if abs(ibias_back_pct) > 5
    echo "ibias is not back within 5 % of its value before en fell"
  else
    if abs(out_end_mv) > 0.3
      echo "out does not return within 0.3 mV of its value before en fell"
    else
      * awake once out is within 0.3 mV and ibias within 5 % of their values before en fell
      let band = abs(v(out) - out_pre) - 0.3m
      meas tran t_out when band=0 cross=last from=$&t_en
      let band_ibias = abs(ibias_ua - ibias_pre) - 0.05 * ibias_pre
      let outside_ibias = (band_ibias gt 0) * (time gt t_en)
      let t_ibias = t_en
      if vecmax(outside_ibias) > 0
        meas tran t_ibias_in when band_ibias=0 cross=last from=$&t_en
        let t_ibias = t_ibias_in
      end
      let t_awake = t_out
      if t_ibias > t_out
        let t_awake = t_ibias
      end
      let out_back_us = (t_out - t_en) * 1e6
      let ibias_back_us = (t_ibias - t_en) * 1e6
      if ibias_back_us < 0
        let ibias_back_us = 0
      end
      echo "out_back_us = $&out_back_us"
      echo "ibias_back_us = $&ibias_back_us"
      let wake_us = (t_awake - t_en) * 1e6
      echo "wake_us = $&wake_us"
      * the supply charge from en at half supply until the buffer is awake, for the average current
      meas tran q_wake integ idd_ua from=$&t_en to=$&t_awake
      let wake_charge_nc = q_wake * 1e3
      echo "wake_charge_nc = $&wake_charge_nc"
      echo "idd_on_ua = $&idd_on"
      let undershoot_mv = (vbp_pre - vbp_low) * 1e3
      if undershoot_mv < 0
        let undershoot_mv = 0
      end
      echo "vbp_undershoot_mv = $&undershoot_mv"
      let undershoot2_mv = (vbp2_pre - vbp2_low) * 1e3
      if undershoot2_mv < 0
        let undershoot2_mv = 0
      end
      echo "vbp2_undershoot_mv = $&undershoot2_mv"
      let idd_peak_ma = idd_peak * 1e-3
      echo "idd_peak_ma = $&idd_peak_ma"
      if t_low >= 5u
        if pd_avg < 0
          echo "the supply current with en low is negative"
        else
          echo "pd_idd_ua = $&pd_avg"
        end
      end
    end
  end
end
.endc
.end

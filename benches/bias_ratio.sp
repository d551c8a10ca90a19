BATRIM bias block alone, stage 2's load on vbp2 against stage 1's tail on vbp
.include ../ip/batrim_ref.spice
.include trim_pins.spi

vdd vdd 0 {vdd}
xref vdd 0 t0 t1 t2 t3 t4 iref ibias en batrim_ref
vibias ibias 0 0.9
xbias vdd 0 iref vbp vbp2 vbpc en batrim_bias

* copy of stage 1's tail, its drain at the tail node's level at inp = 0.45 v
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=8 ad=8.7 as=13.05 pd=62.32 ps=93.48
vtail tail 0 {vdd - 0.6}

* copy of stage 2's cascoded load on vbp2, out at 0.45 v
xload src2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54
xloadc out2 vbpc src2 vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.5 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54
vload out2 0 0.45

* the same load on vbp, for the ratio that the copies' sizes set when both hang on one line
xnominal src1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54
xnominalc out1 vbpc src1 vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.5 nf=25 ad=37.7 as=37.7 pd=267.54 ps=267.54
vnominal out1 0 0.45

.control
set num_threads=1
save vibias#branch vtail#branch vload#branch vnominal#branch
op
let ibias_ua = i(vibias)*1e6
echo "ibias_ua = $&ibias_ua"
if ibias_ua < 5
  echo "reference current below 5 uA: the operating point is the zero-current state"
else
  let ratio = i(vload)/i(vtail)
  let nominal = i(vnominal)/i(vtail)
  let ratio_err_pct = (ratio/nominal - 1)*100
  let tail_ua = i(vtail)*1e6
  let load_ua = i(vload)*1e6
  echo "tail_ua = $&tail_ua"
  echo "load_ua = $&load_ua"
  echo "ratio = $&ratio"
  echo "nominal = $&nominal"
  echo "ratio_err_pct = $&ratio_err_pct"
end
.endc
.end

# Design failures

Each failure met while the circuit was designed and drawn, with its cause and its fix. Open ones
come last.

## pfet_01v8 left no headroom

The first bias mirror and stage 2 load used pfet_01v8. Its threshold magnitude near 1 V at the
typical corner, and more at sf and 0 C, left no room for a cascode at 1.7 V. Every pfet is now
pfet_01v8_lvt, as the input pair already was.

## False operating point in the block benches

The block benches first held the bias nodes with nodesets at fixed voltages of 1.1 V and 1.0 V,
taken from a 1.8 V run. At sf_cold, with 1.7 V, the operating point settled on a false state. The
nodesets are now written relative to {vdd}.

## Loop gain read from the wrong plot

The Tian probe needs the vectors of two AC runs. After the second `ac` the current plot is the
second run's, and the first run's vectors were no longer found by their plain names. The formula
now names them through their plot (`ac1.v1`, `ac1.i1`).

## Pair in triode at the bottom of the input range

With the pair's n-wells tied to their sources there is no body effect, so Vsg is at its lowest.
At fs_hot, with the lowest pfet threshold and inp at 0.15 V, the sources sat too low and the pair
entered triode against x. The n-wells now go to vdd. Body effect then raises Vsg most at the bottom
of the range, and the pair keeps 0.150 V of source-drain voltage at fs_hot.

## Trim range short of the process spread

The first trim law spanned 0.68 to 1.39 times the core current. A core 30 % low needs 1.43, so
such a part trimmed to -2.7 % before supply and mismatch. The law is now I = Icore (20 + code)/33,
a span of 0.606 to 1.545 in steps of 1/33, with code 13 at exactly the core current.

## Offset sigma above its budget

The offset sigma was 3.1 mV against a budget of 2.5 mV, because degeneration multiplies the mirror's
share by (1 + gm Rs), which was about 1.8. The resized stage 1 has gm Rs near 0.15, and the sigma is
now 2.3 mV at fs_hot (30 samples, mean magnitude plus three sigma 7.3 mV, the CI run of 2026-12-25
at commit cdc1e15, with the drawn core).

## Stage 2 cut off on the rising step

On the rising step x fell 77 to 119 mV below its settled value, because I2/(CL + Cout + Cc) was no
larger than the stage 1 slew current 2 I1/Cc at cap low, so the common-source device carried a few
percent of I2 while out slewed. The tail is now 26 uA and the output stage 250 uA. The dip is 41 mV
at worst (fs_hot) in the CI run of 2026-12-25 at commit cdc1e15 with the drawn core, the rising slew
rate at sf_cold is 21.0 V/us, and the supply current is 320 uA at typical, 5 uA above the plan's
budget and within the 350 uA of the specification.

## Degeneration strips drawn in series

Each degeneration resistor was first drawn as two strips in series, while the schematic had one
device of the total length. The kit's model adds the head resistance once an instance, so the drawn
resistor was a third higher, and the extracted Gm1 at ss_hot fell to 119.4 uS, under its 120 uS
row. Each side is now two strips in parallel in the schematic and in the layout, and the extracted
Gm1 is 125.0 uS at ss_hot.

## Balance of x moved by extraction and by passives

The common-source width that balanced x against the diode node on the schematic bent the extracted
follower 0.45 mV at fs_hot. The drawn fingers are separate devices of 9 um, 5 um and 6.5 um, which
fall in other model bins than the schematic's wide devices, so x moved. A width of 268 um chosen on
the extracted core then bent it 0.30 mV at the crossing corner fs with high passives, where the
bias current is 9.1 uA instead of 14.8 uA. The common-source device runs at about 0.33 uA a square
and L = 0.35 um, the mirror at about 1.1 uA a square and L = 1.75 um, so their gate voltages follow
the bias current differently and x moved 6 mV against the diode node. The width is now 272 um in 32
fingers, which keeps both fs corners within the limit on the extracted core. A common-source device
and mirror at the same current density and length would make x follow the diode node over bias
current, and is the mend to try if the row with mismatch is taken up again.

## Output cascode bias kicked by the output

Every full-scale step left a tail of about 0.5 mV at out that decayed with a time constant near
10 ns, so the 0.3 mV settling point fell on that tail at the slow corners. The tail went away when
vbp and vbpc were held ideally, and holding vbpc alone removed it. Out swings 0.6 V on the
gate-drain capacitance of the output cascode, and the 2.5 uA diode that sets vbpc restores the
node slowly, so the load current recovers over tens of ns. A 300 um2 pfet_01v8_lvt gate from vbpc
to vdd (0.9 to 2.2 pF over the corners) now holds it. The step bench at tt (`signoff sim
signoff/batrim.toml step --corner tt`, 2026-12-25, working tree at e02b61d with the capacitor)
settles in 39.6 ns rising and 36.7 ns falling, against 44.1 ns and 38.2 ns in the CI run at
4246372, and `make crossings` at b6fad85 settles the rising step in 45.3 ns at ss_cold, against
57.2 ns at 0b7491d. Start-up stays near 1.2 us. The acquisition error at the end of the 150 ns
window rose from 0.0021 mV (ss_hot, CI run at 4246372) to 0.0187 mV (fs_hot, CI run at c25d997),
still far below 0.3 mV. The smaller kick now recovers more slowly and adds up over consecutive
samples, which is the likely cause; it was not traced further.

## Mismatch studies in another compatibility mode

Offset and mirror-ratio sweeps written outside the sign-off gave a mirror mismatch about two thirds
of what the sign-off runs found for the same extracted cells (3.4 against 4.9 mV of offset sigma
from the mirror alone, 30 samples at tt). signoff runs ngspice in its HSPICE compatibility mode
(`ngbehavior=hsa`), which the decks written by hand did not set. With that mode set beside them,
the same decks gave 5.1 mV against the sign-off's 5.2 mV. Every mismatch study since runs with it.

## Mirror moved to a shorter channel

The first mirror for a doublet above 3 w_u was 20/1.0, which put the diode node 15 mV below x and
bent the follower 1.47 mV at fs_hot. A 24/0.7 mirror that kept the balance raised the offset to
16.7 mV (mean magnitude plus three sigma, 30 samples at tt), over the 15 mV of the specification,
because its smaller area and weaker inversion both raise the mirror's share. The mirror is now
31/1.2: the area of the old 20/1.75 within a few percent, the diode node 2 mV above x at the
bottom of the range at fs_hot, and the offset at 9.9 to 10.7 mV at the five corners (30 samples
each, circuit of commit e6e9614; 10.7 mV at fs_hot in the CI run at 4369239).

## Offset sigma above its budget again

The offset sigma is now 3.2 to 3.5 mV against the plan's 2.5 mV, after the common-source device
was widened to lower x. The diode node must follow x down, so the mirror runs in weaker inversion,
and a threshold step on its x side moves the offset by 2.7 mV per mV at fs_hot, against 1.7 mV
before. The bleed adds an eighth to a sixth to the mirror's current, and with it to that share.
In 40 samples of the offset deck at fs_hot the mirror alone gives 3.9 mV of sigma, the pair
1.4 mV and the bleeds 0.35 mV. The specification's limit of 15 mV on the mean magnitude plus three
sigma is met with 4.3 mV to spare at worst. A larger mirror would lower the pole below 3 w_u.

## Slew lost to the longer tail

The 60/2 tail takes less current than a 26/1 one over most of the rising slew and adds its drain
to the tail node's charge (ct_rise 148 fF against 98 fF at ff_cold), so the rising slew rate at
sf_cold fell to 20.36 V/us, 1.8 % above the specification's 20 V/us. A 28/1 tail restored it but
bent the follower (see the bend above). The Miller capacitor is instead 6 % smaller (16.1 um
square): the rising slew at sf_cold is 21.4 V/us, the unity-gain frequency at ss_hot 24.6 MHz, and
the phase margin at ff_cold 63.9 deg (step and loop at the circuit of commit e6e9614).

## Rising overshoot grown by the wider common-source device

Doubling the common-source device doubled C1, so x recovers more slowly from its dip at the end
of the rising slew, and the rising overshoot at fs_hot grew from 4.9 mV to 18.5 mV. The nulling
resistor is now 2.2 kohm, with its zero near 3 w_u instead of 8, which damps the recovery from
slewing. On one stage 1 (the 32/1.0 mirror with a quarter-current bleed) the rising overshoot at
fs_hot fell from 18.5 to 10.0 mV, settling there from 34.0 to 26.5 ns, and the phase margin at
ff_cold rose from 62.5 to 65.3 deg, while the dip of x stayed at 37.6 mV (step and loop,
2026-12-26). With the final stage 1 the rising overshoot at fs_hot is 12.8 mV, more than the
first cut's 4.9 mV, and settling there takes 30.3 ns.

## Follower bent at the bottom of the input range

The linearity bench found a bend of 3.16 mV at fs_hot on the first schematic, against 0.3 mV. At
inp = 0.15 V the pair kept 0.150 V of source-drain voltage against a saturation voltage of 0.176 V,
and x sat 16 mV below the mirror's diode node. With both halves in triode, that difference in drain
voltage became a current error worth several mV at the input. Three changes were tried in design
sweeps, which ran the sign-off decks in ngspice on copies of the cells without the HSPICE
compatibility mode of the sign-off runs (their bends read up to 0.06 mV lower):

1. A longer pair at the same area (30/2), with Rs lowered to hold Gm1. Vsg rose by 0.13 V and the
   bend was met at every corner and in ten mismatch samples, but Gm1 at ss_hot fell to 114 uS with
   the 26 uA tail that the rising step needs, below the 120 uS of the stage 1 row.
2. A lower x and diode node, from a mirror and a common-source device four to sixteen times wider
   for their length. The diode node fell by up to 0.10 V and x by 0.06 V, so x rose 46 mV above the
   diode node, and the bend stayed at 2.3 mV at fs_hot.
3. A 36/1.67 pair with two 1.7 kohm strips a side, and the common-source width chosen so that x
   meets the diode node at fs_hot in the drawn core. This is the circuit now. The CI run of
   2026-12-25 at commit cdc1e15, with the drawn core, gives 0.175 mV at worst over the corners
   (fs_hot) and 0.150 mV at the trimmed code (fs_hot). With mismatch at fs_hot two of ten samples
   bend more than 0.3 mV, 0.445 mV at worst (sample 5), because mismatch between the mirror halves
   moves the diode node against x while the pair is still near its triode edge.

In the CI run of 2026-12-25 at commit c25d997, after a capacitor was added to the bias block, four
of ten samples bend more than 0.3 mV, 0.531 mV at worst (sample 7), while the nominal bend is still
0.175 mV. The capacitor has no DC effect, yet the input offset, also a DC figure, moved from 7.26
to 6.99 mV in the same run, which points to different samples rather than a different circuit.
The fixed-seed draws are most likely taken device by device, and the bias block gained a device;
this was not checked further. Ten samples are too few to tell two from four in ten.

The bend is now met with mismatch. The bench's waveforms showed that a current-type offset (a
mirror or bleed mismatch, referred to the input through Gm1) bends the follower, because Gm1 is
not flat over the input range: at fs_hot it is 155 uS at inp = 0.15 V, 163 uS at 0.3 V and 155 uS
at 0.75 V (stage 1 alone, x held, a DC sweep of the differential input at each level). The fall at
the bottom is the pair's triode edge, and the fall at the top is body effect and the tail's output
conductance. Shifting the gates of the mirror's x side by 2 mV on an otherwise nominal copy moved
the bend by about 0.047 mV per mV of offset, so with a current-type offset sigma of 3 to 4 mV a
ten-sample run at fs_hot is close to a coin toss unless the nominal bend is near zero and Gm1 is
flat. Stage 1 and stage 2 were changed so that:

- the common-source device is twice as wide (544 um in 64 fingers), which lowers x by 37 mV at
  fs_hot, so the pair keeps 0.255 V of source-drain voltage at inp = 0.15 V (0.150 V before), 32 to
  37 mV above its saturation voltage where it had 0 to 2 mV;
- the mirror (31/1.2) puts the diode node 2 mV above x at inp = 0.15 V at fs_hot, which takes the
  nominal bend there from 0.175 mV to 0.037 mV;
- the tail is 60/2, whose output resistance keeps Gm1 from falling as fast at the top. A 28/1
  tail in the same circuit bent 0.299 mV nominal and 0.497 mV with mismatch at fs_hot.

With these, the linearity bench at fs_hot with ten samples (`signoff sim signoff/batrim.toml
linearity --corner fs_hot --samples 10`, circuit of commit e6e9614, 2026-12-26) gave 0.037 mV
nominal and 0.020 to 0.216 mV over the ten samples, and the CI run of 2026-12-26 at commit 4369239
gives the same. Circuits on the way there gave 0.25 to 0.62 mV at worst with nominal bends between
0.03 and 0.30 mV, and two circuits that differed only in how the tail was split into fingers gave
0.254 and 0.620 mV with the same nominal bend, because the fixed-seed draws land on other devices
when the extracted netlist changes. A larger sample would still see some parts above 0.3 mV at
fs_hot.

## Reference overshoot at every wake

The first cut of the power-down kept the start-up kick of 1/1 um. At the first wake at tt it pulled
vg 0.24 V below its operating value before vn rose far enough to release it, so ibias overshot to
twice its value, vbp fell 195 mV below its operating value and the supply current peaked at 1.05 mA.
A kick of 0.42/4 um, about a tenth as strong, brought these to 125 mV and 0.66 mA (wake bench,
`signoff sim` one corner a run, 2026-12-26, on the working circuits before commit 5505fb9). The
power-up start-up at a 100 ns ramp then took up to 1.58 us at ss_hot, against 1.32 us with the
stronger kick (startup bench at the five corners, 2026-12-26, commit 5505fb9). With the fixed-gate
chain below it takes 1.37 us at ss_hot (sign-off run of 2026-12-26 at commit ce7fc8c).

## vbpc above its operating value when iref returned

Held low while en was low and released when en rose, vbpc was pulled up by its own diode with no
current to balance it, and had crept to 1.23 V, 0.21 V above its operating value at tt, by the time
iref returned. The unit's drain followed it up into triode, so vbp had to fall further to carry the
sinks' current. A pfet in series with the vbpc diode, with its gate on vbp, now keeps the diode off
until vbp falls, so vbpc rises from low once iref is back. The undershoot of vbp at tt fell from 125
mV to 79 mV. The switch drops a few millivolts with en high, and moved the tracking of out at 0.75 V
at tt from -0.432 mV to -0.425 mV (wake bench, `signoff sim` one corner a run, 2026-12-26, on the
working circuits before commit 5505fb9).

## Start-up chain charged by en

The first pull-up chain was cut at its top while en was low. When en rose, its channels charged
through the gate capacitance of the four long devices and lifted vn by 0.2 to 0.27 V, and the start
node took 0.3 us to reach the kick's threshold. Cut at its foot instead, the chain stayed charged
while en was low and pulled the start node up at once, and at tt the wake fell from 1.11 us to 0.35
us (wake bench, `signoff sim` one corner a run, 2026-12-26, on the working circuits before commit
5505fb9). Its gates were still on vn, though, and when vn rose at every wake the charge on them was
pushed onto the start node, which then stood above the supply until the junctions clamped it, at
2.13 V at tt and 2.23 V at ff_cold_high with a 1.9 V supply. The chain's gates now sit at vss, so
nothing couples into the start node, which peaks at 1.75 V at tt and 1.85 V at ff_cold_high. The
chain then conducts with en high too, 0.16 to 0.39 uA into the sense device at the five corners
(wake bench, `signoff sim` one corner a run, 2026-12-26, on the working circuits between commits
718259f and 5e89af5).

## Leakage of the power-down switches

With the switches in place, the power-down current at fs_hot was 3.9 uA against 2 uA. The vbpc
diode's switch, a 10/0.35 um pfet_01v8_lvt with Vgs = 0, leaked 1.66 uA, and the three trim
inverters whose input is high leaked 0.54 uA each through their 1/0.35 um pfet_01v8_lvt (one
operating point at fs_hot with en low, device currents read, 2026-12-26, before commit 5505fb9).
Stage 2's 250 um load leaked only 0.47 uA at its 1 um channel. The switch became 20/1 um, and every
inverter and the chain's cut device use standard-threshold devices of 0.5 um channel, which brought
the power-down current at fs_hot to 0.61 uA (wake bench, `signoff sim` one corner a run, 2026-12-26,
on the working circuits before commit 5505fb9). The switch is now 60/1 um (see "Rows with en high
moved by the vbpc diode's switch"), and the power-down current at fs_hot is 0.69 uA.

## Kick released too early after a short power-down

A low-threshold sense device turned the kick off as soon as vn rose. After a power-down of only 10
ns, vn had not fallen far, so the kick was released while the core ran at about 1.2 uA, and the core
crawled up to its operating point on its own loop gain. The wake at fs_hot took 1.53 us and at
ss_hot 1.20 us. A standard-threshold sense device of 0.42/1 um holds the kick until vn is further
up. The wake after 10 ns fell to 1.02 us at fs_hot, while after 20 us the undershoot of vbp at
ff_cold grew from 19 mV to 49 mV and the peak supply current from 0.51 to 0.65 mA, both within their
limits (wake bench, `signoff sim` one corner a run, 2026-12-26, on the working circuits before
commit 5505fb9).

## Supply spike when en falls

The first switches were short and strong, and moved the charge of vg, vbp and the vbpc decoupling
capacitor within a nanosecond or two when en fell. The supply current reached 0.83 mA at tt, 0.94 mA
at ff_cold_high and 1.04 mA there at code 31, while the peak after en rose was measured only from
the rise. The switches on vg, vbp and vbpc now have 0.5 um channels and take tens of nanoseconds,
and the peak is measured from en falling to the end of the run. It is at most 0.59 mA at the five
corners (wake bench, `signoff sim` one corner a run, 2026-12-26, on the working circuits between
commits 718259f and 5e89af5).

## Wake taken before the bias was back

After en was low for 10 ns, out was back within 0.3 mV at fs_hot after 1.02 us while ibias was still
15 % low, and ibias came within 5 % only after about 1.5 us. The wake time is now the later of out
within 0.3 mV and ibias within 5 % of their values before en fell. With the circuit as it lands it
is at most 0.81 us after 10 ns and 0.91 us after 20 us at the five corners and three of the crossing
corners (wake bench, `signoff sim` one corner a run, 2026-12-26, on the working circuits between
commits 718259f and 5e89af5).

## Wake read on coarse steps after a long power-down

The wake bench's step limit grows with the time en is low, so that 1 ms low does not take a
hundred thousand steps, and after 1 ms it was 500 ns. The return of ibias was read as the last
sample outside its band, so the wake after 1 ms read 0.579 us at tt against 0.618 us after 20 us.
A 10 ns clock from en's rise held the step there through its breakpoints, and the return of ibias
is now interpolated as that of out is. At tt the wake after 1 ms then read 0.628 us and after 20 us
0.627 us (wake bench at tt and ff_cold, `signoff sim` one corner a run, 2026-12-26, commit
14cdcf2). That clock made every wake run six times slower, so it now runs only after more than
20 us low, when the step limit is above 10 ns, with its breakpoints 50 ns apart. The wake after
1 ms at tt reads 0.629 us (commit 0e0dc8e).

## Rows with en high moved by the vbpc diode's switch

The 20/1 um switch in series with the vbpc diode dropped 14 mV at tt and 19 mV at fs_hot and added
gate area on vbp. Against the circuit before power-down, the rising slew at tt fell from 30.90 to
30.62 V/us, the unity-gain frequency at ff_cold from 36.77 to 36.54 MHz, and the tracking at 0.75 V
at tt moved from -0.436 to -0.413 mV (step and loop benches at commits 18705d3 and 5505fb9,
2026-12-26). Every row stayed met. The switch is now 60/1 um and drops 3.6 to 6.2 mV at the five
corners (operating points with en high, 2026-12-26, circuit of commit 5e89af5).

## Output load kicked by stage 1's tail

Stage 1's tail node follows the input's common mode and swings 0.6 V at every full-scale step. Its
gate-drain capacitance moved vbp by 1.4 to 2.0 mV, and while vbp also biased stage 2's 250 uA load
the kick became a current step at out, which the loop removed only as fast as vbp recovered. out
then lay up to 0.106 mV from its final value 70 ns after the rising edge, where linear settling is
long over, and the falling dip at sf_cold sat at 0.299 mV, on the edge of the 0.3 mV band. A
600 um2 decap on vbp halved the tail and slowed its decay, so it was not used. Stage 2's load now
has its own line, vbp2, from its own diode in the bias block, and the kick stays on vbp, where the
tail and the two matched bleeds share it as common mode. The step bench prints out's distance from
its final value 70 ns after each edge, and the rows tail_rise and tail_fall hold it to 0.05 mV at
every corner.

| Corner | Rising, shared vbp | Rising, vbp2 | Falling, shared vbp | Falling, vbp2 | Rising settling, shared / vbp2 | Falling settling, shared / vbp2 |
|---|---|---|---|---|---|---|
| tt | 0.0482 mV | 0.0068 mV | 0.0360 mV | 0.0052 mV | 38.2 / 36.6 ns | 33.8 / 32.1 ns |
| ss_hot | 0.0773 mV | 0.0099 mV | 0.0567 mV | 0.0069 mV | 42.1 / 34.3 ns | 30.2 / 31.0 ns |
| sf_cold | 0.1062 mV | 0.0106 mV | 0.0585 mV | 0.0057 mV | 51.3 / 43.6 ns | 31.8 / 31.8 ns |
| ff_cold | 0.0282 mV | 0.0045 mV | 0.0212 mV | 0.0043 mV | 30.7 / 34.1 ns | 27.4 / 26.6 ns |
| fs_hot | 0.0276 mV | 0.0036 mV | 0.0163 mV | 0.0141 mV | 30.4 / 31.9 ns | 27.2 / 26.0 ns |

Both columns come from the step bench with the tail figures (`signoff sim signoff/batrim.toml step
--corner X`, 2026-12-26, the deck of commit 69eeb7a), on the circuit of commit ccc3b44 with the
shared vbp and on that of commit 69eeb7a with vbp2. The falling dip at sf_cold is now 0.154 mV. At ff_cold and fs_hot the
rising edge settles 1.5 to 3.4 ns later than before, because the kick had pulled the last lobe
of the rising overshoot into the band there. The new branch adds 10 uA, and the supply current at
tt is 333.9 uA (`signoff sim signoff/batrim.toml idle --corner tt`, commit 69eeb7a).

With two diodes the mismatch of vbp's and vbp2's no longer cancels in the load's current over the
tail's. On copies of the tail and the load biased by the bias block (40 mismatch samples at tt,
operating points, commit 69eeb7a) that ratio spreads by 3.85 % sigma, against 1.23 % with the
shared diode: 2.97 % between vbp2's diode and the load, 3.01 % between vbp's diode and the tail
and 1.30 % between the two sets of sinks. A second unit on vbp2's diode, a 20/2 um diode on vbp
and sinks of four times the area were each tried alone in the same deck and left the spread at
3.9 to 4.5 % (30 samples each), because each diode gives about half of it. The dip of x with
mismatch at fs_hot, where the margin is least, is 35.1 to 41.2 mV over the ten fixed-seed samples
against 50 mV, and 24.9 to 31.0 mV at ff_cold (`signoff sim signoff/batrim.toml step --corner
fs_hot,ff_cold --samples 10`, circuit of commit 69eeb7a). The row x_dip_mismatch holds fs_hot.

## Model bench swept stage 1 too finely

The tenth model attempt added two DC sweeps of stage 1 along each edge's inputs, in 2 mV steps,
about 650 operating points a corner of a deck that carries the reference and the bias. The model
bench and model_loop both run them, and the planted fault cc_halved_model reruns model_loop at the
five corners one after another, so the CI run of 2026-12-26 at commit 4720a28 took 40 min 7 s
(spec check 1457 s, faults 931 s, of which 930 s in that fault) against the 30 minutes that CI aims
at. The sweeps now take 10 mV steps, which give the same knees to the printed digit and the same
settling figures at the five corners, and the CI run at commit b28a99e took 23 min 0 s (spec check
1093 s, faults 270 s).

## Resistors drawn at widths that the PDK does not have

The reference's beta-multiplier resistor and its two cascode gate drops, and the bias block's
cascode drop, were 1 um wide in the schematic, which is none of the PDK's res_high_po widths, so
they could not be drawn as simulated. Each is now a row of strips in series, one instance a strip
as drawn, at 1.41 um for the beta multiplier's resistor and 0.69 um for the drops, with the
lengths chosen for the same resistance at tt with their heads. The reference current moved by
-0.02 % at tt and by at most 0.15 % at the other corners (ref_dc of `make blocks`, 2026-12-26,
before and after commit fa9fdd9).

## Trim law read through the integration's ringing

The first deck of the reference's own row stepped the trim code every 5 us and read iref and ibias
at the end of each code. At fs_hot it put the law 1.1 % off, above the 1 % row. The currents
alternated from one time step to the next by up to 1.6 %, a ringing of the trapezoidal integration
that the code steps started and nothing damped, while the same codes held from power-up read within
0.1 % of the law. The deck now integrates by gear, and the law holds within 0.41 % at every corner
on the schematic (`signoff sim` of ref_law at the five corners, 2026-12-26).

## Every run slowed by the drawn reference and bias

With the reference and the bias extracted, each transient of the buffer took about half as long
again at the same time points, 73.0 s against 48.9 s for the first 3 us of the step deck at tt, and
70.0 s with the reference alone extracted (runs one after another on one machine, 2026-12-26).
The drawn reference held 275 MOS devices against the schematic's 222, because its 20 dummies and
its cascode and nfet-cascode fingers are each a device where the schematic had one instance with
nf, and fifty dummy pfets added to the schematic cost as much time. The cascodes are now drawn in
fingers of up to eight units and the schematic gives every device's fingers as drawn.

The first CI run with the drawn blocks, on a clean clone at commit 608ec10, took 57 min 27 s: the
spec check 2410 s and the faults 1024 s. A run took two to three and a half times as long as in
the CI run at commit b28a99e, the shorter step deck included, and in HSPICE compatibility every point of a DC sweep and every
operating point is solved from scratch with gmin stepping, about 500 iterations each, so the
model bench's stage 1 sweeps took 185 s a corner and the linearity sweep 220 s a run. The decks
are now shorter, none of them with a row dropped or eased:

| Deck | Before | Now |
|---|---|---|
| step | rising edge at 5 us, 3 us after each edge, steps of 0.2 ns | rising edge at 4 us, 2.1 us after each edge, steps of 0.5 ns, and the mismatch samples of x's dip on the rising edge alone |
| acquire | steps of 0.2 ns | steps of 1 ns, every window's error the same to 0.1 uV at tt |
| offset, idle | 6 us, steps of 5 ns | 4.5 us, steps of 20 ns, the offsets of four runs at tt the same to 1 uV |
| startup | steps of tramp/20, at most 50 ns | steps of at most 50 ns, the start-up time within 2 ns at tt and ss_hot |
| linearity | 5 mV steps | 10 mV steps, the bend and the slope the same to the printed digit at fs_hot, sf_cold and ff_cold |
| model, model_loop | stage 1 swept in DC, the step in steps of 0.2 ns | stage 1 swept by slow ramps read on the same 10 mV grid, the knees within 0.9 % and the settling figures within 0.5 % at tt and ss_hot, and the step in steps of 0.5 ns |

At tt, steps of 0.5 ns give the settling times within 0.011 ns and the overshoots within 1.6 % of
a run at 0.1 ns. A transient staircase for the linearity sweep was tried and dropped, because its
bend read 12 to 28 uV above the DC sweep's at tt: with the solver's tolerance of 1e-4 the bend of
about 40 uV lies too close to what a transient resolves.

## Model step stalled by trapezoidal integration

With stage 1 swept by ramps, the model's knee on the falling side came out at 0.2845 at ff_cold,
and the model's step there did not finish in 17 minutes of a CI run. Trapezoidal integration
rang on the model's charge terms and cut the time step to about 0.1 ps from the start: 137,100
time points and 4.9 million iterations in the first 20 ns, against 117 time points with a knee of
0.28. Knees of 0.27, 0.28, 0.284, 0.287 and 0.29 ran, 0.2845 and 0.286 stalled, so the fault lay
in the integration and not in the parameters. The model is now integrated by gear, which runs
every one of these knees and moves the model's settling times by 0.07 to 0.1 ns against
trapezoidal integration where both run (ff_cold, knee 0.28). The transistors stay on trapezoidal
integration, because gear moved their rising settling at ff_cold by 0.78 ns.

## Start-up faults planted where no run looked

The planted faults startup_cut and startup_held patch the reference's netlist. Once the reference
was drawn, every row ran its extracted layout, which `make gds` had drawn from the unpatched
netlist, so neither fault moved its row and the faults check failed in the CI run at commit
608ec10. layout/ref.py draws every device from the netlist's nets, so both faults now rebuild the
layout after the patch, and the drawn reference carries the slip.

## Trim procedure stopped by a target of nan

`python3 -m batrim.trim 8=8.5073e-6 24=13.369e-6 --target nan` ended in a Python traceback with
status 1 and no `trim: ` line, where the datasheet promised status 2. The argument parser takes nan
as a number, every range check against nan is false, and the rounding of the fractional code
failed. No code was printed, so no part was mis-trimmed, but a tester that keys on status 2 misread
it. The procedure now refuses a target that is not finite with its own message and status 2, and
the trim cases hold a target of nan and one of inf.

## Open: trimmed current over temperature

The stretch row for the trimmed current at 0 C and 70 C is missed, 13.6 % at ff_cold and 70 C in the
CI run of 2026-12-25 at commit cdc1e15, with the drawn core. A constant-gm reference follows 1/(un
R^2). The electron mobility falls with temperature and the resistor's own coefficient takes back
only part of it, so the trimmed current grows by about 0.3 % per kelvin. No fix is in the circuit
yet. The row is a stretch goal and gates nothing.

## Open: model settling against the transistors

The Verilog-A model misses the specification's settling-time agreement of 15 %. On the circuit
with vbp2, with the model of attempt 10, its settling time departs from the transistors' by 19.2 %
at ss_hot (rising edge) and 15.5 % at sf_cold (falling edge), and by 12.0 % at ff_cold, 11.9 % at
fs_hot and 7.4 % at tt, where the row is met (`signoff sim signoff/batrim.toml model`, 2026-12-26,
commit 20d2cc0). Before vbp2, in the CI run of 2026-12-26 at commit 0e0dc8e, the model of attempt 8
missed by 32.8 % at sf_cold, 25.4 % at ss_hot, 22.5 % at ff_cold and 15.5 % at tt.

The model's parameters come from the stages at each corner, and none from the transistors'
closed-loop step. Stage 1's transconductance loses 11 to 17 deg at the unity-gain frequency to the
mirror's doublet, the pair and the tail node, which a scalar Gm1 drops. A two-pole model can hold
that lag only by folding it into its second pole or by carrying it as charges at x that follow
stage 1's current. Once the fold was sized by the small-signal step of a loop that carries stage 1's
measured phase (attempt 4 below and every one after it), the model's loop came within 0.1 MHz of
the transistors' unity-gain frequency and within 3.3 deg of their phase margin.

The settling time is set elsewhere. It is the moment out enters the 0.3 mV band, and at the end of
the slew that is decided by a recovery lobe of a few tenths of a mV. In the transistors the lobe
carries the memory of the slew. The mirror's diode node sags on the falling step and refills over 15
to 20 ns, vbp and vbpc are kicked by the tail node and by out and recover over tens of ns, and the
knee of the degenerated pair shapes the last part of the slew. With vbp and vbpc held by ideal
sources, the transistors' tail of 0.1 mV at ff_cold and up to 0.46 mV at ss_hot goes. A two-pole
model with a memoryless, statically biased stage 1 has no state for any of these, so it misses the
lobes. At the transistors' 27 to 51 ns of settling, 15 % is 4 to 8 ns, while a change of 0.02 mV in
one lobe moved their falling settling at sf_cold by 6 ns. Every further state would take the model
beyond the two poles and the tanh-limited stage 1 that the specification asks for.

Ten attempts are recorded. signoff/batrim.limits.toml declares the row out of reach and names one
record file for each of three different attempts, with its model, its commit, its runs and its
figures at the five corners.

| Attempt | Model | Worst error | Run | Record |
|---|---|---|---|---|
| 1 | No fold | 19.7 % at ss_hot | working tree at 3c34195, 2026-12-25 | doc/model_settle/fold_charge.md |
| 2 | Whole lag folded by a larger C1 | 42.4 % at fs_hot | working tree at 3c34195, 2026-12-25, and CI run at f9b9a61 | doc/model_settle/fold_charge.md |
| 3 | Half the lag folded | 31.4 % at sf_cold | working tree at 3c34195, 2026-12-25 | doc/model_settle/fold_charge.md |
| 4 | Fold as a charge tf ics at x | 18.2 % at ff_cold | CI run at 9b5eb81 | doc/model_settle/fold_charge.md |
| 5 | Tail node's charge ct | 19.8 % at ss_hot | model bench at 4eef9b7, 2026-12-26 | doc/model_settle/tail_charge.md |
| 6 | Mirror's lag tm | 23.5 % at ff_cold | model bench at e1b2e7e, 2026-12-26 | doc/model_settle/stage_lags.md |
| 7 | Tail node's rise dvon | 24.1 % at ff_cold | model bench at c15bf2d, 2026-12-26 | doc/model_settle/stage_lags.md |
| 8 | Pair's lag tp beside tm | 20.5 % at ff_cold | model bench at 2d93a40, 2026-12-26 | doc/model_settle/stage_lags.md |
| 9 | Stage 2's output conductance as a threshold that moves with out | 23.0 % at sf_cold | model bench at 716068a, 2026-12-26 | doc/model_settle/stage2_threshold.md |
| 10 | The mirror's charge on the diode's logarithmic law and stage 1's knee for each sign | 19.2 % at ss_hot | model bench at 20d2cc0, 2026-12-26 | doc/model_settle/mirror_law.md |

Attempts 1 to 5 ran on circuits before the re-balance of stage 1 and stage 2, attempts 6 to 8 on
the re-balanced circuit of commit 0aded71, attempt 9 on the circuit with the power-down and again
with vbp2, and attempt 10 on the circuit with vbp2. The model of attempt 10 is the model in the
tree. The lock names the records of attempts 4, 5 and 6 to 8 as the three different attempts that
put the row out of reach. Stage 2's load on its own bias line vbp2, the last change on the circuit
side, took the slow tail of vbp off out and made the transistors' rising edge 7.7 to 7.8 ns faster
at sf_cold and ss_hot, where it now barely overshoots, while the model's rising edge stayed where it
was (doc/model_settle/stage2_threshold.md, "On the circuit with vbp2"). Attempt 10 then brought
the falling edge at sf_cold to within 0.5 points of the limit, and the rising edge at ss_hot, which
ends 6.6 ns after the transistors' with a lobe of 1.19 mV against 0.09 mV, sets the worst figure.
Stage 1's transconductance falls 5 to 11 % toward the top of the input range at the slow corners,
which a gm1 that follows the common mode would carry, but on the model's step alone it still left
ss_hot at 16.5 % (doc/model_settle/mirror_law.md, "What is left"). The row stays in the pending
list with these figures.
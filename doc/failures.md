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

## Open: trimmed current over temperature

The stretch row for the trimmed current at 0 C and 70 C is missed, 13.6 % at ff_cold and 70 C in the
CI run of 2026-12-25 at commit cdc1e15, with the drawn core. A constant-gm reference follows 1/(un
R^2). The electron mobility falls with temperature and the resistor's own coefficient takes back
only part of it, so the trimmed current grows by about 0.3 % per kelvin. No fix is in the circuit
yet. The row is a stretch goal and gates nothing.

## Open: model settling against the transistors

The two-pole model misses the settling-time agreement of the specification at ss_hot and ff_cold.
Its parameters come from the stages at each corner, and stage 1's transconductance loses 12 to 17
deg at the unity-gain frequency to the mirror's doublet and the tail node, which a scalar Gm1
drops. Three ways of holding that lag were first run on the model bench's parameter and step runs
at the five corners (working tree at 3c34195, 2026-12-25), before vbpc was held to vdd:

1. No fold. The model's phase margin sits 12 to 15 deg above the transistors', every edge settles
   without overshoot, and the worse edge is 19.7 % off at ss_hot (16.3 % at tt, 16.7 % at
   ff_cold).
2. The whole lag folded into the second pole by a larger C1, so that the model's loop loses exactly
   the phase that stage 1 loses at w_u. The phase margins then agree within 0.8 deg at every corner
   and the falling edges within 11 %, but the model overshoots the rising edge by 18 to 31 mV
   where the transistors overshoot 0.5 to 6 mV, and the rising edge is 42.4 % off at fs_hot and
   39.0 % at ff_cold.
3. Half the lag folded. tt, ff_cold and fs_hot come within 14 %, but ss_hot and sf_cold fall to
   27.7 % and 31.4 %, so no single share of the fold fits every corner.

The cause of the second attempt's overshoot was found on the folded model at tt. With stage 2's
measured curve replaced by a straight line of the same gm2, the rising overshoot falls from 18 mV
to 4.6 mV. On the rising step x dips about 30 mV, which lowers gm2 by a third or more, and every
pole of the two-pole Miller model moves with gm2, so a lag folded as a fixed C1 grows while the
model recovers from slewing. In the transistors the lag comes from the mirror in stage 1 and does
not follow gm2. A derivative of the input inside the tanh argument was tried once at tt, and its
transient did not finish within six minutes.

The fourth attempt is the model now. The fold is a charge tf ics at x, a capacitance tf gm2 that
shrinks with gm2, so the folded lag keeps its time constant while x dips. Its size is no longer
set by the phase margin. The bench builds a reference loop from the model's own network and stage
1's measured transconductance with its phase, then sets Gm1 so that the model's loop crosses unity
where the reference does and tf so that the model's small-signal step overshoots as much as the
reference's, both found on the same frequency axis. Before vbpc was held, this reference's overshoot (0.75 % at tt, 2.5 % at ff_cold)
matched that of a 20 mV step on the transistors within 0.1 %, in runs outside the bench on the
working tree at e02b61d. In the CI run of 2026-12-25
at commit 9b5eb81 the model comes within 1.6 % at tt, 10.2 % at sf_cold and 3.5 % at fs_hot, and
misses at ss_hot (16.0 %) and ff_cold (18.2 %). At both it overshoots the rising edge more than the
transistors do (1.1 against 0.15 mV, and 11.0 against 4.6 mV), so a lobe of its recovery stays
above 0.3 mV for 5 to 7 ns longer. Its phase margin sits 2.4 to 3.3 deg above the transistors',
because the margin and the step of a two-pole loop can't both follow a loop that carries stage 1's
lag. The fitted tf is 0.21 to 0.29 ns. Runs outside the bench with tf set by hand to 0.17 to 0.20 ns brought every
corner within 12 %, but no measurement of the stages has been found that gives that value, and a
value chosen against the transistors' own step would no longer be a model of the stages. The row
stands in the pending list with these figures.

The fifth attempt adds the tail node's charge to stage 1's current. In the transistors the tail
node follows the lower of the two inputs. On the falling edge it drops with inp and its charge goes
through the conducting half into x, and on the rising edge it rises with out and its charge is
taken from the tail current. The model now has a current ct u d(vt)/dt into x, where u is the same
tanh that sets stage 1's current and vt = (vp + vn)/2 - vd u/2 is a smooth lower input. The term
is silent at balance, so Gm1 and tf are fitted as before. The bench measures ct on stage 1 alone,
with x held at its settled level and the higher input 0.6 V above the lower, as the imaginary part
of the current into x over omega at 1 MHz while the lower input is driven (inn for ct_rise, inp for
ct_fall). The model bench was run with `signoff sim signoff/batrim.toml model --corner X --samples
0` on 2026-12-26, at commit d154337 without the term and at commit 4eef9b7 with it.

| Corner | ct_rise | ct_fall | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|---|---|
| ff_cold, without | | | 18.2 % | 35.8 / 30.3 ns | 30.1 / 27.6 ns | 11.0 / 4.62 mV | 2.43 / 13.9 mV |
| ff_cold, with | 97.8 fF | 80.8 fF | 6.4 % | 32.2 / 30.3 ns | 29.1 / 27.6 ns | 7.42 / 4.62 mV | 2.46 / 13.9 mV |
| ss_hot, without | | | 16.0 % | 47.7 / 41.1 ns | 43.7 / 45.2 ns | 1.07 / 0.15 mV | 0.003 / 3.08 mV |
| ss_hot, with | 100.9 fF | 85.4 fF | 19.8 % | 49.2 / 41.1 ns | 42.2 / 45.2 ns | 0.59 / 0.15 mV | 0.003 / 3.08 mV |

The term meets the row at ff_cold and misses it by more at ss_hot. The bench's step decks, rerun
outside the bench with their waveforms written, show that it mends the start of the falling edge.
The model now crosses 20 % of the falling step within 0.1 ns of the transistors at both corners,
where it was 1.0 to 1.5 ns late with ct set to 1e-30 F. On the rising edge it slows the model's slew
(20 % to 80 %) below the transistors' instead, to 37.5 against 41.1 V/us at ff_cold and 23.6
against 25.5 V/us at ss_hot, where with ct set to 1e-30 F the model was within 2.4 % of them. At ss_hot
the model's rising overshoot of 0.59 mV, against 0.15 mV in the transistors, then stays above
0.3 mV until 49 ns, which sets the error. Across the rising edge's states (inn from 0.15 to
0.35 V with inp at 0.75 V) the measured ct_rise stays within 5 % of its value at the start, so
the slower slew is not an artefact of where ct is read. A sharper knee of stage 1's current,
tanh(z + 0.14 z^3) fitted to stage 1's own DC sweep at ss_hot, was tried once outside the tree and
moved the rising settling only from 49.2 to 48.6 ns. The transistors' larger falling overshoot
comes from the mirror's diode node, which the model does not carry. tt, sf_cold and fs_hot were
not run with the term, and the whole CI was not run. The model's loop, now the bench model_loop,
gives 28.3 MHz and 71.7 deg at tt, as before, and 41.2 deg at ff_cold on a copy with the Cc halved
patch applied (`signoff sim signoff/batrim.toml model_loop`, 2026-12-26, commit 4eef9b7).

### After the re-balance of stage 1 and stage 2

Commit 0aded71 re-balanced the circuit: stage 1 has a 32/1.0 mirror with a bleed of about a
quarter of a half's current into both mirror sides, so the diode node no longer empties on the
falling step, and a 60/2 tail, and stage 2's common-source device is twice as wide. The model bench
was then run at the five corners, and every corner overshoots more on the rising edge, in the
model and in the transistors alike.

The bench now also measures the mirror's pole on stage 1 alone. A copy of stage 1, with its diode
node brought out as a port, is held at the follower's operating point with x held, a current is
driven into the diode node, and the current into x gives the mirror's transfer M. The pole is f /
Im(M0 / M), read at the model loop's unity-gain frequency, which the fold makes equal to the
crossing of a loop built from the measured stages. The same pole read from stage 1 driven at each
input alone, as 2 (A - B) / (A - B)0 - 1, drops the tail node but counts the pair's own lag twice,
so it reads 31 to 46 % lower. The bench prints both, and the pole stays at least 4.1 times the
unity-gain frequency.

| Corner | Mirror pole | Over the model's unity-gain frequency | Read from the two inputs' drives |
|---|---|---|---|
| tt | 124.6 MHz | 4.45 | 78.6 MHz |
| ss_hot | 111.3 MHz | 4.81 | 69.9 MHz |
| sf_cold | 106.2 MHz | 4.70 | 73.7 MHz |
| ff_cold | 144.3 MHz | 4.13 | 89.3 MHz |
| fs_hot | 153.4 MHz | 4.43 | 83.3 MHz |

Stage 1 was then run alone at fs_hot, outside the bench, with x held and the model's inputs of a
rising and a falling step (inp stepping in 1 ns, inn ramping at 45 V/us), and its current into x
compared with the model's stage 1 on the same inputs. On the rising edge the mirror holds back the
current at the start, 20.6 of 42.5 uA at the end of the input edge, so the model's stage 1 as at
0aded71 delivered 36 fC more in the first 2 ns and the transistors made the charge up late in the
slew. This is the
pattern of the closed-loop waveforms, where the transistors lag in mid-slew and catch up at its end.

Three terms were then tried in the model, each measured on stage 1 alone at the run's corner and
each run with `signoff sim signoff/batrim.toml model --corner X --samples 0 --out
build/signoff/NAME_X` on 2026-12-26. The fold is refitted in every run on what stage 1's measured
lag leaves.

1. The mirror's lag, commit e1b2e7e, runs a1_X. The diode side carries half of stage 1's current,
   so a charge tm i1 / 2 reaches x late, with tm = 1 / (2 pi fm) from the mirror pole fm above. The
   fold tf falls from 0.16 to 0.17 ns to between 0.07 and 0.09 ns. This term is kept.
2. The tail node's rise as the pair switches, commit c15bf2d, runs a2_X. A slow sweep of stage 1
   alone along each edge, with the tail node brought out, fits the tail node as a + b vt + c u^2
   within 0.4 mV rms at fs_hot (8.7 mV without the u^2 term), and the smooth lower input gains
   dvon u^2 with dvon = c / b, 0.077 to 0.098 V on the rising edge and 0.082 to 0.124 V on the
   falling edge. The term lengthened the worse edge at every corner and was taken out at 909b4c1.
3. The pair's own lag, commit 2d93a40, runs a3_X. A half's transconductance with the tail node
   dropped out, (B - A) / (1 + M) from the two inputs' drives and the mirror's transfer, lags 3.0
   to 6.5 deg at the crossing. Stage 1's whole current is delayed by tp = tan(lag) / w, 0.37 to
   0.52 ns, and the fold shrinks to 27 to 37 ps, so Gm1 now sits 1.1 to 1.8 % below stage 1's
   low-frequency transconductance. This term is kept. The model's loop at tt gives 65.2 deg against
   66.5 deg of the transistors' loop (`signoff sim signoff/batrim.toml model_loop --corner tt` and
   `loop --corner tt`, 2026-12-26, commit 2d93a40).

| Corner | Run | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|---|
| tt | 0aded71 | 6.3 % | 43.9 / 41.4 ns | 37.1 / 36.2 ns | 5.15 / 4.59 mV | 0.98 / 2.14 mV |
| tt | a1 | 4.0 % | 42.2 / 41.4 ns | 34.8 / 36.2 ns | 5.80 / 4.59 mV | 0.58 / 2.14 mV |
| tt | a2 | 4.3 % | 41.9 / 41.4 ns | 34.6 / 36.2 ns | 6.64 / 4.59 mV | 0.64 / 2.14 mV |
| tt | a3 | 9.9 % | 41.1 / 41.4 ns | 32.6 / 36.2 ns | 6.43 / 4.59 mV | 0.36 / 2.14 mV |
| ss_hot | 0aded71 | 14.0 % | 51.2 / 49.4 ns | 35.3 / 41.0 ns | 2.82 / 2.42 mV | 0.17 / 0.47 mV |
| ss_hot | a1 | 13.5 % | 49.3 / 49.4 ns | 35.5 / 41.0 ns | 3.38 / 2.42 mV | 0.08 / 0.47 mV |
| ss_hot | a2 | 14.6 % | 49.0 / 49.4 ns | 35.0 / 41.0 ns | 3.96 / 2.42 mV | 0.09 / 0.47 mV |
| ss_hot | a3 | 13.1 % | 48.1 / 49.4 ns | 35.6 / 41.0 ns | 3.92 / 2.42 mV | 0.04 / 0.47 mV |
| sf_cold | 0aded71 | 7.8 % | 57.4 / 58.0 ns | 41.6 / 45.1 ns | 1.97 / 1.07 mV | 0.04 / 0.45 mV |
| sf_cold | a1 | 8.0 % | 55.4 / 58.0 ns | 41.5 / 45.1 ns | 2.46 / 1.07 mV | 0.01 / 0.45 mV |
| sf_cold | a2 | 8.8 % | 55.2 / 58.0 ns | 41.1 / 45.1 ns | 2.92 / 1.07 mV | 0.01 / 0.45 mV |
| sf_cold | a3 | 8.0 % | 54.6 / 58.0 ns | 41.5 / 45.1 ns | 2.79 / 1.07 mV | 0.005 / 0.45 mV |
| ff_cold | 0aded71 | 27.8 % | 41.8 / 32.7 ns | 30.5 / 28.8 ns | 8.45 / 8.08 mV | 3.06 / 5.26 mV |
| ff_cold | a1 | 23.5 % | 40.4 / 32.7 ns | 29.0 / 28.8 ns | 9.08 / 8.08 mV | 2.03 / 5.26 mV |
| ff_cold | a2 | 24.1 % | 40.6 / 32.7 ns | 28.8 / 28.8 ns | 10.27 / 8.08 mV | 2.25 / 5.26 mV |
| ff_cold | a3 | 20.5 % | 39.4 / 32.7 ns | 27.9 / 28.8 ns | 9.80 / 8.08 mV | 1.35 / 5.26 mV |
| fs_hot | 0aded71 | 19.3 % | 39.1 / 32.7 ns | 28.6 / 28.7 ns | 11.96 / 12.76 mV | 4.48 / 3.75 mV |
| fs_hot | a1 | 14.3 % | 37.4 / 32.7 ns | 27.3 / 28.7 ns | 12.72 / 12.76 mV | 3.16 / 3.75 mV |
| fs_hot | a2 | 14.5 % | 37.5 / 32.7 ns | 27.1 / 28.7 ns | 13.91 / 12.76 mV | 3.47 / 3.75 mV |
| fs_hot | a3 | 9.5 % | 35.9 / 32.7 ns | 26.0 / 28.7 ns | 14.03 / 12.76 mV | 1.95 / 3.75 mV |

The rows marked 0aded71 were rerun at that commit at fs_hot, and at 2482b79, which adds printed
figures only, at tt and ff_cold, with the same figures. At ss_hot and sf_cold they are the earlier
runs at 0aded71, not rerun. In every run the larger overshoot is on the rising edge in both the
model and the transistors.

The row is now missed at ff_cold alone, on the rising edge, and ss_hot keeps a margin of 1.9 %.
Two findings bear on what is left.

- The transistors' bias network recovers slowly from the step. Their output carries a tail of
  0.1 mV at ff_cold and up to 0.46 mV at ss_hot, in the direction of the overshoot on both edges,
  that decays over tens of ns. With vbp and vbpc held by ideal sources at their operating values,
  on a copy of the transistors' step deck outside the bench, the tails go, and the transistors
  settle in 31.95 and 28.28 ns at ff_cold (32.74 and 28.81 ns with the bias) and in 46.20 and
  36.57 ns at ss_hot (49.37 and 41.01 ns). The model's stages are biased statically, so the model
  can't carry this. It accounts for most of the falling-edge error at ss_hot, but not for the miss
  at ff_cold, where the held bias makes the transistors' rising edge faster still.
- At ff_cold the model still slews more slowly than the transistors in the last third of the
  rising slew, 17 mV behind at 16 ns, and its lobe after the slew undershoots by 0.45 mV against
  0.27 mV of the transistors with the bias held, which sets its 39.4 ns.

Three more terms were run on the model's step alone at the five corners, outside the bench, with
every other parameter from the bench's own block runs. They are not among the recorded attempts.
A sharper knee of stage 1's current, tanh(z + k z^3) fitted to the same static sweep, fits it
within 0.6 % at fs_hot against 4.2 % for the plain tanh (k of 0.09 to 0.15 rising and 0.21
falling). It raises the rising overshoot, moves the rising settling at ff_cold by less than 0.3 ns
and, with the pair's lag, takes the falling edge at ss_hot to 16.8 %. Gm1 made to follow the
common-mode level, which the sweep puts 5 to 10 % lower at 0.75 V and 3 to 4 % higher at 0.15 V
than at the operating point (at fs_hot 3 to 4 % lower at both ends), brings ff_cold to 18.5 % with
the pair's lag but takes the falling edge at ss_hot and sf_cold to 18.0 and 15.4 %. A mirror charge
that follows the diode's logarithmic law lengthens the falling error at ss_hot to 15.2 % with the
pair's lag.

The planted fault cc_halved was then rewritten for the new stage 2. On a copy with it applied the
transistors' loop gives 42.5 deg and the model's 43.0 deg at ff_cold (`signoff sim` of loop and
model_loop, 2026-12-26, commit 8640913).

### On the final circuit

The circuit that lands differs from 0aded71 in a 31/1.2 mirror with a bleed of an eighth to a
sixth of a half's current, a 2.2 kohm nulling resistor and a 6 % smaller Miller capacitor (Design
failures above). The mirror pole measured on it is 85 to 124 MHz, 3.16 to 3.66 times the unity-gain
frequency (ff_cold the lowest), and stage 1 lags 11.1 to 15.4 deg at the crossing. With the model
of commit 2d93a40 the bench gives (`signoff sim signoff/batrim.toml model --corner X --samples 0`,
2026-12-26, commit b6ed529):

| Corner | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|
| tt | 16.1 % | 38.5 / 38.3 ns | 28.5 / 33.9 ns | 7.05 / 3.44 mV | 0.01 / 3.19 mV |
| ss_hot | 25.9 % | 44.5 / 43.0 ns | 37.8 / 30.0 ns | 3.85 / 0.62 mV | 0 / 0.14 mV |
| sf_cold | 11.4 % | 51.0 / 52.3 ns | 42.1 / 37.8 ns | 3.03 / 0.41 mV | 0 / 0.32 mV |
| ff_cold | 22.5 % | 37.5 / 30.6 ns | 25.4 / 27.3 ns | 11.2 / 8.03 mV | 0.66 / 8.35 mV |
| fs_hot | 13.7 % | 33.7 / 30.3 ns | 23.6 / 27.3 ns | 15.9 / 12.8 mV | 0.81 / 5.25 mV |

The row is missed at tt, ss_hot and ff_cold. The nulling resistor that damps the transistors' loop
now ends their falling edge sharply, 30.0 ns at ss_hot where the model takes 37.8 ns, and at
ff_cold the transistors' two overshoots are within 0.3 mV of each other, so the lean of the model's
overshoots there follows the rising edge alone. With the 1.13 kohm resistor of 0aded71 four
corners were met, but that circuit overshot 18.5 mV on the rising edge at fs_hot and had 2 % of
rising slew margin at sf_cold. A two-pole model with a memoryless stage 1 does not hold the
transistors' large-signal recovery at the end of the slew, which depends on the mirror's emptying
and refilling, the bias network's recovery and the knee of the degenerated pair, within 15 % at
every corner once an overshoot lobe of a few tenths of a mV sets the settling time. The row stays
in the pending list with these figures after the eight recorded attempts of this section.

### With the power-down

The power-down added a switch in series with the vbpc diode, whose gate is vbp, and the devices
that it added moved the bias network's recovery after each step. The model bench then gives
(`signoff run signoff/batrim.toml` in a clean clone, 2026-12-26, commit 5e89af5):

| Corner | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|
| tt | 15.5 % | 38.6 / 38.2 ns | 28.6 / 33.8 ns | 6.93 / 3.27 mV | 0.014 / 3.18 mV |
| ss_hot | 25.4 % | 44.6 / 42.1 ns | 37.9 / 30.2 ns | 3.76 / 0.522 mV | 0 / 0.126 mV |
| sf_cold | 32.8 % | 51.1 / 51.3 ns | 42.3 / 31.8 ns | 2.95 / 0.363 mV | 0 / 0.299 mV |
| ff_cold | 22.5 % | 37.6 / 30.7 ns | 25.4 / 27.4 ns | 11.1 / 7.8 mV | 0.65 / 8.31 mV |
| fs_hot | 13.1 % | 33.7 / 30.4 ns | 23.6 / 27.2 ns | 15.7 / 12.5 mV | 0.79 / 5.23 mV |

The transistors' falling edge at sf_cold dips 0.299 mV below its final value, just inside the
0.3 mV band, where it dipped 0.32 mV before. Its settling time therefore reads 31.8 ns instead of
37.8 ns, and the model's 42.3 ns is now 32.8 % late there. The other corners moved by less than
0.9 ns. The row stays in the pending list with these figures.

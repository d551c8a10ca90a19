# Model settling: stage 2's output conductance as a threshold

This record holds the ninth recorded attempt to bring the Verilog-A model within 15 % of the
transistors' settling time (row model_settle). Stage 2's output conductance is carried as a
threshold that moves with out, as the common-source device's DIBL moves it, instead of a separate
conductance. The model before it is the model of commit 2d93a40 with the mirror's and the pair's
lags, run on the circuit with the power-down at commit 25bb272, which moves the model bench's block
decks and parameter derivation into batrim/ and changes no printed figure.

## Cause

At sf_cold and ss_hot the model's falling edge entered the 0.3 mV band 8 to 10 ns after the
transistors' without overshoot. The bench's step decks were rerun by hand in ngspice from the run
folders of `signoff sim signoff/batrim.toml model --corner X --samples 0` (2026-12-26, commit
25bb272) with x and the inner nodes saved, and they give the bench's settling times exactly. The
table gives the last time after the falling input edge at which out lies outside each band around
its final value.

| Corner | Run | 1 mV | 0.5 mV | 0.3 mV |
|---|---|---|---|---|
| sf_cold | transistors | 30.7 ns | 31.4 ns | 31.8 ns |
| sf_cold | model, 25bb272 | 38.1 ns | 40.5 ns | 42.3 ns |
| sf_cold | model, 716068a | 36.3 ns | 38.0 ns | 39.1 ns |
| ss_hot | transistors | 27.9 ns | 29.3 ns | 30.2 ns |
| ss_hot | model, 25bb272 | 33.9 ns | 36.2 ns | 37.9 ns |
| ss_hot | model, 716068a | 32.3 ns | 33.9 ns | 35.0 ns |

At 25bb272 the model ends its falling edge in a single exponential of about 3.6 ns at sf_cold, from
9.5 mV at 30 ns to 0.58 mV at 40 ns, and never crosses its final value. The transistors take 1.2 ns
from 1 mV to 0.3 mV and then dip 0.3 mV below. On the rising edge the model overshoots 2.95 mV
against 0.36 mV. The model's loop is thus damped more at the bottom of the output range than at the
top. With stage 2's curve replaced by a straight line of the same gm2, on the model's step alone
outside the bench, both edges end alike (44.4 and 36.0 ns at sf_cold, overshoots of 0.03 and
0.06 mV), which singles out stage 2.

Stage 2 alone shows the reason. The bench's sweep deck was rerun with out held at 0.15, 0.45 and
0.75 V (25bb272's run folders, outside the bench). The transistors' curve slides along vx with out
and keeps its slope where it carries the load current i2. The model of 2d93a40 added 1/r2 as a
separate conductance, so at out = 0.15 V its common-source curve had to carry i2 plus 28 uA at
sf_cold, and its gm2 there stood 13 % above its value at the operating point. The falling edge therefore ended on a faster second
pole and a more damped loop and crept in, and the rising edge ended on a slower one and overshot.

| Corner | out | x at balance, transistors / conductance / threshold | gm2 at balance, transistors / conductance / threshold |
|---|---|---|---|
| sf_cold | 0.15 V | 475.6 / 473.8 / 474.2 mV | 4.60 / 5.17 / 4.56 mS |
| sf_cold | 0.45 V | 468.1 / 468.1 / 468.1 mV | 4.56 / 4.56 / 4.56 mS |
| sf_cold | 0.75 V | 462.4 / 461.5 / 462.0 mV | 4.49 / 3.93 / 4.56 mS |
| ss_hot | 0.15 V | 501.3 / 499.2 / 499.5 mV | 4.68 / 5.19 / 4.65 mS |
| ss_hot | 0.45 V | 493.3 / 493.3 / 493.3 mV | 4.65 / 4.65 / 4.65 mS |
| ss_hot | 0.75 V | 487.7 / 486.8 / 487.1 mV | 4.59 / 4.10 / 4.65 mS |

A current scaled by 1 + (vout - vo0) / (r2 i2), the other common form, gives 4.49 and 4.62 mS at
the ends at sf_cold, a slope that moves the wrong way, and was not taken.

The other terms were checked against the same waveforms. imax_fall equals stage 1's static limit
on the falling edge's inputs, the current through r1 stays below 0.1 uA at the end of the edge, and without
the fold the falling edge at sf_cold takes 3.2 ns longer. The mirror's lag term has the sign of the
transistors' late charge but about half its size (What is left).

## Model

The Verilog-A at commit 716068a differs from 2d93a40 in stage 2's line alone. Each current leaves
its node.

| Term | Node | Current |
|---|---|---|
| Stage 2 | out | ics - i2 + c2 dvout/dt, with ics = is2 ln(1 + exp((vgs2 - vt2) / slope2))^2 and vgs2 = vx + (vout - vo0) / (r2 gm2) |

gm2 is the slope of the fitted curve at vx0, which the bench's fit makes equal to the measured
gm2. At the operating point the output conductance is still 1/r2, so no parameter was added or
measured differently. The fold's charge tf ics now follows out too, a coupling tf / r2 of 5 to 6 fF
from out into x. The bench's small-signal loop carries it when it fits gm1 and tf, so gm1 falls by
0.8 to 0.9 % and sits 2.4 to 3.7 % below stage 1's low-frequency transconductance.

## Runs

The model bench at commit 716068a (`signoff sim signoff/batrim.toml model --corner
tt,ss_hot,sf_cold,ff_cold,fs_hot --samples 0 -j 2 --out build/signoff/shift`, 2026-12-26) against the
same bench at commit 25bb272 (`signoff sim signoff/batrim.toml model --corner X --samples 0`, one
corner a run, 2026-12-26):

| Corner | Model | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|---|
| tt | 25bb272 | 15.5 % | 38.6 / 38.2 ns | 28.6 / 33.8 ns | 6.93 / 3.27 mV | 0.014 / 3.18 mV |
| tt | 716068a | 8.1 % | 37.4 / 38.2 ns | 31.1 / 33.8 ns | 3.96 / 3.27 mV | 0.35 / 3.18 mV |
| ss_hot | 25bb272 | 25.4 % | 44.6 / 42.1 ns | 37.9 / 30.2 ns | 3.76 / 0.522 mV | 0 / 0.126 mV |
| ss_hot | 716068a | 15.9 % | 41.7 / 42.1 ns | 35.0 / 30.2 ns | 1.33 / 0.522 mV | 0.006 / 0.126 mV |
| sf_cold | 25bb272 | 32.8 % | 51.1 / 51.3 ns | 42.3 / 31.8 ns | 2.95 / 0.363 mV | 0 / 0.299 mV |
| sf_cold | 716068a | 23.0 % | 47.0 / 51.3 ns | 39.1 / 31.8 ns | 0.653 / 0.363 mV | 0.008 / 0.299 mV |
| ff_cold | 25bb272 | 22.5 % | 37.6 / 30.7 ns | 25.4 / 27.4 ns | 11.1 / 7.80 mV | 0.65 / 8.31 mV |
| ff_cold | 716068a | 2.2 % | 30.5 / 30.7 ns | 26.8 / 27.4 ns | 7.83 / 7.80 mV | 1.64 / 8.31 mV |
| fs_hot | 25bb272 | 13.1 % | 33.7 / 30.4 ns | 23.6 / 27.2 ns | 15.7 / 12.5 mV | 0.79 / 5.23 mV |
| fs_hot | 716068a | 9.0 % | 30.6 / 30.4 ns | 24.7 / 27.2 ns | 13.3 / 12.5 mV | 1.81 / 5.23 mV |

The model's loop (`signoff sim signoff/batrim.toml model_loop --corner tt,ss_hot,sf_cold,ff_cold,fs_hot
--samples 0 -j 2`, 2026-12-26, commit 716068a) gives 29.5, 24.6, 23.9, 36.6 and 36.5 MHz and 64.7,
66.9, 67.6, 62.1 and 61.5 deg in the order of the table.

The row is met at tt, ff_cold and fs_hot and missed on the falling edge at ss_hot (15.9 %) and
sf_cold (23.0 %). The worse corner moved from 32.8 % to 23.0 %, and no corner rose.

## What is left

Stage 1 and stage 2 were run at sf_cold with their own reference and bias, and with inp, inn, x
and out driven by sources that follow the transistors' closed-loop waveforms of the falling edge.
From 14 to 34 ns after the edge stage 1 gives 45.6 fC into x beyond its own static curve, where the
model's lag term gives back 24.5 fC. Its diode node moves 82 mV down on the falling edge's inputs
and 32 mV up on the rising edge's (stage 1 alone, x held), so the diode side, which falls to its bleed on the falling edge, follows a
near-logarithmic law, and its charge on that edge is about 1.9 times the linear term's. The static
curve adds 10.9 fC over the same span above the model's tanh, with 8 to 10 % more current at vd of
-135 to -230 mV.

Three terms were run on the model's step alone outside the bench, with the parameters of the runs at
25bb272 and the stage 2 threshold. They are not recorded attempts.

| Model's step | sf_cold | ss_hot |
|---|---|---|
| Threshold alone, gm1 and tf as fitted before the coupling | 21.2 % | 13.9 % |
| With a mirror charge tm id0 ln(1 + i1 / (2 id0)), id0 from the two sags | 18.3 % | 11.2 % |
| With a falling knee tanh(z + k z^3), k of 0.23 and 0.25 fitted to stage 1's static sweep | 16.4 % | 9.1 % |
| With both | 13.4 % | 6.5 % |

The logarithmic mirror charge took tt, ff_cold and fs_hot to 7.9, 4.6 and 11.4 %. A diode node of
its own, with an exponential law and the pole tm at rest, overshot the falling edge by 2.9 to 11 mV
and missed at four corners. The transistors' 31.8 ns at sf_cold also rests on a falling dip of
0.299 mV, within 1 uV of the band, and on the bias network's slow tail (vbpc still 4.4 mV low
60 ns after the edge), which moves with any change of the bias lines.

## On the circuit with vbp2

Stage 2's load was then moved to its own bias line vbp2, which takes the slow tail of vbp's recovery
off out. The model bench was run at the five corners on that circuit with the model of attempt 8
(`signoff sim signoff/batrim.toml model --corner tt,ss_hot,sf_cold,ff_cold,fs_hot --samples 0`,
2026-12-26, commit 7ac1114) and with this model (the same command, commit 193a18a).

| Corner | Model | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|---|
| tt | attempt 8 | 11.1 % | 38.6 / 36.6 ns | 28.5 / 32.1 ns | 6.99 / 2.61 mV | 0.016 / 3.19 mV |
| tt | threshold | 2.7 % | 37.4 / 36.6 ns | 31.2 / 32.1 ns | 4.02 / 2.61 mV | 0.37 / 3.19 mV |
| ss_hot | attempt 8 | 30.2 % | 44.6 / 34.3 ns | 37.9 / 31.0 ns | 3.78 / 0.092 mV | 0 / 0 mV |
| ss_hot | threshold | 21.7 % | 41.7 / 34.3 ns | 35.0 / 31.0 ns | 1.34 / 0.092 mV | 0.007 / 0 mV |
| sf_cold | attempt 8 | 32.8 % | 51.1 / 43.6 ns | 42.3 / 31.8 ns | 2.96 / 0.029 mV | 0 / 0.154 mV |
| sf_cold | threshold | 23.0 % | 47.0 / 43.6 ns | 39.1 / 31.8 ns | 0.65 / 0.029 mV | 0.008 / 0.154 mV |
| ff_cold | attempt 8 | 10.4 % | 37.6 / 34.1 ns | 25.5 / 26.6 ns | 11.2 / 7.03 mV | 0.67 / 8.41 mV |
| ff_cold | threshold | 10.4 % | 30.5 / 34.1 ns | 26.8 / 26.6 ns | 7.91 / 7.03 mV | 1.67 / 8.41 mV |
| fs_hot | attempt 8 | 9.2 % | 33.7 / 31.9 ns | 23.6 / 26.0 ns | 15.8 / 11.7 mV | 0.82 / 5.35 mV |
| fs_hot | threshold | 4.9 % | 30.7 / 31.9 ns | 24.7 / 26.0 ns | 13.4 / 11.7 mV | 1.84 / 5.35 mV |

With vbp2 the transistors' rising edge settles 7.8 ns sooner at ss_hot and 7.7 ns sooner at sf_cold,
and it barely overshoots there, while the model's rising edge is unchanged. The row is now missed at
ss_hot on the rising edge (21.7 %), where the model's lobe of 1.34 mV ends 7.4 ns after the
transistors' edge, and at sf_cold on the falling edge (23.0 %). At ff_cold the error moved from
2.2 % to 10.4 % because the transistors' rising edge settles 3.4 ns later with vbp2.


# Model settling: the fold as a charge at x

This is the fourth of the eight recorded attempts to bring the Verilog-A model within 15 % of the
transistors' settling time (row model_settle). Stage 1's phase lag at the unity-gain frequency is
folded into the model's second pole as a charge at x that follows stage 2's current. The model
entered at commit b6fad85, and commit 9b5eb81 changed only how the bench finds the reference loop's
crossing. Its runs are at 9b5eb81, on the circuit before the re-balance of stage 1 and
stage 2, with stage 1 and stage 2 drawn and extracted.

## Model

The Verilog-A at commit 9b5eb81 (`git show 9b5eb81:model/batrim_amp.va`) has the nodes inp, inn,
out and two inner nodes, x and mid. Each line of the table is a current that leaves its node.

| Term | Node | Current |
|---|---|---|
| Stage 1 | x | i1 = Imax tanh(gm1 vd / Imax), with vd = v(inp) - v(inn) + vos |
| Stage 1 load | x | (vx - vx0) / r1 + c1 dvx/dt |
| Fold | x | d(tf ics)/dt |
| Stage 2 | out | ics - i2 + (vout - vo0) / r2 + c2 dvout/dt, with ics = is2 ln(1 + exp((vx - vt2) / slope2))^2 |
| Miller branch | x to out | rz in series with cc, through the inner node mid |

Imax is imax_rise while vd is positive and imax_fall otherwise. The fold is a capacitance tf gm2
at x, where gm2 = dics/dvx, so it shrinks with gm2 when x dips on the rising step and the folded
lag keeps its time constant tf.

The model bench (benches/model.py) takes every parameter from block simulations of the stages at
the run's corner, biased by the reference and the bias and loaded by each other. Stage 1's and
stage 2's AC runs give r1, c1, r2, c2, cc, rz, gm2 and stage 1's transconductance with its phase.
The operating runs give vx0, vo0, vos and the two limits imax_rise and imax_fall. is2, vt2, slope2
and i2 are fitted to stage 2's own sweep of its current against vx. gm1 and tf are fitted together.
A reference loop is built from the model's own network driven by stage 1's measured
transconductance, phase included. gm1 is set so that the model's loop crosses unity where the
reference does, and tf so that the model's small-signal step overshoots as much as the
reference's, both on the same frequency axis. No parameter comes from the transistors' closed-loop
step.

## Runs

The CI run at commit 9b5eb81 (`make test` in a clean clone, which runs `signoff run
signoff/batrim.toml`) ran the model bench at the five corners. Its figures were entered at commit
b06ebcf on 2026-12-26. The datasheet and the design failures of that time date the run
2026-12-25, which is earlier than the commit itself (2026-12-26 01:23 UTC). The overshoots of that
run were kept at ss_hot and ff_cold only, and the bench was therefore rerun at the other three
corners on 2026-12-26, in a checkout of commit 9b5eb81 outside the tree, after `python3
layout/core.py`, with `signoff sim signoff/batrim.toml model --corner CORNER --samples 0`. These
reruns give the settling times of the CI run to the printed digit.

| Corner | Run | Worse edge error | Rising settling, model / transistors | Falling settling, model / transistors | Rising overshoot, model / transistors | Falling overshoot, model / transistors |
|---|---|---|---|---|---|---|
| tt | rerun, 2026-12-26 | 1.6 % | 39.6 / 39.6 ns | 36.1 / 36.7 ns | 4.51 / 1.05 mV | 0.35 / 7.86 mV |
| ss_hot | CI | 16.0 % | 47.7 / 41.1 ns | 43.7 / 45.2 ns | 1.07 / 0.15 mV | 0.003 / 3.08 mV |
| sf_cold | rerun, 2026-12-26 | 10.2 % | 51.7 / 46.9 ns | 47.4 / 48.2 ns | 1.22 / 0.18 mV | 0.0013 / 4.26 mV |
| ff_cold | CI | 18.2 % | 35.8 / 30.3 ns | 30.1 / 27.6 ns | 11.0 / 4.62 mV | 2.43 / 13.9 mV |
| fs_hot | rerun, 2026-12-26 | 3.5 % | 29.7 / 28.7 ns | 29.6 / 30.6 ns | 10.3 / 4.90 mV | 2.79 / 7.65 mV |

The falling overshoots at ss_hot and ff_cold are those of the model bench at commit d154337
(`signoff sim signoff/batrim.toml model --corner X --samples 0`, 2026-12-26), whose model and
circuit are those of 9b5eb81 and whose settling times and rising overshoots are the CI run's.
The worse edge is the rising one at every corner but tt, where it is the falling edge.

The CI run prints the model's loop beside the transistors'. The model's phase margin sits 2.4 to
3.3 deg above the transistors' (tt 71.7 against 68.9 deg), and the unity-gain frequencies agree
within 0.1 MHz.

| Corner | UGF, model / transistors | Phase margin, model / transistors |
|---|---|---|
| tt | 28.3 / 28.3 MHz | 71.7 / 68.9 deg |
| ss_hot | 22.3 / 22.2 MHz | 74.2 / 71.5 deg |
| sf_cold | 22.4 / 22.3 MHz | 74.3 / 71.9 deg |
| ff_cold | 36.8 / 36.8 MHz | 68.8 / 65.6 deg |
| fs_hot | 34.7 / 34.7 MHz | 69.0 / 65.7 deg |

Stage 1 lags 12 to 17 deg at the unity-gain frequency (12.2 deg at sf_cold, 14.4 deg at tt and 17.2
deg at fs_hot in the reruns), and the fitted tf is 0.21 to 0.29 ns. In the CI run gm1 comes out 3.9
to 7.9 % above stage 1's low-frequency transconductance.

The CI run at commit c25d997, with the same Verilog-A but the reference loop's crossing found on
another frequency axis than the model's, gave 2.2 % at tt, 15.4 % at ss_hot, 9.8 % at sf_cold,
17.9 % at ff_cold and 3.6 % at fs_hot. Commit 9b5eb81 put both crossings on one axis.

Before vbpc was held to vdd, the reference loop's small-signal overshoot (0.75 % at tt, 2.5 % at
ff_cold) matched that of a 20 mV step on the transistors within 0.1 %, in runs outside the bench on
the working tree at e02b61d.

## Why it missed

The row is missed at ss_hot (16.0 %) and ff_cold (18.2 %), both on the rising edge. There the model
overshoots the rising step more than the transistors (1.07 against 0.15 mV, and 11.0 against
4.62 mV), so a lobe of its recovery stays above 0.3 mV for 5 to 7 ns longer. The two-pole loop
can't follow both the phase margin and the step of a loop that carries stage 1's lag, so with its
step fitted its margin sits 2.4 to 3.3 deg high.

The edges also lean the wrong way at every corner. The transistors overshoot the falling edge more
than the rising one (7.86 against 1.05 mV at tt, 13.9 against 4.62 mV at ff_cold), and the model
does the reverse. Where the row is met, two wrong edges cancel. The transistors' tail node drops
about 0.44 V within a few ns of the falling edge and dumps its charge into x, and it rises with out
through the rising slew and takes its charge from the tail current. The mirror's diode node also
sags on the falling edge and recovers in 15 to 20 ns (design review, M1). The model's stage 1 has
neither, which led to the fifth attempt (tail_charge.md).

Runs outside the bench with tf set by hand to 0.17 to 0.20 ns brought every corner within 12 %.
No measurement of the stages has been found that gives that value, and a value chosen against the
transistors' own step would no longer be a model of the stages.

## Attempts before the charge

Stage 1's transconductance loses 12 to 17 deg at the unity-gain frequency to the mirror's doublet
and the tail node, which a scalar gm1 drops. The first three attempts held that lag in other ways.
They ran on the model bench's parameter and step runs at the five corners (working tree at
3c34195, 2026-12-25), with the Verilog-A of commit b0aedff, which has the table's terms without the
fold, and before vbpc was held to vdd.

1. No fold. The model's phase margin sits 12 to 15 deg above the transistors', every edge settles
   without overshoot, and the worse edge is 19.7 % off at ss_hot (16.3 % at tt, 16.7 % at
   ff_cold).
2. The whole lag folded into the second pole by a larger c1, so that the model's loop loses exactly
   the phase that stage 1 loses at the unity-gain frequency. The phase margins then agree within
   0.8 deg at every corner and the falling edges within 11 %, but the model overshoots the rising
   edge by 18 to 31 mV where the transistors overshoot 0.5 to 6 mV, and the rising edge is 42.4 %
   off at fs_hot and 39.0 % at ff_cold.
3. Half the lag folded. tt, ff_cold and fs_hot come within 14 %, but ss_hot and sf_cold fall to
   27.7 % and 31.4 %, so no single share of the fold fits every corner.

The second attempt was the committed model from b0aedff until b6fad85, because its phase margin
follows the transistors', which the planted halved Miller capacitor needs. The CI run of 2026-12-25
at commit f9b9a61 (datasheet at e02b61d) gave these figures with it.

| Corner | UGF, model / transistors | Phase margin, model / transistors | Rising settling, model / transistors | Falling settling, model / transistors | Worse edge error |
|---|---|---|---|---|---|
| tt | 26.0 / 28.2 MHz | 68.7 / 68.8 deg | 53.4 / 44.1 ns | 41.1 / 38.2 ns | 21.1 % |
| ss_hot | 20.8 / 22.2 MHz | 71.3 / 71.5 deg | 52.4 / 54.5 ns | 41.4 / 47.8 ns | 13.3 % |
| sf_cold | 21.0 / 22.2 MHz | 71.8 / 71.8 deg | 55.9 / 59.5 ns | 46.3 / 50.0 ns | 7.3 % |
| ff_cold | 33.1 / 36.7 MHz | 64.8 / 65.6 deg | 44.6 / 32.1 ns | 32.4 / 28.4 ns | 39.0 % |
| fs_hot | 30.7 / 34.6 MHz | 65.5 / 65.7 deg | 44.8 / 31.5 ns | 32.3 / 31.9 ns | 42.4 % |

In that run the model overshot the rising step by 9 to 31 mV where the transistors overshot 0.5 to
6 mV.

The cause of the overshoot was found on the folded model at tt. With stage 2's measured curve
replaced by a straight line of the same gm2, the rising overshoot falls from 18 mV to 4.6 mV and
both edges come within 10 %. On the rising step x dips about 30 mV, which lowers gm2 by a third or
more, and every pole of the two-pole Miller model moves with gm2, so a lag folded as a fixed c1
grows while the model recovers from slewing. In the transistors the lag comes from the mirror in
stage 1 and does not follow gm2. A lag in stage 1 itself needs a third state. A derivative of the
input inside the tanh argument was tried once at tt instead, and its transient did not finish
within six minutes. The charge tf ics above is the fold that follows gm2 without a third state.

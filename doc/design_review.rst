Design review
=============

The plan of BATRIM was reviewed before any circuit existed, by hand calculation on the PDK's model
files, and a second reading of the plan and the specification followed. Every finding that held was
fixed in the plan or the circuit, and no limit of the specification was eased. The table keeps each
finding with its failing case, its severity, the fix and the run or test that now covers it.

Figures in the plan review and the second review are schematic figures from the sign-off run of
the first landing on 2026-12-25 (``signoff run signoff/batrim.toml``, verdict SIGNOFF OPEN), unless
a line names another run. Figures in the review of the first landing come from the last CI run, of
2026-12-25 at commit cdc1e15, with stage 1 and stage 2 drawn and extracted (``make test``), unless a
line names another run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - With inn tied to out inside the buffer, a probe at out sits in series with the 3 pF load and
       measures the ratio of load to output impedance, not the loop gain.
     - Serious
     - batrim_amp brings inn out, batrim ties it as a follower, and the loop bench closes batrim_amp
       through a Tian probe between out and inn.
     - loop at tt: 34.0 MHz, 71.9 deg. Fault ``cc_halved`` (Miller capacitor at half its area)
       raised the unity-gain frequency to 56.2 MHz (1.65 times, the gate-drain capacitance of the
       common-source device stays) and failed phase_margin at every corner, 44.8 deg at worst
       (``signoff sim`` of loop on a patched copy, all five corners).
   * - D2
     - The untrimmed reference at sf_cold runs at about 0.62 of typical while Cc is 1.12 times
       typical, so a 30 V/us design slews at 17 to 19 V/us.
     - Serious
     - 2 I1/Cc of 50 V/us at typical, budgeted against the 20 % to 80 % slope. Every row holds at
       the nominal code.
     - step at sf_cold: 33.9 V/us rising, 36.9 V/us falling, reference 7.52 uA.
   * - D3
     - sf and fs shift the pfet_01v8_lvt threshold by 0.149 V and 0.155 V, more than ss and ff, so
       ss_cold was not the least-headroom corner at either end of the input range.
     - Serious
     - Corners are tt, ss_hot, sf_cold, ff_cold and fs_hot.
     - step prints the tail's source-drain voltage at inp = 0.75 V and the pair's at 0.15 V: 0.157 V
       for the tail at sf_cold, 0.150 V for the pair at fs_hot.
   * - D4
     - With a 100 us ramp the start-up time from the 90 % point is negative, and with the start-up
       device cut the final current is zero, so the trace reads as settled.
     - Serious
     - startup_us is the last time ibias lies outside 5 % of its final value, less the 90 % time,
       and 0 where that is earlier. The measure prints no figure below 5 uA.
     - startup at both ramps and every corner, 1.32 us at worst (ss_hot, 100 ns). Fault
       ``startup_cut`` (kick device gated off) left the core at 0.24 nA at sf_cold, so the row had
       no figure there and failed. At the other corners the core started from leakage alone within
       8.9 us.
   * - D5
     - A code-8 reading of -7.6 uA, a zero or a halved reading mis-trims a part with no error.
     - Serious
     - The procedure rejects a reading outside 0.5 to 1.6 times its code's nominal current and a
       ratio of the two readings more than 5 % from the trim law's.
     - tests/test_trim.py with the cases "wrong sign", "zero reading", "halved reading below range"
       and "halved reading of a fast core, caught by the ratio". Fault ``trim_slope_reversed`` fails
       these tests.
   * - D6
     - At ss_hot 1/(Rs Cc) falls to 0.77 and Gm1 loses 7 %, so 28 MHz at typical became about
       20 MHz.
     - Serious
     - About 32 MHz at typical, at least 22 MHz at ss_hot.
     - loop at ss_hot: 26.2 MHz.
   * - D7
     - With low passives 1/(Rs Cc) rises 1.33 times while p2 follows only gm2, so the phase margin
       at the fast corners fell to 55 to 59 deg.
     - Serious
     - gm2 of at least 2.4 mS (220 uA in a wide nfet_01v8_lvt), p2 above 2.2 w_u at ff_cold and
       fs_hot.
     - loop at ff_cold 68.6 deg, at fs_hot 68.4 deg.
   * - D8
     - A two-pole model with a scalar Gm1 drops the mirror doublet's 8 deg at w_u and settles about
       23 % faster than the transistors.
     - Serious
     - The model folds the phase of stage 1 at w_u into its second pole and prints both phase
       margins.
     - Model bench at every corner (CI run of 2026-12-25 at commit 9b5eb81): stage 1 lags 12 to
       17 deg at w_u. Folded so that the margins agreed within 0.8 deg, the model overshot the
       rising edge and missed model_settle by up to 42 %, so the fold is now sized by the
       small-signal step of a reference loop that carries stage 1's measured phase. The margins
       then differ by 2.4 to 3.3 deg (tt 71.7 against 68.9 deg), outside this finding's 2 deg, and
       the model settles within 1.6 % at tt but 18.2 % at ff_cold (Design failures, "Open: model
       settling against the transistors"). With the mirror's and the pair's lags carried as
       charges (CI run of 2026-12-26 at commit 4369239) the model's margin sits 2.1 to 2.4 deg
       below the transistors'. Project row model_phase_margin: 61.4 deg at worst (fs_hot). Fault
       ``cc_halved_model`` fails it.
   * - D9
     - At cap low stage 2 slews at 44.6 V/us against 50 V/us for stage 1, so x falls toward ground
       on a rising step.
     - Moderate
     - I2/(CL + Cout + Cc) above 2 I1/Cc at every corner, with I2 of 220 uA.
     - Project row x_floor, the lowest x during the rising step: 0.422 V at ff_cold.
   * - D10
     - The pair's headroom rule was the strong-inversion one, so with x at a standard nfet's Vgs the
       pair sits at its triode edge at inp = 0.15 V.
     - Moderate
     - The mirror and the common-source device are nfet_01v8_lvt. The pair's n-wells go to vdd, so
       body effect raises Vsg at the bottom of the range.
     - step at fs_hot: pair source-drain voltage 0.150 V, settled out 6.0 mV below inp (project row
       track_low).
   * - D11
     - At the fast corners an LSB is 3 to 4 % of 10 uA, so quantization takes 2 % and little is left
       for supply.
     - Moderate
     - Quantization at most 2 % of 10 uA, and the core and both copies are cascoded.
     - trim at ff_cold and fs_hot: 1.08 % and 0.08 % at 27 C. Trim cases "answer at code 12.4 takes
       12" and "answer at code 12.6 takes 13". ibias moves 0.27 % between 1.7 and 1.9 V at tt
       (ref_dc of ``make blocks``, 10.020 and 10.047 uA).
   * - D12
     - A whole sign-off run is about 250 ngspice runs, which fills the CI time.
     - Moderate
     - Corners are closed one bench and one corner at a time, and the whole CI runs once at the end
       of each item.
     - The wall time of the CI run stands in the README's results.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Step and acquire compare out only with its own later value, so an output that stops 30 mV
       short of an end of the input range passes every row.
     - Serious
     - The step bench also compares settled out with inp at 0.15 V and 0.75 V.
     - Project rows track_low and track_high, within the 15 mV offset limit at every corner: -6.0 mV
       at fs_hot is the worst.
   * - R2
     - Benches hold the nominal code, but parts ship trimmed. At fs_hot the trim lowers gm2 more
       than the degenerated Gm1, and at sf_cold it raises the current and takes headroom.
     - Serious
     - The trimmed bench trims the part at 27 C and 1.8 V, then runs loop, step and acquire at the
       corner with that code.
     - Project rows trimmed_ugf to trimmed_acquire at every corner: phase margin 65.8 deg at fs_hot
       (code 5), slew 41.0 V/us at sf_cold (code 21).
   * - R3
     - The trim range of 0.68 to 1.39 cannot reach a core 30 % low and leaves no room for mismatch.
     - Serious
     - The trim law is now Icore (20 + code)/33, a span of 0.606 to 1.545 in steps of 1/33, with
       code 13 giving exactly the core current. Benches hold code 13.
     - Project row ibias_trim_mismatch, ten mismatch samples at sf_cold and fs_hot: 1.80 % at worst
       (fs_hot).
       Trim case "core 30 % low" picks code 27.

Review of the first landing
---------------------------

The first landing's schematic was read device by device, its step waveforms were plotted at fs_hot,
its follower was swept in DC at the five corners, and the plan for the layout and the model was read
again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At fs_hot the pair keeps 0.150 V of source-drain voltage at inp = 0.15 V, so the follower
       bends 3.16 mV from the line through its end values, against the 0.3 mV that the converter
       can spare. The tracking rows allow 15 mV and can't see it.
     - Serious
     - The linearity bench and its rows. The pair is 36/1.67 at the same area, Rs is 0.85 kohm a
       side, and the common-source width puts x at the diode node at fs_hot in the drawn core.
     - Row linearity, extracted: 0.175 mV at worst (fs_hot). Row trimmed_linearity: 0.150 mV
       (fs_hot). Row linearity_mismatch at fs_hot: 0.531 mV (sample 7), four of ten samples over
       0.3 mV in the CI run at c25d997 (0.445 mV and two of ten at cdc1e15). After the re-balance
       of the third landing's review (M3) the CI run of 2026-12-26 at commit 4369239 gives 0.216 mV
       at worst and the row is met.
   * - L2
     - I2/(CL + Cout + Cc) equals 2 I1/Cc at cap low, so the common-source device nearly cuts off on
       the rising step and x dips 0.10 to 0.13 V at ff_cold and fs_hot.
     - Serious
     - Tail 26 uA and output stage 250 uA, and the row x_dip at 50 mV beside x_floor. The step bench
       prints both overshoots.
     - Row x_dip, extracted: 40.9 mV at worst (fs_hot). Slew rate 21.0 V/us rising at sf_cold,
       supply current 320 uA at typical.
   * - L3
     - A memoryless tanh stage with a smooth I2 limit can't follow a cut-off recovery, so the model
       misses the settling time by more than 15 % at fs_hot.
     - Serious
     - L2 first, so the overshoot is small-signal; both overshoots printed; stage 1's limit taken for
       each sign and stage 2's curve from their own sweeps.
     - Step bench, extracted (CI run of 2026-12-25 at commit c25d997): the rising overshoot is
       4.9 mV at worst (fs_hot), from 52 mV, and the falling one 13.9 mV (ff_cold). Model bench in
       the CI run at 9b5eb81: the model overshoots the rising edge by 1.1 to 11.0 mV and settles
       within 1.6 % of the transistors at tt, 3.5 % at fs_hot and 10.2 % at sf_cold, but 16.0 % at
       ss_hot and 18.2 % at ff_cold. After the review of the third landing (M1) model_settle is
       missed at tt, ss_hot and ff_cold and stands in the pending list after eight recorded
       attempts (Design failures).
   * - L4
     - A shared-diffusion ABBA row shorts the degeneration, dummies that share diffusion have a
       terminal on a signal net, and a res_high_po drawn outside the n-well gets a body that the
       schematic does not have.
     - Serious
     - A diffusion break with a matched dummy at every A, B and tail boundary, every dummy on one
       supply net, the degeneration strips inside the vdd n-well.
     - ``signoff run signoff/core.toml``: DRC clean in Magic and KLayout, LVS match for both cells,
       and fault ``lvs_pair_swap`` (one pair finger on the wrong input) fails LVS.
   * - L5
     - A bend from the line through the sweep's own end values reads 0 mV for a dead or stuck
       output, or for any straight line of wrong gain.
     - Serious
     - The linearity deck prints the reference current and gives no figure below 5 uA, and none
       unless the end-to-end slope is within 1 % of 1.
     - Linearity bench at every corner: reference 7.5 to 14.8 uA, end-to-end slope within 0.05 % of
       1 (0.09 % in the mismatch samples).
   * - L6
     - The crossings are not run, and ss at 0 C, ff or fs at 70 C and 1.7 V and fs at 70 C with high
       passives are the likely failures.
     - Moderate
     - ``make crossings`` runs loop, step, linearity, the trim search and start-up once at six
       crossing corners, outside CI.
     - Crossings page (every figure and miss of the crossing run).
   * - L7
     - The drawn core, the extracted rows and the model bench add to the CI time.
     - Moderate
     - The trimmed bench reads only the tester codes, the start-up run takes a tenth of its points,
       faults aim at short benches, and each landing records its CI wall time.
     - CI wall time in the README's results.
   * - L8
     - The code-to-bits arithmetic is written three times.
     - Minor
     - One include, benches/trim_code.spi, for the pins and the block benches.
     - ``make blocks`` and every bench that sets a code.
   * - L9
     - Out swings 0.6 V on the gate-drain capacitance of the output cascode, and the 2.5 uA diode
       that sets vbpc restores it in tens of ns, so every step leaves a tail of about 0.5 mV that
       sets the settling time at the slow corners.
     - Moderate
     - A 300 um2 pfet_01v8_lvt gate from vbpc to vdd in the bias block.
     - Step bench, extracted (CI run of 2026-12-25 at commit c25d997): rising settling 39.6 ns at
       tt and 46.9 ns at sf_cold, from 44.1 and 59.5 ns at commit 4246372.

Review of the third landing
---------------------------

The four leaf netlists, the model and its bench, the configurations, the pending list, the
datasheet and the layout pictures were read, CI was run on a clean clone, and the model bench's
figures were read side by side at the five corners. The figures in the last column come from the
CI run that the README's results name, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - At every corner the transistors overshoot the falling edge more than the rising one and the
       model does the reverse (ff_cold 13.9 against 4.6 mV, model 2.4 against 11.0 mV), so where
       model_settle is met two wrong edges cancel.
     - Serious
     - The tail node's charge in stage 1's current, measured for each edge on stage 1 alone. A
       bleed of an eighth to a sixth of a half's current keeps the mirror's diode side conducting
       on the falling step. The mirror's and the pair's own lags as charges at x (Design failures,
       "Open: model settling against the transistors").
     - Model bench at the five corners: the larger overshoot is on the rising edge in both at tt,
       ss_hot, sf_cold and fs_hot. At ff_cold the transistors' two overshoots are within 0.3 mV
       of each other and the model's lean follows the rising edge. model_settle is missed at tt,
       ss_hot and ff_cold and stands in the pending list after eight recorded attempts.
   * - M2
     - The mirror's pole sits 2.6 times above w_u at ff_cold, and stage 1 loses 16.4 deg there.
     - Serious
     - Mirror 31/1.2 in place of 20/1.75, with the bleed adding to its current.
     - Model bench: mirror pole measured on stage 1 alone 3.16 times w_u at ff_cold and 3.4 to
       3.7 times at the other corners.
   * - M3
     - At fs_hot the pair sits at its triode edge at inp = 0.15 V, and the bend with mismatch is
       0.531 mV with four of ten samples over 0.3 mV.
     - Serious
     - Common-source device 544 um, which lowers x by 37 mV at fs_hot, a mirror that puts the
       diode node 2 mV above x there, and a 60/2 tail that keeps Gm1 flatter at the top.
     - Row linearity_mismatch met (step bench: pair source-drain voltage 0.255 V at inp =
       0.15 V at fs_hot, 0.150 V before). Design failures, "Follower bent at the bottom of the
       input range", gives the spread that ten samples can't bound.
   * - M4
     - Margins are thin where rows bind: slew 21.1 V/us at sf_cold, UGF 22.2 MHz at ss_hot, Gm1
       125 uS, and the tail keeps 0.148 V at sf_cold at the top of the range.
     - Moderate
     - Miller capacitor 6 % smaller and nulling resistor 2.2 kohm. The tail's headroom is the same,
       because the top of the range at sf_cold and the bottom at fs_hot share one 1.7 V supply and
       the bottom took the margin.
     - Rows slew_rise (21.4 V/us at sf_cold), ugf (24.6 MHz at ss_hot, 24.0 MHz at sf_cold),
       stage1_gm (127.7 uS at ss_hot, 125.5 uS at sf_cold, so its margin is unchanged). Step bench
       tail_vsd_high_v 0.145 V at sf_cold.
   * - M5
     - CI took 33 min, and the model's fault reran the whole model bench at five corners.
     - Moderate
     - The fault aims at the short bench model_loop, the model bench no longer reruns the
       transistors' loop, and stage 2's sweep runs in a deck of its own.
     - CI on a clean clone took 14 min 25 s (faults 71 s, spec 779 s). Fault ``cc_halved_model``
       fails model_phase_margin.
   * - M6
     - The supply current at the trimmed code is not simulated, and start-up was not read again
       with the drawn core.
     - Minor
     - The trimmed bench prints the supply current, and the start-up waveform was written out and
       read.
     - Datasheet, "Characterisation" and "Power-up".

Review of the re-balanced stage 1
---------------------------------

The change to stage 1 and stage 2 (new mirror, the bleeds, the longer tail, the wider
common-source device) was read by a reviewer who had the specification, the plan and the change,
and who ran the benches at the range ends and on both edges at the five corners, on the circuit
with the 32/1.0 mirror and a quarter-current bleed. The fixes were then made and rerun on the
circuit that lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The planted fault's patch still names the old Miller capacitor, so cc_halved and
       cc_halved_model can't run and CI fails.
     - Serious
     - The patch rewritten for the new stage 2, the capacitor at half its area.
     - Faults ``cc_halved`` (loop 42.5 deg at ff_cold) and ``cc_halved_model`` (model_loop 43.0 deg).
   * - S2
     - The bend with mismatch passes at fs_hot, but the pending list still holds its row, which
       signoff fails.
     - Moderate
     - The row removed from the pending list.
     - Row linearity_mismatch.
   * - S3
     - The model's settling agreement got worse at the fast corners (27.8 % at ff_cold, 19.3 % at
       fs_hot).
     - Moderate
     - Three more terms tried and two kept. The row stands in the pending list with its figures.
     - Model bench at the five corners (Design failures, "Open: model settling against the
       transistors").
   * - S4
     - The 60/2 tail lowered the rising slew at sf_cold to 20.36 V/us, 1.8 % above the limit.
     - Moderate
     - Miller capacitor 6 % smaller. A 28/1 tail restored the slew but bent the follower.
     - Row slew_rise: 21.4 V/us at sf_cold.
   * - S5
     - The offset sigma is above the plan's 2.5 mV, because the mirror runs in weaker inversion.
     - Minor
     - Mirror 31/1.2, the area of the old one, and the bleed halved. The budget is restated in the
       design failures ("Offset sigma above its budget again").
     - Row offset: 10.7 mV at worst (fs_hot) against 15 mV.
   * - S6
     - The bleeds add noise: 273 against 239 uV rms at the output at tt with a quarter-current
       bleed.
     - Minor
     - The bleed halved.
     - Datasheet noise table, from ``make characterise``.
   * - S7
     - Size comments in the netlists did not match the simulated figures.
     - Minor
     - Comments rewritten from the measured figures.
     - Read of ip/batrim_stage1.spice and ip/batrim_stage2.spice.

Review of the power-down plan
-----------------------------

The plan for the en pin was read against the specification and the netlists, with en falling and
rising worked through the circuit, before the power-down was built. Figures come from the CI run
of 2026-12-26 at commit 0e0dc8e (``make test`` in a clean clone), unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With the start-up held after en rises, the reference stays near zero current, nothing drives
       out and the 3 pF keeps its value, so a wake time taken against out's own final value reads a
       few nanoseconds, and a dead part draws no power-down current either.
     - Serious
     - The wake time is taken against the value out held with en high before en fell, at the same
       inp. The wake bench runs at least 10 us after en rises and prints no figure unless the
       buffer followed inp before en fell, ibias was above 5 uA and is back within 5 % of that
       value, and out ends within 0.3 mV of its earlier value.
     - Fault ``startup_held`` (the start-up's hold device gated by vdd) fails row wake at every
       corner. At tt, ss_hot and sf_cold the patched part never starts and the bench refuses it
       before en falls. At ff_cold and fs_hot it starts from leakage at power-up and works before
       en falls, but after 20 us or 1 ms low ibias ends 99.9 % below its earlier value, so the
       bench refuses it there. After 10 ns low it wakes at those two corners, because the core
       never stopped (``signoff sim`` of wake on a patched copy at the five corners, 2026-12-26,
       circuit of commit 5e89af5).
   * - P2
     - When iref returns, the sinks pull vbp down through its small gate load faster than vbpc, whose
       cascode must conduct before vbp has a pull-up, so vbp can collapse to 0.3 to 0.7 V and the
       tail and the output load briefly carry hundreds of microamps.
     - Moderate
     - vbpc is held low while en is low, and the vbpc diode conducts only once vbp falls, so vbpc
       rises from low after iref is back. The wake bench prints vbp's lowest value and the peak
       supply current, against 100 mV and 1 mA.
     - Rows wake_vbp_undershoot and wake_idd_peak at the five corners and en low for 10 ns, 20 us
       and 1 ms: the fall of vbp at most 14.9 mV (ff_cold, 1 ms), the peak supply current at most
       0.60 mA (fs_hot). At the trimmed code 11.9 mV and 0.51 mA. At the crossing corners
       44.0 mV at ff_cold_high and 0.61 mA at ff_hot (``make crossings``, 2026-12-26, commit
       14cdcf2).
   * - P3
     - A clamp on x with its inverter adds devices and a port to a drawn cell, so LVS fails and every
       deck stops unless the layout is redrawn in the same landing.
     - Moderate
     - No switch on x. The power-down switches sit on gate nodes in the reference and the bias,
       which are still schematics, and one in the branch of the vbpc diode. Stage 1 and stage 2 are
       unchanged.
     - signoff/core.toml: LVS and DRC of both cells, SIGNOFF PASS. tests/test_netlist.py checks
       that neither stage has an en port.
   * - P4
     - A fold law read at static inputs gives the emptied mirror the least lag, so the model's fold
       shrinks on the falling step, where the transistors lag most.
     - Moderate
     - The mirror mended in stage 1, and the model carries the tail node's charge, which is
       algebraic in the inputs, and the mirror's and the pair's lags as charges at x.
     - Model bench at the five corners: the worse edge departs by 13.1 % (fs_hot) to 32.8 %
       (sf_cold) (row model_settle, pending).

Review of the power-down circuit
--------------------------------

The first power-down circuit (commit 5505fb9) was read by a reviewer who had the specification, the
plan and the change, and who worked en through the circuit and ran the wake, start-up, step and
loop benches at the signed-off and the crossing corners. The fixes were then made and rerun on the
circuit that lands. Figures come from the same CI run as the section above, unless a line names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The planted fault holds the start-up at power-up too, and at sf_cold the part is dead before
       en falls, so the bench refuses it at its first check and the guards against a part that
       dies at the wake are not reached there.
     - Moderate
     - None to the fault, whose patch text now says that the part is left to start from leakage at
       power-up and at every rise of en. At ff_cold and fs_hot the patched part starts from
       leakage at power-up, works before en falls and stays off after en rises, so there the bench
       refuses it because ibias is not back.
     - Fault ``startup_held``, as in P1.
   * - W2
     - The start node rose above the supply at every wake, 2.13 V at tt and 2.23 V at ff_cold_high
       with a 1.9 V supply, as the charge on the pull-up chain's gates was pushed onto it when vn
       rose.
     - Moderate
     - The chain's gates sit at vss, so nothing couples into the start node. The chain conducts
       0.16 to 0.39 uA with en high.
     - Wake bench with start saved: 1.75 V at tt, 1.85 V at ff_cold_high (``signoff sim`` one
       corner a run, 2026-12-26, circuit of commit 5e89af5).
   * - W3
     - The reference overshoots at every wake and the rows run at code 13 only. At ff_cold_high
       the fall of vbp was 84.8 mV at code 13, 90.8 mV at code 25 and 97.2 mV at code 31.
     - Moderate
     - The fixed-gate chain. The wake bench also runs at the trimmed code, with rows
       trimmed_pd_idd, trimmed_wake, trimmed_wake_vbp_undershoot and trimmed_wake_idd_peak.
     - Row trimmed_wake_vbp_undershoot: 11.9 mV at ff_cold. At ff_cold_high the fall of vbp is
       48.5 mV at code 25 and 52.3 mV at code 31 (``signoff sim benches/crossings.toml wake --at
       code=25,31``, 2026-12-26, circuit of commit 5e89af5).
   * - W4
     - After 10 ns low, the wake at fs_hot read 1.02 us while ibias was still 15 % low.
     - Moderate
     - The wake time is the later of out within 0.3 mV and ibias within 5 % of their values
       before en fell.
     - Row wake: at most 0.82 us (ss_hot, 10 ns low), 0.80 us after 20 us and 0.80 us after
       1 ms.
   * - W5
     - A supply spike of 0.83 mA at tt and 1.04 mA at ff_cold_high and code 31 about 1 ns after en
       falls, where nothing measured it.
     - Minor
     - The switches on vg, vbp and vbpc have 0.5 um channels, and the peak is measured from en
       falling.
     - Row wake_idd_peak: at most 0.60 mA (fs_hot).
   * - W6
     - The rows with en high moved slightly, because the switch in the vbpc diode's branch dropped
       14 mV at tt.
     - Minor
     - The switch widened to 60/1 um, 3.6 to 6.2 mV of drop. The change is stated in the datasheet.
     - Unity-gain frequency at sf_cold 23.9 MHz and rising slew at sf_cold 21.4 V/us, against
       24.0 MHz and 21.4 V/us in the CI run of 2026-12-26 at commit 4369239. Every row with en
       high is met.
   * - W7
     - The power-down current is an average of trapezoidal ringing about 60 times larger, and a
       negative average would pass because the figure is taken as printed.
     - Minor
     - The wake bench refuses a negative average. The average at fs_hot agreed with an operating
       point with en low (0.611 uA each, the reviewer's run at commit 5505fb9).
     - Row pd_idd.
   * - W8
     - Comments that did not match what the devices do, and a start-up figure of the plan that is
       now out of date.
     - Minor
     - Comments rewritten. The start-up row gives the figure of the circuit that lands.
     - Read of ip/batrim_ref.py and ip/batrim_bias.spice. Row startup: 1.37 us at worst (ss_hot,
       100 ns ramp).
   * - W9
     - The wake bench drove en from an ideal source.
     - Minor
     - en is driven by a kit inverter with 1 ns edges at its input.
     - benches/wake.sp.

Review of the fourth landing
----------------------------

The tree at commit 92e45c4, with the power-down, was read: the four leaf netlists, the
configurations, the CI script and the pending list. The step deck was rerun at the five corners
with vbp, vbpc, the tail node and the diode node saved. Figures come from those runs, unless a
line names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - Stage 2's load shares its gate line vbp with stage 1's tail. The tail node follows the
       input's common mode and swings 0.6 V at every full-scale step, and through the tail's
       gate-drain capacitance it moves vbp by 1.4 to 2.0 mV, which the 250 uA load turns into a
       current step at out. 50 ns after the rising edge out still lies 0.33 mV (sf_cold), 0.16 mV
       (ss_hot) and 0.09 mV (tt) from its final value, decaying over about 30 ns. The falling dip
       at sf_cold sits at 0.299 mV, on the band's edge, so the settling time jumps by 6 ns for
       0.02 mV.
     - Serious
     - Stage 2's load gets its own gate line, vbp2, from its own diode in batrim_bias, so the
       tail's kick stays common mode in stage 1. A 600 um2 decap on vbp halved the tail but slowed
       its decay. On a diagnostic copy with the load's gate held by an ideal source at vbp's
       operating value, out lies within 0.022 mV of its final value 70 ns after either edge at
       every corner, against 0.106 mV with the shared line.
     - Rows tail_rise and tail_fall of the step bench at every corner (out's distance from its
       final value 70 ns after each edge, at most 0.05 mV): at most 0.0141 mV (fs_hot, falling)
       with vbp2, against 0.106 mV (sf_cold, rising) with the shared line (``signoff sim`` of
       step at the five corners, 2026-12-26, circuits of commits 69eeb7a and ccc3b44).
   * - Q2
     - The output cascode's gate-drain capacitance couples out's swing into vbpc, which moves 5 to
       6.5 mV at every step.
     - Minor
     - None. The load's current moves only by its output conductance times that, about 0.2 uA,
       which puts microvolts on out.
     - Rows tail_rise and tail_fall of the step bench at every corner, as in Q1. vbpc still
       takes the kick, and the tail rows are met.
   * - Q3
     - The follower's output noise is 266 uV rms at tt and 324 uV rms at fs_hot (``make
       characterise`` at commit 5e89af5), 0.45 to 0.55 LSB of the 10-bit converter. With its
       quantisation noise the signal-to-noise ratio is about 56.6 dB, or 9.1 effective bits. The
       specification sets no limit on it.
     - Moderate, outside the specification
     - None within the 350 uA supply limit. A Miller follower's output noise is a multiple of
       kT/Cc, so it is set by Cc and the current behind it.
     - Datasheet, "Characterisation" (output noise of the noise bench at the five corners).
   * - Q4
     - benches/model.py holds 829 lines. It both measures the stages and compares the model with
       the transistors.
     - Minor
     - The stage measurements that make the model's parameters are split from the comparison, so
       that the extraction reads as a list of block simulations.
     - The model bench's printed figures at tt are identical before and after the split
       (``signoff sim signoff/batrim.toml model --corner tt``, 2026-12-26, commits ccc3b44 and
       25bb272). The comparison is now 175 lines in benches/model.py, and the block decks and
       parameter derivation are in batrim/.

Review of the plan for vbp2, the drawn reference and bias, and the macro
------------------------------------------------------------------------

The plan for three changes (stage 2's load on its own bias line vbp2, the reference and the bias
drawn as leaves, and the macro assembled from the four drawn leaves) was read by a reviewer who had
only the specification and the plan, and was worked through by hand. Each finding was checked
against the netlists at commit 92e45c4 and the CI run of 2026-12-26 at commit 0e0dc8e, whose
circuit is the same.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With vbp and vbp2 from two diodes, their mismatch no longer cancels in I2/(2 I1). At cap low
       2 I1/Cc reaches 57 V/us, and 3.7 pF slewing at that rate takes 210 uA of the 250 uA load,
       so a few percent of mismatch eats much of the margin that keeps the common-source device on
       during the rising step.
     - Moderate
     - vbp2's diode is the load's own 10/1 um unit at the load unit's 10 uA, so the 25 load units
       copy it by count at every corner. On copies of the tail and the load, the two diodes spread
       the load's current over the tail's by 3.85 % sigma at tt (40 mismatch samples), against
       1.23 % with one diode, each diode about half of it. A second unit on vbp2's diode, a longer
       diode on vbp and larger sinks, each tried alone, left it at 3.9 to 4.5 %, and a second unit
       costs 10 uA. The bias block's own row on that ratio comes with its layout. The supply
       current at tt is 333.9 uA.
     - Row x_dip_mismatch at fs_hot, the cap-low corner with the deeper dip: 35.1 to 41.2 mV over
       ten samples. At ff_cold the same samples give 24.9 to 31.0 mV (``signoff sim`` of step,
       2026-12-26, circuit of commit 69eeb7a).
   * - R2
     - Extraction gives capacitance only and the kit's mismatch does not depend on placement, so a
       trim group drawn as one block at the array's end reads the same as a common-centroid one in
       every simulated row. Codes 8 and 24 also differ only in t4.
     - Moderate
     - The reference's own row weighs every binary group, the error of I(c)/I(0) against
       (20 + c)/20 at the codes 1, 2, 4, 8, 16 and 31.
     - Open, until the reference and the bias are drawn. Their layout scripts' tests read the
       drawn units back from the GDS and hold each matched group's centroid within one unit pitch.
   * - R3
     - With inn tied to out inside a follower macro, the loop bench can't run on the drawn wiring.
       Once the estimated wire loads leave ip/batrim_amp.spice, every row of signoff/batrim.toml
       runs with no load on the nets between blocks, and each femtofarad on x counts about 5.3
       times in p2 at ff_cold.
     - Moderate
     - The macro cell is batrim_amp with inn as a pin, batrim stays a schematic wrapper, and
       signoff/batrim.toml lists batrim_amp with its layout, so every row runs on the whole
       extracted macro.
     - Open, until the macro is drawn. Its tests are the loop and step rows on the extracted
       macro.
   * - R4
     - Unless vbp2 is pulled to vdd with vbp, the 250 uA load is not off while en is low, and a
       0.1 V dip of vbp2 at wake would double the load's current.
     - Minor
     - vbp2 is pulled to vdd with vbp while en is low.
     - Row wake_vbp2_undershoot: at most 19.8 mV at the five corners (ff_cold, 1 ms low), and
       56.5 mV at the crossing corner ff_cold_high (``make crossings`` at commit 3590f93).

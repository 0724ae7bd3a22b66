# Miller op-amp

The two-stage Miller op-amp drives the follower's in, and the follower's out returns to its inverting input, so that the pair forms a unity-gain buffer. The input pair is PMOS, each side in its own n-well tied to the tail, and loads an NMOS mirror. The second stage is an NMOS common source (M6) with a PMOS current-source load (M7). Cc is the kit's MIM capacitor and Rz its xhigh_po resistor, in series from the first stage's output to out. A PMOS diode of two units (M8) takes the 1 uA reference out of bp and sets the tail (one unit, 0.5 uA) and M7 (three units, 1.5 uA, as sized).

The op-amp is held at schematic level. designs/miller.toml is written by `aresize size miller`. The hand-written starting design that it replaced is kept as tests/cases/miller_start.toml, and the sections below on the loop-break comparison give its figures, taken with the inductor and capacitor (L-C) break that the loop bench used before double injection.

## Ports

| port | direction | function |
| --- | --- | --- |
| inp | input | non-inverting input, gate of M2 |
| inn | input | inverting input, gate of M1, tied to the follower's out in the buffer |
| out | output | second-stage output, to the follower's in |
| bp | input | 1 uA reference current out of the PMOS bias diode M8 |
| vdd | supply | sources of M5, M7 and M8 and their n-wells |
| vss | ground | sources of the NMOS, substrate of the resistor |

## Sized design

`aresize size miller` walks its candidates in order of area (gates, MIM and resistor) and keeps the least that meets every row of signoff/miller.toml at every corner of it, with the margins of the predictions: 1.5 dB of gain, 10% of unity-gain frequency, 5 degrees of phase margin and 3% of supply current, and 25% on the offset sigma, whose Pelgrom estimate a 40-sample measure scatters by about 11%. The locked table has stretch rows only, so the sizer aims at them and at our own rows (the supply current at 3.6 V and the offset sigma), and the design file's [sizing] table says so. The corners include the four resistor and capacitor crossings of signoff/miller.toml (ss with both high at -40 and 85 C, ff with both low), because a first sizing over the table's corners alone left 59.997 degrees at ff 85 C with both low, measured through the L-C break. A second sizing, before the offset row, chose a pair of one 4/1 um finger a side, whose offset sigma measured 9.96 mV against the 4 mV that the row allows, so the offset is now a row that the sizer holds too.

| device | kind | sized (um) | count | starting (um) | count | drain, gate, source, body |
| --- | --- | --- | ---: | --- | ---: | --- |
| M1, M2 | PMOS pair | 4/4 | 4 each | 4/2 | 4 each | mirror or first, inn or inp, tail, tail |
| M3, M4 | NMOS mirror | 4/4 | 2 each | 4/8 | 1 each | mirror or first, mirror, vss, vss |
| M5 | PMOS tail | 4/4 | 1 | 4/4 | 1 | tail, bp, vdd, vdd |
| M6 | NMOS second stage | 4/1 | 1 | 4/4 | 4 | out, first, vss, vss |
| M7 | PMOS load | 4/4 | 3 | 4/4 | 4 | out, bp, vdd, vdd |
| M8 | PMOS bias diode | 4/4 | 2 | 4/4 | 2 | bp, bp, vdd, vdd |
| Rz | xhigh_po, w 0.69 | l 28 | 1 | l 14 | 1 | first to zero, substrate on vss |
| Cc | MIM | 14 x 14 | 1 | 22.2 x 22.2 | 1 | top plate on zero, bottom on out |

The sized op-amp takes 507.3 um^2 (292 um^2 of gates, 196 of MIM and 19 of resistor) against 806.5 um^2 for the starting design. It runs M7 at 1.5 uA rather than 2 uA, and uses a Cc of 0.40 pF with an Rz of 88 kOhm, whose zero in the left half plane returns part of the phase that the follower's pole takes at a unity-gain frequency of 1.3 to 2.2 MHz.

| figure | sized, worst and where | starting, worst and where (L-C break) |
| --- | --- | --- |
| DC gain | 96.55 dB, sf_hot | 93.36 dB, ss_hot |
| unity-gain frequency | 1265.3 kHz, ss_hot_hh | 636.5 kHz, sf_hot |
| phase margin | 61.68 deg, ff_hot_ll | 75.94 deg, fs_hot |
| supply current, corner's supply | 3.005 uA, tt | 3.508 uA, tt |
| supply current at 3.6 V | 3.030 uA, ff_hot | 3.538 uA, ff_hot |
| offset sigma, 40 samples at tt | 2.795 mV | not run |
| area | 507.3 um^2 | 806.5 um^2 |

The sized figures come from `signoff run signoff/miller.toml` on 2026-12-25 over the 15 corners, crossings included, with the loop bench by double injection (report written at 15:28 UTC, SIGNOFF OPEN with only miller:spec:run open, six goals met, five faults caught). The starting design's come from the run of the same day over the table's 11 corners, with the mirror at 4/8 um and the loop bench still on the L-C break. It was not run at the crossing corners, under mismatch or with double injection. The relations predicted 65.07 degrees at ff_hot_ll for the sized design, against 61.68 in ngspice, 3.39 degrees apart and within the 5 degrees that the sizer keeps.

A whole sizing from built tables took 78 s (`taskset -c 0-3 python3 -m aresize size miller`, 2026-12-25, 4 cores of this machine with other work running). The sizer runs in one process, so it used one of the four. It walks 142,560 candidates in order of area, judged 55,318 before the first that passed, and keeps the operating point of each set of transistors across the Cc and Rz that share it, so that most of them cost only the loop's poles and zero.

### Offset by hand

The offset row is the 1-sigma of inp minus the follower's out in the closed loop (benches/miller/offset.sp) over 40 mismatch samples at tt. The kit's mismatch parameters give threshold coefficients of 12 mV um for the 5 V PMOS and 8.2 mV um for the 5 V NMOS, applied to each finger.

- Pair: 4 fingers of 4/4 um, 64 um^2 a side, 12 / 8 = 1.50 mV a side, 2.12 mV between the two.
- Mirror: 2 fingers of 4/4 um, 32 um^2 a side, 8.2 / 5.66 = 1.45 mV a side, 2.05 mV between the two, referred to the input by gm3/gm1 = 4.454 / 4.388 uS (the tables at tt), 2.08 mV.
- Sum: sqrt(2.12^2 + 2.08^2) = 2.97 mV, against 2.79 mV from signoff's 40 samples, 6% apart where the 40 samples scatter by about 11%. The follower's own mismatch sits inside the loop and is left out.

## Starting design

The plan draws the mirror at 2/4 um. The starting design draws it at 4/8 um, the same W/L at the tables' one width, because the kit bins W at 3 um and a 2 um device at L = 4 um and 80 nA has 43% more gds than a 4 um one scaled to half (ngspice at tt). The larger mirror adds about 0.9 dB of gain and, through the pole of its diode node, costs about 4 degrees of phase margin, both read through the L-C break. Its branch currents are 1 uA in M8, 0.5 uA in the tail and 2 uA in M6 and M7, so 3.5 uA in all. A first version with a 1 uA tail reached 4.034 uA at 3.6 V (review row R8).

## Loop bench

benches/miller/loop.sp drives the committed follower netlist into 1 pF, with the op-amp's own 1 uA reference on bp, the follower's on bn, and inp at 1.2 V, so that the follower's gate sits near 1.97 V. The loop gain is measured by double injection at inn. A source Vinj in series from the follower's out (fout) to inn and a current source Iinj from ground into fout carry no DC, so the loop stays closed for the operating point. Two AC runs follow:

- Vinj drives 1 V and Iinj none, which gives Tv = -v(fout)/v(inn).
- Iinj drives 1 A and Vinj none. With r the share of that current that flows through Vinj towards inn, Ti = (1 - r) / r.

The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2), in which neither the follower's output impedance nor M1's gate loads the break.

tests/test_miller_loop_break.py runs the sized design at tt 3.3 V three ways, and its run on 2026-12-25 gave the figures below. With the injection moved to the op-amp's out, ahead of the follower's in, the figures agree with those at inn to the printed digits. The L-C break that the bench used before (a 1 TH inductor from fout to inn to close the loop at DC and a 1 mF capacitor from inn to a 1 V AC source, kept as tests/cases/miller_loop_old_break.sp) reads 0.67 degrees more margin and a unity-gain frequency 0.3% higher. It drives inn from an ideal source, so the follower's out never sees M1's gate.

| bench at tt, 3.3 V | loop gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) |
| --- | ---: | ---: | ---: | ---: |
| double injection at inn (committed) | 99.17 | 1647.96 | 70.96 | 3.005 |
| double injection at out | 99.17 | 1647.96 | 70.96 | 3.005 |
| L-C break at inn | 99.17 | 1653.53 | 71.63 | 3.005 |

| figure | what the bench prints |
| --- | --- |
| loop.gain_db | loop gain at 10 mHz, three decades below the dominant pole |
| loop.ugb_khz | frequency where the loop gain falls through 0 dB |
| loop.pm_deg | 180 degrees plus the loop gain's continuous phase there |
| loop.idd_ua | current through the op-amp's own 0 V source in its vdd, the reference included and the follower excluded |

The deck writes its operating point to loop_op.raw and its loop gain to loop_gain.txt. The bench's post, `python3 -m aresize.rails && python3 -m aresize.loop check`, voids the run when any node lies more than 0.1 V above vdd or below ground, and when the loop gain crosses 0 dB other than once. Both checks were written for the L-C break. A loop that is broken for AC can settle at DC into a state that no supply can reach, and a break capacitor of 1 F, as first drawn, left the AC solution of the sized op-amp noisy at ff -40 C, with false 0 dB crossings near 4 kHz and a margin read as 0 degrees. They are kept with the double injection. No .nodeset is used, and no run of the committed decks has been voided.

## Starting design at schematic level

`signoff run signoff/miller.toml` on 2026-12-25 on the starting design, with the mirror at 4/8 um, over the table's 11 corners and with the loop bench on the L-C break, gave SIGNOFF OPEN, with only the pending row miller:spec:run open (signoff's spec check errors on a table that has no binding row). Its five goals passed, and the miller_small_cc fault, a Miller capacitor of a ninth of the area, failed the phase-margin goal as it must.

| corner | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | at 3.6 V (uA) |
| --- | ---: | ---: | ---: | ---: | ---: |
| tt | 97.35 | 727.0 | 78.22 | 3.508 | 3.525 |
| tt_cold | 97.62 | 830.8 | 81.76 | 3.475 | 3.515 |
| tt_hot | 95.45 | 640.9 | 76.04 | 3.500 | 3.533 |
| ss_cold | 95.61 | 827.0 | 81.75 | 3.470 | 3.510 |
| ss_hot | 93.36 | 637.4 | 76.05 | 3.495 | 3.529 |
| ff_cold | 97.61 | 834.3 | 81.79 | 3.481 | 3.521 |
| ff_hot | 95.43 | 643.6 | 76.05 | 3.505 | 3.538 |
| sf_cold | 98.00 | 823.9 | 81.82 | 3.473 | 3.513 |
| sf_hot | 95.73 | 636.5 | 76.14 | 3.498 | 3.531 |
| fs_cold | 97.18 | 837.8 | 81.71 | 3.477 | 3.518 |
| fs_hot | 95.08 | 645.3 | 75.94 | 3.503 | 3.537 |
| row limit | at least 70 | at least 200 | at least 60 | at most 4 | at most 4 |

The table's corners run at their own supply (3.3 V at tt, 3.0 V elsewhere). The last column is our own stretch row at 3.6 V, because channel-length modulation raises the tail and load currents with the supply. Each row is a stretch row, so a [[goal]] on its worst schematic figure (spec.ROW.schematic) holds it at the row's limit in CI.

## Loop break against a step

The loop bench's figures were first compared with a second simulation, the closed-loop buffer's response to a 10 mV step on inp (benches/miller/step.sp), on the starting design while the bench still used the L-C break. A loop of two poles with the measured unity-gain frequency and phase margin predicts the 10 to 90% rise and the overshoot (`python3 -m aresize.loop UGB_KHZ PM_DEG`). At tt the L-C break gave 727.0 kHz and 78.22 degrees, for which the two-pole loop is overdamped (damping 1.08) with a rise of 373.6 ns and no overshoot. The step bench gave 374.2 ns and no overshoot.

A factor of two in frequency would predict 186.8 or 747 ns, and a phase of the wrong sign, read as a margin of 11.8 degrees, would predict 72% overshoot with ringing, so the comparison would catch either. The runs were `make miller-study` on 2026-12-25 and `python3 -m aresize.loop` with each corner's figures. The sized design's table in the next section makes the same comparison with the double injection.

## Crossings and output range

`make miller-study` on 2026-12-25 ran the loop, step and input-sweep benches once outside CI at the crossings that the ranges allow, with the kit's resistor and capacitor corners set against the process, first on the starting design and then on the sized one, with the loop bench on the L-C break. After the bench moved to double injection, the target's three `signoff sim` commands were run again the same day on the sized design, with two ngspice runs at a time (`-j 2`). The configuration is benches/miller/study.toml.

Sized design, loop by double injection:

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | step rise, predicted (ns) | step rise, simulated (ns) | overshoot, predicted and simulated (%) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 99.17 | 1648.0 | 70.96 | 3.005 | 142.0 | 145.1 | 0.97, 0.68 |
| slow and cold | ss, -40 C | 3.0 V | nominal | 100.84 | 1992.1 | 76.43 | 2.974 | 130.6 | 134.5 | 0, 0 |
| slow and cold, passives high | ss, -40 C | 3.0 V | high | 100.84 | 1824.3 | 82.86 | 2.974 | 166.3 | 171.2 | 0, 0 |
| slow and hot, passives high | ss, 85 C | 3.0 V | high | 97.01 | 1265.3 | 73.34 | 2.995 | 192.6 | 197.4 | 0.18, 0.11 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 96.61 | 1410.0 | 67.71 | 3.003 | 159.3 | 159.5 | 2.80, 2.09 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 97.20 | 1428.5 | 67.67 | 3.030 | 157.2 | 157.7 | 2.83, 2.13 |
| fast and hot, passives low | ff, 85 C | 3.0 V | low | 96.61 | 1570.3 | 61.68 | 3.003 | 136.3 | 132.2 | 7.35, 6.19 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 96.61 | 1275.5 | 73.33 | 3.003 | 191.0 | 195.7 | 0.19, 0.13 |

Every crossing meets the four rows with the sized design. The least margin, 61.68 degrees at ff 85 C with both passives low, is 0.72 degrees below the 62.40 that the L-C break read there. The two-pole loop predicts the step within 3.2% of rise. Its overshoot lies above the step's at every crossing that overshoots, by 0.06 to 1.16 points, the most at ff 85 C with both passives low. The step runs did not change with the loop bench, so the wider gap comes from the lower margin that the double injection reads. Through the L-C break the two agreed within 0.6 points. The first sizing over the table's corners alone missed the margin at ff 85 C with both passives low (59.997 degrees through the L-C break), and that case and the other three resistor and capacitor crossings are now corners of signoff/miller.toml, so the sizer and CI hold every row there. At every crossing the buffer follows within 10 mV over the whole input sweep from 0.2 to 2.0 V, the largest error inside it being 0.78 mV at ss -40 C.

Starting design, loop through the L-C break:

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | step rise, predicted (ns) | step rise, simulated (ns) | overshoot (%) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 97.35 | 727.0 | 78.22 | 3.508 | 373.6 | 374.2 | 0 |
| slow and cold | ss, -40 C | 3.0 V | nominal | 95.61 | 827.0 | 81.75 | 3.470 | 357.6 | 358.7 | 0 |
| slow and cold, passives high | ss, -40 C | 3.0 V | high | 95.61 | 740.6 | 85.10 | 3.470 | 429.6 | 430.9 | 0 |
| slow and hot, passives high | ss, 85 C | 3.0 V | high | 93.36 | 569.7 | 79.14 | 3.495 | 487.7 | 488.1 | 0 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 95.43 | 643.6 | 76.05 | 3.505 | 400.7 | 397.3 | 0 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 96.50 | 652.3 | 76.02 | 3.538 | 395.1 | 392.0 | 0 |
| fast and hot, passives low | ff, 85 C | 3.0 V | low | 95.43 | 725.4 | 72.66 | 3.505 | 331.7 | 320.5 | 0 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 95.43 | 575.3 | 79.16 | 3.505 | 483.2 | 483.2 | 0 |

Every crossing meets the four rows. The least phase margin, 72.7 degrees, comes with low resistance and capacitance at ff 85 C, where Rz is smallest and the zero moves towards the right half plane. The high R with high C case at 85 C, which the design review did not run, keeps 79.2 degrees. The predicted and simulated rise agree within 3.4% at every crossing, and the two-pole loop predicts 0.35% overshoot at the least margin, where the step shows none.

The input sweep (benches/miller/range.sp) runs inp from 0.2 to 2.0 V in steps of 5 mV in the closed loop. At every crossing above, ss -40 C and ff 85 C among them, the follower's out stays within 10 mV of inp over the whole sweep, so the output range covers at least 0.2 to 2.0 V. The largest error inside it is 1.07 mV, at ss -40 C, where the error rises towards inp = 2.0 V and the op-amp's out nears the 3.0 V supply. The sweep was not taken past 2.0 V, so the upper end of the range is not known.

## Relations

aresize/blocks/miller.py predicts the loop's figures at one corner from aresize's own tables. The operating point closes the loop at DC: M8 sets VSG from the 1 uA reference, the follower's own relations give the gate voltage that puts its out at inp, M7 at that voltage sets the second stage's current and M6's VGS the first stage's output, and the tail voltage is solved with M5's current against the pair's VSG. Every device is then read at its own VGS and VDS, and the passives at the corner's temperature. `aresize relations miller --corner C` prints the operating point of every device and each figure with its terms.

The relations are those of the plan, with two terms that ngspice showed were missing:

- The output conductance of every device includes the slope of BSIM's impact-ionisation current isub, which the model reports apart from gds. In the pair at ss 85 C it adds a third to gds, and without it the gain was 2.05 dB high at ss_hot.
- The mirror's diode node (Cgg3 + Cgg4 + the drains of M1 and M3, 148 fF on 3.6 uS at tt) gives a pole near 3.9 MHz and a zero at twice that, which takes 5.3 degrees at the crossing. Without it the margin was 3 to 4 degrees optimistic.

The loop crosses 0 dB a little below fu = gm1 / (2 pi Cc), because the higher poles take magnitude too, so the unity-gain frequency is solved on the pole-zero model and the margin is taken there.

Relation against ngspice (the loop bench on the L-C break, with the follower's schematic) for the starting design, from `aresize relations` and the loop bench run on 2026-12-25:

| corner | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) |
| --- | --- | --- | --- | --- |
| tt | 97.27 / 97.35 | 728.9 / 727.0 | 76.67 / 78.22 | 3.5082 / 3.5082 |
| ss_hot | 93.22 / 93.36 | 640.7 / 637.4 | 74.67 / 76.05 | 3.4953 / 3.4954 |
| ff_cold | 97.50 / 97.61 | 836.9 / 834.3 | 79.91 / 81.79 | 3.4804 / 3.4805 |

At all 11 corners the relation's gain lies within 0.2 dB, its unity-gain frequency within 0.6%, and its margin 1.2 to 1.9 degrees below ngspice's through the L-C break. tests/test_miller.py holds the margin within 5 degrees at Cc = 0.5 and 1.0 pF at ss_hot and ff_cold on the starting design (review row R9). At 0.5 pF the relation gives 60.87 and 66.52 degrees, against 62.69 and 69.44 in ngspice with the double injection (the test's four points, run on 2026-12-25) and 63.00 and 69.71 through the L-C break. For the sized design, doc/predictions_miller.md compares the relations with the double-injection bench at five corners, where the margin is at most 2.75 degrees optimistic (ff_hot).

### Hand calculation at tt

From the operating point of the starting design that `aresize relations miller --corner tt` prints on the tables of 2026-12-25, with ngspice's figures through the L-C break:

- First stage: gm1 = 4.688 uS on gds2 + gds4 = 27.04 + 2.88 = 29.92 nS gives 156.7.
- Second stage: gm6 = 29.36 uS on gds6 + gds7 = 16.42 + 46.38 = 62.80 nS gives 467.6.
- A0 = 156.7 x 467.6 = 73,270, or 97.30 dB; with the follower's 0.9967 the loop gain is 97.27 dB, against 97.35 dB in ngspice.
- fu = 4.688 uS / (2 pi x 0.999 pF) = 746.9 kHz.
- p2 = 29.36 uS x 0.999 pF / (2 pi (146.3 fF x 31.8 fF + 0.999 pF x 178.1 fF)) = 25.6 MHz.
- At the crossing of 729 kHz the lags are 1.6 (p2), 1.7 (Rz with C1 at 24.6 MHz), 7.4 (the follower at 5.65 MHz) and 10.7 - 5.4 = 5.3 degrees (the mirror's pole at 3.87 MHz and its zero), and the zero at -15.8 MHz gives back 2.7, so PM = 90 - 13.3 = 76.7 degrees, against 78.2 in ngspice.

A dropped second stage would put the gain 53 dB low, and a factor of two in Cc would halve fu, so either shows at once.

### Resistor temperature in ngspice

The kit's xhigh_po body is a resistor whose value is an expression, and ngspice 45 applies no tc1 and tc2 to such a resistor (a known problem of the kit with ngspice). Rz therefore stays at 44.15 to 44.16 kOhm from -40 to 85 C in the tables, in sign-off and in every bench. The plan gives 51.7 kOhm at -40 C and 38.1 kOhm at 85 C from the model's coefficients (tc1 about -2.47e-3/K), below 1/gm6 (39.8 to 40.2 kOhm) at 85 C. The relations follow ngspice, so no run here simulates the hot case with the zero in the right half plane.

As an estimate only, the relations with Rz set by hand to the plan's values give, for the starting design, 73.5 degrees at the four 85 C corners (1.2 degrees less, with the zero at 74 to 96 MHz in the right half plane) and 81.8 degrees at ss -40 C (1.8 degrees more). For the sized design, whose Rz of 88 kOhm keeps the zero in the left half plane, they give about 2.2 degrees less at 85 C, and 63.3 degrees at ff 85 C with both passives low, against 65.1 with the flat Rz. With the double injection ngspice gives 61.68 degrees there with the flat Rz, so with the true coefficient the margin there would come to about 59.9 degrees, below the 60 that the goal holds. The L-C break read 62.40 degrees, which gave about 60.6. The estimate subtracts the relations' drop of 1.81 degrees (65.07 to 63.26, rerun on 2026-12-25) and was run with the relations alone, not in ngspice. It stays open, because no bench here can show the resistor's temperature coefficient.

# Folded-cascode op-amp

The folded-cascode op-amp takes the Miller op-amp's place in the buffer with the follower. Its out drives the follower's in, and the follower's out returns to inn. M1 and M2 are the PMOS input pair, in one n-well tied to tail and fed by the tail source M0. M1's gate is inp and its drain folds into the mirror's diode side, so inp is the non-inverting input (review row R11). The pair's drains fold into f1 and f2, the sources of the NMOS cascodes M5 and M6, which sit on the NMOS sinks M3 and M4. The load is a wide-swing PMOS cascode mirror, with the sources M9 and M10 gated from d1 and the cascodes M7 and M8 gated from vcp. Cout, the kit's MIM capacitor from out to vss, sets the dominant pole.

The 1 uA reference out of bp runs through Mref, a PMOS diode of two units, and M0 and Mfeed copy it at one unit each. Mfeed feeds the NMOS stack of Mcn over Mbn, which gives bn to the sinks and vcn, one VGS higher, to the NMOS cascodes. Msink copies bn into Mcp, a PMOS diode of four units in series, whose low W/L sets vcp low enough to leave M9 and M10 about 0.3 V.

The op-amp is held at schematic level. designs/folded_cascode.toml is a starting design written by hand from the review's sizing, with the sinks and their bias diode drawn as two units in series for the offset row. aresize/blocks/folded_cascode.py holds the relations (below) but no candidates yet, so the tool has not sized the block, and no layout is drawn.

## Ports

| port | direction | function |
| --- | --- | --- |
| inp | input | non-inverting input, gate of M1 on the mirror's diode side |
| inn | input | inverting input, gate of M2, tied to the follower's out in the buffer |
| out | output | drains of M6 and M8 and the top plate of Cout, to the follower's in |
| bp | input | 1 uA reference current out of the PMOS bias diode Mref |
| vdd | supply | PMOS sources and their n-well |
| vss | ground | NMOS sources, substrate and the bottom plate of Cout |

## Devices

Every transistor unit is one 4 um finger of the kit's 5 V devices. Parallel units are repeated instances in cells/folded_cascode.spice. Units in series share the gate and are chained through internal nodes (m3_1_1 and the like), so two 4/8 um units in series act as one 4/16 um device.

| device | function | unit W/L (um) | in parallel | in series | drain, gate, source, body |
| --- | --- | --- | ---: | ---: | --- |
| M0 | PMOS tail source | 4/8 | 1 | 1 | tail, bp, vdd, vdd |
| M1, M2 | PMOS input pair | 4/4 | 4 each | 1 | f1 or f2, inp or inn, tail, tail |
| M3, M4 | NMOS sinks | 4/8 | 1 each | 2 | f1 or f2, bn, vss, vss |
| M5, M6 | NMOS cascodes | 4/4 | 1 each | 1 | d1 or out, vcn, f1 or f2, vss |
| M7, M8 | PMOS cascodes | 4/4 | 1 each | 1 | d1 or out, vcp, p1 or p2, vdd |
| M9, M10 | PMOS mirror sources | 4/8 | 1 each | 1 | p1 or p2, d1, vdd, vdd |
| Mref | PMOS reference diode | 4/8 | 2 | 1 | bp, bp, vdd, vdd |
| Mfeed | PMOS source of the vcn stack | 4/8 | 1 | 1 | vcn, bp, vdd, vdd |
| Mcn | NMOS diode, top of the vcn stack | 4/8 | 1 | 1 | vcn, vcn, bn, vss |
| Mbn | NMOS diode, bottom of the vcn stack | 4/8 | 1 | 2 | bn, bn, vss, vss |
| Msink | NMOS sink of the vcp stack | 4/8 | 1 | 2 | vcp, bn, vss, vss |
| Mcp | PMOS diode for vcp | 4/8 | 1 | 4 | vcp, vcp, vdd, vdd |
| Cout | MIM, sky130_fd_pr__cap_mim_m3_1 | 22.2 x 22.2 | 1 | 1 | top plate on out, bottom on vss |

The gates take 800 um^2 and Cout 493 um^2, from the design file. No layout exists, so the area row stands unmeasured.

## Budget

The reference sets 0.5 uA in each unit of Mref, and every one-unit copy of bp or bn carries the same. Each sink carries half the tail and one output branch, so 0.25 uA is left for each output branch. The table below gives the design's currents beside those of the closed-loop operating point at tt 27 C and 3.3 V, read with `show m` after `op` in ngspice 45. The deck was the loop bench's as signoff wrote it for tt in the study run below (build/signoff/folded_cascode_study/loop/spec/loop/tt/run.sp), with its control block replaced.

| branch | devices | design (uA) | operating point (uA) |
| --- | --- | ---: | ---: |
| reference | Mref | 1.0 | 1.000 |
| tail | M0 | 0.5 | 0.498 |
| input pair | M1, M2 | 0.25 each | 0.249 each |
| vcn stack | Mfeed, Mcn, Mbn | 0.5 | 0.498 |
| vcp stack | Mcp, Msink | 0.5 | 0.499 |
| output branch, diode side | M9, M7, M5 | 0.25 | 0.249 |
| output branch, out side | M10, M8, M6 | 0.25 | 0.249 |
| sinks | M3, M4 | 0.5 each | 0.498 each |
| from vdd | reference, tail, both stacks, both output branches | 3.0 | 2.993 |

The loop bench prints 2.993 uA at tt for the same point. Channel-length modulation raises the current with the supply, to at most 3.017 uA at 3.6 V (ff 85 C), against the 4 uA of the supply_current row. At the same operating point M9 and M10 keep 0.32 V from source to drain, and 0.276 V at sf and ss -40 C.

## Sign-off at schematic level

`signoff run signoff/folded_cascode.toml` on 2026-12-25 ran the table's 15 corners at their supply (3.3 V at tt, 3.0 V elsewhere), the supply-current row again at 3.6 V, and the offset row over 40 mismatch samples at tt. Every row holds on the extracted netlist, so each stands in signoff/pending until the layout exists, and its item ROW/schematic holds the schematic to the row's limit.

| row | limit | worst on the schematic | where | range |
| --- | --- | ---: | --- | --- |
| dc_gain | at least 70 dB | 99.39 dB | fs_hot | 99.39 to 101.56 dB (28 values) |
| unity_gain_bandwidth | at least 200 kHz | 524.64 kHz | ss_hot_hh | 524.64 to 919.72 kHz |
| phase_margin | at least 60 deg | 72.31 deg | ff_hot_ll | 72.31 to 76.20 deg |
| supply_current | at most 4 uA | 3.017 uA | ff_hot, 3.6 V | 2.960 to 3.017 uA |
| gain_high_output | at least 70 dB | 98.21 dB | fs_hot, inp = 1.4 V, 3.0 V | |
| offset_sigma | at most 4 mV | 3.589 mV | tt, sigma of 40 samples | |

At tt and 3.3 V the loop gives 101.56 dB, 682.56 kHz, 74.25 degrees of margin and 2.993 uA, with a phase of -0.099 degrees at DC, which confirms the inputs' sense. Both planted faults are caught:

- small_cout (Cout at a ninth of its area) fails phase_margin/schematic with 4.39 degrees at ff_hot_ll.
- self_biased_mirror (M7 and M8 gated from d1) fails dc_gain/schematic with 64.19 dB at fs_hot.

## Relations

aresize/blocks/folded_cascode.py predicts the loop's figures at one corner from aresize's own tables, and `aresize relations folded_cascode --corner C` prints every device's operating point and each figure with its terms. The operating point closes the loop at DC:

- Mref's VSG carries the reference. Mfeed's copy runs down Mcn over Mbn, which sets bn and vcn, and Msink on bn runs into the Mcp diode, which sets vcp.
- The follower's own relations give the gate voltage that puts its out at inp, so out is fixed.
- The loop sets M9's gate. At each trial the two PMOS branches are solved against out and d1, the folding nodes under M5 and M6 at those currents, the sinks' currents at f1 and f2, and the tail from M1 at its share. The gate is found where M0 feeds both sides of the pair.
- inn then follows from M2 at its side's current, so its distance from inp is the systematic offset (under 10 uV at 3.3 V).

A device with `series = N` is a stack of units. Its inner nodes are solved so that every unit carries the same current, each unit at its own VGS, VDS and VSB with the body on the rail (or on tail for the pair). The stack's gm and output conductance come from KCL over the units' small-signal figures. A unit's isub slope is taken from its drain to the body.

The figures are those of the plan. A0 is gm2 times the NMOS cascode (M6 over M2 and the M4 stack) in parallel with the PMOS cascode (M8 over M10), the devices on out's side. fu is gm2 over Cout with the drains on out and the follower's input. The margin is taken where the loop crosses 0 dB, with the output pole, the follower's pole and the two paths of the signal. Half reaches out through f2 and M6, and half through f1, M5, d1, M10, p2 and M8.

### What the relations had to add

The first relations read the node capacitances from the tables' cgs and cdb and had no zeros. At tt they gave 76.2 degrees against 74.2 in the loop bench, folding poles at 20 MHz against 39 MHz in ngspice, and the mirror's pole at 3.8 against 5.1 MHz. The gain was 0.9 dB low at the cold corners. The runs of ngspice 45 behind the following were made on 2026-12-25 and are not kept:

- **Units below the first VDS step.** The tables hold id = 0 at VDS = 0 and interpolate its logarithm, so below 0.1 V they give nothing (2.7e-17 A for M3's lower unit, against 4.98e-7 A in ngspice). There gds is taken as exponential between its two grid values and integrated, scaled to the current at 0.1 V. This agrees with ngspice within 0.5% for the lower units of M3 and Mcp, at 55 to 90 mV.
- **The drain's and source's own capacitances.** The tables hold the gate's row of BSIM4's charge matrix and cdb, which is dQd/dVb and not a node capacitance. A saturated drain has almost none of its own (cdd equals the overlap cgd). The kit's subcircuits draw no source or drain area (ad = as = 0), yet BSIM4 keeps the junction along the gate edge, 0.46 fF at each PMOS finger's drain of the pair. That junction is read from the kit's model cards (cjswgs, pbswgs and mjswgs, the same in every bin, scaled by the process corner's switch). It matches ngspice's capbd and capbs to 0.1%. A cascode's source takes 0.6 (1 + gmb/gm) Cgs, the source's share of the channel charge under the kit's 40/60 partition (xpart = 0). ngspice's css follows that within 8% for every device on the signal's path.
- **Right-half-plane zeros.** The drain's share of the channel charge gives dQd/dVg = 0.4 Cgs, so every device that carries the signal's current has a zero at gm / (2 pi Cdg). The pair's is at 29 MHz and M10's at 25 MHz, and all of them together take 3.0 degrees at tt.
- **d1.** M9's own drain charge returns to d1 through M7, so it takes Cdg9 (17 fF) off the 105 fF of the mirror's gates. Without that the mirror's pole read 21% low.
- **p2,** the source of M8, a pole near 45 MHz on the mirrored path, 0.4 degrees at tt.
- **gds at the edge of saturation.** M9 and M10 keep 0.28 to 0.35 V, where gds falls by a decade in 0.1 V onto its floor. The tables' log-linear interpolation of that sum read M10's gds 15% high at ss -40 C. Between grid points gds is now taken as an exponential over a floor through the three grid values around it. This brought the cold corners' gain from 0.9 dB to 0.2 dB below ngspice.

At tt the mirror's pole and its zero at twice that take 3.9 degrees, the zeros 3.0, the folding poles 0.95 and p2 0.4. Dropping a folding pole therefore moves the margin by less than the 5 degree tolerance, and only the pole comparison below catches it (review row R13).

### Hand calculation at tt

From the terms that `aresize relations folded_cascode --corner tt` prints for the starting design at 3.3 V:

- Rf2 = 1 / (gout2 + gout4) = 1 / (9.591 + 2.097 nS) = 85.56 MOhm, so Rn = ro6 (1 + (gm6 + gmb6 + gds6) Rf2) = 215.3 MOhm x (1 + 5.785 uS x 85.56 MOhm) = 106.8 GOhm.
- Rp2 = 1 / gout10 = 1 / 16.10 nS = 62.10 MOhm, so Rp = ro8 (1 + (gm8 + gmb8 + gds8) Rp2) = 134.5 MOhm x (1 + 4.480 uS x 62.10 MOhm) = 37.54 GOhm.
- A0 = gm2 (Rn || Rp) = 4.378 uS x 27.78 GOhm = 121,600, or 101.70 dB. With the follower's 0.99671 the loop gain is 101.67 dB, against 101.56 dB in the loop bench.
- fu = gm2 / (2 pi (Cout + drains + follower)) = 4.378 uS / (2 pi x 999.7 fF) = 696.9 kHz, and the output pole 1 / (2 pi Rout Cout) = 5.73 Hz.
- f1 and f2: 5.797 uS on 22.37 fF, 41.2 MHz. d1: gm9 = 2.649 uS on 88.2 fF, 4.78 MHz. p2: 4.496 uS on 16.08 fF, 44.5 MHz. Zeros: 29.1 MHz (M2), 67.9 MHz (M5, M6), 24.5 MHz (M10), 74.5 MHz (M8). Follower's pole 5.65 MHz.
- The loop crosses 0 dB at 683.1 kHz. There the output pole lags 90.00 degrees, the follower 6.90 and the two paths 8.41 (the pair's zero 1.35, and of the mirrored path's 12.7 the mirror's pole takes 8.1), so PM = 180 - 105.31 = 74.69 degrees, against 74.25 in the loop bench.
- Idd = 1000.0 + 498.3 + 497.9 + 499.1 + 248.9 + 248.9 nA (Mref, M0, Mfeed, Mcp, M9, M10) = 2.9931 uA, against 2.9933 uA.

### Against ngspice

The loop bench (benches/folded_cascode/loop.sp, through `folded_cascode.simulate`) ran on the schematic netlists with the follower's schematic at each corner's supply, on 2026-12-25. Each cell gives the relation, then ngspice.

| corner | supply | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) |
| --- | --- | --- | --- | --- | --- |
| tt | 3.3 V | 101.67 / 101.56 | 683.1 / 682.6 | 74.69 / 74.25 | 2.9931 / 2.9933 |
| ss_cold | 3.0 V | 100.55 / 100.76 | 803.9 / 807.3 | 74.98 / 74.53 | 2.9598 / 2.9604 |
| ff_hot | 3.0 V | 99.85 / 99.77 | 593.5 / 591.7 | 74.84 / 74.32 | 2.9932 / 2.9934 |
| sf_cold | 3.0 V | 100.93 / 101.13 | 806.0 / 805.6 | 74.95 / 74.60 | 2.9665 / 2.9669 |
| fs_hot | 3.0 V | 99.46 / 99.39 | 594.8 / 592.7 | 74.73 / 74.27 | 2.9882 / 2.9884 |
| tolerance | | 1.5 dB | 10% | 5 deg | 3% |

Every figure lies well inside its tolerance. The gain is within 0.22 dB, the unity-gain frequency within 0.4%, the supply current within 0.02%, and the margin is 0.35 to 0.52 degrees optimistic.

Each pole is compared on its own in a deck of the test's own, built from the offset bench's closed loop with an AC source on inp. vcn, bn, vcp and bp are held by 1 F each, as the relations take them. A 0 V source at each node's driver (M1, M2, M5 and M10) gives the current into the node, and the pole is where the node's admittance turns from conductive to capacitive. The raw transfer from inp also holds the driver's right-half-plane zero, and M1's source and body move with tail. A fit of one pole and one zero to it put the folding pole at 32 MHz, where the node itself sits at 39 MHz. With the bias nodes free, vcn moves by 7% of inp above 40 MHz through Cgs5 and Cgs6, and vcp by 8% near 2.5 MHz. The loop bench keeps them free, so their cost is inside the margin above.

| corner | f1 (MHz) | f2 (MHz) | d1 (MHz) | p2 (MHz) |
| --- | --- | --- | --- | --- |
| tt | 41.2 / 38.8 | 41.2 / 38.8 | 4.78 / 5.06 | 44.5 / 47.0 |
| ss_cold | 49.9 / 47.8 | 50.0 / 47.8 | 5.26 / 5.59 | 49.0 / 53.2 |
| ff_hot | 35.8 / 33.3 | 35.8 / 33.3 | 4.43 / 4.67 | 39.8 / 42.3 |
| sf_cold | 50.3 / 48.1 | 50.4 / 48.1 | 5.28 / 5.61 | 49.2 / 53.4 |
| fs_hot | 35.6 / 33.2 | 35.6 / 33.2 | 4.40 / 4.65 | 39.7 / 42.2 |

The folding poles lie 4 to 8% high, because the relation's 22 fF at f1 is 2 fF short of the 24.5 fF that ngspice shows. d1 and p2 lie 5 to 8% low. Every pole is within the 20% of R13.

The offset bench over 40 mismatch samples at tt (the kit's mismatch on, seeds 1 to 40 in ngspice's hsa mode) gives a sigma of 3.589 mV, the same samples as signoff's. The Pelgrom sum gives 3.140 mV, 12.5% low against the 25% allowed. It is made of the pair's 1.500 mV, the sinks' 1.025 mV (64 um^2, referred by gm3/gm1 = 0.991) and the mirror sources' 2.121 mV (32 um^2, by gm9/gm1 = 0.605).

The output's upper limit is the lower of vdd - Vsd10 - Vsd8,sat (out's side of the mirror) and the follower's gate at the common-mode ceiling vdd - Vsd0,sat - Vsg1. In the range bench's circuit swept over inp, each limit lies within 7 mV of the out at which M0 or M8 reaches its vdsat, at sf and ss -40 C, tt and ff 85 C. The input's limit binds when cold and at tt (2.397 V at sf -40 C and 3.0 V), as review row R14 found, and the output stage's when hot (2.512 V at ff 85 C). The range bench itself follows within 10 mV up to out = 2.693 V at sf -40 C, 0.30 V past the relation's limit, because its error stays small until the loop gain has fallen to some 10 to 20 dB.

The units in series match a run of the stack alone in ngspice at the same bias. The M3 stack's current is within 1.1%, its gm within 0.4% and its output conductance within 0.2%, and Mcp's four units give VSG within 1.1 mV.

### The review's hand sizing

tests/cases/folded_cascode_review.toml holds the review's hand sizing: pair 4 x 4/4 a side, sinks and mirror sources 4/8 as single units, cascodes 4/4 and Cout 22.2 x 22.2 um. At tt and 3.3 V the relation gives 101.41 dB, 683.0 kHz, 74.70 degrees and 2.9996 uA, and the loop bench 101.32 dB, 682.1 kHz, 74.28 degrees and 2.9998 uA. The unity-gain frequency, margin and current lie inside the ranges that the architecture quotes for it. Its 84.8 to 88.8 dB of gain disagrees with both by some 13 dB, so that case stays in the tests as a listed miss.

### Speed

A figures() call on a cached operating point takes 0.13 ms. A new set of sizes takes about 30 ms when the bias stacks and the follower are already solved, and 0.10 to 0.21 s from nothing (each measured once with time.perf_counter in this run). The operating point is kept per supply, bench condition and device sizes, the bias per the bias devices' sizes, and the follower per supply and output level.

## Crossings

benches/folded_cascode/study.toml runs the loop bench outside CI at the crossings that the ranges allow and the locked table leaves out. These are ss at -40 C and 3.6 V, ff at 85 C and 3.6 V, and the kit's MIM corner set against the process (ss with both passives low, ff with both high, each at -40 and 85 C, and sf and fs with both passive corners at 85 C). The loop bench at the table's sf and fs corners gave each its least gain, unity-gain frequency and margin at 85 C, so their crossings are run hot. ff at 85 C and 3.0 V was also run, although the table holds it as ff_hot. The file also holds tt and the table's ss, sf and fs corners at -40 C for the input sweep and the start-up, where the loop bench runs too. Every row of the table but the offset is checked at each, with gain_high_output (inp = 1.4 V) at the crossing's own supply. The run was `taskset -c 4-7 make folded-cascode-study` on 2026-12-25, with its figures in build/signoff/folded_cascode_study.

| crossing | process, temperature | supply | res, cap | DC gain (dB) | unity-gain frequency (kHz) | phase margin (deg) | supply current (uA) | gain at inp = 1.4 V (dB) |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: |
| typical | tt, 27 C | 3.3 V | nominal | 101.56 | 682.6 | 74.25 | 2.993 | 101.29 |
| slow and cold at high supply | ss, -40 C | 3.6 V | nominal | 102.58 | 818.6 | 74.40 | 2.992 | 102.38 |
| fast and hot | ff, 85 C | 3.0 V | nominal | 99.77 | 591.7 | 74.32 | 2.993 | 99.14 |
| fast and hot at high supply | ff, 85 C | 3.6 V | nominal | 101.23 | 598.1 | 74.20 | 3.017 | 101.47 |
| slow and cold, passives low | ss, -40 C | 3.0 V | low | 100.76 | 910.0 | 72.55 | 2.960 | 99.26 |
| slow and hot, passives low | ss, 85 C | 3.0 V | low | 99.62 | 662.2 | 72.31 | 2.986 | 98.66 |
| fast and cold, passives high | ff, -40 C | 3.0 V | high | 100.98 | 728.9 | 76.19 | 2.969 | 99.91 |
| fast and hot, passives high | ff, 85 C | 3.0 V | high | 99.77 | 528.4 | 76.01 | 2.993 | 99.14 |
| sf hot, passives low | sf, 85 C | 3.0 V | low | 99.92 | 661.2 | 72.37 | 2.991 | 99.42 |
| sf hot, passives high | sf, 85 C | 3.0 V | high | 99.92 | 523.8 | 76.07 | 2.991 | 99.42 |
| fs hot, passives low | fs, 85 C | 3.0 V | low | 99.39 | 668.0 | 72.25 | 2.988 | 98.21 |
| fs hot, passives high | fs, 85 C | 3.0 V | high | 99.39 | 529.3 | 75.97 | 2.988 | 98.21 |
| row limit | | | | at least 70 | at least 200 | at least 60 | at most 4 | at least 70 |

Every crossing meets every row it was run against. The least margin, 72.25 degrees at fs 85 C with low capacitance, and the least unity-gain frequency, 523.8 kHz at sf 85 C with high capacitance, lie within 0.1 degrees and 0.2% of the table's worst (72.31 degrees at ff_hot_ll and 524.64 kHz at ss_hot_hh). Neither the op-amp nor the follower holds a resistor, so the passive corners act through Cout alone. Against sf and fs at 85 C with nominal passives they move the unity-gain frequency by 11 to 13% and the margin by about 2 degrees each way, and leave the gain unchanged. No run was voided by the rail check or by the loop check.

The input-range bench (benches/folded_cascode/range.sp, inp from 0.2 to 2.6 V in 5 mV steps) ran at the same corners. The follower's out stays within 10 mV of inp from the sweep's first point, 0.2 V, at every corner but fs 85 C, where it follows only from 0.295 V with either passive corner. The upper end at 3.0 V lies between 1.88 V (ss -40 C) and 2.11 V (ff 85 C). It is 2.30 V at tt and 3.3 V, and 2.48 V (ss -40 C) and 2.60 V (ff 85 C) at 3.6 V. No row of the table covers the input range, and the low end at fs 85 C was not examined further.

## Input sweep

The loop bench was run with inp from 1.2 to 2.0 V in steps of 0.05 V (`--at inp=...`) at sf and ss -40 C and 3.0 V, the corners where the review found the headroom tightest (review rows R10 and R14). The columns give the loop gain, the op-amp's out, the voltage across the tail source M0 (vdd less tail) and across the output cascode M8 (p2 less out), all from the same closed-loop operating point.

| inp (V) | sf -40 C gain (dB) | out (V) | M0 (mV) | M8 (mV) | ss -40 C gain (dB) | out (V) | M0 (mV) | M8 (mV) |
| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| 1.20 | 101.13 | 1.984 | 592 | 740 | 100.76 | 2.099 | 632 | 625 |
| 1.40 | 100.19 | 2.185 | 392 | 540 | 99.26 | 2.299 | 433 | 425 |
| 1.50 | 99.22 | 2.285 | 293 | 440 | 97.34 | 2.399 | 333 | 326 |
| 1.60 | 96.94 | 2.386 | 194 | 341 | 91.76 | 2.500 | 234 | 226 |
| 1.65 | 93.87 | 2.436 | 147 | 294 | 84.48 | 2.550 | 185 | 178 |
| 1.70 | 87.56 | 2.486 | 105 | 250 | 71.11 | 2.600 | 139 | 132 |
| 1.75 | 76.44 | 2.536 | 68 | 208 | 54.24 | 2.650 | 98 | 94 |
| 1.80 | 59.32 | 2.586 | 39 | 166 | 38.93 | 2.700 | 62 | 68 |
| 1.85 | 37.98 | 2.636 | 18 | 126 | 23.06 | 2.747 | 35 | 53 |
| 1.90 | 19.02 | 2.681 | 7 | 93 | 9.69 | 2.783 | 18 | 45 |

The loop gain stays above 70 dB up to inp = 1.75 V at sf -40 C and up to 1.70 V at ss -40 C, where it is 71.11 dB. The next step misses at both (59.32 dB at 1.80 V and 54.24 dB at 1.75 V). At the table's 1.4 V the gain is 100.19 and 99.26 dB, so the gain_high_output row holds with at least 0.35 V of inp to spare at sf -40 C and 0.30 V at ss -40 C. At sf -40 C the tail source runs out first, with 68 mV across M0 at 1.75 V against 208 mV across M8, as review row R14 found. At ss -40 C the follower's shift is larger (out less inp is 0.90 V against 0.78 V), so out sits higher for the same inp, and M0 and M8 run out together, with 139 and 132 mV at 1.70 V. The sweep ran on to 2.0 V, where the gain is 2.83 dB (sf) and 1.27 dB (ss).

The range bench at the same two corners keeps the follower's out within 10 mV of inp up to 1.915 V (sf -40 C) and 1.88 V (ss -40 C), well past the 70 dB points, because the error stays under 10 mV until the loop gain has fallen to roughly 10 to 20 dB.

## Start-up

benches/folded_cascode/startup.sp, generated from benches/templates/folded_cascode/startup.sp by `aresize benches folded_cascode`, closes the buffer as the offset bench does, holds inp at 1.2 V, and ramps vdd from 0 to 3.0 V in ramp_us (1 or 20 us, set with `--at ramp_us=...`). The transient runs to 120 us in steps of at most 20 ns. The references give their 1 uA only with headroom (a tanh of the voltage across them over 50 mV), as the mirrors that would feed them do. Ideal sources would pull bp below ground and push bn above vdd while the supply is low, a state that no reference can reach.

The deck first writes the operating point at full supply to loop_op.raw, which the rail check reads. It then prints the final value of bp, bn, vcn, vcp, tail, d1, out and fout less its value at that operating point (in mV) and their largest magnitude (worst_mv), the op-amp's supply current averaged over the last 10 us and its difference from the operating point, and the last time at which fout lies more than 10 mV from inp with the supply at that time. The current is averaged because trapezoidal integration leaves it alternating by about 32 nA from step to step after the 1 us ramp, while every node voltage is steady. The study's own row startup_bias holds worst_mv under 10 mV. The bench ran at sf and fs -40 C in the same `make folded-cascode-study` of 2026-12-25.

| corner | ramp | largest node difference (mV) | supply current at the end (uA) | difference from the operating point (nA) | fout within 10 mV from (us) | vdd then (V) |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| sf, -40 C | 1 us | 0.00025 (d1) | 2.967 | -0.0004 | 5.61 | 3.00 |
| sf, -40 C | 20 us | 0.0000012 (d1) | 2.967 | -0.0004 | 17.33 | 2.60 |
| fs, -40 C | 1 us | 0.00014 (vcp) | 2.963 | -0.0004 | 5.71 | 3.00 |
| fs, -40 C | 20 us | 0.0000011 (d1) | 2.963 | -0.0004 | 19.63 | 2.94 |

Every bias branch starts on both ramps at both corners. Each bias node ends within 0.25 uV of its operating point, the supply current ends at the full 2.96 to 2.97 uA of the budget, and the rail check passed on all four runs. On the 20 us ramp the buffer follows before the supply reaches 3.0 V, from 2.60 V at sf -40 C and 2.94 V at fs -40 C. On the 1 us ramp it follows 4.6 to 4.7 us after the supply is full, close to the 4 us that the tail's 0.5 uA needs to slew the 1 pF of Cout to 2 V.

The differences from the operating point cannot show a branch that is dead in both the operating point and the transient, so the current is printed as well. As a check of the deck itself, a copy of the 20 us run at sf -40 C with vcn pulled to ground through a 1 kOhm switch during the transient only printed vcn_mv = -2278, worst_mv = 2278 and 1.519 uA, with fout never settling (120 us), so the row would have missed. A second copy that printed every node's extremes during the 1 us ramp at sf -40 C found none more than 18 mV outside 0 V to vdd. Both copies were run once in ngspice 45 on 2026-12-25 and are not kept.

## Not run

- Extraction and sizing, because the block has no layout and no candidates yet, and `aresize predict folded_cascode`, which is not wired to the relations. The comparison above runs in tests/test_folded_cascode_relations.py.
- The offset at any crossing, and the offset over more than 40 samples.
- Start-up at 3.6 V, hot, or with the references ideal.
- The input sweep at any corner other than sf and ss -40 C, and the range bench's low end at fs 85 C.

Design review
=============

The plan was read against the specification before the first layout, and seven findings changed it. The Miller op-amp and folded-cascode sections were read later, and three more findings (R8 to R10) changed them. The folded cascode's locked table and its layout plan were read last, and four findings (R11 to R14) changed the plan and the table before it was locked. The table keeps each finding with its fix and the test or run that covers it. The failing cases quote the figures of the reviewers' own ngspice 45 runs at the plan's starting sizes, as the design review of the architecture gives them, and we did not rerun those cases. Where a test belongs to a part that is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 26 32

   * - #
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - gmbs read from the tables at VSB = 0 is 0.40 gm (tt: gm 37.5 uS, gmbs 15.4 uS), so the tied follower would be predicted at Av 0.71 against 0.998 in simulation.
     - The factor k comes from the netlist's topology (0 where the body net is the source net, 1 otherwise) and is never inferred from VSB. The design file records each device's body net.
     - tests/test_follower.py takes k from netlists with the body on the source, on ground, on another net and in Magic's naming. `aresize predict` runs on both cells in CI, and the dropped_gmb fault must fail it on follower_gb.
   * - R2
     - high
     - Halving a shared mirror unit keeps the 1:2 ratio and the 2 uA sink, so Rout stays at 20.9 to 31.6 kOhm and the sink_half_width fault is not caught.
     - Mr and Mb have their own unit width, length and count. The fault patch halves Mb's unit count (4 to 2 at the sized design, against Mr's 2), and its build regenerates the netlist and layout without sizing.
     - The [[fault]] sink_half_width in signoff/follower.toml must fail spec:rout. tests/test_netlist.py checks that the patched design gives Mb:Mr = 1:1.
   * - R3
     - medium
     - A pattern repeated in two rows would draw Mr 8/4 and Mb 16/4 against a netlist of 4/4 and 8/4, a 100% LVS size error.
     - One mirror-symmetric row with a dummy at each end (D B R B D at the starting sizes, D B R B B R B D as sized), chosen for the least difference of second moments between Mr and Mb. The array generator and the netlist writer read the same pattern and unit counts. The design loader refuses a file where they disagree, a sink count that is not a whole multiple of the reference count, and a pattern that is not mirror-symmetric.
     - tests/test_netlist.py and tests/test_layout.py check unit counts in the pattern, the netlist and the drawn array. tests/test_design.py refuses a 3:2 and a 2:3 mirror and patterns off the centre in either direction, and tests/test_sizing.py picks the order of least spread given both ways round. LVS runs in signoff.
   * - R4
     - medium
     - follower_gb was never drawn or extracted, so the extracted gmb check and its stretch row had no input.
     - follower_gb is drawn from the same primitives and listed as a signoff cell.
     - CI extracts both cells before `aresize predict`, which compares both extracted netlists. tests/test_predict.py holds a missing, a stale and several garbled extractions, which must fail.
   * - R5
     - medium
     - Av is within 0.3% of one, so dropping or doubling 1/ro1 + 1/rob passes a 1% gain tolerance, and a "factor two" fault that removed 2 pi changed the bandwidth 6.28 times.
     - Compare the gain loss 1 - Av within 10%. bandwidth_factor_two doubles RCL. A dropped_ro fault is added.
     - `aresize predict` holds the gain loss to 10%. The faults dropped_gmb, dropped_ro and bandwidth_factor_two must fail it. tests/test_predict.py holds cases just past each tolerance in both directions.
   * - R6
     - medium
     - A shift predicted with Vov = vdsat misses by 75 to 121 mV, because M1 runs in weak inversion (VGS - VTH = -31 to -62 mV, vdsat +44 to +68 mV).
     - Vov = VGS - VTH, signed, from the tables. vdsat is used only for the sink's floor.
     - `aresize predict` holds the shift to 10 mV at tt, ss_cold, ff_hot, sf_cold and fs_hot on both cells. tests/test_follower.py checks the signed overdrive on a table of known laws.
   * - R7
     - medium
     - Fitting VTH against VSB over 0 to 3.0 V at L = 4 um leaves a 2.16 to 2.36 mV residual, over the 2 mV limit, at every process corner.
     - The fit covers only the VSB range that the cells use, 0 to 1.8 V, recorded as fit_vsb in the design file. The 2 mV limit stays.
     - tests/test_tables.py fits the tables at L = 1 and 4 um over the recorded range. tests/test_fit.py holds cases just past 2 mV and just outside each end of the 2phiF range, which must fail. `aresize fit` runs in CI on all fifteen corners.
   * - R8
     - medium
     - The budget Iref + Itail + I6 = 1 + 1 + 2 uA is the whole 4 uA of the Miller op-amp's supply row, and channel-length modulation in the tail and M7 gave 4.002 uA at tt 3.3 V and up to 4.034 uA at 3.6 V.
     - The starting design takes a 0.5 uA tail (a reference diode of two 4/4 units, a tail of one and M7 of four) and the mirror at 2/4. The sizer keeps a 3% margin on the current.
     - signoff/miller.toml holds the locked supply row and our own row at 3.6 V, each with a [[goal]], at every corner. The runs of 2026-12-25 gave 3.508 uA at worst on the table's corners and 3.538 uA at 3.6 V for the starting design, and 3.006 and 3.030 uA for the sized one (doc/miller.md).
   * - R9
     - high
     - p2 = gm6 / (2 pi C2) leaves out C1, the Rz C1 pole and Rz's temperature coefficient, so the phase margin is 5 to 9 degrees optimistic and Cc = 0.5 pF passes at 63.4 degrees where ngspice gives 55.6.
     - p2 = gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2))) with C1 from Cgg6 and the drains of M2 and M4, the Rz C1 pole added, and Rz and the MIM characterised at every corner and temperature.
     - tests/test_miller.py holds the relation's margin within 5 degrees of the loop bench at Cc = 0.5 and 1.0 pF at ss 85 C and ff -40 C, and shows that the plain p2 would miss by more. The relations also take the mirror's pole and zero and BSIM's isub in the output conductance, which ngspice showed were missing (doc/miller.md). Rz is characterised at every corner, but ngspice 45 applies no temperature coefficient to the kit's xhigh_po body, so it stays near 44.2 kOhm in every simulation.
   * - R10
     - medium
     - The folded cascode's 1 + 1 + 1 + 1 uA has no bias branch for the NMOS sinks and cascodes, and a self-biased PMOS cascode mirror stops its output at 1.61 V at sf -40 C, 3.0 V, where the follower's gate needs about 2.0 V.
     - A wide-swing cascode mirror with its own bias branch, and every bias branch counted in a budget under 4 uA with margin.
     - The locked table of the folded cascode holds gain_high_output (R12 replaced the planned headroom row) and its supply row at 3.0 and 3.6 V. The sign-off run of 2026-12-25 on the rc extraction of the drawn cell (signoff/folded_cascode.toml, SIGNOFF PASS) gives at worst 96.71 dB of gain_high_output at ss_hot and 3.017 uA at ff_hot and 3.6 V, and the budget's branches sum to 2.993 uA at tt (doc/folded_cascode.md).
   * - R11
     - high
     - With inn on M1, the mirror's diode side, and out on M2's side, inp is the inverting input. The closed-loop operating point at tt 27 C, 3.3 V settles at out 17 uV with 1200 mV between inp and the follower's out, and the loop bench reads -128 dB.
     - M1's gate is inp and M2's is inn. Swapped so, the same circuit gives 1.967 V on out, 87.1 dB, 682 kHz and 74.0 degrees.
     - tests/test_folded_cascode.py runs the loop and offset benches on the starting design at tt 3.3 V and requires the phase at DC within 1 degree of 0 (-0.099) and the closed-loop offset under 1 mV (-0.0014 mV). With the gates swapped back in a copy, the same benches give 1200 mV of offset and a loop gain that never reaches 0 dB. LVS of the drawn cell (signoff/folded_cascode.toml, run of 2026-12-25) matches inp to M1's gates and inn to M2's, and the sign-off's loop bench on the extraction holds at least 97.01 dB of loop gain at every corner.
   * - R12
     - medium
     - The draft's output_high row (the highest output where the buffer's error moves 1 mV) passes a self-biased mirror (2.53 to 2.79 V) and a stacked-diode mirror (2.13 V at sf -40 C), and passes the correct design with only 25 mV across the tail source, so the self_biased_mirror fault could not fail it.
     - The row was replaced before locking by gain_high_output, a loop gain of at least 70 dB with inp at 1.4 V, where the output sits near 2.2 to 2.3 V. The fault must fail spec:dc_gain (66.0 dB at sf -40 C and 64.5 dB at ff 85 C with low R and C, by the reviewer's hand sizing).
     - signoff/folded_cascode.toml holds gain_high_output on the rc extraction at every corner (96.71 dB at worst, ss_hot, on the sized and drawn design) and the self_biased_mirror [[fault]], drawn again in its copy, which dc_gain catches at 65.25 dB (fs_hot) in the run of 2026-12-25. On the starting design at schematic level the same row gave 98.21 dB and the fault 64.19 dB.
   * - R13
     - medium
     - The folding poles cost about 1 degree (3 degrees at 50 fF) and the mirror's doublet 4.5 to 4.9 degrees, so dropping either from the relation stays inside the prediction's 5 degree tolerance and dropped_folding_pole cannot be caught.
     - Each pole's frequency is compared on its own with ngspice (the transfer from inp to f1, f2 and d1) within 20%. The 5 degree tolerance stays.
     - `aresize predict folded_cascode` compares the poles at f1, f2 and d1, each read from its node's own admittance in a pole deck, with the relation at five corners within 20%, on the schematic (worst 5.9%, d1 at ss_cold) and on the rc extraction with its wiring capacitance added to the relations (worst 6.5%, f1 at fs_hot), on the sized design in doc/predictions_folded_cascode.md of 2026-12-25. The dropped_folding_pole fault leaves the margin 2.37 degrees high, inside 5, and is caught by the f1 and f2 comparisons at every corner (signoff/folded_cascode.toml, [[fault]]).
   * - R14
     - low
     - The plan's relation for the highest output (vdd - Vsd9 - Vsd7,sat) ignores the input's ceiling, which limits first when cold: at sf -40 C with out at 2.60 V the tail source keeps 25 mV against 0.25 V on M8.
     - The relation takes the lower of the output stage's limit and vdd - Vsd0,sat - Vsg1 plus the follower's shift.
     - tests/test_folded_cascode_relations.py holds each limit of the relation within its tolerance of the point where M0 or M8 leaves saturation in the range bench's circuit, the input's limit binding at sf -40 C and the output stage's at ff 85 C, and the relation's out_high below the range bench's top at sf -40 C.

Repairs after the first sign-off
--------------------------------

A review of the signed-off follower, which reached us with its findings, simulated its figures with separate decks, planted bugs in copies of the code and tried the command line with bad input. We did not repeat that review. Each repair below came with its test. The figures quote the runs of 2026-12-25 named in doc/datasheet_follower.md, doc/junction.md and doc/crossings.md.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - finding
     - repair
     - test or run
   * - aresize ran ngspice in its plain mode while signoff uses the kit's hsa mode, and M1 at L = 1 um and the mirror at L = 2 um sit on bin edges where the two modes pick different bins.
     - Every aresize deck runs with ngbehavior=hsa. Tables, fit, design files and predictions were rebuilt. The sizes did not change.
     - tests/test_spice.py runs one device at L = 1 um through aresize and through `signoff sim` and requires the same bin and gds, and shows that the plain mode picks the bin below.
   * - D B B R R B B D cancels a linear gradient only (second moments 4.25 and 0.25 unit pitches squared).
     - The sizer takes the mirror-symmetric order of least spread, D B R B B R B D (3.25 and 2.25). The follower was redrawn and signed off again.
     - tests/test_sizing.py picks between two orders given both ways round. DRC, LVS and the guard-ring check pass on the redrawn cells.
   * - A 3:2 mirror and an asymmetric pattern passed the design loader.
     - The loader refuses a sink count that is not a whole multiple of the reference count and a pattern that is not mirror-symmetric.
     - tests/test_design.py with a 3:2 and a 2:3 mirror, and patterns off the centre in either direction.
   * - No test held the sizer's choice of the least area.
     - The choice is a function that takes the candidates and a judge, and names the closest candidate when none passes.
     - tests/test_sizing.py with a stub judge: two passing candidates of unequal area in both orders, none passing, and one that leaves the tables.
   * - Only VTH of the tables was compared with a separate operating point.
     - None needed in the product.
     - tests/test_tables.py compares id, gm and gds within 0.5% at L = 1 um, VGS 1.5 V, VDS 1 V, VSB 0.6 V, and shows that one VGS step off misses.
   * - The LEF had no antenna data.
     - ANTENNAGATEAREA and ANTENNADIFFAREA are traced from each pin's label in the drawn GDS.
     - tests/test_lef_antenna.py against hand sums of the drawn gates (20 um^2 on in, 48 um^2 on bn) and diffusion.
   * - Extraction holds 9.4 fF of area capacitance for the p-well to deep n-well junction, against 17.8 to 37.3 fF in the kit's diode model.
     - Measured outside CI with a capacitor at the diode's bias-point value on the extracted netlist. The least bandwidth falls from 4.561 to 4.457 MHz at fs_hot, 3.6 V, and the datasheet states it beside the bandwidth row.
     - `make junction`. tests/test_junction.py compares the diode's capacitance with a hand calculation from the kit's model parameters.
   * - bench-tables deleted its output folder whole, and several commands ended in a traceback on bad input.
     - bench-tables clears only its own files and refuses a folder with others. Counts below one, unknown corners, a missing or garbled limits file and an empty netlist end with a message and exit 2, and views are written only once all are built.
     - tests/test_cli.py, one case each.

Miller op-amp: relations, sizing and predictions
------------------------------------------------

These findings came from comparing the Miller relations, the sized op-amp and its benches with ngspice while they were built. The figures quote the runs of 2026-12-25 named in doc/miller.md and doc/predictions_miller.md.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - finding
     - repair
     - test or run
   * - The relation's gain was 2.05 dB high at ss_hot, because BSIM reports the impact-ionisation current isub apart from gds, and its slope loads the pair's drain by a third more at 85 C.
     - The tables hold isub, and the relations take gds plus its slope against VDS.
     - tests/test_miller.py holds the gain within 1.5 dB of the loop bench at two corners and two Cc. `aresize predict miller` holds it at five corners in CI.
   * - The relation's phase margin was 3 to 4 degrees optimistic, from the pole and zero of the mirror's diode node.
     - The relations take the mirror's doublet, and take the margin where the loop crosses 0 dB rather than at fu.
     - tests/test_miller.py holds the margin within 5 degrees (review row R9), and the faults below must fail the prediction.
   * - A sizing over the table's corners alone left 59.997 degrees at ff 85 C with the kit's resistors and capacitors low.
     - The four resistor and capacitor crossings are corners of signoff/miller.toml, and the tables give R and C at the kit's low and high corners from its parameter files.
     - The goals in signoff/miller.toml hold every row at those corners in CI. tests/test_miller_sizing.py reads them as corners of the sizer.
   * - A sizing without the offset row chose a pair of one 4/1 um finger a side, whose offset sigma measured 9.96 mV against 4 mV.
     - The offset sigma is a row of our own with its goal, and the sizer holds a Pelgrom estimate of it with a 25% margin.
     - signoff's 40-sample run gives 2.79 mV against the relation's 2.97 mV and the hand sum of doc/miller.md.
   * - The loop bench's 1 F capacitor left the AC solution noisy at ff -40 C, with false 0 dB crossings near 4 kHz and a margin read as 0 degrees.
     - The capacitor is 1 mF, and a run whose loop gain crosses 0 dB other than once is void.
     - tests/test_loop.py holds the crossing check on one, three and no crossings and on missing and garbled files.
   * - A wrong relation must not pass the prediction: fu with 2 Cc, the nulling resistor dropped from the zero, the second stage dropped from A0, and the follower's pole dropped from the margin.
     - Each is a patch in tests/faults/ whose first lines give the figure that it moves, worked out by hand at tt.
     - The [[fault]] entries of signoff/miller.toml run `aresize predict miller` on each and require the named miss.

Design review
=============

The design was reviewed before any of it was built. This table keeps each fault that the review found, with the case that showed it, its severity, the fix that the design carries, and the test or run that covers it. A row whose part belongs to a later step says so, and its part stands in signoff/pending until it is built.

Review of the design
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - g and p fitted at the reference slew with α′·B·t_in added on top counted the input slope twice. nand3_2 A→Y missed its held-out bound by 4.6× on the fall and 4.1× on the rise, and α came out at 0.86.
     - high
     - t_out is the step-input delay of equations (14) and (15) of the reference document, fitted as τ(g·h + p). α and α′ are fitted over the whole sweep.
     - ``ep fit`` fits g_s and p_s on the step points alone and α, α′ and κ over all 17 points of the sweep, and tests/test_coefficients.py gives back known g_s, p_s, α, α′ and κ from a synthetic sweep with unequal coefficients per edge and state. The slope term now saturates (row 36). Over the 56 entries of each corner's model α lies between 0.97 and 1.004.
   * - 2
     - Dropping a21oi_4's drive-strength scaling scaled g by the same factor in the fit, the bench and the model, so no prediction moved and the fault could not be caught.
     - high
     - Each bench run measures C_in in its own deck and sizes its loads from that measurement. The load count is n = h·C_in/C_inv1.
     - ``ep bench le`` measures C_in and C_inv1 in its own decks on signoff's header and sizes its loads from them. The fault entries a21oi_4_drive_strength and a21oi_4_drive_strength_gp patch the fit alone so that it loads a21oi_4 with h inv_1 gates, and ``signoff run`` caught them through le_unseen_a21oi_4 (12.49 of the bound) and le_gp_a21oi_4 (1.456 τ).
   * - 3
     - With linear capacitor loads nand3_2's g was 0.948 against 0.764 with inv_1 loads, and inv_1 came out at g = 0.48 (fall) and 0.92 (rise). A bare inv_1 driver gave the pin a 46 ps edge instead of 89 ps.
     - high
     - The fit loads each arc with inv_1 gates, as the τ chains do. The g and p check drives the pin from a stage that gives it about s_ref and compares at the slew that the stage gave.
     - Every load is inv_1 gates, n = h·C_in/C_inv1 of them, each driving h gates of its own. The le_gp rows pass at every corner over the entries that are not listed. 31 of the 54 entries miss g or p by more than 0.1 at one corner or more and stand under le_gp: keys, the worst 0.530 (mux2i_1 S→Y rise under A0&!A1 at 125 °C). tests/figures/test_effort.py holds inv_1's hand-sizing g, averaged over rise and fall, within 0.1 of 1. It gives 0.906, 0.894 and 0.921 at 25, 125 and −55 °C, so the 125 °C figure stands in signoff/pending. The p average lies within 0.031 of p_inv at every corner.
   * - 4
     - OpenSTA writes xnor2_2's conditional arcs as COND. Icarus 13 rejects ``COND !B`` while vvp exits 0, ignores ``COND B``, and applies a plain IOPATH to both states.
     - high
     - Playback gives each vector its own SDF, in which each arc of a conditional instance keeps one IOPATH without COND, and runs ``iverilog -gspecify -Tmax`` on ``write_sdf -include_typ -digits 6``. The INTERCONNECT entries are dropped once each is checked to be zero, so ``-ginterconnect`` is not needed. An unannotated run and any annotation message fail.
     - The sdf_playback row of ``ep bench paths``. tests/test_sdf.py plays an xnor with ``COND B`` left in and shows that Icarus keeps the specify delay, plays the filtered file in both side states, and fails an unannotated run.
   * - 5
     - The budget counted kept points, while refinement simulates every trial centre whatever it keeps. One table reached 344 points, and a rule of two repeats allowed 25 points per axis.
     - medium
     - Refinement trials the cell centres, and an axis stops at 13 points, a count. The budget counts simulated points.
     - tools/cost counts every simulated point per stage and cell. The refinement limit is tested in tests/test_tables.py (an axis of 12 points gains one, an axis of 13 none). ``tools/cost --jobs 2`` on the full build from an empty cache (ten cells, the fit runs and the gate-resistance ladders at three corners, on two cores under taskset, at commit 1ff526a) simulated 51,514 points, from 132 per arc-state table for buf_1 to 360 for inv_16 on average, in 1,823 CPU seconds and 15.9 minutes of wall time on two workers. The chain, ring and threshold runs of ``ep fit`` were 15 of those points and took 3.4 CPU seconds per corner, its pin-capacitance and gate-load sweeps were 2,790 points at 116 CPU seconds per corner, and the ladder session of ``ep gate-rc`` took 10.1 CPU seconds per corner. The 18 le bench runs that followed simulated 2,268 points in 413 CPU seconds, and the three gate-rc bench sessions took 33 CPU seconds. No table reached its count limit with a miss.
   * - 6
     - A slice of inv_16 at N = 64 is 0.16 µm wide, under the kit's narrowest bin of 0.42 µm, so ngspice stopped in 5 of the 12 ladders.
     - high
     - Each slice is the kit device at the cell's finger width with a fractional multiplier on the kit's own subcircuit.
     - ``ep gate-rc`` builds every slice as the kit device at the finger width (0.65 µm N, 1.0 µm P) with m on the kit's subcircuit, and the N = 64 ladders ran at every I and all three corners. tests/test_gate_rc_devices.py runs both devices at m = 0.25 and at m = 1 in ngspice, and drain current and gate charge scale by a quarter within 0.5%.
   * - 7
     - The ladder's gate-RC delay at N = 16 and N = 64 was two to three times the closed form, because the reference's node sum counts only upstream capacitance.
     - medium
     - ladder_closed_form is expected to stand as a measured miss. The report adds the Elmore form beside it, and no bound changes.
     - build/gate_rc/report.md prints Δt beside the closed form, the document's sum at each N and the Elmore form. At N = 64 and I = 1 the ladder gave 44.2 ps (rise) and 20.1 ps (fall) at 25 °C in run 7013a93f5f45 of ``ep gate-rc``, against 16.9 and 15.3 ps from the closed form. In the gate_rc bench of ``signoff run`` ladder_closed_form measured 61.9%, 56.1% and 66.1% at 25, 125 and −55 °C, and it stands in signoff/pending with those values.
   * - 8
     - The branching ratio Δt(4)/Δt(1) was 10% to 16% below 1/16, so ladder_branch_scaling fails on a clean build and the 1/I fault could not turn a pass into a fail.
     - high
     - The 1/I fault is tied to the project's test that recomputes equation (12) from the sums. The branching row is measured at N = 64 and expected to stand as a measured miss.
     - The fault gate_rc_one_over_i is a command fault whose command is the test of the branching sums in tests/test_gate_rc.py, and ``signoff run`` caught it: the test exited 1 and printed "where equation (12) gives a quarter". ladder_branch_scaling is measured at N = 64. In the gate_rc bench of ``signoff run`` it measured 16.2%, 11.9% and 19.2% at 25, 125 and −55 °C, worst at I = 4, and it stands in signoff/pending with those values.
   * - 9
     - pfet_01v8_hvt has \|V_TP\| = 0.86 V at 25 °C, so A = 1 − 2\|V_TP\|/V_DD is 0.04 and turns negative at −55 °C, and α′ alone would be magnified 24 times and change sign.
     - medium
     - The sheet gives α′·A and α′·B per edge, and α′ alone only where the term is at least 0.15.
     - Every entry of model/CORNER.json holds α′·A or α′·B, and α′ alone only where the term is at least 0.15. tests/test_coefficients.py checks the rule at 0.149 and at 0.15. At 25 °C the term is 0.179 for nfet_01v8 and 0.041 for pfet_01v8_hvt, so α′ alone is given for output rises and left out for falls. The sheet is a later step.
   * - 10
     - A 13×13 deck of a21oi_4 with every point as a separate copy of the cell needs about 13.5 GB, and two at once exceed the machine.
     - high
     - One cell copy per ngspice session, with the points stepped in the ``.control`` block.
     - tools/cost prints the peak memory of every session. The decks in decks/ hold one copy of the cell. In the same tools/cost run of the full build, no cell session peaked above 41.2 MB (the gate-load sweep of inv_16). The inv_1 chains of ``ep fit`` and of the le benches peaked at 117.0 MB, because their loads are m-scaled copies of inv_1's devices, and the ladder sessions of ``ep gate-rc`` and its bench at 133.7 MB. With a separate instance for every load, a probe of the same chains took 750 MB.
   * - 11
     - Without ``ngbehavior=hsa`` a deck of 208 copies took 280 s to set up, against 58 s for 104 copies.
     - medium
     - The runner's .spiceinit sets ``ngbehavior=hsa`` and ``num_threads=1``, and sessions hold one copy.
     - epsilon_sheet/runner.py writes that .spiceinit into every run folder, and the deck hash covers it. A logic deck is almost all set-up, and in the same tools/cost run each one cost 0.1 to 0.5 CPU seconds.
   * - 12
     - signoff's stage was priced at 10 s, but it reruns ngspice for logic and arcs in every cell and corner, and for the benches and faults.
     - medium
     - The signoff stage is budgeted at 15 minutes.
     - The CI timing in each closing note.
   * - 13
     - ``ngspice -b -r`` keeps only one analysis, so a session with three runs left one plot.
     - medium
     - Decks write their own raw file with ``write`` after ``set appendwrite`` and run as ``ngspice -b``.
     - tests/test_raw.py reads the committed three-plot file in tests/cases/raw, written by its deck.
   * - 14
     - Loading the whole tt section of the combined model library takes 3.5 s, most of it in legacy discrete models that no hd cell uses.
     - medium
     - The model header keeps only the section's parameter and continuous model files.
     - tests/test_kit.py checks that every device of the ten cells is defined by the kept files and that no legacy include remains.
   * - 15
     - Yosys's ABC cannot map the comparator to a library of the six flight cells alone, because it finds no buffer.
     - high
     - inv_1, buf_1, nand2_1 and nor2_1 are characterised and written too.
     - tests/figures/test_mapping.py maps demo/cmp4.v onto the written library of every corner with synth/map.tcl and fails on any cell that is not in that library. On the ``make test`` build of all ten cells, Yosys mapped it to the same 34 cells at all three corners (12 nor2_1, 9 inv_1, 6 nand2_1, 5 o211ai_1 and 2 xnor2_2).
   * - 16
     - The specification names pfet_01v8 for V_T, but every hd pull-up is pfet_01v8_hvt.
     - low
     - nfet_01v8, pfet_01v8 and pfet_01v8_hvt are all extracted and reported, and the fit uses the device that each cell contains.
     - ``ep fit`` sweeps all three devices, named in cells/devices.txt, at every corner, and a device that the kit does not define stops it with its name (tests/test_effort.py). tests/figures/test_effort.py compares each V_T with the vth0 of the bin in use plus the kit's delvto within 0.15 V, and with the threshold that BSIM4 reports at the bias of the largest g_m. Four of the nine V_T figures miss the card's vth0 and stand in signoff/pending with their values, and all nine lie within 0.041 V of BSIM4's own threshold.

Second review of the design
---------------------------

A second reading of the design and specification found five more cases. Nothing in that reading was simulated. Each case was taken up as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - case
     - state
     - what was done
   * - 17
     - Internal energy that still holds the load's C_L·V_DD² makes a power tool count the load twice, since the tool adds the net's switching energy itself.
     - fixed
     - ``ep sim`` takes C_L·V_DD² off every output rise and off no fall. tests/test_second_simulation.py compares inv_1's total supply energy at its heaviest load with C_L·V_DD², and compares the internal energy of both edges at the kit grid's middle point with a second simulation that integrates the supply and load currents in ngspice itself. tests/figures/test_inv_1.py makes the same comparison on the written rise_power and fall_power.
   * - 18
     - A logical-effort model kept per arc and edge cannot hold the two senses of xnor2_2 A→Y or the three side states of a21oi_4 B1, so a bench that compares one state passes while the other is never compared.
     - fixed
     - model/CORNER.json keys every entry as CELL/ARC/STATE/EDGE, 56 per corner. Each le bench finds the states in its own logic run and takes unseen_worst and gp_worst over all of them. tests/figures/test_effort.py checks that the model holds one entry for every arc state of the written library and each edge. The sheet is a later step.
   * - 19
     - τ from the inv_1 chains includes the growth of input slew with fanout while a step-input g does not, so inv_1 would not come out at g = 1.
     - fixed
     - The hand-sizing g and p are the least-squares line through the measured delays at h = 1, 2, 4 and 8 with t_in = s_FO(h) of the arc's input edge, and g_s and p_s are kept apart. At 25 °C inv_1's step coefficients are g_s = 0.855 (rise) and 0.315 (fall), and its hand-sizing g are 1.180 and 0.763. The line through the model's delays carried the model's residuals into p, so it is kept only as a consistency figure (row 36). tests/test_coefficients.py checks the line on four delays worked by hand.
   * - 20
     - Removing a missed arc from model/CORNER.json lets the le_unseen row pass on the rest, and the planted mux2i_1 fault would vanish with its arc.
     - fixed
     - model/CORNER.json keeps every entry that misses. ``ep bench le`` fails when the model lacks an entry that its logic run finds or holds one that it does not (tests/test_bench.py), and ``ep pending --check`` fails when an entry misses unlisted, when a listed entry no longer misses or its row states another value, and when a bench record judged another model file (tests/test_pending.py). Where every entry of a cell stands under le_gp: keys, as for inv_16, the bench prints no gp_worst, and the spec row stands in signoff/pending for want of a value.
   * - 21
     - A datasheet built inside ``ep all`` prints the previous sign-off run's errors beside new coefficients.
     - not built yet
     - ``ep sheet`` is not part of ``ep all``. It must run after ``signoff run`` and refuse a report whose library and model hashes differ from the files it prints. The rule stands in signoff/pending as case:sheet_after_signoff.

Review of the revised logical-effort design
-------------------------------------------

The revised design was read once more by arithmetic, with a probe of timed paths run alongside. Each case was taken up as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - case
     - state
     - what was done
   * - 22
     - ``make test`` ran pytest before the build, so tests of built figures had nothing to read on a clean clone and judged the previous build in a used tree.
     - fixed
     - ``make test`` runs the unit tests (which need no build), then ``ep all``, then the figure tests in tests/figures, then ``signoff run`` and ``ep pending --check``. Each stage records the sha256 of every file it writes, with a hash of the product's sources, in build/manifest.json. The figure tests open built files only through that record, so a missing file, a file changed after the build and a build made from other sources all fail (tests/test_manifest.py).
   * - 23
     - A uniform 2 ps model error passes le_unseen but moves p by 0.12 in a two-point g, p check, and listing that miss would drop the entry from le_unseen as well.
     - fixed
     - The bench fits its line through its own delays at the six h values of the chain, and le_unseen and le_gp misses have separate keys. tests/test_bench.py checks that an entry listed for its g and p still sets unseen_worst.
   * - 24
     - A patch that exchanges only the printed p leaves le_unseen_mux2i_1 unchanged, and a patch of the fit changes nothing unless model/ is remade.
     - fixed
     - The mux2i_1 patch exchanges the p of the two edges inside the fit, both p_s after the step fit and before α, α′ and κ, and the hand-sizing p of the sized-path line. Each of the four logical-effort fault entries rebuilds with ``ep fit``, which reruns only the sweeps whose decks changed. ``signoff run`` caught mux2i_1_p_exchanged through le_unseen_mux2i_1 (5.13 of the bound) and mux2i_1_p_exchanged_gp through le_gp_mux2i_1 (2.513 τ).
   * - 25
     - The budget allowed 85 to 205 points per table, while the tools/cost run of the first build (inv_1, inv_16 and nand3_2 at tt_025C_1v80) simulated about 350, and pricing every cell at the mean cost per point hides that inv_16 costs several times inv_1.
     - fixed
     - tools/cost prints points per arc-state table for every stage and prices each built cell at its own points per table and its own CPU per point, at every corner of signoff/hd.toml. A library cell that was not built is named as not priced. tests/test_cost.py checks the pricing on two cells of unequal cost in both orders.
   * - 26
     - The path_delay and ladder rows read figures that no bench printed.
     - fixed
     - ``ep bench gate-rc`` and ``ep bench paths`` are the benches gate_rc and paths of signoff/hd.toml, which signoff runs at every corner, and each landed with the part that it judges. ``ep pending --check`` reads their records. It fails when a ladder row misses unlisted, when a listed row meets its limit, or when the row does not state every corner's measured value, and when a vector that OpenSTA could not time is not listed as ``path:CORNER/CASE/VECTOR`` or a listed one is timed (tests/test_pending.py, tests/test_paths.py).
   * - 27
     - In the design review's probe of an inv_1 driving 24 inv_1 gates, the driver into the lumped full-swing pin capacitance (388 ps) was faster than into the gates themselves (462 ps), because a rising input draws more of its charge before its 50% point.
     - fixed
     - ``ep sim`` drives 1, 2, 4 and 8 copies of every pin from an inv_1 at the kit's middle slew and reads the delay-matched capacitance off a sweep of 100 lumped capacitors. rise_capacitance and fall_capacitance hold whichever of the charge and the delay-matched figure at four copies keeps the driver's delay closer at all four counts, and capacitance keeps the charge, which tests/figures/test_inv_1.py compares with a second simulation. The rule picks the delay-matched figure at 128 of 132 pin edges over the three corners, and tests/test_fanout.py checks it on unequal errors in both orders. tests/figures/test_fanout.py drives six copies of inv_16 A, a count that the fanout decks never ran, and holds the delay into six times the written figure within 5% on both edges (the charge misses by 17% and 22%). The path bench records both tools' arrival at every pin of a path, so each stage's error can be read from bench/paths/CORNER.json.
   * - 28
     - Icarus reads the SDF's values in the annotated module's time unit whatever the TIMESCALE says. At ``timescale 1ps`` an IOPATH of 0.047 ns played as 0.047 ps, and vvp exited 0.
     - fixed
     - Models, netlist and testbench are compiled at ``timescale 1ns/1fs``, a model file without a timescale fails on iverilog's warning, and the per-vector writer fails on any TIMESCALE but 1 ns. tests/test_sdf.py plays an inverter and an xnor with known IOPATH entries and checks each delay in fs, on both input edges and both side states.
   * - 29
     - ``-include_typ`` writes typ as the mean of min and max, Icarus plays typ, and OpenSTA reports max. At three digits one vector played 12.41 ps off.
     - fixed
     - sta/sdf.tcl writes with ``-include_typ -digits 6`` and Icarus runs with ``-Tmax``. tests/test_sdf.py plays an IOPATH of 10, 20 and 30 ps as min, typ and max and checks that 30 ps is played.
   * - 30
     - The lowest-side-value rule sent every vector through the two xnor2_2 instances with the other input low, so the ``when B`` and ``when A`` arcs were never timed.
     - fixed
     - The vector list adds, for every xnor2_2 and mux2i_1 instance, pin, side state and pin edge that no vector covers, the lowest side vector that sensitises it. On the comparator the rule adds 8 vectors to 48, among them ``a3_rise_eq_0001000`` through ``_43_`` A with B high. tests/test_vectors.py checks the rule on a synthetic netlist with a known answer, including an input that reaches no output, a reconvergent pair and an xnor whose second side state only a higher side vector reaches. ``ep bench paths`` finds the list again and fails when a side state has no vector.
   * - 31
     - With ``-ginterconnect``, zero INTERCONNECT entries on top-level ports logged "SDF ERROR: Could not find intermodpath" and VPI errors while vvp exited 0, so a strict log check failed every vector and a filtered one would hide a real unmatched entry.
     - fixed
     - The per-vector SDF drops INTERCONNECT entries after checking that each is zero, and every log line but the testbench's own fails the vector. tests/test_sdf.py fails a file with a renamed IOPATH pin on Icarus's "SDF ERROR", a nonzero INTERCONNECT in the writer, and the zero entries left in on the playback's log.
   * - 32
     - Choosing the written pin capacitance by the smaller path error would tune the figure on the vectors that path_delay judges.
     - fixed
     - The rule of row 27 runs on the fanout decks only, and the lib's header comment states it. On this tree the paths bench gave a worst error of 6.76%, 7.72% and 6.12% at tt_025C_1v80, tt_125C_1v80 and tt_n55C_1v80 with the written figures (``signoff sim signoff/hd.toml paths``, decks da05fe2b77aa, c6d9c797a839 and a122a15d1bfd), and 6.71%, 7.60% and 6.32% with the charge written for both edges (the same command on a copy whose Liberty writer wrote the charge, decks 2dcf35254f63, aa0cf64ca1cb and 38dbb0dbfcdc). The delay-matched figures make OpenSTA fast by up to 7.7%, and the charge makes it slow by up to 7.6%. The written figures must still pass signoff's capacitance comparison within a factor of 1.35, and the largest gap is mux2i_1 A1 fall at 25 °C, 1.59 fF against 2.06 fF of charge.
   * - 33
     - OpenSTA made a cell that was removed from a Liberty copy into a black box, reported no path through it and exited 0.
     - fixed
     - ``ep write`` names the mapped cells that a corner's lib lacks, and accepts their black-box warning only. A vector that OpenSTA then does not time must toggle an instance of such a cell, and ``ep bench paths`` fails when it is not listed as ``path:CORNER/CASE/VECTOR``. tests/figures/test_paths.py times the vectors on a copy of the tt_025C_1v80 lib without xnor2_2 and checks both.

Two causes of path error came to light on the first paths bench runs, and both were fixed before path_delay was judged.

- OpenSTA 3.1.0 merges into each pin the worst slew of every arc that reaches it, also from inputs that the case analysis holds or that toggle in the same vector. On a2_rise_lt_0000001 at tt_025C_1v80 it put o211ai_1's A1→Y slew of 96 ps on a B1→Y edge whose own slew is 49 ps, and the graph-based worst was 13.3% against ngspice. sta/paths.tcl now disables the held inputs and the other inputs of each cell on the path, invalidates the delays and reports the path again, which is a path-based timing of the vector. tests/test_sta.py times a handwritten pair end to end with a held side input, and tests/figures/test_sta_lookup.py holds one vector through an xnor2_2 instance to the sum of the lib's table lookups within 0.1 ps.
- A pin whose side states differ in delay had one timing group holding its slowest state. o211ai_1 B1→Y fall is 77.1 ps with A1 high and A2 low, and 61.6 ps with A2 high, at 125 °C, 55 ps of input slew and 2.2 fF, because with A2 low Y also charges the node between the series pull-ups. a2_fall_lt_0000001 holds A2 high at that instance, and the path-based worst at tt_125C_1v80 was 11.5%. Every side state now has a group of its own with its ``when`` where its pin has several states, so case analysis picks the state that a path holds (tests/test_characterize.py).

Review of the revised logical-effort fit
----------------------------------------

The landed fit missed its own held-out bound at 21 of 162 entries and corners and a random review draw at 26, so the fit was revised and reviewed again. Rows 34, 36 and 38 are taken up here. Row 34 concerns the datasheet, which comes with ``ep sheet``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - case
     - state
     - what was done
   * - 34
     - A sheet that named its commit could never match a rebuild of the commit that holds it.
     - fixed
     - The sheet and the records that it prints name their inputs by content only: deck digests, and the sha256 of the model, gate_rc and bench files and of each Liberty. The gate_rc records no longer hold ``git describe``. report.json holds each check's wall time, so a sha256 of the file would change with every run and the page could never equal its committed copy. signoff also lists the planted faults in the order they finish, and the le and gate-rc benches named signoff's header by its absolute path, so a clean clone's first CI run of the sheet printed other digests than the committed copy. The page now names the report by the sha256 of its JSON without the "seconds" fields and with each list of named items in order of name, and a bench deck names the files of signoff's folder relative to its run folder. tests/test_sheet.py shows that two reports that differ only in seconds or in the order of named items give one digest and two that differ in a figure do not, and tests/test_runner.py runs one deck from two folders and gets one digest. ``make test`` compares build/sheet/datasheet.md with doc/sheet/datasheet.md byte for byte.
   * - 35
     - A sheet comparison among the figure tests ran before ``signoff run`` had written report.json and the bench records, so on a clean checkout ``ep sheet`` would always refuse, and in a used tree it would print the last landing's verdict.
     - fixed
     - ``ep sheet`` and the byte comparison are the last steps of ``make test``, after ``signoff run`` and ``ep pending --check``, and no figure test calls ``ep sheet``. CI on a clean clone covers it.
   * - 36
     - The additive slope term could not follow a slope cost that grows with the load, and a saturating term alone still missed at h = 1 with a slewed input, where no held-out point lay.
     - fixed, with listed misses
     - ``ep fit`` fits t = α·t_out + α′·A·t_in·t_out/(t_out + κ·t_in) with residuals weighted by the bound, κ by a fixed grid from 0 to 100 and a bounded refinement, and fails by name at the grid's top. The document's additive form is kept under ``document``, and the bench prints ``document_unseen_worst``. The held-out set has fourteen points per entry, five of them at h = 1 or h = 8. tests/test_coefficients.py finds a known κ between grid points and κ = 0 exactly, fails past the grid's top, and weights unequal points in both orders. Three forms were compared on the build's own sweeps (model files d7ad27833504, ccf18807126f and 6f7c8862284a by sha256) against the held-out delays of ``signoff sim`` on signoff's header. The document's form missed 48 of 162 entries and corners (worst 3.49), the saturating form 9 (worst 1.251) and the saturating form with a linear term of free sign 5 (worst 1.27). The linear term leaves κ undetermined, past 100 at 12 entries and near 1e-8 at others, where α′ and the linear term cancel at up to ±3.8·10⁵, so the saturating form alone was kept. Its nine misses are all at h = 1 and t_in = s_FO2, on a21oi_4 B1→Y rise and o211ai_1 B1→Y fall, whose delay there bends upward with the input slew. Each stands in signoff/pending under its le_unseen key with its measured error. Of the 50 committed review points, tests/figures/test_review_points.py holds 48 within the bound. mux2i_1 A1→Y fall under !A0&S at −55 °C misses at 1.014, and o211ai_1 C1→Y fall under A1&A2&B1 at 25 °C at 1.000 since the gate-load step's floor of row 48 moved it across the bound, and both stand in signoff/pending with their points. The hand-sizing line now runs through measured delays, and every le_gp row left the list.
   * - 37
     - The sheet checked the Liberty and model hashes but printed the ladder figures from build/gate_rc/ beside the ladder rows' status from report.json, with no hash to tie the two.
     - fixed
     - The gate-rc bench record holds the sha256 of the build's gate_rc/CORNER.json, and ``ep sheet`` refuses when the file differs. tests/test_sheet.py changes one byte of the gate_rc file, of the model and of a Liberty after a sign-off and sees the sheet refused each time, and refuses a missing or garbled report, bench record and model entry with the file's name.
   * - 38
     - A pending key without a corner removed its entry from the held-out figure at every corner.
     - fixed
     - Keys name the corner, as ``le_unseen:CORNER/CELL/ARC/STATE/EDGE`` and ``le_gp:CORNER/...``. The bench leaves an entry out only at its listed corner, and ``ep pending --check`` judges each corner on its own. tests/test_pending.py lists one corner and checks that a break at another is reported, and tests/test_bench.py excludes an entry at one corner and keeps it at the other two.

Repairs to the tests
--------------------

The test suite was run against deliberate changes of the product code, one at a time in a copy, and most changes to leakage, internal energy, pin capacitance and the characterisation's own choices passed every test. These repairs followed.

* Every ``pytest.approx`` compares in ps, fF, fJ or fC or passes ``abs=0``, since its default absolute tolerance of 1e-12 swallowed any value in farads, joules or coulombs.
* Leakage is measured at gmin = 1e-15 in every deck, and signoff/hd.toml gives signoff the same option. inv_1's leakage in both states is compared with the lone nfet_01v8 and pfet_01v8_hvt of the cell's sizes at the same bias.
* The internal energy of both edges and the pin capacitance of both input edges are compared with a second simulation. Synthetic waveforms check that leakage comes off in the order of the input edge and that C_L·V_DD² comes off a rise only.
* The output transition is divided by slew_derate_from_library, where it was multiplied. The kit's derate is 1.0 and its thresholds are the same on both edges, so this is tested on synthetic waveforms with a derate of 0.5 and thresholds that differ by edge.
* Synthetic sweeps check the slowest-state merge, the input edge of both senses, refinement just past half the bound, the worst centre first, the reported residual and a miss just past the full bound (tests/test_characterize.py).
* Checks that no test drove to fail now each have a failing case, among them the 2% settle limit, a raw file short of plots, an ngspice error under exit status 0, a kit without a header key or a file, a missing iverilog, an X from the functional Verilog, an unknown corner, a repeated include and the extrapolation mark just past −40 °C and 125 °C.

Note that lowering gmin moved nand3_2's B→Y and C→Y output falls by far more than the other tables, whose delays and slews hardly moved. With B or C low before the edge, the stack nodes between the on devices start higher once the 1e-12 S junction shunts no longer pull them down, so the fall has more charge to remove. signoff simulates at the same gmin, so its arcs compare like with like.

Findings of the ten-cell build
------------------------------

Two faults came up while all ten cells were built, and each is fixed with a test that fails on the product as it was.

* buf_1's output fall came out 3.8 ps slow at the slowest grid slew and lightest load, and its table could not be refined below the bound. Under ngspice's default chgtol the step that suits a slow input ramp was also taken across the buffer's fast output edge. Transients now run under Gear integration with trtol = 0.15 and chgtol = 1e-16, as signoff's own decks do. tests/test_second_simulation.py compares that point with a second simulation on a fixed 0.1 ps step, within 0.5 ps.
* ABC's Liberty reader crashed on the written library, because a table template without an index, or with an index of another length than the table's, is not allowed there. The writer now emits one template per table shape. tests/test_liberty.py reads a library in ``yosys-abc`` and checks every table's template, and the mapping of the comparator covers the written library.

Findings of the unit of effort
------------------------------

Three things came up while ``ep fit`` was built.

* An ``m`` on the kit's inv_1 cell subcircuit took effect in one deck and was dropped silently in another, which held only cell instances. An ``m`` on the kit's device subcircuits was exact in both. The chains' side loads are therefore copies of inv_1's own device lines with ``m`` on the kit devices. tests/test_effort.py compares a stage into three such copies with a stage into three separate inv_1 instances, and keeps the deck in which the cell's ``m`` is dropped.
* The card's vth0 of the bin in use misses the extracted V_T by up to 0.296 V (pfet_01v8_hvt at 125 °C), because it holds none of the model's length, width, short-channel or temperature terms. The extraction itself agrees with BSIM4's own threshold at the bias of the largest g_m. The four misses stand in signoff/pending under figure:vth0 keys.
* At −55 °C the drain current of pfet_01v8_hvt sits on the gmin and junction floor up to 0.2 V of gate voltage and wobbles there by 1e-18 A in rounding, so a sweep that had to rise at every step failed. The sweeps now solve to an abstol of 1 fA, and only a fall larger than that counts as non-monotonic. tests/test_effort.py checks a fall just past it and a wobble just inside it.

Findings of the logical-effort fit
----------------------------------

Five things came up while the gate-load sweeps and the le benches were built.

* In ``ep fit``'s own capacitance runs o211ai_1's A1 presents 0.965 of inv_1's input capacitance at 25 °C and 0.955 at −55 °C, so its load at h = 1 holds no whole gate, and ngspice stops in BSIM4's parameter check on m = 0. A load of less than one gate is therefore one inv_1 with a fractional m on the kit devices. tests/test_gateload.py checks that the kit's nfet at m = 0.5 carries half the drain current of m = 1.
* The fit's additive slope term could not follow an input slope whose cost grows with h. On 824d7d1, 11 of the 54 flight-cell entries missed the held-out bound and 31 missed g or p by more than 0.1 at one corner or more. The slope term now saturates and the hand-sizing line runs through measured delays (row 36).
* On 824d7d1 both entries of inv_16 missed g or p, so no entry was left for gp_worst. The bench then prints no gp_worst rather than a worst over listed entries, and signoff's row fails for want of a value. With the hand-sizing line through measured delays every entry meets g and p, and le_gp_inv_16 gives a value.
* With fourteen held-out points per entry a clean clone's CI of e38c0c4 took 63.8 minutes on two cores, 3.8 over its budget, and the gate-load decks of the fit, the le benches and their faults held about 2,700 CPU-seconds of it. Each point's maximum step is now a thousandth of its window and never under 1 ps, where it was 1 ps at every point. In a fit of all three corners this cut the gate-load decks from 873 to 481 CPU-seconds and moved no sweep delay by more than 0.096 ps. tests/test_gateload.py runs an inv_1 point at h = 8 with both steps and holds the two delays within 0.1 ps.
* signoff plants each fault in a copy of the project at another path. The decks named the build's files by absolute path, so ``ep fit`` in the copy missed the cache and simulated every fit run again, and the faults check took 1,061 s of a clean clone's CI on two cores. The runner now names files under the build from the run folder, so a copy renders the same decks and reuses their raw files. tests/test_runner.py runs a deck in a build and in a copy of it.

Repairs to the command lines and the tests
------------------------------------------

On a fresh clone the specification's own line ``ep sim --cells cells/flight.txt --corner tt --temp -55,25,125`` stopped, first on ``--temp`` and then on a cell-list file given as a cell. These repairs followed.

* ``--cells`` reads a path as a cell list, and ``--corner`` takes a process that ``--temp`` narrows to the configured corners at those temperatures, in ``ep sim``, ``ep fit``, ``ep write`` and ``ep all``. A process or temperature that no configured corner has stops the command with the configured corners named, before any run folder is made. argparse takes a value such as -55,25,125 for an option, so the command joins it to its ``--temp`` first. ``ep write`` takes ``--liberty``, ``--specify`` and ``--sdf demo/cmp4.v`` as the views to write, and writes all three without a flag. tests/test_cli.py covers each case with −40 °C as the missing temperature, and ``make test`` runs the specification's ``ep sim`` line before ``ep all``.
* The fit, the benches and the effort runs took ``build_header``, ``build_netlist`` and ``input_edge`` from the characterisation. The first two now live in their own module and ``input_edge`` with the deck builders, and tests/test_layers.py holds that none of these modules imports the characterisation.
* Twelve behaviours that a change could break without failing any test now each have a case: the settle tolerance just past its limit, window ends between samples in the charge and energy integrals, axis values 1e-4 apart, a one-point axis, a centre that misses by exactly half the bound and one just past it, an unknown unit in the kit's header, a cell whose cell_rise and cell_fall grids differ, a corner without a name, each alternative of the runner's error pattern, the slew derate and the per-edge output threshold of the chain stage, and the ring's start-up periods with a ring one edge short. Each case was run once against a copy of the product with that behaviour broken, and each failed there.

Findings of the gate-resistance ladders
---------------------------------------

Three things came up while ``ep gate-rc`` was built.

* Every instance of a kit device carries its own copy of the device's 48 model bins, about 650 kB in ngspice. The 12 ladders of a corner with their I branches drawn one by one, each beside a shorted twin, held 2,380 such instances, and a probe of that deck took 1.6 GB in one session, eight times what a session may use. The I branches of a ladder are alike and driven from the input, so they switch together. The deck therefore draws them as one branch whose slices carry I times the m of a branch's slice and whose links carry 1/I of a branch's link, steps the links through I with alterparam, and takes the merged device as the shorted ladder. A figure test draws the two branches of the N = 4, I = 2 ladder apart in a second simulation, measured by ngspice's own ``.meas``, and holds Δt within 1% of the ladder's.
* The kit's poly resistor gives its R element tc1 and tc2 without a tnom, so they act about ngspice's nominal 27 °C. tests/test_gate_rc_devices.py holds the sheet's ratio at 125 and −55 °C to that of the kit's resistor in ngspice within 1e-5.
* The single link of the N = 1 ladder does not set its Δt as ln2·R·C. Against ln2·R·C of the device that turns on, the ladder lags 2.0 times on the rise and 1.5 times on the fall at 25 °C (run 7013a93f5f45), because the gate's charge is not linear in its voltage and the output moves only once that device is well on. The figure test allows 25%, and its three corners stand in signoff/pending under figure:gate_rc_single_link keys with their measured values.

Findings of the specify and SDF views
-------------------------------------

Three things came up while the views and their playback were built. The figures come from ``signoff sim signoff/hd.toml paths`` on this tree, whose SDF files have the sha256 prefixes d24911d38943, d2b1b1193291 and 09e3c38ad537 at tt_025C_1v80, tt_125C_1v80 and tt_n55C_1v80.

* ``write_sdf`` writes each arc at the worst slew that reaches the cell's input, as the graph-based timing of the path bench did before it became path-based. Timed on the SDF, b1_rise_eq_0000000 is 20.8, 20.1 and 22.4 ps slower than its path-based timing on the lib at the three corners, and the SDF's delays miss ngspice by up to 10.65%, 8.77% and 12.48% (a3_rise_lt_0000001), against the path-based worst of 6.76%, 7.72% and 6.12%. path_delay judges the path-based timing. sdf_playback judges only that Icarus plays the SDF as OpenSTA reads it, so the SDF stands as the pessimistic view that a gate-level simulation gets.
* The toggling input leaves a side pin of some conditional instance unknown in 54 of the 56 vectors, nearly always off the timed path. OpenSTA's case analysis then keeps every ``when`` arc open that the unknown pin does not rule out and takes the largest, so the per-vector SDF keeps the largest of each value over those COND entries. A COND whose value the vector fixes keeps only its own entry. With that rule Icarus played every vector at all three corners within 0 fs of OpenSTA on the SDF.
* The unannotated check compares each annotated run with a second run on the specify delays alone, and fails a delay that lies nearer the specify delay than OpenSTA's. A run annotated in part, such as an xnor whose ``COND B`` entry Icarus passes over while the cell before it is annotated, can lie nearer OpenSTA's and pass that check. Its difference (10 ps in tests/test_sdf.py) is then caught by the 1 ps limit of sdf_playback.

Review of the timed paths
-------------------------

Row 44 concerns the pin capacitance that the Liberty writes and the paths that judge it. The figures below come from the paths bench of ``signoff run`` in the CI of a clean clone of f73a683, and the bench run on a build of the same sources beside it gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - case
     - state
     - what was done
   * - 44
     - Paths of inv_1, inv_16 and nand3_2 with explicit fanout were 13.7% fast in OpenSTA, against 5.7% with the charge figure. The rule had been decided on one inv_1 driver, and the comparator maps onto no inv_16, nand3_2, a21oi_4 or mux2i_1.
     - fixed
     - demo/chains.v puts every pin of every flight cell on a timed path in four chains, 5 to 7 stages deep, in which every flight cell drives an inv_16 input and at least eight times its own input capacitance, and inv_16 drives 300 fF twice, once from a falling nand3_2. They are timed at 50 ps and 300 ps, and path_delay is the worst over the comparator and both chain cases. The fanout decks drive each pin from inv_1, nand3_2 and inv_16 into copies with a light and a heavy load. Judged on the drivers' delays alone, the rule wrote inv_16 A fall as 26.3 fF, and chain d's nand3_2 falling into an inv_16 with 300 fF came out 16% fast in the inv_16 stage and 10.24% fast in all at tt_025C_1v80, because OpenSTA took the nand3_2 edge too sharp. The rule now also judges the delay through the copies with the copy's own table at the driver's slew, and adds the best of 201 figures between the candidates, which writes inv_16 A as 35.44 fF rise and 28.18 fF fall. tests/figures/test_chains.py holds the chains to their loads and depth at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - worst of sta_vs_spice_worst_pct
     - tt_025C_1v80
     - tt_125C_1v80
     - tt_n55C_1v80
   * - cmp4
     - 5.35% (b2_fall_eq_0000000)
     - 5.91% (b2_fall_lt_0000000)
     - 5.11% (b3_fall_eq_0000000)
   * - chains at 50 ps
     - 7.13% (s5_rise_y3_0000000111)
     - 5.28% (s0_rise_y1_0000000000)
     - 7.22% (s5_rise_y3_0000000111)
   * - chains at 300 ps
     - 4.61% (s5_fall_y3_0000000111)
     - 3.68% (s1_rise_y3_0000010011)
     - 4.98% (s6_fall_y3_0000000111)
   * - le_path_worst_pct, compared only
     - 29.73% (chains_300ps/s4_fall_y2_0000000000)
     - 24.18% (chains_300ps/s5_fall_y3_0000000111)
     - 36.59% (chains_300ps/s4_fall_y2_0000000000)

The same chains on the earlier rule's lib (inv_16 A at 38.3 fF rise and 26.4 fF fall) gave 10.09% at tt_025C_1v80. The hand sizer's sum τ(g·h + p) has no slope term, so it is worst at 300 ps, and at 50 ps its worst is 13.0%, 13.6% and 14.5% (s1_rise_y1_0000000000). The rule writes the searched figure at 43, 44 and 42 of the 44 pin edges at the three corners, the charge at 1, 0 and 1, and a deck's own figure only once (inv_1-light at tt_n55C_1v80). Its worst driver error is inv_16 A rise, 10.9% at tt_025C_1v80, since no one figure holds lightly and heavily loaded copies, and the four points of tests/figures/test_fanout.py that lie past 5% stand in signoff/pending with their figures.

Review of the gate loads
------------------------

Row 50 concerns the loads of the fit's sweeps, of the le benches and of the review points. The figures come from ``tools/compare_forms`` on a build of this tree at the three corners, whose le benches ran on the header and netlist of a ``signoff run``, and from tests/figures/test_review_points.py on the same build.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - case
     - state
     - what was done
   * - 50
     - The review-points figure test repeated each committed delay within 1%, and those delays were simulated with a capacitor standing in for the fraction of a gate. With gates alone 17 of the 50 points move by more than 1%, and the pending rows that cite review points go stale.
     - fixed
     - The gate-load deck makes the whole load of n gates, fraction included, as m = n on inv_1's device lines, and each load's own load of n·h gates the same way. tests/test_gateload.py checks that 0.4, 1.0, 1.72 and 6.59 gates write m = n and no capacitor, that 1.72 gates simulate between one and two, and that a zero, negative or NaN load fails. Both review files are copied into tests/fixtures/, the figure test names each point by its draw (824d7d1/N or 0cd4790/N) and repeats ``t_ngspice_gate_loads_s`` within 1%. All 67 points repeat and lie within the bound. Every le row was judged again: the six a21oi_4 B1→Y rise rows, the three o211ai_1 B1→Y fall rows and the two rows that cited review points went, and nand3_2 A→Y fall (B&C) and o211ai_1 C1→Y fall (!A1&A2&B1) at tt_125C_1v80 stand at 1.037 and 1.033 of the bound.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - slope form
     - sweep points, entry-corners missing
     - held-out, entry-corners missing
     - review draw of 824d7d1
     - review draw of 0cd4790
   * - one saturating term
     - 12 (worst 1.222)
     - 6 (worst 1.266)
     - 0 (worst 0.815)
     - 0 (worst 0.883)
   * - with the second saturating term
     - 0 (worst 0.977)
     - 2 (worst 1.037)
     - 0 (worst 0.475)
     - 0 (worst 0.537)

The model now takes the second term, α″·t_in²·t_out/(t_out + κ·t_in)², with κ shared. It fits every sweep, and its two held-out misses lie just past the bound at h = 1, where the single term missed six entry-corners, all a21oi_4 B1→Y rise at h = 1.

Review of the budget
--------------------

Rows 48 and 49 concern CI's time. Both figures below come from clean clones pinned to two cores with taskset on one eight-core machine, run one after the other with nothing else running: a6f9939, the tree before the levers, and e1f283b, the tree with them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - #
     - case
     - state
     - what was done
   * - 48
     - The samples priced at 10 minutes cost about 17.5 minutes on the faster two-core machine and about 27 on the slower one, so CI with the release's sample would overrun the hour on the slower kind.
     - fixed
     - ``make test`` prints each step's wall time. The tt Liberty's header is kept in build/kit/ and parsed again only when the Liberty or its reader changes, which spares every le bench, gate-rc bench, paths bench and fault rebuild under signoff a 12.8 MB parse. A char file whose manifest entry, sources and deck digests match is reused by ``ep all``. The gate-load step's floor is 2.5 ps, and the le bench simulates its point at h = 6 and s_FO6 once. CI fell from 2,281 s to 1,714 s, by 24.9% (table below). In signoff's own CI records the le benches' gate-load decks fell from 3,240 points and 352.0 CPU-seconds to 3,078 points and 273.5, and ``tools/cost --built`` priced the fit's gate-load decks at 300.5 CPU-seconds before and 219.9 after.
   * - 49
     - Starting a later corner's tables from the first corner's axes saves 7.5% to 12.2% of their points, and most tables that end at 13 points would start at the count limit.
     - fixed
     - That lever is dropped. A centre miss adds only the axis that its grid cell's edge midpoints need, and the count limit is counted at each corner from the kit grid. tests/test_tables.py and tests/test_characterize.py check the choice on tables curved in slew only, in load only and in both, and the limit at 12 and 13 points. ``tools/cost --built`` counted 17,457, 15,951 and 16,810 simulated transition points at tt_025C_1v80, tt_125C_1v80 and tt_n55C_1v80 before (264.5, 241.7 and 254.7 per table) and 14,705, 13,315 and 14,127 after (222.8, 201.7 and 214.0 per table), and tables with an axis at 13 points fell from 19, 10 and 14 to 15, 6 and 13. Their CPU fell only from 1,524.9 to 1,458.8 seconds, since each round now runs a session of edge midpoints and the CPU per simulated point rose from 30.4 to 34.6 ms. signoff's arcs check passed 990 of 990 items at the three corners both times, no table was left out, and the kit median at tt_025C_1v80 moved from 12.534% to 12.129%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - step of ``make test``
     - a6f9939, s
     - e1f283b, s
   * - venv
     - 29.8
     - 31.0
   * - unit tests
     - 57.0
     - 70.3
   * - the specification's ``ep sim`` line
     - 764.6
     - 733.2
   * - ``ep all``
     - 309.1
     - 223.7
   * - figure tests
     - 91.6
     - 79.0
   * - ``signoff run``
     - 1,026.8
     - 575.7
   * - ``ep pending --check``
     - 1.7
     - 1.2
   * - CI from start to end
     - 2,281
     - 1,714

Note that the same round00 decks took 9% more CPU in the second run than in the first, so a machine's state alone moves these figures by about a tenth. Three more things came up while the levers were measured.

* The one-axis refinement stops a table whose worst centre wants an axis that already holds 13 points. inv_16's fall table at tt_n55C_1v80 ended at 10 slews and 13 loads with its worst centre at 0.942 of the bound, where both axes at 13 points left it at 0.856. It is inside the bound, so nothing is left out, but it is the closest table to the bound at any corner.
* OpenSTA 3.1.0 aborted on an assertion in tests/figures/test_paths.py's black-box run under one caller's environment and passed under another with the same inputs, and it stopped the first CI of a6f9939 in its figure tests. Each OpenSTA session now runs in its own folder with its inputs linked under fixed names and only PATH in its environment, and tests/test_sta.py checks that two callers with different environments start the same session.
* The gate-load floor moved no fit sweep delay by more than 0.094 ps and no le bench delay by more than 0.099 ps against a 1 ps step at every point, but it carried review point 12 (o211ai_1 C1→Y fall under A1&A2&B1 at 25 °C) from inside the bound to 1.000 of it, and it stands in signoff/pending with that point.

# epsilon-sheet

epsilon-sheet characterises sky130_fd_sc_hd combinational cells in ngspice and writes the results as Liberty NLDM tables. It also fits a logical-effort model (τ, g, p, α, α′ and κ per arc, side state and output edge) from its own gate-loaded runs, which signoff judges against fresh runs. It also builds the gate-resistance ladders of inv_16 and sets them beside the distributed-RC closed form of the reference document, writes Verilog models with specify blocks, and times a mapped 4-bit comparator and chains through every flight cell in OpenSTA against the same paths in ngspice, and the comparator in Icarus on per-vector copies of OpenSTA's SDF. `ep sheet` writes the datasheet that paths are sized with by hand, and [doc/sheet/datasheet.md](doc/sheet/datasheet.md) is the sheet of the current main. Every number in a written view comes from one of the project's own ngspice runs, and each run is named by the hash of its deck.

## Cells and corners

| list | cells |
|---|---|
| cells/flight.txt | inv_16, nand3_2, a21oi_4, o211ai_1, mux2i_1, xnor2_2 |
| cells/support.txt | inv_1, buf_1, nand2_1, nor2_1 |

All ten are characterised and written at tt_025C_1v80, tt_125C_1v80 and tt_n55C_1v80 (tt models, 1.80 V). Each corner's lib comes from its own runs. −55 °C lies outside the models' −40 to 125 °C range, so every figure of that corner is extrapolated, which its lib says in its header comment and its char files in their corner entry. `ep sim`, `ep write` and tools/cost say so too.

The specification's next release adds the hdll twins of the cells and the kit's ss_n40C_1v44 and ff_100C_1v95 corners, for both libraries, since those and tt_025C_1v80 are the corners at which both ship tables. Each stands in signoff/pending under a release: key, as not built yet. The hdll library is installed beside the hd one, at the PDK root's sky130_fd_sc_hdll, with a CDL netlist, LEF, GDS and NLDM tables at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, and signoff knows it as the kit sky130hdll. Its twins need a reader for the CDL netlist, whose device lines name the bare model with m= and CDL parameters, so they are not built yet.

## Set-up

| command | what it does |
|---|---|
| `make` | creates the venv `.venv`, installs the package and runs `ep all` for the cells of cells/flight.txt and cells/support.txt at tt_025C_1v80 |
| `make test` | runs the unit tests, builds every corner that signoff/hd.toml gives a lib, runs the figure tests on that build, runs `signoff run signoff/hd.toml`, and prints and checks signoff/pending, with each step's wall time as a line `step NAME: S s wall`, then writes the datasheet with `ep sheet` and fails when build/sheet/datasheet.md differs from the committed doc/sheet/datasheet.md |

The Python dependencies are numpy, scipy, matplotlib, liberty-parser and pytest, all from PyPI. The machine must also provide ngspice 45, GNU time (/usr/bin/time, which reports each session's CPU time and peak memory), Icarus Verilog, OpenSTA (`sta`), Yosys with its `yosys-abc`, and the sky130A kit in `$PDK_ROOT` (default /opt/pdk).

The project needs the `signoff` command. It judges the written Liberty against fresh ngspice runs and holds the project's figures to the specification's limits in signoff/hd.limits.toml, which is locked. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, and such a build is not a release.

## Flow

| command | reads | writes (under build/) |
|---|---|---|
| `ep sim` | cells/*.txt, the kit's netlists, models and tt Liberty header | decks and raw files in cache/, measurements in char/CORNER/CELL.json |
| `ep fit` | the kit's netlists and models, cells/flight.txt, cells/devices.txt | model/CORNER.json with τ, p_inv, d_FO4, the chain slews s_FO(h), the ring oscillator's stage delay, V_T per device, and the logical-effort coefficients of every arc, side state and output edge of the flight cells and inv_1 |
| `ep write` | char/CORNER/*.json, demo/cmp4.v, demo/chains.v, synth/map.tcl, sta/paths.tcl, sta/sdf.tcl and the SDCs in sta/ | the views that its flags name, every one without a flag: lib/CORNER.lib and lib/CORNER.misses.json (`--liberty`), the specify models verilog/CORNER.v (`--specify`), and (`--sdf demo/cmp4.v`) the mapped comparator paths/cmp4.v, the chains paths/chains.v, their vectors paths/DESIGN.vectors.json, sdf/CORNER.sdf, and OpenSTA's path of each vector in paths/CORNER.CASE.sta.json, for the comparator also on the SDF |
| `ep gate-rc` | the kit's inv_16 netlist, the poly sheet resistance and its temperature coefficients in the kit's model files | gate_rc/CORNER.json and gate_rc/report.md |
| `ep all` | the corners of signoff/hd.toml that have a lib | sim, fit, gate-rc and write, in that order |
| `ep bench le --cell CELL` | signoff's header and netlist, model/CORNER.json, signoff/pending | bench/le/CORNER/CELL.json, and the figures unseen_worst, document_unseen_worst and gp_worst on standard output; signoff runs it at every corner |
| `ep bench gate-rc` | signoff's header and inv_16 netlist | bench/gate_rc/CORNER.json, and the figures closed_form_worst_pct and branch_scaling_worst_pct on standard output; signoff runs it at every corner |
| `ep bench paths` | signoff's header and netlist, paths/, lib/CORNER.lib, verilog/CORNER.v, sdf/CORNER.sdf, model/CORNER.json, signoff/pending | bench/paths/CORNER.json, and the figures sta_vs_spice_worst_pct, each case's worst, icarus_vs_sta_worst_ps and le_path_worst_pct on standard output; signoff runs it at every corner |
| `ep sheet` | model/, gate_rc/, bench/, lib/ and build/signoff/hd/report.json, after `signoff run` | sheet/datasheet.md and its PNGs, or into `--out DIR`; it runs no simulation and is not part of `ep all` |
| `ep pending --check` | signoff/pending, signoff/hd.toml, lib/*.misses.json, bench/le/*/*.json, bench/gate_rc/*.json, bench/paths/*.json | nothing; it fails when an accuracy row stands in the list while its part exists, when a miss is not listed, when a listed miss no longer misses, or when a row does not state the value that the bench measured |

The specification writes the command lines as below, and they run as written.

| command line | writes (under build/) |
|---|---|
| `ep sim --cells cells/flight.txt --corner tt --temp -55,25,125` | char/CORNER/CELL.json of the six flight cells at tt_025C_1v80, tt_125C_1v80 and tt_n55C_1v80 |
| `ep fit --corner tt --temp -55,25,125` | model/CORNER.json at the same three corners |
| `ep write --liberty` | lib/CORNER.lib at every corner with a lib, from the char files of the flight and support cells |
| `ep gate-rc --cell sky130_fd_sc_hd__inv_16 --split 1,4,16,64 --branches 1,2,4` | gate_rc/CORNER.json at every corner with a lib, and gate_rc/report.md |
| `ep write --liberty --specify --sdf demo/cmp4.v` | lib/CORNER.lib, verilog/CORNER.v, the timed comparator and chains in paths/ and sdf/CORNER.sdf at every corner with a lib |

`--cells` takes cell names and cell-list files, which hold one cell a line with `#` comments. `--corner` takes a corner name of signoff/hd.toml (repeatable), or a process such as tt, which `--temp` narrows to the corners at those temperatures. A process or temperature that no configured corner has stops the command with the configured corners named. Without `--corner` and `--temp` a command takes every corner with a lib. `ep write` without a view flag writes all three views. `--sdf` takes only demo/cmp4.v, the design that sta/cmp4.sdc constrains, and its step also times the chains, which have no SDF. `ep sim`, `ep fit`, `ep gate-rc` and `ep write` also take `--jobs N`, and every command takes `--build DIR` before the command name. A lib needs the support cells too, so `make test` runs the specification's `ep sim` line first and `ep all` after it. `ep sim` takes a char file as it stands when its manifest entry and the sources' hash match and every deck that its own figures fix (the logic run, each edge's first round, the lumped loads and the fanout decks) renders to the digest that it records, and it prints the cell as reused. A char file that fails any of these is built again from its decks, which reuses the raw files in build/cache.

Every command that reads the kit's conventions keeps the tt Liberty's header in build/kit/: the thresholds, slew derate, units, and each cell's index grid and pin limits, keyed by the sha256 of the Liberty file and of the reader's own sources. The 12.8 MB Liberty is parsed again only when either changes, and a cache file that does not parse stops the command with its path.

Every file that `ep sim`, `ep fit`, `ep gate-rc` and `ep write` write is entered in build/manifest.json with its sha256 and a hash of the product's sources (epsilon_sheet, decks, cells, signoff/*.toml, synth, sta and demo). The figure tests in tests/figures compare built figures with a second simulation, and they open a built file only when its entry matches, so they fail on a missing build, on a file changed after the build and on a build made from other sources.

## Method

The kit's tt Liberty supplies the thresholds (50% delay, 20% to 80% slew), slew derate, units and each cell's index grid. No table value is read from it. The input edge is a straight ramp whose full swing takes the table slew divided by 0.6. Devices come from the continuous parameter and model files of the corner's section of libs.tech/combined/sky130.lib.spice, and cells from the kit's plain SPICE netlist, which is the netlist that signoff simulates.

A DC operating point at every input vector gives each cell's truth table, which must match the kit's functional Verilog, and its leakage per state. The truth table gives every pin's sensitising side states and their senses, 33 arc states over the ten cells. Every state is simulated. Every side state gets a timing group of its own. Where a pin has more than one state, the group carries the state's `when` and sense (xnor2_2 A→Y is negative_unate when !B and positive_unate when B), so that case analysis picks the state that a path holds. A pin's states can differ a good deal in delay. o211ai_1 B1→Y fall at 125 °C is 25% slower with A1 high than with A2 high, because Y then also charges the node between the series pull-ups, and a single group holding the slowest state put 22 ps too much on one stage of a timed path. Each output edge of a cell is one deck that steps through its points (arc, side state, slew and load) in the `.control` block, with one copy of the cell per session. The runner hashes each deck into build/cache/, runs `ngspice -b` in a run folder per worker with one thread per run, and keeps one worker per core.

Each table starts on the kit's grid for the cell, and the centre of every grid cell is simulated too. Where bilinear interpolation misses a centre by more than half the arc bound (2.5% or 1 ps, whichever is larger), the worst such centre decides what the table gains. The midpoints of the four edges of its grid cell are simulated in a session of their own, and each axis is judged by interpolation at its two midpoints. The slew axis takes the centre's slew when the midpoints at that slew miss by more than half the bound, and the load axis likewise. When neither misses by that much, the axis that misses more is taken, since the centre's error is then the sum of the two curvatures, and both are taken when their errors lie within a millionth of the bound of each other. The midpoints then lie on the new grid line and join the table, and the new line's points and centres are simulated. This repeats until nothing misses or the axes hold 13 points. A table whose centre misses on an axis that is already full is not refined further. An arc whose final table still misses a centre by the full bound is left out of the lib and listed in signoff/pending with its measured error.

Pin capacitance is written two ways. `capacitance` is the charge drawn from the input ramp over the swing, averaged over both edges, which is the figure that signoff measures. `rise_capacitance` and `fall_capacitance` follow a rule on fanout decks of their own, which the lib's header comment states. Three drivers made of the kit cells' own device lines, inv_1, nand3_2 through A with B and C high, and inv_16, each at the kit's middle slew, drive 1, 2, 4 and 8 copies of the pin in its first sensitising state. Each copy carries its grid's first load in one deck and its grid's load at the second-largest index in another, so every pin has six fanout decks, and each driver has a lumped-load deck per corner that drives 50 capacitors from 0.5 fF to 400 fF. A figure is judged two ways over all six decks and four counts. The driver's delay into the copies is set against its delay into a capacitor of the count times the figure, and the delay from the driver's input to the copies' output against that delay plus the copy's own table delay at the driver's output slew into the capacitor, which is how a timing tool adds the next stage. A figure's error is the larger of its two worst relative errors. The candidates are the charge, each deck's delay-matched capacitance (the capacitor that gives its driver the same delay as four copies, divided by four), and the best of 201 figures evenly spaced between the least and greatest of those, and the lib holds the candidate of least error. An exact tie keeps the charge. The char file keeps every deck's delays and figures and every candidate's worst errors per deck. Judged on the driver's delay alone, the rule wrote inv_16 A fall as 26.3 fF, 20% under its charge, because every deck's driver agreed on it within 1.7%. OpenSTA then took nand3_2's falling edge into an inv_16 that carries 300 fF as too sharp, and the inv_16 stage came out 16% fast, so chain d at tt_025C_1v80 was 10.24% fast overall. The delay through the copies holds the slew that the next stage sees, and no one deck's figure holds both lightly and heavily loaded copies, which is why the searched figure is a candidate. Each transient runs until the driver has settled into its copies and each copy into its own load, at the transition decks' 8 ns per kit max_capacitance of the cell concerned, and its maximum step is a thousandth of that window, never under 1 ps.

Internal energy is the energy drawn from VPWR and VPB over the transient, less leakage, and less C_L·V_DD² on an output rise, which is the energy stored in the load and later dumped on the fall. A power tool adds the load's switching energy itself. The pin's charge is taken in the first sensitising state at the kit grid's middle slew and load. Leakage is the power delivered by all sources at the operating point of each input state. Every deck runs at gmin = 1e-15, because at ngspice's default of 1e-12 S the junction shunts outweigh the devices' own leakage, and signoff/hd.toml gives signoff the same option. The output transition is the time between the slew thresholds divided by slew_derate_from_library. Transients run under Gear integration with trtol = 0.15 and chgtol = 1e-16, as signoff's own decks do. With ngspice's default chgtol the step that suits a slow input ramp was also taken across a buffer's fast output edge, which made buf_1's fall transition 3.8 ps slow at the slowest grid slew and lightest load.

## The unit of effort

`ep fit` sets the unit that every logical-effort figure is measured in. At each corner one ngspice session holds six inv_1 chains side by side, one for each electrical effort h of 1, 2, 3, 4, 6 and 8, and one transient sends a rising and then a falling edge down all of them. Each chain has five stages. Two shaping stages lie in front of the measured third stage, and two load stages behind it, so that the measured stage sees the input edge and the load of an endless chain. Every stage drives h inputs, its own successor and h − 1 side loads, and each side load drives h inputs of its own. The measured stage gives its delay and its input slew (20% to 80%, as a Liberty slew) for both input edges. The stage delay, averaged over the two edges, is fitted by least squares as τ(h + p_inv), and d_FO4 = τ(4 + p_inv). The slews s_FO(h) of both input edges are kept for the fit of the cells.

The side loads are copies of inv_1's own device lines from the kit's netlist, with m set to the number of copies on the kit's device subcircuits. ngspice applies that m exactly, and tests/test_effort.py compares a stage into three such copies with a stage into three separate inv_1 instances. An m on the inv_1 cell subcircuit itself took effect in one deck and was dropped silently in another, so the chain puts none there. With a separate inv_1 instance for every load, the six chains held about 1,100 kit devices, and a probe of that deck took 750 MB in one session, far over the 200 MB that a session may use.

A five-stage inv_1 ring oscillator, in which every stage drives the next alone, gives a second figure for τ(1 + p_inv): its period is ten stage delays. The last four of its periods must agree within 1%.

V_T comes from I_D–V_GS sweeps at |V_DS| = 50 mV, with source and bulk on their rail, by the maximum-g_m linear extrapolation less half the drain voltage. cells/devices.txt names the devices, nfet_01v8, pfet_01v8 and pfet_01v8_hvt, by the kit's model names, and a device that the kit's models do not define stops the fit with its name. Each device is swept at the size that the flight cells use most for its polarity, 0.65/0.15 µm for the nfets and 1.0/0.15 µm for the pfets (pfet_01v8 itself appears in no hd cell). The drain current must not fall anywhere along the sweep by more than the sweeps' abstol of 1 fA, since it sits on the gmin and junction floor at low gate voltage and wobbles there by 1e-18 A in rounding. model/CORNER.json also gives 1 − 2|V_T|/V_DD for each device. Every figure in it names the hash of the deck that made it, and at −55 °C every figure carries the extrapolated mark.

The figure tests compare the ring's stage delay with τ(1 + p_inv) within 10% at every corner, and each V_T within 0.15 V with the vth0 of the model card's bin in use plus the kit's delvto for that size, which a second simulation reads from ngspice together with the bin's bounds. A second comparison holds each V_T within 0.15 V of the threshold that BSIM4 itself reports at the bias of the largest g_m. The card's vth0 holds none of the model's length, width, short-channel or temperature terms, and four of the nine V_T figures miss it. They stand in signoff/pending under figure:vth0 keys with their measured values, and the figure test fails when such a row no longer misses, states another value, or when a miss is not listed.

## Logical-effort coefficients

`ep fit` then fits every arc, side state and output edge of the six flight cells and inv_1, 54 entries per corner for the flight cells and two for inv_1. Each entry is swept on gate loads. A load of electrical effort h is n = h·C_in/C_inv1 inv_1 inputs, where C_in is the pin's capacitance and C_inv1 is inv_1's, both measured by `ep fit` itself as the charge drawn over the swing at the kit grid's middle slew and load, averaged over the two input edges. The whole load, fraction included, is n copies of inv_1's device lines with m = n on the kit devices, which ngspice applies exactly, a fractional m as well. No capacitor stands in for part of a gate, because a capacitor of the charge figure loads a falling output more than the same share of a gate does. ngspice cannot take m = 0, and loads of less than one gate occur at h = 1 on o211ai_1, whose A1, A2 and B1 pins present 0.955 to 0.982 of inv_1's input capacitance in `ep fit`'s own runs at the three corners. Each load inverter drives h inv_1 gates of its own, as a chain stage does, so its own load is n·h gates counted the same way. The input is a straight ramp. One session per cell, output edge and corner steps through the points. Each point runs for 0.4 ns plus 0.25 ns per unit of h after its ramp, and its maximum step is a thousandth of that window but never under 2.5 ps, so every point below h = 8 steps at 2.5 ps. Against a 1 ps step at every point this moved no sweep delay of a three-corner fit by more than 0.094 ps and no le bench delay of nine benches by more than 0.099 ps, both at h = 8 on xnor2_2 B→Y at tt_n55C_1v80, where the step is the window's thousandth. It takes a fifth off the gate-load decks of the fit and of the le benches, which signoff runs again at every corner and for the faults.

| sweep | h | input slew t_in |
|---|---|---|
| step | 1, 2, 4, 8 | a 1 ps ramp |
| slope | 1, 2, 4, 8 | s_FO1, s_FO4 and s_FO8 of the arc's input edge |
| sized path | 2 | s_FO2 of the arc's input edge |

The step delays give the step coefficients g_s and p_s of t_out(h) = τ(g_s·h + p_s). Over all 17 points the fit then takes

t = α·t_out(h) + α′·(1 − 2|V_T|/V_DD)·t_in·t_out/(t_out + κ·t_in) + α″·t_in²·t_out/(t_out + κ·t_in)²

with t_in the Liberty slew of the ramp, so the first slope term is the document's α′·A·t_in while κ·t_in is small against t_out and saturates at α′·A·t_out/κ for slow inputs. The second term shares κ. It grows as t_in²/t_out for fast inputs and saturates at α″·t_out/κ², and its sign is free, so the sum can bend either way where a lightly loaded stack's delay grows faster than linearly with the input slew. V_T is that of the cell's own nfet for an output rise and of its own pfet for a fall. Each residual is weighted by 1/max(5% of t, 2 ps), the held-out bound. For a fixed κ the fit is linear in α, the product α′·A (or α′·B) and α″, so κ is searched over a fixed grid, 0 and then 0.001 to 100 at ten points a decade, and refined between the grid points beside the best. κ = 0 with α″ = 0 is the document's own form, and `ep fit` prints it as such. A fit whose best κ lies at the grid's top fails with the entry's name. α′ alone is given only where the term is at least 0.15. The document's additive form t = α·t_out + α′·A·t_in is fitted on the same points with the same weights and kept beside each entry under `document`.

The form was settled on this tree's own runs, with gate loads alone at the three corners: each entry's 17 sweep points, the le benches' fourteen held-out points, and the points of both committed review draws, each at the delay that the draw gives for gate loads. `tools/compare_forms --build DIR` refits both forms on the build's sweeps and prints the table below, which is its run on this tree's build with the le benches run on the header and netlist of a `signoff run`. The second term fits every sweep and leaves two held-out misses, both just past the bound, where the single saturating term leaves six, all a21oi_4 B1→Y rise at h = 1, where the delay bends upward with the slew. An earlier comparison with a linear term of free sign beside the saturating one fitted a few more held-out entries, but its κ was not determined, running past the grid's top at some entries and toward 0 at others. One form holds for every entry.

| form | sweep points, entry-corners missing | held-out, entry-corners missing | review draw of 824d7d1 | review draw of 0cd4790 |
|---|---|---|---|---|
| one saturating term | 12 (worst 1.222) | 6 (worst 1.266) | 0 (worst 0.815) | 0 (worst 0.883) |
| with the second saturating term | 0 (worst 0.977) | 2 (worst 1.037) | 0 (worst 0.475) | 0 (worst 0.537) |

The hand-sizing g and p are the least-squares line τ(g·h + p) through the measured delays at h = 1, 2, 4 and 8, each at t_in = s_FO(h) of the arc's input edge, which is the sweep's diagonal. The slope model's own line over the same points is kept beside it as `model_line`, a consistency figure. model/CORNER.json keeps every entry with its C_in, its sweep, its residuals in seconds and in units of the bound, and the hash of every deck that made it.

`ep bench le` judges the model under signoff, on signoff's header and netlist, with inv_1 taken from the kit's SPICE. It runs its own logic run, its own pin capacitance and its own inv_1 chain, sizes its loads from its own C_in, and simulates every entry at fourteen held-out points and at the chain's six h values with t_in = s_FO(h). The held-out points are h ∈ {1, 1.5, 3, 6, 8} at t_in ∈ {s_FO2, s_FO6} and h ∈ {1.5, 6} at t_in ∈ {s_FO1, s_FO8}, so the edges of the domain are judged as well as its inside. The point h = 6 at s_FO6 is both a held-out point and a point of the line, and it is simulated once, so each entry and output edge takes 19 points. It prints

| figure | meaning | limit |
|---|---|---|
| unseen_worst | worst \|t_model − t_ngspice\| / max(5% of t_ngspice, 2 ps) over the held-out points | 1 |
| document_unseen_worst | the same for the document's additive form, compared and never gated | none |
| gp_worst | worst \|Δg\| or \|Δp\| between the hand-sizing g, p and the line through the bench's six delays | 0.1 |

A row of signoff/pending names an entry at one corner, as `le_unseen:CORNER/CELL/ARC/STATE/EDGE` or `le_gp:CORNER/...`. At its corner, unseen_worst and document_unseen_worst are taken over every entry that no `le_unseen:` row names there, and gp_worst over every entry that no `le_gp:` row names there, so an entry listed for its g and p still counts in unseen_worst, and an entry listed at one corner is still judged at the others. The bench fails when the model lacks an entry that its own logic run finds, holds one that it does not find, or holds an entry without a readable `document` block. It writes every entry's errors, with the sha256 of the model file that it judged, to bench/le/CORNER/CELL.json. `ep pending --check` fails when such a file is missing or judged another model, when an entry misses unlisted at a corner, and when a listed entry no longer misses there or its row does not give the measured value.

tests/fixtures/le-missed-points.json holds 50 points of a random review draw over the fit's domain at which the model of 824d7d1 missed the bound, and tests/fixtures/le-missed-points-0cd4790.json 17 points of a second draw, with a new seed, at which the model of 0cd4790 missed. Both are copies of the review's files, made with `cp ../shared/review/le-missed-points.json ../shared/review/le-missed-points-0cd4790.json tests/fixtures/`, and each point gives its delay with the capacitor that once stood in for a fraction of a gate (`t_ngspice_s`) and with gate loads alone (`t_ngspice_gate_loads_s`). tests/figures/test_review_points.py simulates every point of both draws again with the gate-load deck on the build's header, requires the gate-load delay within 1%, and holds the model within the bound there. A point is named by its draw and its index, as 824d7d1/12 or 0cd4790/3, so the two draws' points cannot be confused. An entry whose review point misses stands in signoff/pending under its le_unseen key at that corner, and its row cites the point as `review point DRAW/N: X of the bound`. The figure test judges such a citation, and `ep pending --check` lets the row stand while the bench passes the entry.

## Gate resistance

`ep gate-rc` merges inv_16's sixteen N fingers (0.65 µm) and sixteen P fingers (1.0 µm) into one N device of 10.4 µm and one P device of 16 µm at 0.15 µm, from the kit's netlist. It then builds the ladder of Figure 1 of the reference document for every N and I. Each branch of width W/I is split into N slices whose gates are joined in a chain driven from the input, and each link is a poly resistor of Rsh·(W/(N·I))/L. Rsh is the kit's sw_rp1 (48.2 Ω/□ at tt), with the tc1 and tc2 of the kit's generic poly resistor about 27 °C, all read from the model files that the corner's header includes. Each slice is the kit device at the finger width with a fractional m on the kit's device subcircuit, because the kit has no bin under 0.42 µm and a slice at N = 64 is 0.16 µm wide.

Every kit device instance carries its own copy of the device's model bins, about 650 kB in ngspice, so the ladders of one corner drawn branch by branch would need 1.6 GB in one session. The I branches are alike and driven from one node, so they switch together, and the deck draws them as one branch whose slices carry I times the m of a branch's slice and whose links carry 1/I of a branch's link. One session per corner holds the ladders at every N side by side, each with its own supply and a load of four merged inverters, beside the shorted ladder, which is the merged device itself. It steps the links through every I with alterparam. The input is a straight ramp at the fastest slew of inv_16's grid (10 ps), rising and then falling.

| figure | definition |
|---|---|
| Δt(N, I) | the ladder's delay less the shorted ladder's, for each output edge |
| Cgn, Cgp | the charge drawn by the shorted ladder's N and P gates over the swing, averaged over both edges and every run |
| closed form | ln2·(Rgp + Rgn)(Cgp + Cgn)/(6·I²), times Cgp/(Cgp + Cgn) for an output rise and Cgn/(Cgp + Cgn) for a fall (equations (12) and (13)) |
| document's sum, Elmore form | the same with the node sum of equation (4) at the ladder's N, and with the Elmore sum, which also counts the capacitance downstream of each node and tends to RC/3 |
| supply energy | the energy drawn from each ladder's own supply over each edge's window |
| closed_form_worst_pct | the worst \|closed form − Δt\| / Δt at the largest N, over I and edges |
| branch_scaling_worst_pct | the worst \|Δt(I)/Δt(1) − the closed form's ratio\| / that ratio at the largest N |

gate_rc/CORNER.json keeps every Δt with both forms, the energies, the gate charges and the convergence Δt(64)/Δt(16), and names the run that made them. gate_rc/report.md prints them per corner beside the document's own worst deviation of 27%, which is compared and never gated, and marks the −55 °C figures as extrapolated. `ep bench gate-rc` runs the same session on signoff's header and netlist and prints the two figures for the rows ladder_closed_form and ladder_branch_scaling. Both rows miss their limit of 5% at every corner and stand in signoff/pending with their measured values and the reason found. `ep pending --check` holds those values to the bench's records.

Unit tests recompute the document's sums (0.17456·RC at N = 64, 4.7% above RC/6, and a quarter at I = 2) against the code that the command uses, and run both kit devices at m = 0.25 and the kit's poly resistor at 125 and −55 °C in ngspice. The figure tests compare the N = 4, I = 2 ladder with a second simulation that draws its two branches apart, the supply energy with the load's C·V_DD², and the N = 1 ladder with ln2·R·C of its single link.

## Timed paths

Two designs are timed. `ep write` maps demo/cmp4.v, a 4-bit comparator, onto the tt_025C_1v80 lib in Yosys with synth/map.tcl and writes build/paths/cmp4.v, 34 cells (9 inv_1, 6 nand2_1, 12 nor2_1, 5 o211ai_1 and 2 xnor2_2). Every corner times this one netlist. ABC's Liberty reader requires each table template's index to be as long as the tables that name it, so the writer emits one template per table shape. The comparator maps onto no inv_16, nand3_2, a21oi_4 or mux2i_1, so demo/chains.v, the project's own structural netlist, adds four chains of inv_1 and the flight cells, 5 to 7 stages deep. Each chain starts at its own input x and ends at its own output y, and seven side inputs s hold the other pins of the flight cells, no side input reaching two pins of one chain. `ep write` copies it to build/paths/chains.v unmapped.

| chain | stages from x to y | loads that the design calls for |
|---|---|---|
| a | inv_1, nand3_2 (A), inv_16, o211ai_1 (A1), inv_16, inv_16 | nand3_2 into an inv_16 and an inv_1 input, o211ai_1 into an inv_16 input, inv_16 into an inv_16 input, and the last inv_16 into 300 fF on y0 |
| b | inv_1, a21oi_4 (A1), inv_16, inv_1, inv_1 | a21oi_4 into two inv_16 inputs and an inv_1 input |
| c | inv_1, mux2i_1 (A0), inv_16, xnor2_2 (A), inv_16, inv_1 | mux2i_1 into an inv_16 input, xnor2_2 into two inv_16 inputs |
| d | inv_1, o211ai_1 (C1), inv_16, a21oi_4 (B1), inv_16, nand3_2 (C), inv_16 | nand3_2 into an inv_16 and an inv_1 input, and that inv_16 into 300 fF on y3 |

Every flight cell thus drives at least one inv_16 input and, at least once, eight or more times its own input capacitance, and inv_16 drives the heavy loads of y0 and y3. Chain d's nand3_2 falls into the input of an inv_16 that carries 300 fF, the stage that the first capacitance rule made 24% fast in OpenSTA. The inverters named load only add fanout and leave their outputs open. tests/figures/test_chains.py holds the chains to these rules with the pin capacitances of model/ at every corner.

A logic evaluation of each netlist, on the cells' truth tables from the build's own logic runs, gives the fixed list of vectors in build/paths/DESIGN.vectors.json. For every input bit, input edge and output that the bit can toggle, the list holds the side vector (the other bits, most significant first) of lowest binary value under which it does. Then, for every xnor2_2 or mux2i_1 instance, pin, side state and pin edge that no vector covers yet, it adds the lowest side vector that sensitises it. A vector is named after its input, edge, output and side bits, as `a3_rise_eq_0001000`. The comparator has 56 vectors, 8 of them for the side states of its two xnor2_2 instances, and the chains have 48, 6 of them for side states.

OpenSTA times each vector at each corner with sta/paths.tcl under each of the design's SDCs. sta/cmp4.sdc sets a 50 ps transition on every input and 5 fF on every output. The chains are timed twice, under sta/chains_50ps.sdc and sta/chains_300ps.sdc, which set 50 ps and 300 ps, 5 fF on every output and 300 fF on y0 and y3. We call each design under one SDC a case (cmp4, chains_50ps and chains_300ps). The held inputs are set by case analysis. OpenSTA merges into each pin the worst slew of every arc that reaches it, even from an input that the case analysis holds or that toggles in the same vector, so the script times each path path-based. It disables the held inputs and the other inputs of every cell on the path, invalidates the delays, and reports the path again. build/paths/CORNER.CASE.sta.json keeps each vector's delay and the arrival and slew at every pin on its path, with the sha256 of the lib and netlist that it timed. A report line that does not parse, an empty or truncated report and any OpenSTA warning fail, except the black-box warning of a cell that the corner's lib leaves out. OpenSTA 3.1.0 aborted on an assertion in the test's black-box run under one caller's environment and passed under another, with the same inputs, so every session runs in its own folder with the inputs linked under fixed names and only PATH in its environment, and a session behaves alike from `ep write`, the tests and CI.

`ep bench paths` plays the same vectors in ngspice on signoff's header, with the kit's cell subcircuits from signoff's netlist. Each design is split into parts that share nothing but its inputs, which are ideal sources, so each part is simulated in a session of its own and no session holds more than about 115 MB (the four chains and the comparator in one session would need far more than 200 MB, since every kit device instance carries its own copy of the model bins). A session holds a transient per vector whose output lies in its part, with the held inputs at their levels, the toggled input as a ramp of the SDC's transition over 0.6 and the SDC's load on each output, at a maximum step of 10 ps. The transient runs 1 ns past the ramp for the comparator and 3 ns for the chains, where o211ai_1 rises through its two series pull-ups into an inv_16 input in about 0.6 ns. Each delay runs from the input's 50% crossing to the output's. The bench finds the vectors again from each netlist and fails when they differ from ep write's list, when a side state of an xnor2_2 or mux2i_1 instance has no vector, when a pin of a flight cell lies on no timed path of a chain case, when an output does not toggle or starts at the wrong level, or when a raw file does not read. A vector that OpenSTA could not time, because a cell on it is left out of the corner's lib, must stand in signoff/pending as `path:CORNER/CASE/VECTOR`, and a vector that is neither timed nor listed fails.

For each timed chain vector the bench also sums τ(g·h + p) over the stages of OpenSTA's path, the hand sizer's figure. g and p are the hand-sizing figures of the stage's entry (its pin, side state and output edge), and h is the stage's load over its own pin capacitance, the load being the pin capacitances of every input on the stage's output net and the SDC's load where that net is an output, all from model/CORNER.json. It prints

| figure | meaning | limit |
|---|---|---|
| sta_vs_spice_worst_pct | worst \|t_STA − t_ngspice\| / t_ngspice over the timed vectors of every case | 10% |
| CASE_sta_vs_spice_worst_pct | the same over one case, printed for each | none |
| le_path_worst_pct | worst \|Σ τ(g·h + p) − t_ngspice\| / t_ngspice over the timed chain vectors, compared and never gated | none |

and writes, per case, both delays, both tools' arrival times at every pin of each vector's path, and each chain vector's stages with their entry, g, p, load, h and delay to bench/paths/CORNER.json, with the sha256 of the model file that the sums took.

## Specify models and SDF

`ep write --specify` writes verilog/CORNER.v at `timescale 1ns/1fs`, a module for every cell in the corner's lib. Each module gives the cell's function from the project's own truth table as an `assign`, and a specify block with one path per timing group of the lib, so a pin with several side states has one conditional path per state, such as `if (!B) (A -=> Y)` and `if (B) (A +=> Y)` on xnor2_2. Each delay is the lib's cell_rise and cell_fall entry at the kit grid's middle slew and load, and the comment above the path names that entry. tests/figures/test_specify.py reads every path back and compares it with the entry that it names in the lib.

`ep write --sdf demo/cmp4.v` has OpenSTA read the corner's lib and the mapped comparator, apply sta/cmp4.sdc and write sdf/CORNER.sdf with `write_sdf -include_typ -digits 6` (sta/sdf.tcl). Any message fails the step. A fresh session reads the SDF back with `read_sdf` and times every vector on its delays with sta/paths.tcl, where any warning fails as well. OpenSTA writes each timing group with a `when` as a COND entry. It also writes each arc at the worst slew that reaches the cell's input, so a vector timed on the SDF can be slower than the same vector timed path-based on the lib.

`ep bench paths` then plays every timed vector of the comparator in Icarus 13. The models, the netlist and a testbench are compiled once per corner with `iverilog -gspecify -Tmax`, and any compiler message fails. Icarus reads the SDF's values in the models' time unit whatever the TIMESCALE says, and plays typ unless told `-Tmax`. It passes over a COND entry that it can parse, such as `COND B`, without a word. At the first negated pin, such as `COND !B`, it reports "Invalid/malformed COND", keeps the entries that it annotated before that point and annotates none after it, although vvp exits 0. The shipped sdf/CORNER.sdf holds such entries on both xnor2_2 instances and on the o211ai_1 instances, so it cannot be played in Icarus as it stands, and each vector gets its own SDF. The writer fails on a TIMESCALE other than 1 ns, drops the INTERCONNECT entries after checking that each is zero (there is no SPEF), and leaves each arc of a conditional instance one IOPATH without COND. That is the entry whose COND holds under the vector's held inputs. Where the toggling input leaves the side state unknown, as OpenSTA's case analysis does, it is the largest of each value over the entries left open, which is the delay that OpenSTA's max path takes. Each vector is played twice, with `$sdf_annotate` and on the specify delays alone, and the delay runs from the input's toggle to the output's change, in whole fs. A log line other than the toggle and the output changes (such as "SDF ERROR", "VPI error" or "Warning"), an output that changes other than once, and a played delay that lies nearer the specify delay than OpenSTA's all fail the vector. The bench prints

| figure | meaning | limit |
|---|---|---|
| icarus_vs_sta_worst_ps | worst \|t_Icarus − t_STA\| over the timed vectors, with t_STA timed by OpenSTA on the same SDF | 1 ps |

and writes each vector's played, specify and OpenSTA delays and the COND entries kept to bench/paths/CORNER.json.

## Datasheet

`ep sheet` runs after `signoff run`, because it prints the errors that the sign-off run measured, and it runs no simulation. The page opens with signoff's verdict and the rows of signoff/pending, gives the unit of effort per corner, and then one table per flight cell and corner with a row per arc, side state and output edge: g and p for hand sizing, the step coefficients g_s and p_s, α, α′·A or α′·B, α′ where the term is at least 0.15, α″, κ, C_in, the held-out worst, Δg and Δp, and the document form's held-out error. An entry that a le_unseen row lists is printed only under "Entries left out", and one that a le_gp row lists keeps its figures with Δg and Δp marked. Every figure of tt_n55C_1v80 carries the extrapolated mark. The gate-resistance section and the PNG histograms follow. Each table names the runs that made it by deck digest and by the sha256 of the files that it read. report.json holds each check's wall time and lists the planted faults in the order they finish, so the page names the report by the sha256 of its JSON without the "seconds" fields, with its keys sorted and each list of named items in order of name. A bench deck names signoff's header and netlist relative to its run folder, so its digest does not depend on where the tree lies. The page names no commit, since a committed page cannot hold its own commit's hash, and the gate_rc records no longer hold `git describe`.

`ep sheet` writes nothing and stops with the file's name when report.json is missing or does not parse, when a Liberty file's sha256 differs from the one that report.json lists, when a bench record is missing or judged another model file, when the gate-rc bench record's sha256 of gate_rc/CORNER.json differs from that file, or when a model entry lacks a column. tests/test_sheet.py checks every column against hand values on a hand-made build in tests/cases/sheet/, and changes one byte of the Liberty, the model and the gate_rc file after a sign-off to see the sheet refused. The PNGs are written by matplotlib's Agg backend without the software's name, so a rebuild gives the same bytes, and `make test` compares the page with its committed copy byte for byte.

## Faults

A planted fault is a patch in tests/faults/ that signoff's faults check applies to a copy of the project and its build. Its `[[fault]]` entry in signoff/hd.toml rebuilds what the patch touches and names the item that must fail, or names a project test that must fail with a given message. ladder_branch_scaling misses on a clean build, so the 1/I fault is caught by the test of the branching sums.

| fault | patch | rebuilt by | must fail |
|---|---|---|---|
| xnor2_2_wrong_sense | xnor2_wrong_sense.patch writes positive_unate for xnor2_2 A→Y under !B, and negative_unate under B | `ep write --liberty`, since OpenSTA finds no path for a vector through the wrong sense and the full `ep write` stops there | liberty:sky130_fd_sc_hd__xnor2_2/tt_025C_1v80/senses |
| a21oi_4_drive_strength, a21oi_4_drive_strength_gp | a21oi_4_drive_strength.patch loads a21oi_4 in the fit with h inv_1 gates instead of h·C_in/C_inv1 | `ep fit` | spec:le_unseen_a21oi_4, and spec:le_gp_a21oi_4 |
| mux2i_1_p_exchanged, mux2i_1_p_exchanged_gp | mux2i_1_p_exchanged.patch exchanges the rise and fall p of every mux2i_1 entry inside the fit, both p_s before α, α′ and κ are fitted and the hand-sizing p | `ep fit` | spec:le_unseen_mux2i_1, and spec:le_gp_mux2i_1 |
| gate_rc_one_over_i | gate_rc_one_over_i.patch divides the closed form by I instead of I² | nothing | its command, the test of the branching sums in tests/test_gate_rc.py, which must print "where equation (12) gives a quarter" |

## Cost

`.venv/bin/python tools/cost` builds from an empty cache and prints the decks, simulated points, points per arc-state table, CPU seconds and peak memory per ngspice session for each corner, cell and stage. The pin-capacitance and gate-load sweeps of `ep fit`, the fanout decks and each driver's lumped-load deck of `ep sim`, and the ladder run of `ep gate-rc` are stages of their own. After the build it runs every le bench, the gate-rc bench and the paths bench of signoff/hd.toml at every built corner, with the build's own model header standing in for signoff's, and prints the benches' runs apart, each bench also by stage (an le bench's logic, chain, capacitance and gate-loaded bench runs, with the unit inverter's runs in its bench's stages). It then prices the full build at every corner of signoff/hd.toml, each built cell at its own points per table and its own CPU per point, each fit stage, sweep, ladder run and bench at its mean per built corner, and names the library's cells that it could not price because they were not built. The faults that signoff replays are not priced. `--built DIR` prices a finished build instead, counting each `ep sim` run that a char file names and the latest run of every other deck, and `--bench KIND` runs only the named bench kinds. A run of `--built DIR --bench paths` on this tree's build priced the paths bench, the comparator and both chain cases, at 107.7, 87.9 and 95.3 CPU s at tt_025C_1v80, tt_125C_1v80 and tt_n55C_1v80, the build's fanout decks at 7.4 (inv_1) to 44.9 (a21oi_4) CPU s per cell and corner, and the three drivers' lumped loads at 29.7 CPU s per corner.

The cost of the full build, ten cells at three corners, is given in rows 5, 10 and 11 of doc/design_review.rst, and CI's step times before and after the budget's levers in rows 48 and 49.

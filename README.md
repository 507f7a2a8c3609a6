# PIPSAH

PIPSAH is a pure-Python layout-primitive compiler for SKY130. It draws with `klayout.db`, reads every layer and rule value it uses from the kit under `$PDK_ROOT`, and builds each array from a unit cell and a placement map, so that one map drives both the tiler and the SPICE netlister. Drawn with it, `pipsah_tha` is a fully differential, bottom-plate, bootstrapped track-and-hold that samples the beat signal of an FMCW radar (below 1 MHz, 1.6 Vpp differential) at 10 MS/s from 1.8 V for a 12-bit ADC.

## 1 Status

This landing completes the primitive library: the common-centroid MiM arrays `mim_2x2`, `mim_4x4` and `mim_8x8`, the MOS switches `nsw` and `psw`, the isolated-p-well switch `nsw_iso`, the transmission gate `tgate`, the current mirrors `nmirror` and `pmirror`, the interdigitated pair `npair`, the res_high_po string `rstring`, and the guard ring cells `ptap_ring` and `nwell_ring`. Every one of them passes DRC, LVS and extraction in the sign-off run. Every MOS card of the netlister carries AD, AS, PD and PS from the strips the generator draws, so schematic runs see the junction capacitance that the extraction adds. The two groups of a MiM array are wired alike, and so are the two halves of the pair, whose outer strips and end dummies sit on the shared source. The matching check requires, in the netlists that the sign-off run extracts, that the plates of the two MiM groups see the same capacitance to `vss` and the substrate within 2%, that the pair's drain junction areas agree within 2%, and that every capacitance of one pair half agrees with its twin within 5% or 0.05 fF. The ring check requires, from the GDS and the cell's netlist, that every gate, every resistor body and every MiM array sits inside its ring (only a one-group array whose map has no dummy ring, the boost capacitor Cb of `maps/tha_boost.map`, goes without one), that an isolated p-well has both of its rings with the deep n-well's edge under n-well all round, that every NMOS bulk off `vss` has its isolated p-well, and that no ring overlaps what it guards. The block `pipsah_tha` is designed on paper and in SPICE. `pipsah/sizing.py` sets its sizes at each rule's worst corner with the kit's models, and takes the track path and the readout at -40 C and 1.62 V with typical and slow transistors as well (report in `doc/sizing.rst`), the schematic templates render them into the cell netlists `tha_bootstrap` (one half's input switch and boost circuit, with a Cb reset of its own), `tha_gates` (the top-plate and readout gates), `tha_clock` (the clock divider and the non-overlap clock generator) and `tha_rail` (the `vddi` divider and decoupling), which `build/netlist/pipsah_tha.spice` places with the capacitor arrays of `maps/tha_*.map`; a comment line above each MOS card gives its finger count, and the vgs bench holds the pairs where the boost rules bind below 1.98 V at every corner on that schematic (the project's own row `vgs_pairs`). The fft bench measures sfdr, sndr and idd on that schematic at every corner from 128 coherent held samples, with the sampled and the hold noise as `trnoise` sources sized by `.noise` of the block (`pipsah/analysis/noise.py`), and its samples go through the spectrum routine, which a least-squares sine fit cross-checks. The same deck reads both input-switch gates at mid-hold and counts the hold phases in which either stands above 0.1 V, and `fft64`, the deck with a 64-sample record, runs at ss with res and cap high at -40 C at 1.62 V and at 1.98 V, a crossing of the supply and temperature ranges that the three corners leave out (own rows `sfdr_cold`, `sndr_cold` and `discharged_cold`), and with typical transistors at -40 C at 1.62 V and at 1.8 V (`sfdr_cold_tt` and `sndr_cold_tt`). The feedthrough, pedestal and droop benches measure the block in hold, the pedestal over 40 mismatch samples at tt, and their records go through `pipsah/analysis/hold.py`. The stress and start-up benches run the terminal-pair monitor (`pipsah/analysis/monitor.py`), which reads every pair of terminals of every kit device at every instant of one ngspice run, with no channel excused, through spicelib's raw-file reader. The layout of the block is drawn cell by cell from the rendered cell netlists by the generator in `pipsah/block/`, which reads each card and its finger line, places the devices by a floorplan table, draws each well from the bulk nets and wires every terminal through a stub to its net's trunk. All four cells are drawn and pass DRC, LVS and extraction in the sign-off run: `tha_bootstrap`, with its four well domains, its reset chain and a Cb of 24 units without a dummy ring; `tha_gates`, mirror-symmetric about its vertical axis with the readout gate at the top and the top-plate gates of `voutp` and `voutn` mirrored under it, every PMOS of its gates a low-threshold `pfet_01v8_lvt` whose n-well the generator covers with LVTN; `tha_clock`, its stages in two tiers of PMOS over NMOS bands with the `clk` divider's res_high_po units beside them and its phases on metal2 trunks, `ph1`, `ph1b` and `clk` to both side edges and the gate phases to the edge that faces the gates; and `tha_rail`, the `vddi` divider beside its decoupling folded into four rows for the bottom row. `make design-run` runs the fft, vgs, stress and start-up benches on the schematic with estimated loads and on the block with every cell replaced by its extraction, and prints the clock's skew, the non-overlap of each pair of phases and how long before `ph2` each input switch turns off. The top cell is not drawn yet, so the block's rows are still judged on its schematic. Everything the specification holds that is not yet built or met is listed, one row each, in `signoff/pending`. Only `SIGNOFF PASS`, the last line of `signoff run signoff/pipsah.toml`, is a sign-off.

## 2 Set-up

Two commands build and check the project on a fresh machine:

    make          # Python environment, GDS and netlists of every cell, sizing, block schematic, noise sizing, benches
    make check    # centroid, ring and block checks, tests and the sign-off run, matching check, then the pending list

`make` creates `build/venv` with the pinned packages of `pyproject.toml` (klayout, Jinja2, NumPy, spicelib, pytest) and writes `build/gds/`, `build/netlist/`, `build/sizes.json`, the fft bench's noise amplitudes `build/noise.json` and `build/benches/`, and rewrites the generated `doc/sizing.rst`. `make -j` builds on every core. `.ci/run` is the CI entry. It checks the tools, installs the packages, builds with `make -j` and calls `make check`, printing the time of each stage.

The faults' copies use three narrower targets. `make cells` remakes the cells alone, `make fault-block` renders the schematic cells and the block again from the built sizes file without the sizing, and `make fault-fft` writes the sizes from the design values and maps without the sizing's kit runs, then the schematic cells, the block and its fft bench.

A design run adds estimated layout loads to a bench, and is never a sign-off. On the schematic it takes the boosted nets' estimates and the floorplan's phase wires:

    signoff sim signoff/pipsah.toml vgs --schematic -D loads=build/netlist/pipsah_tha_loads.spice

`make design-run` extracts the four cells with `signoff extract` and writes `build/design/pipsah_tha.spice`, the block netlist with every cell's extraction in place of its subcircuit and each half's `ph1` and `ph1b` taken from the clock through an estimated branch of the top-level wire. It runs the fft bench at ss_hot and ff_cold, the vgs bench at every corner, the stress bench at ss_hot and ff_cold and the start-up bench at ff_cold, on the schematic with the estimated loads and on that netlist (`-D block=build/design/pipsah_tha.spice`) with the phase wires alone (`build/netlist/pipsah_tha_phases.spice`), `DESIGN_JOBS` runs at a time (two unless given). It then prints both sets of figures in one table, the clock's skew, the non-overlap of each pair of phases and each input switch's lead on `ph2` from the stress runs, the extracted loads of the boosted nets beside the sizing's estimates, and runs the test of Cb on the extraction. That test fails at present by 0.5% past its 2% (`miss:test:cb_extracted` in `signoff/pending`), so the target ends with an error after printing everything. An extracted run takes about ten times as long as its schematic run, so the configuration sets `patience = 4`.

The tools below must be on the machine.

| Tool | Used for |
|---|---|
| Python 3.11 or newer | the compiler and its tests |
| `signoff` | sign-off: DRC, LVS, extraction, specification rows, faults |
| Magic, netgen, KLayout | called by `signoff` |
| ngspice | hand sizing, noise sizing, capacitance, resistance, matching and noise tests, studies |
| sky130A under `$PDK_ROOT` | layers, rules and device models |

`signoff` is required. Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failing item on the pending list and is not signed off.

## 3 Layout

The repository is laid out as in the table below.

| Path | Contents |
|---|---|
| `pipsah/tech.py` | layers and rule values, read from the kit's Magic tech file and KLayout deck |
| `pipsah/draw.py` | rectangles, via arrays and pins |
| `pipsah/maps.py` | placement maps: parsing, validation, centroids |
| `pipsah/tiler.py` | unit cells placed over a map, group straps |
| `pipsah/netlist.py` | SPICE subcircuits from the same map |
| `pipsah/prims/mim.py` | MiM unit cell and arrays |
| `pipsah/prims/mos.py` | MOS finger rows from maps: switches, transmission gate, mirrors and pair |
| `pipsah/prims/res.py` | res_high_po unit strings from maps |
| `pipsah/prims/ring.py` | p-tap and n-well guard rings, and the deep n-well of an isolated p-well |
| `pipsah/checks/centroid.py` | common-centroid check (`make centroid`) |
| `pipsah/checks/rings.py` | guard ring and dummy ring check on every built GDS, its netlist and its array maps (`make rings`) |
| `pipsah/checks/matching.py` | MiM group and pair half parasitics in the sign-off run's extracted netlists (`make matching`) |
| `pipsah/checks/block.py` | n-wells and resistor bodies of the block schematic, and the nets its benches probe (`make block`) |
| `pipsah/sizing.py`, `pipsah/sizing_report.py` | hand sizing of `pipsah_tha`, its sizes file, design-run loads and report |
| `pipsah/spice.py` | one-thread ngspice runs of kit decks at the specification's corners |
| `pipsah/schematic.py` | renders the schematic cells, the block and the bench templates from the sizes file; reads a rendered netlist's finger lines through its hierarchy |
| `pipsah/fmcw.py` | beat frequency of the radar and the range a 1 MHz input covers |
| `pipsah/analysis/spectrum.py` | SFDR, SNDR and THD of coherent held samples, the fft bench's post |
| `pipsah/analysis/sinefit.py` | least-squares sine fit of the fundamental and harmonics, the spectrum's cross-check |
| `pipsah/analysis/noise.py` | `.noise` of the block's static track and hold cases, the fft bench's noise amplitudes |
| `pipsah/analysis/hold.py` | feedthrough, pedestal and droop from the hold benches' records, and the fft decks' count of undischarged input-switch gates |
| `pipsah/analysis/monitor.py` | largest voltage over every terminal pair of every kit device, the stress and start-up benches' command |
| `pipsah/analysis/reduce.py` | largest pair over devices, pairs and time; worst corner of a figure in the sense of its row |
| `pipsah/analysis/phases.py` | non-overlap of each pair of phases at half of `vddi`, the skew of two copies of a phase, and an input switch's turn-off before `ph2` |
| `pipsah/analysis/design_run.py` | the design runs' figures, schematic and extracted cell side by side |
| `pipsah/analysis/loads.py` | capacitance and junction area of each boosted net in an extraction, beside the sizing's estimates |
| `pipsah/block/design.py` | the block netlist with extracted cells in place of their subcircuits |
| `pipsah/block/reader.py`, `pipsah/block/generator.py` | cell netlist reader, and the layout generator: finger rows (folded over several rows where asked), res_high_po units, wells from the bulk nets (LVTN over an n-well whose PMOS are all of low threshold), stubs, channel trunks (shared where they do not overlap, or run to one or both side edges for a port) and spines; sources on a well's net strapped to its ring; mirrored regions and bands centred on an axis for a symmetric cell |
| `pipsah/block/bootstrap.py` | floorplan table and layout of `tha_bootstrap` |
| `pipsah/block/clock.py` | floorplan table and layout of `tha_clock`, its phases on trunks to the edges that face the gates and the bootstrap columns |
| `pipsah/block/gates.py` | mirror-symmetric floorplan table and layout of `tha_gates`, which the sizing also draws in memory for the middle row |
| `pipsah/block/rail.py` | floorplan table and layout of `tha_rail`, for the block's bottom row |
| `schematic/pipsah_tha.spice.j2` | block schematic template, which places the cells and arrays |
| `schematic/tha_bootstrap.spice.j2`, `tha_gates.spice.j2`, `tha_clock.spice.j2`, `tha_rail.spice.j2` | schematic cells: one half's input switch and boost circuit with its Cb reset, the top-plate and readout gates, the clock divider and phase generator, the `vddi` divider and decoupling |
| `schematic/logic.spice.j2` | inverter, NOR, delay and buffer macros of the cells |
| `benches/` | ngspice bench templates (`vgs.sp.j2`, `fft.sp.j2`, which also renders the 64-sample `fft64`, `feedthrough.sp.j2`, `pedestal.sp.j2`, `droop.sp.j2`, `stress.sp.j2`, `startup.sp.j2`) |
| `doc/sizing.rst` | sizing report, generated by `python -m pipsah.sizing` |
| `maps/` | placement maps |
| `signoff/` | sign-off configuration, the locked limits copy (`make lock` refreshes it), `pending` |
| `doc/design_review.rst` | design review findings and cases, and what covers each |
| `studies/review2/` | ngspice decks and report of the second review's cases (`run.sh`) |
| `studies/fft_step/` | time-step study of the fft deck at ss_hot (`study.py`) and its report |
| `studies/trnoise_grid/` | static track deck stopping on and off the trnoise grid (`study.py`) and its report |
| `studies/metal2_wires/` | Magic extraction of parallel metal2 wires (`run.sh`), the per-um values of the phase wires |
| `tests/` | pytest tests, `cases/` (own inputs), `faults/` (deliberate-bug patches and the ring-deleting build) |

## 4 CI time

The CI time of each landing is given in the table below. Each figure is the line that `.ci/run` prints at its end, from a clean clone with an empty HOME and CI=true, with the two-core run confined by `taskset -c 0,1`.

| Landing | Wall minutes | Cores |
|---|---|---|
| compiler core and MiM arrays | 0.4 | 8 |
| compiler core and MiM arrays | 0.4 | 2 |
| MOS switches, transmission gate, guard rings and the ring check | 0.6 | 8 |
| MOS switches, transmission gate, guard rings and the ring check | 0.7 | 2 |
| isolated switch, mirrors, interdigitated pair and resistor string | 1.2 | 8 |
| isolated switch, mirrors, interdigitated pair and resistor string | 1.2 | 2 |
| matched MiM wiring and the matching check | 0.8 | 8 |
| matched MiM wiring and the matching check | 0.8 | 2 |
| balanced pair, junction areas on every card, ring check survivors | 0.6 | 8 |
| balanced pair, junction areas on every card, ring check survivors | 0.7 | 2 |
| hand sizing, block schematic and the vgs bench | 4.0 | 8 |
| hand sizing, block schematic and the vgs bench | 7.1 | 2 |
| fft bench with sampled and hold noise, spectrum routine and boost faults | 9.2 | 8 |
| fft bench with sampled and hold noise, spectrum routine and boost faults | 23.4 | 2 |
| feedthrough, pedestal and droop benches | 13.2 | 8 |
| feedthrough, pedestal and droop benches | 22.8 | 2 |
| terminal-pair monitor, stress and start-up benches, reducers | 9.9 | 8 |
| terminal-pair monitor, stress and start-up benches, reducers | 26.8 | 2 |
| CI time before the layout: kit sections, fault builds, short tests, KLU | 14.0 | 8 |
| CI time before the layout: kit sections, fault builds, short tests, KLU | 39.1 | 2 |
| cell schematics, layout generator and the bootstrap cell | 21.8 | 8 |
| cell schematics, layout generator and the bootstrap cell | 48.8 | 2 |
| clock, gate and rail cells, design run with every extracted cell | 25.5 | 8 |
| clock, gate and rail cells, design run with every extracted cell | 46.8 | 2 |
| the keeper's pull-up, low-threshold gates and the fft64 rows | 31.5 | 4 |
| the keeper's pull-up, low-threshold gates and the fft64 rows | 51.1 | 2 |

The stages of this landing's runs are given in the table below, in seconds, from the lines that `.ci/run` and `make check` print, the time of the venv's last file and the check times of the sign-off run. The tests run beside the sign-off run, so the whole run is about the venv, the build and the sign-off run. On two cores the faults check runs two faults at a time, each sizing fault is a chain of three fft runs on one core, and Magic's resistance extraction of the four block cells shares the two cores with pytest. Both runs were of commit 5ff269e and started together, the two-core run on cores 0 and 1 and the four-core run on cores 2 to 5, while two extracted fft64 runs took cores 6 and 7.

| Stage | 4 cores | 2 cores |
|---|---|---|
| venv | 50 | 48 |
| build and sizing | 53 | 86 |
| pytest beside the sign-off run | 432 | 467 |
| sign-off of the cells (drc, lvs and pex, summed) | 180 | 1361 |
| spec rows | 1014 | 1862 |
| faults | 769 | 1064 |
| whole run (minutes) | 31.5 | 51.1 |

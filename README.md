# vernal-tick

vernal-tick is a Python library of SKY130 layout primitives for leakage-limited, always-on circuits, and the blocks built from them. The first block, `wake_osc`, is the wake-up oscillator of a battery-fed sensor node: a five-stage ring of starved inverters (Osc A) followed by a buffer with long devices, running straight from a 1.0 V to 1.8 V cell and idling at picowatts.

## 1. Use

Two commands set up and run everything on a fresh machine, from the repository root.

| Command | Result |
|---------|--------|
| `make` | makes the Python environment in `build/venv`, builds every layout and netlist from source, runs the layout check, then runs `signoff run signoff/wake_osc.toml` |
| `make test` | the layouts, the pytest suite, then `make` |

The sign-off command `signoff` is a tool that the project needs on the machine, beside Magic, Netgen, KLayout, ngspice, xschem and the sky130A PDK under `$PDK_ROOT`. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, the one list of what is unmet or not built yet. `.ci/run` runs `make test` and prints that list. The last line reads `SIGNOFF OPEN` today because one planted fault is missed by the check it is aimed at: a short across the starved NMOS of one stage runs the ring at 25.01 Hz, inside freq_tt, so its frequency entry stands as a listed miss under `wake_osc:faults` in `signoff/pending` (LVS catches that short).

The package asks PyPI only for what it imports: numpy and scipy for the sizing model, matplotlib for the plots, PyYAML for the datasheet, CACE 2.13.0 (`cace`) for the datasheet's runs, spicelib 1.6.4 for the second reading of their raw vectors, and pytest for the tests.

`make sizing` runs the sizing model over the grid of corners, supplies and temperatures, sets it beside schematic transients at six points, prints the cost of a model point against one transient, and writes the tables of `doc/sizing.rst`. `make sizing-wiring`, after `make`, sums the parasitic capacitance on each ring node of the extracted `wake_osc` netlist into `vernal_tick/sizing/wiring.txt`, the wiring that the model reads. `make sizing-candidates` runs the other candidate sizes of that document through the same grid (about 7 minutes with `VT_JOBS=8`). `make sizing-extracted`, after `make`, runs the model at the binding points of the tran bench and sets it beside the extracted figures of that signoff run. `make sizing-leakage` prints the starved NMOS's off-current per um against its length at every corner and at 0, 27 and 60 C, and `make sizing-trade` prints the trade of frequency, power at ff, 60 C, 1.8 V, swing margin and area over starved fingers and buffer length (about 11 minutes with `VT_JOBS=4` beside another run). `VT_JOBS` sets how many ngspice processes the sizing runs start at once, 4 unless set, and never more than the cores.

`make study`, after `make` on the same commit, runs `signoff sim` on the extracted `wake_osc`, `wake_osc_b`, `wake_osc_noheader` and `wake_osc_schmitt` at tt, 27 C, from 1.0 V to 1.8 V in 0.1 V steps, one call a supply with the temperature, corner and sample count pinned, and writes `doc/studies.rst` with its plot `doc/studies_supply.png`. It stops without writing when a run is undecided or when its `wake_osc` figures at 1.2 V lie more than 2 % from that signoff run's freq_tt and power_tt. Where the header-less rival differs from `wake_osc` by less than 2 %, it adds a schematic sweep of the header width through `signoff sim -D netlists=...`. For the buffer study it also runs `wake_osc` and `wake_osc_schmitt` at the 20 corner points of the specification, reads the trip points and input capacitance of the two buffers on the netlists of `signoff extract`, and runs the review's Schmitt trigger on the schematic with Gear and with trapezoidal integration (`-D netlists=... -D benches=...`). `VT_JOBS` sets how many calls run at once (30.3 minutes with `VT_JOBS=4` beside `make crossings` with `VT_JOBS=3` on this machine, make study of commit 74fede1).

`make datasheet` runs the CACE datasheet `cace/wake_osc.yaml` on the netlist that `signoff extract` writes for `wake_osc`. The Makefile copies that netlist after the layout build into `build/cace/netlist`, where CACE takes it as newer than the GDS, so CACE never extracts the layout with its own script, and the run checks that every CACE run included signoff's netlist byte for byte. CACE runs with HOME and MPLCONFIGDIR under `build/cace`, `VT_JOBS` job slots and one ngspice thread a run. Its exit status is not trusted alone, because CACE exits 0 on a datasheet that did not load: the results of every parameter are counted against its conditions, and a missing run folder, result file, value, raw file or summary row fails the run. Every run's raw vectors are then read again by `vernal_tick.datasheet.reading` (the second reading), which must agree with CACE's frequency and power within 1 % at every condition and, at tt, 27 C, 1.2 V, with a `signoff sim` call of the tran bench within 2 %. The mismatch samples run at tt, 27 C, 1.2 V, at fs, 0 C, 1.0 V and at sf, 60 C, 1.8 V with the same 30 seeds. A sample that gives no frequency (the tran bench found too few edges on OUT) is printed with its seed, the spread at its point is stated over the samples that gave one, and the run exits 1 after writing the document. It writes `doc/cace/wake_osc.rst`, its plot `doc/cace/wake_osc_supply.png` and CACE's own `doc/cace/summary.md`. The 127 runs took 15.6 minutes of CACE time with `VT_JOBS=3` on this machine beside other runs, and the whole `make datasheet` 16.3 minutes (make datasheet of commit 650f4e2). In CI, two conditions of the datasheet (tt, 27 C, 1.2 V and 1.8 V) run through CACE and the second reading in `tests/test_datasheet.py`, on a netlist that the test takes from `signoff extract` after the layout build.

`make layout-check` reads the built GDS of every cell of the sign-off library with KLayout's Python module (the interpreter named by `$PYTHON_EXE`, because the venv has no KLayout) and checks that every NMOS lies inside a closed p-tap ring, every PMOS inside a closed n-tap ring in n-well, and every column of gates 2 um or longer has a dummy at each end. It learns the devices and their nets from the layout alone, prints a line for each cell and device where something is missing, and exits 1 (`doc/wake_osc.rst` section 5). `make` runs it after the layouts and before `signoff run`.

The planted faults are patches in `tests/faults/`, each a `[[fault]]` entry of `signoff/wake_osc.toml` that signoff's faults check applies to a copy of the project. Each entry's build remakes what its patch touches (`make netlist` for a schematic, `make layouts CELLS=wake_osc` for a layout), and each must turn a passing check into a failing one: spec:freq_tt, spec:power_tt, lvs, drc, or `make layout-check` for the four layout faults of the guard rings and dummies. Their figures are in `doc/wake_osc.rst` section 6. In the clean-clone CI run of commit c5360f6, pinned to 2 cores with an empty HOME, the faults check took 162 s of its 10-minute share, and the starving-gate fault's ngspice run took about 34 s, under the 60 s cap of a run. That whole `.ci/run` took 42.0 minutes, of which pytest took 13.0 minutes and signoff's spec check 17.5 minutes. The rivals' stretch rows took about 5.2 minutes of it, read from the times of their run folders, over their 5-minute share, because the Schmitt rival's two decks make their counted run twice.

`make jitter`, after the layouts are built, runs `.noise` of the starved and switching NMOS again and requires the amplitudes in `xschem/jitter_tb.sch` to equal those it gives, measures each ring node's capacitance on the netlist of `signoff extract`, forms the hand estimate of the period jitter from the noise of the five slow falls, and runs the jitter bench through `signoff sim` at tt, 27 C, 1.2 V beside a copy with every source at zero. It writes `doc/wake_osc_jitter.rst` and stops without writing where the bench and the hand estimate differ by more than a factor of 2 (3.0 minutes, make jitter of commit ee372d2). `make jitter-sources` writes the amplitudes into the testbench, and `make netlist` then writes the bench deck.

`make timestep`, after the layouts are built, runs the tran bench through `signoff sim` on the extracted `wake_osc` at tt, 27 C, 1.2 V, ff, 60 C, 1.8 V and fs, 0 C, 1.8 V, and on `wake_osc_schmitt` at ff, 60 C, 1.8 V and at tt, 27 C, 1.0, 1.2, 1.5 and 1.8 V, with the step capped at 1/2000 and at 1/8000 of the period. The Schmitt rival's tran deck makes its counted run a second time with breakpoints around each edge of OUT, which tighten with the cap, so it takes about twice as long as `tran` (60 s to 66 s a point). `make timestep` writes `doc/wake_osc_timestep.rst`, exits 1 where a frequency or power moves by 1 % or more, and refuses a Schmitt deck without its breakpoints or a `wake_osc` deck with them. It runs outside CI (about 30 minutes with `VT_JOBS=1` beside other simulations, make timestep of commit b67e926).

`make duty` runs the duty attempts of `doc/wake_osc.rst` section 7 on the schematic. `vernal_tick/studies/duty.py` writes each attempt's netlists as changed copies of `netlist/` under `build/duty/netlists/`, runs the tran and ring benches through `signoff sim --schematic -D netlists=...` at the 20 corner points and at tt, 27 C, 1.2 V, one call a point, and reads the trip of each attempt's ring-node reader from a DC sweep at the 1.8 V points. It also runs the committed schematic's tran bench at tt, 27 C, 1.2 V and fs, 0 C, 1.8 V with the ring nodes written out, for the timing of the ring. It writes `doc/wake_osc_duty.rst` and runs outside CI (about 9 minutes with `VT_JOBS=3`, make duty of commit 2fec432). `VT_JOBS` sets how many calls run at once, and the model-range check of a new size starts no more processes than that.

`make duty-rival` builds the layouts and runs `signoff run --only lvs,pex`, which replaces the report of any earlier signoff run, for the area and wiring of `wake_osc_latch`. `vernal_tick/studies/duty_rival.py` then runs the rival's tran and ring benches through `signoff sim` at the 20 corner points and at tt, 27 C, 1.2 V, one call a point, on the schematic and on the extracted netlist, reads the trips of the latch's gate inputs from DC sweeps, reads the levels of nodes 3 and 4 at the rises of nodes 1 and 2 from the ring nodes that a copy of the tran deck writes, and judges the binding rows of the specification on the rival's figures. It writes `doc/wake_osc_duty_rival.rst` and runs outside CI (about 11 minutes with `VT_JOBS=3`, make duty-rival of commit b7b8bfd).

`make crossings`, after the layouts are built, runs `vernal_tick/studies/crossings.py` on `signoff/crossings.toml`, which includes `signoff/wake_osc.toml` and adds seven corners with the kit's `res` and `cap` keys both high or both low beside a transistor corner. It runs the tran and ring benches of `wake_osc` and its four rivals through `signoff sim` on their extracted netlists at the ten crossings of `doc/wake_osc.rst` section 8 and at the same transistor corners with typical passives, and `wake_osc` also at the 20 corner points and the typical point. At each of those points it runs the long buffer's trip (`benches/crossings/buffer_trip.sp`), at each crossing and its twin the keys bench on the schematic (`benches/crossings/keys.sp`, the MIM tile and one stage's currents), and then the 1 s ramp at the slowest crossing. It writes `doc/wake_osc_crossings.rst`, and stops without writing where a run is undecided, the MIM tile differs from the kit's own formula by more than 0.5 %, or a stage current moves with the keys. It runs outside CI (57.7 minutes for its 153 `signoff sim` calls with `VT_JOBS=3` beside `make study`, make crossings of commit 74fede1). `--reread` writes the document again from the folders of a finished run.

## 2. Cells

Each cell has an xschem schematic in `xschem/`, a netlist written from it by `xschem/netlist.sh` into `netlist/`, and a layout drawn by the Python primitives through Magic's sky130 device generators. `make netlist` rewrites the committed netlists, and sign-off compares them with fresh ones on every run. The cells below are built now.

| Cell | Devices (W/L in um) |
|------|---------------------|
| `osc_a_stage` | always-on PMOS header 2/0.15, switching PMOS 0.42/1, starved NMOS 280/0.5 in 28 fingers at the output, switching NMOS 0.42/0.15 |
| `long_buffer` | PMOS 0.42/17.5, NMOS column of two 0.42/17.5, each column with a dummy at each end |
| `mim_tile` | one `cap_mim_m3_1` of 9.1 x 9.1 um, bottom plate on VSS |
| `osc_a` | five `osc_a_stage` cells in a ring, with a `mim_tile` over each of the first four stages loading its output |
| `wake_osc` | `osc_a` with `long_buffer` above it |
| `osc_b_stage` | the `osc_a_stage` devices with the starved NMOS between the switching NMOS and VSS (Osc B) |
| `noheader_stage` | the `osc_a_stage` devices without the always-on PMOS, the switching PMOS's source at VDD |
| `osc_b`, `osc_noheader` | the `osc_a` ring and loads around `osc_b_stage` or `noheader_stage` |
| `wake_osc_b`, `wake_osc_noheader` | the rivals of `wake_osc`: `osc_b` or `osc_noheader` with `long_buffer`, placed as in `wake_osc` |
| `schmitt_buffer` | six-transistor Schmitt trigger: input PMOS 0.42/15 and 0.42/0.5, input NMOS 0.42/0.5 and a column of two 0.42/15, feedback PMOS a column of four and feedback NMOS a column of six 0.42/15 gated by OUT, each column with a dummy at each end (`doc/schmitt_buffer.rst`) |
| `wake_osc_schmitt` | `osc_a` with `schmitt_buffer` above it, the rival of `wake_osc` with a Schmitt trigger as its buffer |
| `rise_latch` | set gate, a NAND of nodes 1, 2 and 4 with three parallel PMOS 0.42/17.5 and an NMOS column of three 0.42/17.5; reset gate, a NAND of nodes 5 and 3 with two parallel PMOS 0.42/17.5 and an NMOS column of two; a NAND latch in which reset wins and an output inverter, both of 0.42/1 devices. Each long device stands in a column with a dummy at each end (`doc/wake_osc.rst` section 7) |
| `osc_latch` | the `osc_a` ring with the tile over stage 3 strapped to node 2, its input, so that nodes 1, 2, 2 and 4 carry tiles, and nodes 1 to 4 brought out on metal4 west of the stages |
| `wake_osc_latch` | `osc_latch` with `rise_latch` above it, the rival of `wake_osc` that holds the duty attempt `latch_loads` |

The stage and buffer cells have the ports IN, OUT, VDD and VSS, labelled on metal3. `rise_latch` has N1 to N5, OUT, VDD and VSS on metal3, and `osc_latch` has n1 to n4 on metal4 at its north edge beside OUT, VDD and VSS on metal3. The NMOS devices sit inside a p-tap ring and the PMOS devices inside an n-tap ring in n-well, in each cell. The tile has TOP and VSS on metal4. The blocks place the built cells as subcells and wire them on metal3 and metal4. `osc_a` has the ports OUT, VDD and VSS, and `wake_osc` has VDD, VSS and OUT, labelled on metal3 at its edges. `doc/wake_osc.rst` describes the block and its figures. The rivals are drawn by the same block code (`osc_a.ring_layout`, `wake_osc.block_layout`), except that `wake_osc_latch` joins its five ring nodes to the latch in its own module, and are judged by drc, lvs and pex on every run. The specification binds `wake_osc` alone, so the rivals carry stretch rows that print their figures and gate nothing.

The Schmitt buffer is drawn dense, with its columns folded over several rows in each region. Its input gate area, W times L over the devices gated by IN, must not exceed that of `long_buffer` (19.32 um2 against 22.05 um2), so that the ring is loaded no more than with the long buffer. `wake_osc.block_layout` moves a buffer sideways from the ring's west edge where one of its columns would land too near a column of the ring to be jogged to.

The benches are written from xschem testbenches by `xschem/bench.sh`: `tran` (OUT's frequency, power, settled levels, duty and start-up) and `ring` (the buffer input node's frequency at its own mid-level, its lowest and highest levels, and the power over its periods), each for `wake_osc` and, with the block under test swapped, for each rival (`tran_b`, `ring_b`, `tran_noheader`, `ring_noheader`, `tran_schmitt`, `ring_schmitt`, `tran_latch`, `ring_latch`). The Schmitt rival's two decks make their counted run a second time with breakpoints around each edge of OUT, because the trigger's snap is otherwise crossed in one step (`doc/wake_osc.rst` section 3.4). `jitter` (period jitter at OUT over 100 periods, with a noise current across every stage's starved and switching NMOS sized from `.noise`) runs for `wake_osc` alone at tt, 27 C, 1.2 V. The sign-off configuration also runs the tran deck as `slow_ramp`, from supply ramps of 10 ms and 1 s at tt, 27 C, 1.2 V and at fs, 0 C, 1.0 V, where the project rows `startup_slow_ramp_tt` and `startup_slow_ramp_fs` hold start-up within 3 periods.

## 3. Primitives

The primitives in `vernal_tick/primitives/` describe devices and draw them. A size is refused with `SizeError`, and nothing is drawn, when it is under the kit minimum (W 0.42 um, L 0.15 um), off the 5 nm grid, of a model other than `nfet_01v8` and `pfet_01v8`, or refused by ngspice at an operating point at any of tt, ss, ff, sf and fs at 0 C or 60 C. These operating points are cached under `build/model_range/`.

| Module | Contents |
|--------|----------|
| `starved_stack.py` | a device with its gate tied off, and the always-on header |
| `device_column.py` | a long device as a series column with a dummy at each end, and a column whose devices have gates of their own (the NMOS of a NAND) |
| `inverter_cell.py` | an inverter with optional header and a starved NMOS at the output (Osc A) or at VSS (Osc B) |
| `schmitt_cell.py` | a six-transistor Schmitt trigger with its long devices as columns, drawn dense |
| `latch_cell.py` | the NAND set and reset gates, NAND latch and output inverter of `rise_latch`, drawn dense |
| `guard_rings.py` | p-tap and n-tap rings |
| `rows.py` | a region of device rows inside its ring (one to four, or as many as the region allows), large devices split into parallel parts, routed in metal2 channels. A dense region turns each device to face a neighbour on a shared net and joins the two by a metal1 strap, lays every other row out as a snake, and lets tracks that keep apart share a slot |
| `floorplan.py` | the NMOS and PMOS regions stacked or side by side, joined by metal3 risers, the smallest plan that routes kept. The risers of a dense cell run over its regions, each on its own x |
| `mim_tile.py` | the MIM load tile from Magic's `cap_mim_m3_1` generator, with its plates read back from the generated cell |
| `placement.py` | built cells placed in a block, with the nets of their metal |
| `wiring.py` | metal3 and metal4 wires and vias of a block, spacing-checked before they are painted, with via3 areas that overlap only where they coincide |

The sizing model is in `vernal_tick/sizing/`, described in `doc/sizing.rst`.

| Module | Contents |
|--------|----------|
| `design.py` | the sizes of a ring and buffer, and the centred sizes that the cells carry |
| `decks.py`, `runs.py`, `reading.py` | the ngspice deck of the points of one corner, parallel runs with one thread each, and the strict reading of their tables |
| `model.py` | stage trip and gain, delays, node levels, swing margin and power of one point |
| `grid.py` | the grid, the goals of the centred sizes, the table and its CSV |
| `transient.py` | the schematic transient of the ring with its buffer, for the cross-checks |
| `extracted.py` | the model at the binding points of the tran bench, set beside the extracted figures of the last signoff run |
| `leakage.py` | off-current of the starved NMOS against its length |
| `trade.py` | the trade over starved fingers and buffer length, with loads by the load rule, and the review's failing cases |
| `wiring.py`, `wiring.txt` | the ring node wiring summed from the extracted netlist, and the committed table that the model reads |

The studies are in `vernal_tick/studies/`, described in `doc/studies.rst`.

| Module | Contents |
|--------|----------|
| `values.py` | strict reading of the `values.csv` and run logs that `signoff sim` leaves |
| `sweep.py` | the designs, their benches and rows, and one `signoff sim` call a supply |
| `figures.py` | swing status, energy per cycle, savings and the picked extremes |
| `cell.py` | trip points from up and down DC sweeps, and input capacitance from a ramp, of the two buffers, with the hand figures |
| `integration.py` | the review's Schmitt trigger and the tran deck without Gear integration, for the extra-edges check |
| `header.py` | the schematic sweep of the header width |
| `timestep.py` | the tran bench at two step caps, for `make timestep` |
| `duty.py`, `duty_rival.py` | the duty attempts on the schematic for `make duty`, and the latch rival on its schematic and extracted netlists for `make duty-rival` |
| `crossings.py` | the blocks at the crossings of `signoff/crossings.toml`, the keys bench, the buffer trip and the margins of the binding rows, for `make crossings` |
| `document.py`, `plot.py` | the tables and text of `doc/studies.rst`, and its plot |

The jitter bench's sources and its hand estimate are in `vernal_tick/jitter/`.

| Module | Contents |
|--------|----------|
| `noise.py` | drain current noise density of one device from ngspice `.noise`, its flatness over a band, and the `trrandom` amplitude of that density |
| `sources.py` | the sizing point of the two devices and the amplitude lines of `xschem/jitter_tb.sch` |
| `estimate.py` | ring node capacitance on the extracted netlist, fall times and the hand estimate of the period jitter |
| `__main__.py` | `make jitter`: the bench and its floor through `signoff sim` beside the hand estimate |

The layout check is in `vernal_tick/layout_check/`.

| Module | Contents |
|--------|----------|
| `extract.py` | a cell of a GDS read with KLayout, flattened, its MOS gates extracted with their nets, and the state of the ring around each |
| `columns.py` | long-channel columns found from the nets, dummies, and the match of column ends to dummies |
| `report.py` | the library's GDS paths from the sign-off configuration, and the lines of the check |

The datasheet is in `vernal_tick/datasheet/` and `cace/`.

| Module or file | Contents |
|----------------|----------|
| `cace/wake_osc.yaml` | the CACE datasheet: every electrical row of the specification with its limits and conditions, the mismatch samples at tt, 27 C, 1.2 V, fs, 0 C, 1.0 V and sf, 60 C, 1.8 V, and a sweep over supply and temperature at tt |
| `cace/templates/tran_tb.sch` | the CACE template, written by `xschem/bench.sh` from `xschem/tran_tb.sch` with CACE's header in place of the bench's supply line, and a second control block that writes the result line and the raw vectors |
| `runs.py` | the netlist copy, the CACE run, and the count of its results against the datasheet's conditions, with the mismatch samples that gave no frequency |
| `reading.py` | the second reading of a run's raw vectors (spicelib `RawRead`), with its own crossing search and window |
| `check.py` | CACE's figures beside the second reading and signoff, and the mismatch spread at each point |
| `document.py` | the tables and plot of `doc/cace/wake_osc.rst` |

## 4. Layout

| Folder | Contents |
|--------|----------|
| `vernal_tick/` | primitives, cells, size checks, Magic runs |
| `xschem/` | schematics, symbols and the netlist script |
| `netlist/` | netlists written from the schematics |
| `benches/` | ngspice decks that signoff runs, written from xschem testbenches |
| `cace/` | CACE datasheet and its template |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest suite, with own inputs in `cases/`, files from elsewhere in `fixtures/` and the planted fault patches in `faults/` |
| `doc/` | design review table, block datasheet, sizing model, studies and their figures |

## 5. Listed misses

A test case that fails is kept as a listed miss: a strict `xfail` whose reason holds the figure, printed at the end of every pytest run and entered in `signoff/pending`. It does not fail CI, and one that starts to pass fails it until the mark and the pending row are removed. The misses listed now are below.

| Test | Miss |
|------|------|
| `tests/test_sizing.py::test_grouped_gain_equals_per_point_deck[tt_27c_1p2v]` | the stage gain of the grouped run reads 0.89 % under the earlier deck of one point at tt, 27 C, 1.2 V, outside the 0.1 % that the grouping was held to. The gain is a 1 mV difference of the transfer at gains of 60 to 100, and sharing the sweep moves each sample within the solver's tolerance (`doc/sizing.rst` section 4) |
| `tests/test_jitter.py::test_starved_density_within_20_pct_of_2qi` | the kit's `nfet_01v8` model gives the starved NMOS 3.83e-31 A^2/Hz at 24.6 pA, 0.049 of 2qI, at tt, 27 C with its drain at 0.962 V, where a device in weak inversion carries full shot noise. The jitter bench follows `.noise`, so its figure is likely about 4.5 times under that of silicon (`doc/wake_osc.rst` section 3.7) |

A planted fault that its check misses is listed the same way, as a row of `signoff/pending` under `wake_osc:faults`, and it is planted and printed in every signoff run. The fault listed now is below.

| Fault | Miss |
|-------|------|
| `short_starving_device_freq` | metal2 across the drain and source of the starved NMOS of stage 3 runs the ring at 25.01 Hz and 0.334 nW at tt, 27 C, 1.2 V (clean-clone CI run of commit f1846c0), inside freq_tt (10 Hz to 1 kHz), because the other four stages keep their slow falls. The same patch fails LVS (`short_starving_device`) |

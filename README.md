# TRICE

TRICE is a 2.45 GHz cascode Class-E transmit amplifier for a wearable telemetry chip on SKY130. It
drives a 50 ohm antenna from a PA supply (vpa) of 0.9 to 1.2 V, with its driver, detector and logic
on a 1.8 V rail (vdd). On its extracted core it meets the specification's 3 dBm at vpa 0.9 V and
18 % overall efficiency at the tt corner (27 C, vdd 1.8 V) and at ff_hot, and misses both at ss
and 85 C (0.60 dBm, 11.8 %) and at ss and -40 C (2.71 dBm, 16.3 % at 1.2 V), where the cascode
limits the switch current (the CI run of commit d6a0542 below). A DC test mode bursts the
amplifier, reads an on-chip envelope detector against a matched replica with two StrongARM
comparators, and returns two window bits, so a production tester with no RF instrument can find a
dead PA, and a detuned one at the sign-off corners.

The output network is the parallel-circuit form of Class-E (finite DC-feed coil). At the same
load resistance it takes 0.685/(ωR) of shunt capacitance against 0.1836/(ωR) for the classic
shunt-C form, so the thick-oxide cascode can be made wide enough for a usable on-resistance and
still sit inside the shunt capacitance, with MIM making up the rest.

```
                 vpa (0.9-1.2 V)                        vdd (1.8 V)
                      |                                      |
 rf_in --50R--> [trice_drv]--[trice_drvout]--g--> [trice_sw] d --+--[trice_net]--+--> rf_out --> 50 ohm antenna
 pa_on -------> (en)                               cascode,      |  feed coil,   |
                                                   gate on vdd   |  shunt C,     +--> [trice_det] --> det, det_ref
                                                                 |  resonator,          detector and replica
                                                                 |  trap L-match        |        |
 thr_lo, thr_hi (DC, ground referenced) ------------------------------------------> [trice_cmp] x2 --> cmp_lo, cmp_hi
 clk (100 MHz), rst_n, start, pa_en --> [trice_seq] --> pa_on, stack, strobe, win_lo, win_hi, done
```

## Results

The datasheet is [`doc/datasheet.rst`](doc/datasheet.rst), with the pins, the operating
conditions, every row with its margin, the main curves, the test-mode timing and the test
program.

The table is `spec/table.md` of `signoff run signoff/trice.toml` in the CI run of `.ci/run` on
a clean clone of commit 7d42acd with an empty HOME, with a source column added from
`doc/datasheet_rows.rst`. Its figures are those of the CI run of commit d6a0542, which the rest
of this page cites. The source says what each figure was simulated on:

- extracted: the drawn cells trice_drvout, trice_sw and trice_det from their extracted netlists
  (Magic, capacitance only, the switch's fingers merged), the rest from schematics with junction
  areas and estimated wire loads
- model: the behavioural model, with its parameters from block runs at the same corner
- logic: the sequencer's RTL bench, its reset test or its OpenROAD flow

The status column, which signoff writes, says "on the schematic" even for the extracted rows; the
run's `netlists/` folder holds the extracted netlists of the three drawn cells. Both supplies reach
the core through a 1 nH, 0.1 ohm package bond wire. Rows at every corner give the worst corner. The
verdict was `SIGNOFF OPEN`, with pout_0v9 and efficiency open and standing in `signoff/pending`,
and all three planted faults of this configuration caught. signoff printed efficiency as unmet and
recorded as out of reach, with the three attempt records in `doc/attempts/` that the lock names.
The three analog configurations each ended `SIGNOFF PASS`. The rows from the comparator trip point
on are the project's own.

At typical the PA gives 3.83 dBm and 19.5 % at vpa 0.9 V, 5.47 dBm and 20.2 % at 1.2 V. It meets
3 dBm and 18 % at tt and ff_hot, and misses them at ss_hot and ss_cold, where the cascode,
narrowed to fit the extracted drain charge, carries only 0.36 of the Class-E peak current at ss
and 85 C (`python3 model/size_network.py` on commit d345394). The behavioural model follows the
transistors within 0.23 dB at every corner and both supplies.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Output power into 50 ohm at a 0.9 V PA supply | at least 3 | 0.599 | dBm | ss_hot vpa=0.9 | 0.599 | 4.177 | missed on the schematic | extracted |
| Overall efficiency, RF out over all DC power including the driver | at least 18 | 11.841 | % | ss_hot vpa=1.2 | 11.841 | 21.302 | missed on the schematic | extracted |
| Peak drain-source voltage of the nfet_01v8 switch | at most 1.9 | 1.2806 | V | tt vpa=1.2 | 1.2185 | 1.2806 | met on the schematic | extracted |
| Second harmonic at the antenna | at most -25 | -31.4 | dBc | ff_hot vpa=1.2 | -37.48 | -31.4 | met on the schematic | extracted |
| Total DC power of both supplies | at most 22 | 14.058 | mW | tt vpa=1.0 | 14.058 | 14.058 | met on the schematic | extracted |
| Overall efficiency at typical (stretch) | at least 30 | 19.523 | % | tt vpa=0.9 | 19.523 | 20.166 | missed on the schematic (stretch) | extracted |
| Output power inferred from the detector through the typical curve, untrimmed, 50 ns after enable; mean and 3 sigma of mismatch | at least -2, at most 2 | -1.2412 | dB | ff_hot vpa=0.9, 3sigma of 20 samples | -1.2412 | 1.07 | met on the schematic | extracted |
| Time from enable until the inferred power stays within 2 dB of the output power | at most 50 | 12.245 | ns | ss_hot vpa=0.9 sample 7 | 5.306 | 12.245 | met on the schematic | extracted |
| Wrong window bits over the test sequences of the whole circuit, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Wrong window bits over the test sequences of the whole circuit | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Output power of the model against the transistors, magnitude of the difference | at most 0.5 | 0.232 | dB | tt vpa=1.2 | 0.006 | 0.232 | met on the schematic | model |
| Failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| Violations after routing | at most 0 | 0 |  | tt | 0 | 0 | met | logic |
| Setup slack at the slow corner, 5 % derate | at least 0 | 0.2833 | ns | tt | 0.2833 | 0.2833 | met | logic |
| Hold slack at the slow corner, 5 % derate | at least 0 | 0.554 | ns | tt | 0.554 | 0.554 | met | logic |
| Setup slack at the fast corner, 5 % derate | at least 0 | 2.1813 | ns | tt | 2.1813 | 2.1813 | met | logic |
| Hold slack at the fast corner, 5 % derate | at least 0 | 0.2166 | ns | tt | 0.2166 | 0.2166 | met | logic |
| Comparator trip point against its threshold pin after a "det low" decision, mean and 3 sigma of mismatch | at least -10, at most 10 | -7.5373 | mV | ss_cold, 3sigma of 20 samples | -7.5373 | 6.922 | met on the schematic | extracted |
| Comparator trip point against its threshold pin after a "det high" decision, mean and 3 sigma of mismatch | at least -10, at most 10 | 8.7116 | mV | ff_hot, 3sigma of 20 samples | -8.5286 | 8.7116 | met on the schematic | extracted |
| Comparator trip point with det - det_ref near the low threshold (-1 dBm) after a "det low" decision, mean and 3 sigma of mismatch | at least -10, at most 10 | -7.526 | mV | ss_hot, 3sigma of 20 samples | -7.526 | 7.2004 | met on the schematic | extracted |
| Comparator trip point with det - det_ref near the low threshold (-1 dBm) after a "det high" decision, mean and 3 sigma of mismatch | at least -10, at most 10 | 8.9849 | mV | ff_hot, 3sigma of 20 samples | -8.8117 | 8.9849 | met on the schematic | extracted |
| Comparator trip point with det - det_ref near the high threshold (6.4 dBm) after a "det low" decision, mean and 3 sigma of mismatch | at least -10, at most 10 | -8.1791 | mV | ss_hot, 3sigma of 20 samples | -8.1791 | 7.053 | met on the schematic | extracted |
| Comparator trip point with det - det_ref near the high threshold (6.4 dBm) after a "det high" decision, mean and 3 sigma of mismatch | at least -10, at most 10 | -9.2996 | mV | ss_hot, 3sigma of 20 samples | -9.2996 | 8.9469 | met on the schematic | extracted |
| Comparator decision from strobe at 10 mV overdrive | at most 2 | 1.0622 | ns | ss_hot | 0.55022 | 1.0622 | met on the schematic | extracted |
| Comparator decision with det - det_ref above 0.6 V, the input common-mode headroom | at most 2 | 0.91967 | ns | ss_hot | 0.5177 | 0.91967 | met on the schematic | extracted |
| Detector settling to 95 % of its held difference after a 1.6 V peak tone starts at the antenna | at most 30 | 14.316 | ns | ss_hot | 9.8157 | 14.316 | met on the schematic | extracted |
| Wrong window bits when the output network is detuned and the part must read below | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted |
| Drain peak of the nfet_g5v0d10v5 when pa_on falls with the RF clock parked high, against its drain rating | at most 10.5 | 3.3471 | V | ff_hot vpa=1.2 | 2.1096 | 3.3471 | met on the schematic | extracted |
| Midpoint peak of the nfet_01v8 when pa_on falls with the RF clock parked high | at most 1.9 | 1.2822 | V | tt vpa=1.2 | 1.2196 | 1.2822 | met on the schematic | extracted |
| Output power that the model predicts at typical and a 0.9 V PA supply | at least 3 | 3.74 | dBm | tt vpa=0.9 | 3.74 | 3.74 | met on the schematic | model |

## Running it

The project needs the machine's ngspice (with d_cosim and Icarus's ivlng), Icarus Verilog,
Magic, Netgen, KLayout with its Python module in `$PYTHON_EXE`, the sky130A kit under
`$PDK_ROOT`, Yosys (with read_slang) and OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, Python 3 with the packages of `requirements.txt`, and the sign-off command
`signoff`. `signoff` is the project's sign-off:
only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make system` | The main job: installs the Python packages, builds the sequencer, draws and extracts the core, runs the pa bench at typical and vpa 0.9, 1.0 and 1.2 V (output power, efficiency, DC power, HD2 and the detector), then the whole circuit's test sequences at typical, printing their figures |
| `make spread` | The pa bench's 20 mismatch samples at typical and vpa 0.9 and 1.2 V, for the detector's spread |
| `make check` | Draws and extracts the core, runs pytest, builds the sequencer and the typical curve, then `signoff run` whole on each configuration in `signoff/`, then `make minutes` |
| `make minutes` | Prints the minutes of each configuration's runs by bench, from the last `signoff run` folders |
| `make layout` | Draws trice_drvout, trice_sw and trice_det into `build/layout/` and renews their pictures in `doc/` |
| `make extract` | Extracts trice_sw and merges its finger devices, for the sizing script and the models configuration |
| `make curve` | Renews the typical detector curve `data/detector_curve_tt.csv` from the pa bench on the extracted cells |
| `make crossings` | Runs the crossings outside CI and writes `doc/crossings.rst` |
| `make records` | Sweeps the behavioural model outside CI (vpa 0.45 to 1.8 V at every corner, temperature and vdd at typical), with block runs at each point, into `data/model_records/`, and runs the pa bench at typical for the waveform plot |
| `make datasheet VALUES_RUN=... RECORDS_RUN=... WAVEFORM_RUN=...` | Draws the datasheet's plots and row table into `doc/` from a whole run's `spec/values.csv`, the model's records and the waveform run, each label naming its run |
| `python3 model/size_network.py` | Sizes the output network and checks the extracted switch against the shunt capacitance |

On a fresh clone with an empty HOME on an 8-core machine where one extracted pa run at ss_hot takes
14 s alone (commit d6a0542's circuit, the machine's Python already holding the packages), the steps
of `make system` took 1.7 s for the packages, 2.3 s to draw and extract the core, 17.3 s for the pa
bench's three runs, whose figures print first, and 62.0 s for the system bench: about 83 s in all
and 1.9 core-minutes.

CI runs `.ci/run`, which checks the tools, installs the Python packages, calls `make check` and
prints `signoff/pending`. On an 8-core machine where one extracted pa run at ss_hot takes 34 s
alone, in a clean clone of commit 7d42acd in an empty folder, it took 22.7 minutes and
143.7 core-minutes (user and system time). This is over the project's 120 core-minutes, and the
pending list says so. On the machine of the 14 s pa run the same circuit took 76.4
core-minutes (commit eaf31a1). `doc/design_notes.rst` (Time in CI) has the minutes by bench.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/trice.toml` | models | Every locked row, on the extracted netlists of the three drawn cells and the schematics of the rest, the behavioural model against the pa bench, the sequencer's testbench, reset test and OpenROAD flow, and three faults (trap tuned to f0, driver taper swapped, strobe one cycle early) |
| `signoff/trice_drvout.toml` | analog | DRC, LVS and extraction of trice_drvout, and its fall time into the gate of the extracted trice_sw, whose drain is fed from vpa through trice_net |
| `signoff/trice_sw.toml` | analog | DRC, LVS and extraction of trice_sw, its drain charge against the shunt capacitance, and the layout fault |
| `signoff/trice_det.toml` | analog | DRC, LVS and extraction of trice_det, and its difference for a fixed tone |

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | One subcircuit for each analog block, and `trice_core.spice`, which only instantiates them and holds the gate route estimate |
| `layout/` | The klayout.db script that draws the three cells of the core |
| `rtl/` | The sequencer `trice_seq.sv` and its d_cosim shell |
| `benches/` | The ngspice decks and their post scripts |
| `model/` | The behavioural model `trice_model.py`, the network sizing script and the detector curve reader |
| `tools/` | The curve generator, the finger merge of the extracted switch, the crossings record, the model records collector and the datasheet plots |
| `flow/` | The sequencer's OpenROAD flow script, its configuration, SDC and slack read-out |
| `records/` | The configuration of the model's records, outside CI |
| `crossings/` | The configuration of the crossings, outside CI |
| `data/` | The typical detector curve (`tools/make_curve.py`) and the model's records (`tools/model_records.py`), both generated |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `doc/` | The datasheet with its plots, the design review table, the design notes, the crossings record, the layout pictures and, in `doc/attempts/`, one record for each attempt that shows a row out of reach |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |

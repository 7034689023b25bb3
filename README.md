# TRICE

TRICE is a 2.45 GHz cascode Class-E transmit amplifier for a wearable telemetry chip on SKY130.
It puts at least 3 dBm into a 50 ohm antenna from a PA supply (vpa) of 0.9 to 1.2 V, with its
driver, detector and logic on a 1.8 V rail (vdd). A DC test mode bursts the amplifier, reads an
on-chip envelope detector against a matched replica with two StrongARM comparators, and returns
two window bits, so a production tester with no RF instrument can find a dead or detuned PA.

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
a clean clone of commit a982354 (30 minutes on 8 cores, 198 core-minutes for all of CI). The
drawn cells trice_drvout, trice_sw and trice_det are simulated from their extracted netlists
(Magic, capacitance only, the switch's fingers merged), the rest from schematics with junction
areas and estimated wire loads. The status column says "on the schematic" even so, while the
run's `netlists/` folder holds the extracted netlists of the three drawn cells. Both supplies
reach the core through a 1 nH, 0.1 ohm package bond wire. Rows at every corner give the worst
corner. The verdict was `SIGNOFF OPEN`, with pout_0v9 and efficiency open and standing in
`signoff/pending`, and all three planted faults of this configuration caught. The three analog
configurations each ended `SIGNOFF PASS`. The rows from the comparator trip point on are the
project's own.

At typical the PA gives 3.88 dBm and 19.6 % at vpa 0.9 V, 5.54 dBm and 20.3 % at 1.2 V. It meets
3 dBm and 18 % at tt and ff_hot, and misses them at ss_hot and ss_cold, where the cascode,
narrowed to fit the extracted drain charge, limits the current. The behavioural model follows
the transistors within 0.21 dB at every corner and both supplies.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohm at a 0.9 V PA supply | at least 3 | 0.658 | dBm | ss_hot vpa=0.9 | 0.658 | 4.215 | missed on the schematic |
| Overall efficiency, RF out over all DC power including the driver | at least 18 | 11.855 | % | ss_hot vpa=1.2 | 11.855 | 21.423 | missed on the schematic |
| Peak drain-source voltage of the nfet_01v8 switch | at most 1.9 | 1.2804 | V | tt vpa=1.2 | 1.219 | 1.2804 | met on the schematic |
| Second harmonic at the antenna | at most -25 | -31.29 | dBc | ff_hot vpa=1.2 | -37.46 | -31.29 | met on the schematic |
| Total DC power of both supplies | at most 22 | 14.153 | mW | tt vpa=1.0 | 14.153 | 14.153 | met on the schematic |
| Overall efficiency at typical (stretch) | at least 30 | 19.629 | % | tt vpa=0.9 | 19.629 | 20.296 | missed on the schematic (stretch) |
| Output power inferred from the detector through the typical curve, untrimmed, 50 ns after enable; mean and 3 sigma of mismatch | at least -2, at most 2 | -1.1533 | dB | ff_hot vpa=0.9, 3sigma of 20 samples | -1.1533 | 1.0814 | met on the schematic |
| Time from enable until the inferred power stays within 2 dB of the output power | at most 50 | 11.429 | ns | ss_hot vpa=0.9 sample 19 | 5.306 | 11.429 | met on the schematic |
| Wrong window bits over the test sequences of the whole circuit, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong window bits over the test sequences of the whole circuit | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output power of the model against the transistors, magnitude of the difference | at most 0.5 | 0.211 | dB | tt vpa=1.2 | 0.002 | 0.211 | met on the schematic |
| Failed checks of the self-checking sequencer bench | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Violations after routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Setup slack at the slow corner, 5 % derate | at least 0 | 0.3314 | ns | tt | 0.3314 | 0.3314 | met |
| Hold slack at the slow corner, 5 % derate | at least 0 | 0.5805 | ns | tt | 0.5805 | 0.5805 | met |
| Setup slack at the fast corner, 5 % derate | at least 0 | 2.1401 | ns | tt | 2.1401 | 2.1401 | met |
| Hold slack at the fast corner, 5 % derate | at least 0 | 0.2063 | ns | tt | 0.2063 | 0.2063 | met |
| Comparator trip point against its threshold pin, mean and 3 sigma of mismatch | at least -10, at most 10 | -7.8696 | mV | ss_hot, 3sigma of 20 samples | -7.8696 | 7.163 | met on the schematic |
| Comparator trip point with det - det_ref near the low threshold (-1 dBm), mean and 3 sigma of mismatch | at least -10, at most 10 | 7.9263 | mV | ff_hot, 3sigma of 20 samples | -6.7205 | 7.9263 | met on the schematic |
| Comparator trip point with det - det_ref near the high threshold (6.4 dBm), mean and 3 sigma of mismatch | at least -10, at most 10 | 8.2941 | mV | ff_hot, 3sigma of 20 samples | -6.0952 | 8.2941 | met on the schematic |
| Comparator decision from strobe at 10 mV overdrive | at most 2 | 1.0526 | ns | ss_hot | 0.56214 | 1.0526 | met on the schematic |
| Comparator decision with det - det_ref above 0.6 V, the input common-mode headroom | at most 2 | 0.914 | ns | ss_hot | 0.51239 | 0.914 | met on the schematic |
| Detector settling to 95 % of its held difference after the RF burst starts | at most 30 | 14.318 | ns | ss_hot | 9.8199 | 14.318 | met on the schematic |
| Wrong window bits when the output network is detuned and the part must read below | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Drain peak of the nfet_g5v0d10v5 when pa_on falls with the RF clock parked high, against its drain rating | at most 10.5 | 3.3453 | V | ff_hot vpa=1.2 | 2.1086 | 3.3453 | met on the schematic |
| Midpoint peak of the nfet_01v8 when pa_on falls with the RF clock parked high | at most 1.9 | 1.2821 | V | tt vpa=1.2 | 1.2197 | 1.2821 | met on the schematic |
| Output power that the model predicts at typical and a 0.9 V PA supply | at least 3 | 3.8 | dBm | tt vpa=0.9 | 3.8 | 3.8 | met on the schematic |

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
| `make system` | The main job: installs the Python packages, builds the sequencer, draws and extracts the core, and runs the whole circuit at typical (system bench, then the pa bench at vpa 0.9, 1.0 and 1.2 V), printing its figures |
| `make check` | The tests: pytest, then `signoff run` whole on each configuration in `signoff/` |
| `make layout` | Draws trice_drvout, trice_sw and trice_det into `build/layout/` and renews their pictures in `doc/` |
| `make extract` | Extracts trice_sw and merges its finger devices, for the sizing script and the models configuration |
| `make curve` | Renews the typical detector curve `data/detector_curve_tt.csv` from the pa bench on the extracted cells |
| `make crossings` | Runs the crossings outside CI and writes `doc/crossings.rst` |
| `make records` | Sweeps the behavioural model outside CI (vpa 0.45 to 1.8 V at every corner, temperature and vdd at typical), with block runs at each point, into `data/model_records/`, and runs the pa bench at typical for the waveform plot |
| `make datasheet VALUES_RUN=... RECORDS_RUN=... WAVEFORM_RUN=...` | Draws the datasheet's plots and row table into `doc/` from a whole run's `spec/values.csv`, the model's records and the waveform run, each label naming its run |
| `python3 model/size_network.py` | Sizes the output network and checks the extracted switch against the shunt capacitance |

CI runs `.ci/run`, which checks the tools, installs the Python packages, builds everything,
calls `make check` and prints `signoff/pending`.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/trice.toml` | models | Every locked row, on the extracted netlists of the three drawn cells and the schematics of the rest, the behavioural model against the pa bench, the sequencer's testbench, reset test and OpenROAD flow, and three faults (trap tuned to f0, driver taper swapped, strobe one cycle early) |
| `signoff/trice_drvout.toml` | analog | DRC, LVS and extraction of trice_drvout, and its fall time into the switch gate |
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
| `doc/` | The datasheet with its plots, the design review table, the design notes, the crossings record and the layout pictures |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` and the planted faults in `tests/faults/` |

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

The table is `spec/table.md` of `signoff run signoff/trice.toml` on commit 2e9a7c4 (20 minutes
on 8 cores). Every figure is from the schematic (transistors with junction areas and estimated
wire loads), because no block is drawn yet. Rows at every corner give the worst corner. That run
was made before the two rows missed at ss_hot were entered in `signoff/pending`, so its verdict
was `SIGNOFF FAIL`. They are listed there now with every row not built yet. The last five rows
are the project's own.

At typical (same run), the PA gives 4.65 dBm and 22.6 % at vpa 0.9 V, 23.9 % at 1.2 V, takes
14.8 mW in all at 1.0 V, and keeps HD2 at -37.3 dBc and the nfet_01v8's peak drain-source
voltage at 1.32 V (vpa 1.2 V). The detector's error, mean and 3 sigma of 20 mismatch samples,
is -0.43 to +0.41 dB at vpa 0.9 V.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output power into 50 ohm at a 0.9 V PA supply | at least 3 | 1.88 | dBm | ss_hot vpa=0.9 | 1.88 | 4.891 | missed on the schematic |
| Overall efficiency, RF out over all DC power including the driver | at least 18 | 14.741 | % | ss_hot vpa=1.2 | 14.741 | 24.517 | missed on the schematic |
| Peak drain-source voltage of the nfet_01v8 switch | at most 1.9 | 1.3192 | V | tt vpa=1.2 | 1.2572 | 1.3192 | met on the schematic |
| Second harmonic at the antenna | at most -25 | -30.62 | dBc | ss_cold vpa=0.9 | -37.25 | -30.62 | met on the schematic |
| Total DC power of both supplies | at most 22 | 14.849 | mW | tt vpa=1.0 | 14.849 | 14.849 | met on the schematic |
| Overall efficiency at typical (stretch) | at least 30 | 22.587 | % | tt vpa=0.9 | 22.587 | 23.932 | missed on the schematic (stretch) |
| Output power inferred from the detector through the typical curve, untrimmed, 50 ns after enable; mean and 3 sigma of mismatch | at least -2, at most 2 | -1.181 | dB | ff_hot vpa=0.9, 3sigma of 20 samples | -1.181 | 1.0608 | met on the schematic |
| Time from enable until the inferred power stays within 2 dB of the output power | at most 50 | 10.612 | ns | ss_hot vpa=0.9 sample 6 | 4.898 | 10.612 | met on the schematic |
| Wrong window bits over the test sequences of the whole circuit, typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong window bits over the test sequences of the whole circuit | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output power of the model against the transistors, magnitude of the difference | at most 0.5 |  | dB |  |  |  | not measured |
| Failed checks of the self-checking sequencer bench | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Violations after routing | at most 0 |  |  |  |  |  | not measured |
| Setup slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the slow corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Setup slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack at the fast corner, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Comparator trip point against its threshold pin, mean and 3 sigma of mismatch | at least -10, at most 10 | -9.5748 | mV | tt, 3sigma of 20 samples | -9.5748 | 7.4744 | met on the schematic |
| Comparator decision from strobe at 10 mV overdrive | at most 2 | 1.3277 | ns | ss_hot | 0.6433 | 1.3277 | met on the schematic |
| Comparator decision with det - det_ref above 0.6 V, the input common-mode headroom | at most 2 | 0.89408 | ns | ss_hot | 0.5264 | 0.89408 | met on the schematic |
| Detector settling to 95 % of its held difference after the RF burst starts | at most 30 | 13.527 | ns | ss_hot | 9.4086 | 13.527 | met on the schematic |
| Wrong window bits when the output network is detuned and the part must read below | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

## Running it

The project needs the machine's ngspice (with d_cosim and Icarus's ivlng), Icarus Verilog,
the sky130A kit under `$PDK_ROOT`, Python 3 with numpy and pytest, and the sign-off command
`signoff`. `signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make system` | The main job: builds the sequencer and runs the whole circuit at typical (system bench, then the pa bench at vpa 0.9, 1.0 and 1.2 V), printing its figures |
| `make check` | The tests: pytest, then `signoff run signoff/trice.toml` whole |
| `make curve` | Renews the typical detector curve `data/detector_curve_tt.csv` from the pa bench |
| `python3 model/size_network.py` | Sizes the output network and the switch from the Class-E equations and prints its table |

On a fresh machine, `pip install -r requirements.txt` first. CI runs `.ci/run`, which installs
the Python packages, builds everything, calls `make check` and prints `signoff/pending`.

## Layout of the project

| Path | Contents |
|---|---|
| `spice/` | One subcircuit for each analog block, and `trice_core.spice`, which only instantiates them |
| `rtl/` | The sequencer `trice_seq.sv` and its d_cosim shell |
| `benches/` | The ngspice decks and their post scripts |
| `model/` | The network sizing script and the detector curve reader |
| `tools/` | The curve generator |
| `data/` | The typical detector curve, generated by `tools/make_curve.py` |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `doc/` | The design review table and the design notes |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` |

TRICE datasheet
===============

TRICE is the 2.45 GHz transmit power amplifier of a wearable telemetry chip on SKY130. It drives
a 50 ohm antenna from a PA supply (vpa) of 0.9 to 1.2 V, with its driver, detector, comparators
and sequencer on a 1.8 V rail (vdd). On its extracted core it meets the specification's 3 dBm at
vpa 0.9 V and 18 % overall efficiency at the tt corner (27 C, vdd 1.8 V) and at ff_hot, and
misses both at ss and 85 C (0.60 dBm, 11.8 %) and at ss and -40 C (2.71 dBm at 0.9 V, 16.3 % at
1.2 V), where the cascode limits the switch current (the CI run of commit d6a0542). A DC test mode bursts the amplifier,
reads an on-chip envelope detector against a matched replica, and returns two window bits, so a
production tester with no RF instrument can reject a dead PA, and a detuned one at the sign-off
corners.

A tapered CMOS driver switches a cascode of an nfet_01v8 (164 um) under an nfet_g5v0d10v5
(400 um), whose gate sits on vdd and is bypassed by MIM capacitors. The output network is the
parallel-circuit form of Class-E, with a finite DC-feed coil (3.95 nH), a series resonator of
loaded Q 1.2 and an L-match to 50 ohm whose shunt arm traps the second harmonic. At the same load
resistance this form takes a shunt capacitance of 0.685/(ωR), against 0.1836/(ωR) for the classic
shunt-C form. The thick-oxide cascode can therefore be made wide enough for a usable on-resistance
and still sit inside the 536 fF shunt capacitance, with 271 fF of MIM making up the rest. The
coils are lumped with a Q of 10 and lie outside the drawn core.

The detector is a source follower on an 80 fF tap of the antenna, read against an identical
follower whose tap is grounded, so that threshold drift cancels. Two instances of one StrongARM
comparator check det - det_ref against the threshold pins thr_lo and thr_hi.

Pins
----

TRICE is placed as the analog core trice_core and the sequencer trice_seq. These are the pins of
the macro.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - rf_in
     - input
     - vdd
     - RF clock at 2.45 GHz, 0 to vdd, gated by pa_on in the driver
   * - rf_out
     - output
     - vpa
     - Antenna, 50 ohm to vss
   * - vpa
     - supply
     - vpa
     - PA supply, feeds the switch drain through the feed coil
   * - vdd
     - supply
     - vdd
     - 1.8 V rail of the driver, the cascode gate, the detector, the comparators and the sequencer
   * - vss
     - ground
     -
     - Common ground
   * - thr_lo
     - input
     - analog
     - Low threshold, a DC voltage referred to vss
   * - thr_hi
     - input
     - analog
     - High threshold, a DC voltage referred to vss
   * - clk
     - input
     - vdd
     - 100 MHz test clock
   * - rst_n
     - input
     - vdd
     - Asynchronous reset, active low
   * - start
     - input
     - vdd
     - A test begins on its rising edge. start must be high at a rising clk edge (at least one
       10 ns period)
   * - pa_en
     - input
     - vdd
     - Static enable from the tester, passed straight to pa_on
   * - win_lo
     - output
     - vdd
     - Window bit, set when det - det_ref was above thr_lo at the strobe
   * - win_hi
     - output
     - vdd
     - Window bit, set when det - det_ref was above thr_hi at the strobe
   * - done
     - output
     - vdd
     - Rises when a test ends and stays high until the next start

The core and the sequencer are joined by pa_on, stack, strobe, cmp_lo and cmp_hi. The detector
outputs det and det_ref are labelled on metal in trice_det for probing.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - PA supply vpa
     - 0.9 to 1.2 V
   * - Rail vdd
     - 1.8 V within 10 % (1.62 to 1.98 V)
   * - Temperature
     - -40 to 85 C
   * - Load
     - 50 ohm antenna
   * - RF clock at rf_in
     - 2.45 GHz, 0 to vdd, from a 50 ohm source with 40 ps edges, parked low when stopped
   * - Test clock at clk
     - 100 MHz
   * - Threshold pins
     - DC, fed through 1 kohm in every bench
   * - Supply connection
     - Each supply through a 1 nH, 0.1 ohm package bond wire, as simulated

The rows are judged at four corners. Each row sets vpa itself, and the corner's vpa applies only
where a row gives none.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
     - vpa
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - 1.0 V
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - 0.9 V
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
     - 0.9 V
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
     - 1.2 V

At ff_hot the thin-oxide gates see 1.98 V, above the 1.95 V to which the kit's models are stated.
The figures at ff_hot are therefore an extrapolation of the models.

The RF clock must park low. With the clock parked high the switch stays on for as long as pa_on
is high and carries the feed coil's whole DC current, and when pa_on falls that current dumps into
the drain. The rows ``park_drain`` and ``park_mid`` hold the drain and midpoint peaks of that case
to the devices' ratings.

Total DC power reaches 23.5 mW at ff, -40 C, vdd 1.98 V and vpa 1.2 V (a crossing run outside
CI). The specification's 22 mW applies at typical and 1.0 V only, where it holds.

Performance
-----------

In the CI run of commit d6a0542, at typical the PA gives 3.83 dBm and 19.5 % overall efficiency
at vpa 0.9 V, and 5.47 dBm and 20.2 % at 1.2 V. It meets the specification's 3 dBm and 18 % at
tt and ff_hot (4.18 dBm, 18.7 % and 21.3 %). It misses both at ss_hot and ss_cold on the
extracted netlists (0.599 dBm at ss_hot and 2.711 dBm at ss_cold at 0.9 V, 11.841 % at ss_hot and
16.285 % at ss_cold at 1.2 V), where the cascode, narrowed to fit the extracted drain charge,
limits the current: the pair's current at ss and 85 C is 0.36 of the Class-E peak current
(``python3 model/size_network.py`` on commit d345394). Every other row of the specification is
met. The switch peaks at 1.2806 V, HD2 stays at -31.4 dBc or below, the DC power at 1.0 V is
14.058 mW, and the detector, with both comparators' flying capacitors landing on it, reads the
output power within 1.24 dB and settles in 12.2 ns. The 95 % row uses a 1.6 V peak tone. The
weakest part's own output is far smaller and takes longer to reach 95 % (27.8 ns at ss_hot and
vpa 0.9 V, read once outside CI from the record of that pa run in the CI run of commit 0e6e0ad
with the period means of ``benches/pa_post.py``). The stretch efficiency
of 30 % is missed at 19.5 %. The switch's 1.28 V peak falls in the first RF period after pa_on
rises, because the idle midpoint sits at vpa with the gate low. In the settled burst, 30 to
50 ns after enable, the midpoint peaks at 0.85 V (the pa bench at tt and 1.2 V of the same run).

The behavioural model (``model/trice_model.py``) gives the output power within 0.006 to
0.232 dB of the pa bench at the four corners and vpa 0.9 and 1.2 V, with its parameters from
block runs of the extracted switch, the driver and the detector at the same corner. Its headline
parameters and loss terms at vpa 0.9 V, from the same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - On-resistance
     - Gate fall time
     - Conduction
     - Turn-off
     - Turn-on
     - Network
     - Driver
   * - tt
     - 14.8 ohm
     - 53 ps
     - 1.59 mW
     - 0.68 mW
     - 1.63 mW
     - 1.65 mW
     - 3.85 mW
   * - ss_cold
     - 15.1 ohm
     - 65 ps
     - 1.80 mW
     - 0.71 mW
     - 1.49 mW
     - 1.31 mW
     - 2.70 mW
   * - ss_hot
     - 22.4 ohm
     - 67 ps
     - 1.54 mW
     - 0.76 mW
     - 1.44 mW
     - 0.83 mW
     - 2.86 mW
   * - ff_hot
     - 14.6 ohm
     - 49 ps
     - 1.58 mW
     - 0.65 mW
     - 1.68 mW
     - 1.79 mW
     - 5.02 mW

The sequencer meets its testbench and reset test, and the stock OpenROAD flow (sky130hd, 10 ns
clock, 5 % derate) routes it with no violation. The slow figures are the worse of the kit's two
slow libraries at the rail's low voltage: sky130_fd_sc_hd__ss_n40C_1v60 gives 0.2833 ns of setup
and 0.5540 ns of hold slack, and sky130_fd_sc_hd__ss_100C_1v60 0.4387 ns and 0.5853 ns. The fast
corner gives 2.1813 ns and 0.2166 ns (all from the CI run of commit d6a0542).

The reset test (``benches/seq_reset.sv``, row ``logic_reset``) runs two copies of the sequencer,
one with pa_en held low and one with it held high. rst_n is unknown for the first 25 ns, then low
for five clk cycles, released for 30, low again for five and released for 30. Every 3 ns, off the
clock's grid, start, cmp_lo and cmp_hi each take 0, 1 or x while rst_n is not high, and a random
0 or 1 from a fixed seed after release. The six outputs of both copies are read once a
nanosecond from 1 ns after rst_n first falls until the end, and each value that is neither 0 nor
1 is counted. A count of zero stands only if a whole burst (done rising) followed each release;
otherwise the test fails. The self-checking bench (``benches/seq_bench.sv``, row
``logic_bench``) also holds start high through a reset pulse and checks that no burst begins
until start has been seen low.

The table below holds the worst value of each row over its corners and supplies, from
|values_run|. The margin is the distance to the limit, positive inside it, in dB for rows in dBm
and dBc. A place that ends in "3sigma of 20 samples" gives the mean plus or minus three sigma of 20
mismatch samples. The source column says what was simulated:

- extracted: the drawn cells trice_drvout, trice_sw and trice_det from their extracted netlists
  (Magic, capacitance only, the switch's fingers merged), every other cell from its schematic with
  junction areas and estimated wire loads
- schematic: every cell from its schematic
- model: the behavioural model with its parameters from block runs at the same corner
- logic: the sequencer's RTL bench or its OpenROAD flow

.. include:: datasheet_rows.rst

Curves
------

.. figure:: datasheet_pout_vpa.png

   Output power and overall efficiency against vpa at every corner. Behavioural model,
   |records_run|. The shaded band is the specified vpa range.

.. figure:: datasheet_pout_temp_vdd.png

   Output power and overall efficiency at typical process against temperature (vdd 1.8 V) and
   against vdd (27 C), at vpa 0.9 and 1.2 V. Behavioural model, |records_run|.

.. figure:: datasheet_waveforms.png

   Drain (d), switch midpoint (mid) and gate (g) over two RF periods, taken from 30 to 50 ns after
   the enable rises, and the antenna voltage, at typical and vpa 0.9 V. The pa bench on the
   extracted cells, |waveform_run|.

.. figure:: datasheet_detector.png

   det - det_ref against output power at typical, the curve that sets the test thresholds. The
   pa bench on the extracted cells, |curve_run|.

Layout
------

The pictures of the three drawn cells were drawn by ``make layout`` and committed in f2a7c6a.

.. figure:: trice_drvout.png

   trice_drvout, the driver's last inverter, with its pfet and nfet rows side by side.

.. figure:: trice_sw.png

   trice_sw, the nfet_01v8 and nfet_g5v0d10v5 rows with the mid strap between them, and the
   cascode gate's bypass MIMs.

.. figure:: trice_det.png

   trice_det, the detector and replica followers with their hold capacitors and the bias
   follower.

Test mode
---------

A test begins on a rising edge of start. start is synchronised by two flip-flops, so pa_on rises
on the third rising clk edge after start, 20 to 30 ns later. Every later event is counted in clk
cycles from that edge. The synchroniser resets high, so a start that is high while rst_n is low
does not begin a burst when rst_n is released. start must first be seen low at a clock edge. It
must then stay high across a rising clk edge. A shorter pulse can be missed, and done and both
bits then keep the previous test's result.

.. list-table::
   :header-rows: 1

   * - Event
     - Cycle
     - Time after pa_on rises
   * - pa_on rises, the RF burst starts
     - 0
     - 0 ns
   * - stack rises, the comparators' flying capacitors move onto det and det_ref
     - 4
     - 40 ns
   * - strobe rises, both comparators decide
     - 5
     - 50 ns
   * - win_lo and win_hi are latched, stack and strobe fall
     - 6
     - 60 ns
   * - pa_on falls and done rises
     - 12
     - 120 ns

A start edge during a burst is ignored, so a held or bouncing start cannot clear a result. The
next start clears done and both bits. pa_en holds pa_on high by itself, in which case done still
rises at 120 ns. rst_n clears the sequencer at once.

Test program
------------

The tester runs the PA from vpa 0.9 V at every corner, so a part that only just meets the output
power at 0.9 V is judged where it matters. The thresholds are the typical curve's levels at
-1 dBm and 6.4 dBm.

.. list-table::
   :header-rows: 1

   * - Pin
     - Level
     - Output power on the typical curve
   * - thr_lo
     - 0.0635 V
     - -1 dBm
   * - thr_hi
     - 0.2137 V
     - 6.4 dBm

The tester applies vdd, vpa, the RF clock, clk and both thresholds, releases rst_n, raises start,
waits for done and reads the two bits.

.. list-table::
   :header-rows: 1

   * - win_lo
     - win_hi
     - Output power
     - Verdict
   * - 0
     - 0
     - Below -1 dBm
     - Reject, dead (no RF), or detuned at the sign-off corners
   * - 1
     - 0
     - Between -1 and 6.4 dBm
     - Good
   * - 1
     - 1
     - Above 6.4 dBm
     - Reject, too high
   * - 0
     - 1
     - None, because thr_hi lies above thr_lo
     - Reject, the test mode itself is faulty

The low threshold sits between the weakest working part (0.60 dBm at ss_hot) and a part whose
network is detuned by a defect, a kit MIM of 2.9 pF at typical (38 by 38 um) across the drain,
which follows the cap corner (-2.00 dBm at typical; -4.90 dBm at ss_cold, -7.04 dBm at ss_hot
and -0.45 dBm at ff_hot, from the detuned-part bench of the CI run of commit d6a0542). At ff_hot
the detuned part lies above -1 dBm and reads below thr_lo only because the detector reads about
1 dB low there, 5 mV inside the threshold. The detuned part's output overlaps the weakest working
part's over the specified ranges, so no fixed thr_lo rejects it everywhere. At typical process
at -40 C or with vdd 1.98 V, and at -40 C with vdd 1.98 V at tt, ss and ff, it gives -0.77 to
1.71 dBm and reads 10, good (the detuned-part bench at those points, run once outside CI on
commit 0e6e0ad; fs and sf were not run). The window does not tell a dead part from a detuned one, and both are
rejected. Note that a part can read good and still miss the 3 dBm row, as every part at ss_hot
does. The high threshold sits above the strongest part at 0.9 V (4.18 dBm at ff_hot) plus the
detector's 2 dB of untrimmed error at the sign-off corners. At ff, -40 C and vdd 1.98 V the
crossings (``make crossings`` on commit f2a7c6a) give 5.97 dBm at 0.9 V, 0.43 dB below it.

The system bench runs a good part (10), a part above the window (thr_hi dropped below its level,
11) and a dead part (RF clock parked low, 00), in that order, so each window bit rises and falls
once and a latch that keeps an old result gives a window error. The detuned-part bench checks 00
for a network with 2.9 pF across the drain.

Unmet and not run
-----------------

- ``pout_0v9`` misses at ss_hot (0.60 dBm) and ss_cold (2.71 dBm) at vpa 0.9 V on the extracted
  netlists, against 3 dBm (the CI run of commit d6a0542). The cascode, with its gate on the 1.62 V
  rail, carries only 0.36 of the Class-E peak current at ss and 85 C, and the extracted switch's
  drain charge held it to 400 um. Six attempts are recorded in the design notes.
- ``efficiency`` misses at ss_hot (12.71 % at 0.9 V, 11.84 % at 1.2 V) and at ss_cold (16.29 % at
  1.2 V), against 18 %, for the same reason. Three of its attempts show it out of reach on this
  form, and the lock marks it so; the attempts are in ``doc/attempts/``.
- ``efficiency_typical`` reaches 19.5 % against the stretch goal of 30 %. A stretch row gates
  nothing.
- The behavioural model's records (``make records``, outside CI) miss 3 dBm at vpa 0.9 V at
  typical process with vdd 1.62 V (2.26 dBm) and at 85 C (2.95 dBm), and 18 % efficiency with
  vdd 1.62 V (16.8 % at vpa 0.9 V, 15.2 % at 1.2 V) and at 85 C (17.1 %). These points lie
  inside the specified ranges but at no corner of the sign-off run. At typical process, 85 C and
  vdd 1.62 V together the PA misses both by more, with 1.45 dBm and 14.5 % at vpa 0.9 V and
  13.6 % at 1.2 V (the pa bench on the extracted cells, run once outside CI on commit 0e6e0ad). Each follows the cascode's current, which its
  gate on vdd and the temperature set.
- At vdd 1.98 V and vpa 1.2 V (ff at -40 C, ff with high passives, ss at -40 C with vdd 1.98 V)
  the PA gives up to 8.3 dBm and det - det_ref up to 282 mV. This lies above the top of the typical
  curve (6.6 dBm, 221 mV), so the detector error has no value there. These crossings were run once
  outside CI, on commit f2a7c6a, before the comparator's neutralization and top-plate switches
  were enlarged, so their comparator figures are those of the earlier circuit.
- ``pout_0v9`` and ``efficiency`` also miss at two crossings run outside CI, ss with low passives
  (0.65 dBm) and ff at 85 C with vdd 1.62 V (2.17 dBm), with efficiency down to 11.6 %.
- There is no stability or start-up row, because TRICE has no feedback amplifier and no self-biased
  block. The detector bias comes from kit resistors.
- Power control by supply steps and the differential version, the specification's later work,
  are not built yet, and their rows stand in ``signoff/pending``.

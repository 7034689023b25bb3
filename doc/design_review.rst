Design review of the architecture
=================================

The plan was read against the specification by reviewers who had no part in it, working by
hand calculation from the kit's model parameters and the ideal Class-E waveform. A second
reading added cases 20 to 23. Each finding below is either fixed in the plan or explained, and
names the test or run that covers it. Figures in the failing cases are the reviewers' hand
estimates. A measured figure in the other columns names the run that made it. "Pending" in the
last column means that the run exists but its row is not met yet and stands in
``signoff/pending``.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - HD2 of -23 to -26 dBc at every corner with QL 2 to 3 and a plain L-match, because the
       parallel-circuit drain has V2/V1 of about 0.53
     - The L-match's shunt arm is a MIM capacitor in series with a coil resonant at 2f0. QL
       stays near 2. The sizing script reports HD2 at typical and both MIM corners
     - Row ``hd2`` (pa bench, every corner); the script's HD2 table and its tests
   * - 2
     - Pout and efficiency at tt and ss_hot with coils of Q 10: network loss is 40 to 50 %,
       and a match sized to R leaves -19 ohm at the drain
     - The script counts every coil, uses the supply after the feed coil's drop, and sizes the
       match to the resistance after the resonator coil with its reactance cancelled
     - Rows ``pout_0v9`` and ``efficiency``; the known-answer test of the script's loss sum
   * - 3
     - Efficiency at ss_hot: conduction loss in this form is 3.14 Ron/R of Pout, not 1.365 Ron/R
     - Switch budget 1/(1 + 3.14 Ron/R); the nfet_01v8 is sized where its loss equals the
       driver's CV²f
     - Row ``efficiency``; the model's conduction and turn-off loss terms, printed by the
       ``model`` bench at every corner, and ``model_agreement``
   * - 4
     - The switch check passes a 300 um cascode on its small-signal Coss while its charge from 0
       to the peak exceeds the shunt capacitance's
     - The script sizes on Q(Vpk)/Vpk from 0 to 3.65 vpa, gate low, midpoint free, at ss and ff
     - The script's exit on an oversized switch (test case in ``tests/cases/``)
   * - 5
     - Function at ss_cold: an NMOS follower into an NMOS StrongARM pair needs more than 1.62 V,
       so the pair sits in weak inversion and the latch keeps an old result
     - The comparator's inputs are in strong inversion from det_ref to det_ref + 0.6 V at
       ss_cold
     - Row ``function`` at ss_cold; rows ``cmp_headroom`` and ``cmp_decision`` of the
       comparator bench at every corner
   * - 6
     - Function with fixed thresholds: det_ref moves from about 0.8 V to 1.24 V over corners, so
       a second input pair on one tail misjudges a 3 to 4 dBm PA
     - Each comparator subtracts its ground-referenced threshold pin on MIM flying capacitors.
       The plan stacked one capacitor on det_ref. The built comparator samples a matched pair
       (bottom plates to thr and vss, top plates to a common level) and moves them onto det and
       det_ref, because the single stacked capacitor failed in simulation (see the design notes)
     - Row ``function`` at every corner with the same threshold pins; rows ``cmp_offset``,
       ``cmp_decision`` and ``cmp_headroom``
   * - 7
     - The typical curve over vpa 0.7 to 1.4 V spans 6 dB, and cmp_hi is never 1, so a stuck
       cmp_hi passes
     - Curve over vpa 0.45 to 1.8 V, a reader that fails outside it, and a third system
       sequence with both thresholds below the PA's level. The curve from the extracted cells
       (``make curve`` on commit 95320b0) reaches only 6.6 dBm, so thr_hi sits at 6.4 dBm rather
       than 11 dBm
     - Tests of the curve reader; the three sequences of the system bench
   * - 8
     - Crossings outside CI missed fast and hot at low supply
     - ff, 85 C, 1.62 V added; every crossing runs at vpa 0.9 and 1.2 V
     - ``doc/crossings.rst``, made by ``make crossings``
   * - 9
     - The locked limits file is of kind models, which runs no DRC or LVS
     - Not a fault: each drawn block gets its own configuration of kind analog
     - ``signoff/trice_drvout.toml``, ``trice_sw.toml`` and ``trice_det.toml`` (DRC, LVS,
       extraction and one row each)

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 10
     - A 3 mW driver budget is low for a 40 ps edge into the switch gate
     - Budget 3.5 mW at tt, 4.5 mW at 1.98 V
     - Row ``efficiency`` (the pa bench counts the driver's supply)
   * - 11
     - A clock parked high with pa_on high holds the switch on and the drain flies to 8 to 10 V
       when the enable falls
     - The RF clock parks low, and the datasheet says so
     - Rows ``park_drain`` (10.5 V) and ``park_mid`` (1.9 V) of the park_high bench, every
       corner at vpa 1.2 V. The CI run of commit a982354 gave 3.35 V at ff_hot, because the
       driver turns the switch off gradually and the network damps the coil's dump
   * - 12
     - Peaks taken only in the settled window miss the first cycle and the enable's fall
     - vds_peak_v is taken over the whole run
     - Row ``vds_switch``; the post script's test with a peak outside the window
   * - 13
     - Settling has no margin against the strobe, and only one RF phase at the enable edge is
       simulated
     - A 30 ns settling row of the project's own; the enable edge is stepped across one RF
       period in the crossings
     - Rows ``detector_settle`` and ``det_settle_budget`` (30 ns); the eight enable phases of
       ``doc/crossings.rst``
   * - 14
     - The detector read at one instant hides the hold capacitor's ripple
     - det_error_db is the worse of the least and greatest difference over one RF period
     - Row ``detector_error``; the post script's worst-pick tests in both orders
   * - 15
     - No row samples the comparators' mismatch
     - A comparator bench with 20 mismatch samples and an offset row
     - Row ``cmp_offset`` (20 samples at every corner, mean and 3 sigma within 10 mV), and
       ``cmp_offset_thr_lo`` and ``cmp_offset_thr_hi`` with det - det_ref near each threshold's
       level
   * - 16
     - done rises while the burst is still running
     - done rises when the burst ends
     - System bench (done is read after each burst); ``logic_bench`` checks the cycle of done
   * - 17
     - At ff_hot thin-oxide gates see 1.98 V, above the models' stated 1.95 V
     - The datasheet says so
     - ``doc/datasheet.rst``, operating conditions
   * - 18
     - "Nearly four times the switch capacitance" holds only at equal load resistance
     - The rationale says so
     - ``doc/datasheet.rst``, introduction
   * - 19
     - A planted fault on a row with mismatch samples reruns 160 runs
     - Planted circuit faults aim at rows without samples
     - ``trap_tuned_to_f0`` on ``hd2`` (8 pa runs) and ``drain_plate_on_met1`` on the switch's
       own bench, ``driver_taper_swapped`` on ``model_pout_typical`` (one model run at tt) and
       ``strobe_one_cycle_early`` on the sequencer's bench

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 20
     - At ss and 1.62 V the cascode saturates far below the Class-E peak current of
       3.6·Veff/R, and width cannot cure it because the charge limit and the current need both
       scale with 1/R
     - Held. Simulation confirms it (0.36 at ss and 85 C in the sizing script's table,
       ``python3 model/size_network.py`` on commit d345394). The cascode uses the whole charge
       allowance, the nfet_01v8 is sized wider than the loss balance, and the MIM is sized on
       the swing above the knee. ss_hot still misses 3 dBm and 18 %, and the recorded attempts
       with an analysis in the design notes hold the two rows out of reach on this form. The
       script prints the current ratio at ss and both temperatures
     - Rows ``pout_0v9`` and ``efficiency`` at ss_hot (pending with their best figures)
   * - 21
     - With pa_en high done never rose, and a start held until done restarted the test and
       cleared the bits
     - Fixed. A test starts on a synchronised rising edge of start, which clears done and the
       bits. done rises when the burst ends, whatever pa_en is, and holds with the bits until
       the next start edge
     - System bench, whose first sequence holds start high past done
   * - 22
     - Fixed thresholds at vpa 1.2 V pass a PA that loses 6 dB in a detuned network
     - Fixed. The test program runs the PA from 0.9 V, with thr_lo and thr_hi at the typical
       curve's -1 dBm and 6.4 dBm levels (the curve from the extracted cells, ``make curve`` on
       commit 95320b0, spans -2.0 to 6.6 dBm). A bench with a detuned network, 2.9 pF across
       the drain, must read below
     - Row ``function_detuned`` (bench ``system_detuned``, every corner); the test that holds
       both decks' thresholds to the curve
   * - 23
     - Pout and efficiency, which the specification judges on the extracted circuit, sit in a
       configuration that judges schematics
     - Fixed. Every locked row stays in ``signoff/trice.toml``, which now carries the layout
       of trice_drvout, trice_sw and trice_det, so the pa rows are simulated on their extracted
       netlists. Each drawn cell also has an analog configuration of its own
     - Every pa row; ``signoff/trice_drvout.toml``, ``trice_sw.toml`` and ``trice_det.toml``

Review of the revision for the drawn core, model, logic and faults
------------------------------------------------------------------

One reviewer read the revised plan with the built netlists and benches, by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 24
     - A fault in the cascode bypass can fail no row, because the benches feed vdd and vpa from
       ideal sources, and a slip in a drawn cell patched only in its schematic is seen by LVS
       alone
     - Fixed. The pa, system, system_detuned and park_high benches feed both supplies through
       1 nH and 0.1 ohm. The bond wire then rang with the decoupling, which was mended in the
       circuit (see the design notes). The circuit fault is in a schematic cell (the trap arm
       tuned to f0), and the layout fault is patched in the layout script
     - Every pa row with the bond wires; the faults ``trap_tuned_to_f0`` (fails ``hd2``) and
       ``drain_plate_on_met1`` (fails ``sw_drain_charge``)
   * - 25
     - A model with a min(V/Ron, Isat) switch misses 0.5 dB at ss_hot, where the switch
       conducts near the cascode's knee
     - The model takes the pair's I(Vg, Vd) table, the driver's gate waveform and the drain's
       C(V) from block runs at the corner
     - ``model_agreement`` at every corner and vpa 0.9 and 1.2 V. The pair table alone still
       read 0.7 dB high at tt and 1.0 dB at ss_hot at vpa 1.2 V (the model bench on the
       working tree before commit 0a1655f), so the model also carries the switch's
       midpoint as a node and the PA supply's bond wire and decoupling (see the design notes)
   * - 26
     - The model-moving fault has no item that can fail, because the model tracks the faulted
       netlist
     - A row of the project's own on the model's predicted output power at typical catches it
     - The fault ``driver_taper_swapped``, caught by ``model_pout_typical``
   * - 27
     - The logic bench cannot catch a strobe one cycle early
     - The bench checks the cycle of every control edge, and its comparator model returns x
       unless stack was high for a whole cycle before strobe
     - ``logic_bench`` and the fault ``strobe_one_cycle_early``
   * - 28
     - The reset test fails on the sequencer as built, because pa_on follows pa_en
     - The reset test holds pa_en at a known level and leaves the other inputs unknown.
       Finding 34 changed it to apply x to start and the comparator inputs only while rst_n is
       low, and random known levels after release
     - ``logic_reset``, at both levels of pa_en
   * - 29
     - CI on a 2-core machine has little headroom once every pa run moves onto extracted
       netlists
     - An extracted pa run at ss_hot took 51 s on commit 3d8f730 with Magic's 162 finger
       devices. The models configuration now simulates the same netlist with its parallel
       fingers merged (28 s on commit 4269419). The pa deck's largest step went from 2 to 4 ps,
       which moved the output power by 0.002 dB, the efficiency by 0.004 points and HD2 by
       0.07 dB at tt and vpa 0.9 V (the pa deck of commit 59cc6d3 against a scratch copy at
       2 ps, see the design notes)
     - The table of core-minutes by bench in the design notes
   * - 30
     - Drawing both cells drops the 20 fF gate route between trice_drvout and trice_sw from
       every netlist
     - Fixed. The gate route estimate sits in ``spice/trice_core.spice`` and the drain route
       estimate in ``spice/trice_net.spice`` until a top level is drawn
     - Every pa row on the extracted cells


Review of the built specification
---------------------------------

The landing that built every part of the specification was read as a designer would read it:
the netlists, the benches and their post scripts, the waveforms of a CI run, the model and its
bench, the logic, the flow and the documents, and it was run from a clean clone with an empty
HOME.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 31
     - No bench requires a window bit to fall. The system bench ran 00, 10, 11, the detuned bench
       starts from reset and the comparator's searches start after "det low" only, so a latch
       that keeps an old 1 gives no window error
     - Fixed. The system bench runs 10, 11, 00, the last with the RF clock parked low, so each
       bit rises and falls. The cmp bench clears one comparator to "det low" and the other to
       "det high" in the same runs, with the pin 30 mV either side of its test threshold and the
       tone on, and samples for 30 ns before the stack. Three rows of the project's own hold the
       "det high" figures
     - Rows ``function`` and ``function_typical``; ``cmp_offset``, ``cmp_offset_thr_lo``,
       ``cmp_offset_thr_hi`` and their ``_after_high`` rows, 20 samples at every corner;
       ``tests/test_system_post.py`` (a latch that keeps its 1) and
       ``tests/test_cmp_measure.py`` (a stand-in whose offset shifts after "det high")
   * - 32
     - The pa deck held stack low, so the detector rows never saw the comparators' 2 pF flying
       capacitors land on det and det_ref before the read
     - Fixed. The pa deck drives stack and strobe 40 and 50 ns after the enable through the
       system bench's logic buffer, with the test program's threshold levels, and reads the
       detector over the RF period before the strobe. The typical curve and thresholds were
       renewed from the same deck (design notes)
     - Rows ``detector_error`` and ``detector_settle``; ``tests/test_pa_post.py`` (a step
       after the strobe never reaches the reading)
   * - 33
     - The drvout row loaded trice_drvout with a bare nfet_01v8 and showed 10 ps of margin where
       the part has under 2
     - Fixed. The bench loads it with the extracted trice_sw, the cascode gate on vdd, the gate
       route, trice_net into 50 ohm and both package leads. It then read 70.1 ps at ss_cold
       against the pa run's 71.3 ps, and the driver's last pfet was widened from 14 to 14.4 um
       (design notes). The CI run of commit d6a0542 reads 67.5 ps at ss_cold, 68.2 ps at ss_hot
     - ``drvout_fall`` in ``signoff/trice_drvout.toml``
   * - 34
     - The reset test's zero rested on x-optimism, because start took x after reset. A start
       held high through a reset pulse started a burst with no rising edge
     - Fixed. start, cmp_lo and cmp_hi take 0, 1 or x only while rst_n is low, and random known
       levels from a fixed seed after release. Unknown outputs of two copies (pa_en held low and
       high) are counted once a nanosecond from the first reset to 30 cycles after the second
       release, and a zero stands only if a whole burst followed each release. The start
       synchroniser resets high, so start must be seen low after reset
     - Rows ``logic_reset`` and ``logic_bench`` (a sequence with start held high through
       reset); ``tests/test_seq_reset.py`` (a copy with the burst flag's reset removed counts
       unknowns) and ``tests/test_seq_bench.py`` (a copy with the synchroniser reset low fails)
   * - 35
     - The slow timing corner was ss at 100 C only, but the range reaches -40 C, where the kit's
       ss library at 1.60 V is slower on clock buffers and delay cells
     - Fixed. The flow repairs against the ss libraries at -40 C and 100 C, times both, and the
       slow figures keep the worse with its library named in the log
     - Rows ``logic_setup_slow`` and ``logic_hold_slow``; ``tests/test_seq_flow.py``
   * - 36
     - The model bench's block-run arithmetic had no known-answer test, so a factor of 2 in the
       charge ramp's slope or two swapped network fields would pass
     - Fixed. The arithmetic is in small functions of ``benches/model_bench.py`` (pair charge,
       MIMs and damping resistance, midpoint capacitance, gate period and driver power, detector
       levels and input capacitance, network values), each with a known answer and garbled inputs
     - ``tests/test_model_bench.py``
   * - 37
     - The model's detector figure used the period mean, not the row's worse ripple extreme, and
       was never printed
     - Fixed. The model bench drives trice_det and both comparators with the model's own output
       and the pa deck's stack, strobe and thresholds, reads them with pa_post's functions, and
       prints its det_diff_mv and det_error_db beside the pa deck's
     - The model bench's output at every corner (design notes); ``tests/test_trice_model.py``
   * - 38
     - CI took far longer than its closing figure on a machine of the same kind, and on 2 cores
       of that speed would not finish in 120 minutes
     - Fixed. CI is held within 100 core-minutes on the developers' machine, with the time of one
       extracted pa run at ss_hot beside it: 76.4 core-minutes and 12.4 minutes of wall time in
       the CI run of commit eaf31a1, where that pa run took 14.0 s (28 s on commit cd2c904). Time
       was cut only where a deck simulated what no figure reads (design notes, Run time sections)
     - The table of core-minutes by bench in the design notes; each CI step prints its time and
       ``make minutes`` the minutes by bench
   * - 39
     - The documents disagreed or overclaimed: 3 dBm over the whole supply range, model rows
       labelled as schematic, several figures of the cascode's share, figures with no run
     - Fixed. The README's table has a source column, the headline says where the part meets the
       rows, the cascode's share comes from one run of the sizing script, the detuned part's
       output power is printed by its own bench, and every figure names its run
     - Reading the README, the datasheet and these notes
   * - 40
     - The test of a comparator that never decides passed also when the deck did not run
     - Fixed. The test asserts ngspice's exit code 0, that the detector figures and the test
       power are still printed, and the search's error line
     - ``tests/test_cmp_measure.py``
   * - 46
     - A budget of 120 core-minutes on the developers' machine is about 350 on a machine three
       times slower, and the repairs (both comparator histories, switching comparators in every pa
       run) add to it
     - Fixed. 76.4 core-minutes in the CI run of commit eaf31a1, against 209 for commit cd2c904,
       with both histories from the same runs, not doubled runs
     - The table of core-minutes by bench in the design notes
   * - 41
     - The drain-charge check is made at 3.65 vpa, while the part swings from about 0.3 to 2.0 V
       at 0.9 V, where the drain sees more than the check counts
     - Open. To be reported beside the check with the MIM tried lower at ss_hot, in the seventh
       attempt at ``pout_0v9``
     - Not yet covered; to be the sizing script's report and that attempt's runs
   * - 42
     - The typical curve ends at 6.6 dBm, and fast or cold parts at vpa 1.2 V give up to 8.3 dBm,
       so ``detector_error`` has no value there
     - Open. The curve is to be extended with a tone into the detector alone, checked against the
       PA curve where they overlap
     - Not yet covered; listed in ``signoff/pending`` under the crossings
   * - 43
     - The crossings ran on commit f2a7c6a, before the comparator changes
     - Open. The crossings are to be rerun on the present circuit with every missing figure listed
     - Not yet covered; ``doc/crossings.rst`` and ``signoff/pending`` still hold the run of commit
       f2a7c6a
   * - 44
     - Scaling the whole RF path up for more output power lowers the L-match's Q, and with it the
       trap's rejection of the second harmonic, so HD2 fails well before the DC budget is used
     - Open. The scale is to be chosen by the sizing script's HD2 check at both MIM corners and at
       the ff_hot_low_vdd crossing, with at least 2 dB inside the row
     - Not yet covered; to be ``hd2`` at every corner and the crossings
   * - 45
     - The test program does not follow the output power's scale: the detuned part would rise
       above thr_lo, the curve's bottom above thr_lo, and the comparator bench's tones would leave
       the thresholds. At ff_hot the detuned part already lies above -1 dBm and reads below thr_lo
       with 5 mV to spare (design notes, Detuned part near the low threshold at ff_hot)
     - Open. The defect, the curve's sweep, the thresholds and the comparator bench's tones are to
       follow the scale
     - Not yet covered; to be ``function_detuned``, the ``cmp_offset`` rows and
       ``tests/test_test_program.py``
   * - 47
     - The follower reads the peak, so the PA's second harmonic moves its reading, and a curve
       taken with a pure tone cannot agree with the PA's curve within 0.1 dB
     - Open. The tone that extends the curve is to carry the PA's second harmonic at the pa deck's
       amplitude and phase, with the pa deck's stack, strobe and threshold settings
     - Not yet covered; to be the extended curve's overlap check
   * -
     - The documents claimed 18 % efficiency at typical at any vdd and temperature, a detuned
       screen everywhere, the 95 % settling for the part's own output, and any start pulse seen
     - Fixed. Each statement names where it holds
     - Reading the documents

Review of the plan for power control and the differential version
-------------------------------------------------------------------

The plan for the specification's later work, supply-stepped power control and the differential
version, was read against the built netlists, benches, sizing script and sequencer by hand and by a
linear calculation of one half's network, with no circuit simulation. Neither part is built yet,
so every finding below is open and stands in ``signoff/pending`` with the part it belongs to.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 48
     - Thresholds 4 dB outside the good parts at every level would move level 2's thr_lo to about
       -3.4 dBm, where the detuned part reads in window
     - Open. Level 2 keeps the present test program. Levels 0, 1 and 3 screen a dead PA and a
       gross excess only, and the datasheet is to say so
     - Not yet covered; to be ``function_detuned`` at level 2, ``pctl_function`` and the
       threshold tests
   * - 49
     - Level 3's thr_hi (about 11 dBm) lies above a curve that stops at 10 dBm
     - Open. The tone part of the curve is to reach above it
     - Not yet covered; to be the threshold tests against the typical curve
   * - 50
     - A pytest that compares the level deck's figures with the pa deck's would run before
       signoff and judge what the command checks
     - Open. The level deck is to burst at level 2 before and after the other levels and print
       the difference as a figure
     - Not yet covered; to be ``pctl_repeat`` at every corner
   * - 51
     - In the differential version a detector on out_p alone reads a dead n half in window
     - Open. A trice_det and a comparator pair on each side, and a dead-half sequence that must
       read out of window
     - Not yet covered; to be ``diff_function``
   * - 52
     - A vpa sweep from 0.3 V reaches only about -5.5 dBm at tt, above level 0's thr_lo
     - Open. The tone is to cover the bottom of the curve, or the sweep is to start lower
     - Not yet covered; to be the threshold tests
   * - 53
     - At level 0's thr_lo the comparators' 3-sigma offset is worth about 2 dB, and no offset
       search runs there
     - Open. Level 0's thr_lo is to join the offset searches, and its threshold is to allow for
       the offset in dB
     - Not yet covered; to be the ``cmp_offset`` rows
   * - 54
     - Power control adds 16 to 18 core-minutes, and a slow extracted comparator would take CI
       past its limit
     - Open. One extracted-comparator pa run at ss_hot is to be timed first
     - Not yet covered; to be the table of core-minutes by bench
   * - 55
     - A dead n half lifts out_p past thr_hi, and a balance gate on the low bit alone reads 01
     - Open. Both window bits are to be gated by the two balance comparators
     - Not yet covered; to be ``diff_function``'s dead-half sequences
   * - 56
     - Without each half's trap, a balun open to common mode leaves about -10 dBc of 2f0 on
       out_p and out_n, which moves the detector by up to 3 dB
     - Open. Each half keeps its trap arm, and the deck states the balun's common-mode path
       and prints the common-mode 2f0
     - Not yet covered; to be ``diff_hd2`` and ``diff_detector``
   * - 57
     - Scaled halves reach about 2.1 dBm and 12 % at ss_hot, and 3 dBm would need about 24 mW
       at 1.0 V and typical
     - Open. Both rows are to stand in ``signoff/pending`` from the start with this bound
     - Not yet covered; ``signoff/pending``
   * - 58
     - No sequence lets a balance comparator decide a window bit on its own, so a stuck one
       passes
     - Open. A dead-p-half sequence, an in-window sequence after each half case, and each
       comparator's decisions counted
     - Not yet covered; to be ``diff_function``
   * - 59
     - The differential benches add about 50 core-minutes, and 20 settle samples at every corner
       50 more
     - Open. 160 core-minutes with the differential version, and one differential pa run at
       ss_hot timed first
     - Not yet covered; to be the table of core-minutes by bench
   * - 60
     - The balance comparators decide 0.1 to 0.3 V above the others, where no offset search
       runs, and thr_bal leaves out their offset
     - Open. One offset search at that level, included in thr_bal
     - Not yet covered; to be the comparator bench
   * - 61
     - Mismatch samples at tt alone would hide the 0.3 dB that samples add at ff_hot
     - Open. ``diff_detector`` takes 20 samples at tt and ff_hot
     - Not yet covered; to be ``diff_detector``
   * - 62
     - A balun primary with no common-mode return leaves out_p and out_n with no DC path
     - Open. The bench's balun states its common-mode path
     - Not yet covered; to be the differential pa deck's runs

TRICE whole circuit with the test-mode sequencer, three test sequences
.include $ROOT/spice/trice_core.spice
.include $ROOT/benches/test_sequencer.spice

* TEST PROGRAM
* The test runs the PA from 0.9 V whatever the corner, so a part that only just meets the
* specification's power at 0.9 V is judged where it matters. Thresholds are the typical
* curve's detector differences at thr_lo_dbm and thr_hi_dbm, and a test holds them to the curve.
.param vpa_test=0.9
.param thr_lo_dbm=-1
.param thr_hi_dbm=6.4

.param thr_lo_v=0.0635
.param thr_hi_v=0.2137
.param trf=408.163p

* SUPPLIES AND PACKAGE BOND WIRES
vvdd vdd_s 0 {vdd}
lvdd vdd_s vdd_l 1n
rvdd vdd_l vdd 0.1
vvpa vpa_s 0 {vpa_test}
lvpa vpa_s vpa_l 1n
rvpa vpa_l vpa 0.1
vvss vss 0 0

* TESTER SIGNALS
* Sequence 1 runs with the test thresholds and holds start high past done, sequence 2 drops thr_hi
* below the PA's level, and sequence 3 runs with the RF clock parked low, as for a dead PA. Each
* window bit then rises and falls once. Reset is released between clock edges, and start is low
* at the first edge after it, as the synchroniser requires.
* The RF clock runs from 6 ns before each of the first two bursts until just after its strobe,
* because nothing after a decision is read, and stays parked low for the third.
vclk clk_s 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 11n 0 11.2n {vdd})
rrst rst_s rst_n 50
vstart start_s 0 pwl(0 0 20n 0 20.2n {vdd} 180n {vdd} 180.2n 0 190n 0 190.2n {vdd} 210n {vdd} 210.2n 0
+ 340n 0 340.2n {vdd} 360n {vdd} 360.2n 0)
rstart start_s start 50
vpaen pa_en 0 0
vrf1 rf_a 0 pulse(0 {vdd} 40n 40p 40p {trf/2-40p} {trf} 147)
vrf2 rf_s rf_a pulse(0 {vdd} 210n 40p 40p {trf/2-40p} {trf} 147)
rrf rf_s rf_in 50
vthrlo thr_lo_s 0 {thr_lo_v}
rthrlo thr_lo_s thr_lo 1k
vthrhi thr_hi_s 0 pwl(0 {thr_hi_v} 190n {thr_hi_v} 191n {thr_lo_v} 300n {thr_lo_v} 301n {thr_hi_v})
rthrhi thr_hi_s thr_hi 1k

* SEQUENCER
xseq clk rst_n start pa_en cmp_lo cmp_hi pa_on stack strobe win_lo win_hi done vdd vss test_sequencer

* TRICE
x1 rf_in pa_on thr_lo thr_hi stack strobe rf_out det det_ref cmp_lo cmp_hi vpa vdd vss trice_core
rant rf_out 0 50

.control
set num_threads=1
save v(vdd_s) v(done) v(win_lo) v(win_hi)
tran 1n 505n 0 20p
let vdd_v = v(vdd_s)
let done = v(done)
let win_lo = v(win_lo)
let win_hi = v(win_hi)
set wr_singlescale
set wr_vecnames
linearize vdd_v done win_lo win_hi
wrdata system.txt vdd_v done win_lo win_hi
.endc
.end

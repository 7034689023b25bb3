TRICE test mode on a part whose output network is detuned, one test sequence
.include $ROOT/spice/trice_core.spice
.include $ROOT/benches/test_sequencer.spice

* TEST PROGRAM
* The same program as the system bench: PA at 0.9 V, thresholds at the typical curve's levels.
.param vpa_test=0.9
.param thr_lo_dbm=-1
.param thr_hi_dbm=6.4
.param thr_lo_v=0.0635
.param thr_hi_v=0.2137
.param trf=408.163p

* DETUNED PART
* A defect puts 2.9 pF across the drain, several times the shunt capacitance, so the network is
* detuned and the output power falls. The part must read below the window.
.subckt trice_net_detuned d vpa out vss
xnet d vpa out vss trice_net
xdefect d vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
.ends trice_net_detuned

.subckt trice_core_detuned rf_in pa_on thr_lo thr_hi stack strobe rf_out det det_ref cmp_lo cmp_hi vpa vdd vss
xdrv rf_in pa_on pre vdd vss trice_drv
xdrvout pre g vdd vss trice_drvout
xsw d g vdd vss trice_sw
cwg g vss 20f
xnet d vpa rf_out vss trice_net_detuned
xdet rf_out det det_ref vdd vss trice_det
xcmp_lo det det_ref thr_lo stack strobe cmp_lo vdd vss trice_cmp
xcmp_hi det det_ref thr_hi stack strobe cmp_hi vdd vss trice_cmp
.ends trice_core_detuned

* SUPPLIES AND PACKAGE BOND WIRES
vvdd vdd_s 0 {vdd}
lvdd vdd_s vdd_l 1n
rvdd vdd_l vdd 0.1
vvpa vpa_s 0 {vpa_test}
lvpa vpa_s vpa_l 1n
rvpa vpa_l vpa 0.1
vvss vss 0 0

* TESTER SIGNALS
vclk clk_s 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 11n 0 11.2n {vdd})
rrst rst_s rst_n 50
vstart start_s 0 pwl(0 0 20n 0 20.2n {vdd} 40n {vdd} 40.2n 0)
rstart start_s start 50
vpaen pa_en 0 0
* The RF clock runs from 6 ns before the burst until just after its strobe, because nothing
* after the decision is read.
vrf rf_s 0 pulse(0 {vdd} 40n 40p 40p {trf/2-40p} {trf} 147)
rrf rf_s rf_in 50
vthrlo thr_lo_s 0 {thr_lo_v}
rthrlo thr_lo_s thr_lo 1k
vthrhi thr_hi_s 0 {thr_hi_v}
rthrhi thr_hi_s thr_hi 1k

* SEQUENCER
xseq clk rst_n start pa_en cmp_lo cmp_hi pa_on stack strobe win_lo win_hi done vdd vss test_sequencer

* TRICE
x1 rf_in pa_on thr_lo thr_hi stack strobe rf_out det det_ref cmp_lo cmp_hi vpa vdd vss trice_core_detuned
rant rf_out 0 50

.control
set num_threads=1
save v(vdd_s) v(done) v(win_lo) v(win_hi) v(det) v(det_ref) v(pa_on) v(rf_out)
tran 1n 190n 0 8p
let vdd_v = v(vdd_s)
let done = v(done)
let win_lo = v(win_lo)
let win_hi = v(win_hi)
let pa_on = v(pa_on)
let rf_out = v(rf_out)
let difference = v(det) - v(det_ref)
meas tran held avg difference from=94.5n to=94.908n
let det_diff_mv = held*1e3
echo "det_diff_mv = $&det_diff_mv"
* The record keeps the simulator's own time points, because rf_out needs them for its fundamental.
set wr_singlescale
set wr_vecnames
wrdata system.txt vdd_v done win_lo win_hi pa_on rf_out
.endc
.end

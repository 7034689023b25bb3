TRICE output stage, detector and both comparators through one enable burst
.include $ROOT/spice/trice_core.spice

.param trf=408.163p
.param t_en={0.1n+0.8*trf} $ 0.8 of a period after the first clock edge
.param en_delay=0 $ moves the enable edge against the clock phase

* TEST PROGRAM THRESHOLDS
* The comparators' flying capacitors charge to the threshold pins before they land on det and
* det_ref, so the pins carry the test program's levels, held to the typical curve.
.param thr_lo_dbm=-1
.param thr_hi_dbm=6.4
.param thr_lo_v=0.0635
.param thr_hi_v=0.2137

* SUPPLIES AND PACKAGE BOND WIRES
vvdd vdd_s 0 {vdd}
lvdd vdd_s vdd_l 1n
rvdd vdd_l vdd 0.1
vvpa vpa_s 0 {vpa}
lvpa vpa_s vpa_l 1n
rvpa vpa_l vpa 0.1

* RF CLOCK AND ENABLE
* The clock runs throughout and rests low between pulses, so the switch is off whenever pa_on is low.
vrf rf_s 0 pulse(0 {vdd} 0.1n 40p 40p {trf/2-40p} {trf})
rrf rf_s rf_in 50
ven en_s 0 pwl(0 0 {t_en+en_delay} 0 {t_en+0.1n+en_delay} {vdd} {t_en+51n+en_delay} {vdd}
+ {t_en+51.1n+en_delay} 0)
ren en_s pa_on 1k

* COMPARATOR CONTROL
* Stack and strobe rise 40 and 50 ns after the enable, as the sequencer drives them, through the
* same logic buffer as in the system bench. The detector is read over the period before the
* strobe, so the burst ends 1 ns after it.
vstack stack_s 0 pwl(0 0 {t_en+40n+en_delay} 0 {t_en+40.1n+en_delay} {vdd})
xbuf_stack stack_s 0 0 vdd vdd stack sky130_fd_sc_hd__buf_2
vstrobe strobe_s 0 pwl(0 0 {t_en+50n+en_delay} 0 {t_en+50.1n+en_delay} {vdd})
xbuf_strobe strobe_s 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* THRESHOLD PINS
vthrlo thr_lo_s 0 {thr_lo_v}
rthrlo thr_lo_s thr_lo 1k
vthrhi thr_hi_s 0 {thr_hi_v}
rthrhi thr_hi_s thr_hi 1k

* TRICE AND ANTENNA
x1 rf_in pa_on thr_lo thr_hi stack strobe rf_out det det_ref cmp_lo cmp_hi vpa vdd 0 trice_core
rant rf_out 0 50

* TIME STEP
* The mismatch samples feed only the detector rows, whose figures an 8 ps step moves by under
* 1 mV. The nominal runs give every other row, and HD2 needs the finer step.
.csparam step_max={MC_MM_SWITCH > 0 ? 8e-12 : 5e-12}

.control
set num_threads=1
save v(pa_on) v(rf_out) v(x1.xsw.mid) v(x1.d) v(x1.g) v(vpa_s) v(vdd_s) v(vdd) v(det) v(det_ref) i(vvpa) i(vvdd)
tran $&step_max 53n 0 $&step_max
let pa_on = v(pa_on)
let rf_out = v(rf_out)
let mid = v(x1.xsw.mid)
let vpa_v = v(vpa_s)
let ipa = -i(vvpa)
let vdd_v = v(vdd_s)
let idd = -i(vvdd)
let det = v(det)
let det_ref = v(det_ref)
let d = v(x1.d)
let g = v(x1.g)
set wr_singlescale
set wr_vecnames
wrdata pa.txt pa_on rf_out mid vpa_v ipa vdd_v idd det det_ref d g
.endc
.end

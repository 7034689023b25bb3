made-up deck in the form of the pa bench, for the deck readers
.param trf=408.163p
.param t_en={1n+2.8*trf}
.param en_delay=0
.param thr_lo_v=0.06
.param thr_hi_v=0.21
vvdd vdd_s 0 {vdd}
lvdd vdd_s vdd_l 1n
rvdd vdd_l vdd 0.1
vvpa vpa_s 0 {vpa}
lvpa vpa_s vpa_l 1.2n
rvpa vpa_l vpa 0.15 $ package
vrf rf_s 0 pulse(0 {vdd} 1n 40p 40p {trf/2-40p} {trf})
rrf rf_s rf_in 50
ven en_s 0 pwl(0 0 {t_en} 0 {t_en+0.1n} {vdd}
+ {t_en+61n} {vdd} {t_en+61.1n} 0)
ren en_s pa_on 1k
vstack stack_s 0 pwl(0 0 {t_en+40n} 0 {t_en+40.1n} {vdd} {t_en+60n} {vdd}
+ {t_en+60.1n} 0)
xbuf_stack stack_s 0 0 vdd vdd stack sky130_fd_sc_hd__buf_2
vstrobe strobe_s 0 pwl(0 0 {t_en+50n} 0 {t_en+50.1n} {vdd} {t_en+60n} {vdd} {t_en+60.1n} 0)
xbuf_strobe strobe_s 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
vthrlo thr_lo_s 0 {thr_lo_v}
rthrlo thr_lo_s thr_lo 1k
vthrhi thr_hi_s 0 {thr_hi_v}
rthrhi thr_hi_s thr_hi 1k
x1 rf_in pa_on thr_lo thr_hi stack strobe rf_out det det_ref cmp_lo cmp_hi vpa vdd 0 trice_core
rant rf_out 0 47
.control
set num_threads=1
tran 8p 66n 0 8p
let det = v(det)
wrdata pa.txt det
.endc
.end

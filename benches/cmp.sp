TRICE detector and comparator bench, offset, decision time, headroom and settling

* The first run drives the antenna node with a 2.45 GHz burst from 5 ns, at 1.6 V peak so that
* det - det_ref passes 0.6 V at every corner, and strobes 50 ns after the burst starts as the
* sequencer does. The next runs search the trip point of both comparators at once, with the RF
* off and then with a tone that holds det - det_ref near each threshold's level. xcmp_a is
* cleared to "det low" before every decision and xcmp_b to "det high", so each search gives the
* offset after both earlier decisions.
.param amp=1.6
.param thr_a=0.55
.param thr_b=0.06
.param t_stack=45n

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* ANTENNA NODE
* vtone is the tone's envelope, which the searches alter between runs. It steps where the carrier
* crosses zero.
vtone tone 0 pwl(0 0 5n 0 5.001n {2*amp})
brf rf_s 0 v=v(tone)*sin(2*pi*2.45g*(time - 5n))
rrf rf_s rf 50
rantenna rf 0 50

* DETECTOR AND COMPARATORS
xdet rf det det_ref vdd vss trice_det
xcmp_a det det_ref thr_a stack strobe q_a vdd vss trice_cmp
xcmp_b det det_ref thr_b stack strobe q_b vdd vss trice_cmp

* TESTER SIGNALS
* A first stack and strobe before the burst clear q_a with thr_a 30 mV above its test value and
* q_b with thr_b 30 mV below ground, so q_a starts low and q_b high.
vthr_a thr_a_s 0 pwl(0 {thr_a+0.03} 6.2n {thr_a+0.03} 6.3n {thr_a})
rthr_a thr_a_s thr_a 1k
vthr_b thr_b_s 0 pwl(0 -0.03 6.2n -0.03 6.3n {thr_b})
rthr_b thr_b_s thr_b 1k
vstack stack_s 0 pwl(0 0 0.5n 0 0.6n {vdd} 6n {vdd} 6.1n 0 {t_stack} 0 {t_stack+100p} {vdd})
rstack stack_s stack 500
vstrobe strobe_s 0 pwl(0 0 3.5n 0 3.6n {vdd} 6n {vdd} 6.1n 0 {t_stack+10n} 0 {t_stack+10.1n} {vdd})
rstrobe strobe_s strobe 500

.include $ROOT/benches/cmp_measure.spice
.end

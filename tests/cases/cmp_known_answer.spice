* det settles as a single pole from the tone's start and carries a ripple. Each stand-in
* comparator holds det - det_ref - thr when the strobe rises and decides on it, with an offset
* that grows with the input level and shifts by lean after a "det high" decision, and a delay that
* falls with overdrive. Every figure of the measurement then has a closed form.
.options method=gear
.param amp=1.6
.param thr_a=0.55
.param thr_b=0.06
.param t_stack=45n
.param gain=0.4
.param tau=3n
.param ripple=0.1m
.param offset_a=3.7m
.param offset_b=-1.3m
.param slope=0.02
.param lean=2.4m
.param share=0
.param delay0=0.3n
.param delay_k=1p
.param decides=1

* SUPPLY
vvdd vdd 0 1.8
rsupply vdd 0 18k

* TONE AND DETECTOR
* share moves det with both threshold pins, as the flying capacitors' bottom plates do. The
* comparators see det without its ripple, as the stack switches filter it.
vtone tone 0 pwl(0 0 5n 0 5.001n {2*amp})
bpeak peak 0 v=gain*v(tone)/2
rpole peak follower {tau/1p}
cpole follower 0 1p
bref det_ref 0 v=0.5
bfiltered filtered 0 v=0.5 + v(follower) + share*(v(thr_a) + v(thr_b))
bdet det 0 v=v(filtered) + ripple*v(tone)/2*sin(2*pi*2.45g*time)

* TESTER SIGNALS
vthr_a thr_a 0 pwl(0 {thr_a+0.03} 6.2n {thr_a+0.03} 6.3n {thr_a})
vthr_b thr_b 0 pwl(0 -0.03 6.2n -0.03 6.3n {thr_b})
vstack stack 0 pwl(0 0 0.5n 0 0.6n 1.8 6n 1.8 6.1n 0 {t_stack} 0 {t_stack+100p} 1.8)
vstrobe strobe 0 pwl(0 0 3.5n 0 3.6n 1.8 6n 1.8 6.1n 0 {t_stack+10n} 0 {t_stack+10.1n} 1.8)

* STROBE TIMER
* ramp counts nanoseconds as volts from the strobe's rising edge.
bramp 0 ramp i=(v(strobe) > 0.9) ? 1m : -10m*v(ramp)
cramp ramp 0 1p
rramp ramp 0 1t

* STAND-IN COMPARATORS
.subckt stand_in det det_ref thr strobe ramp q offset=0
* held tracks the overdrive while the strobe is low. q moves from the previous decision to the new
* one when ramp passes the delay, holds while the strobe is low, and previous follows it then.
bdrive drive 0 v=v(det) - v(det_ref) - v(thr) - offset - slope*(v(det) - v(det_ref)) - lean*(v(previous) > 0.9)
bheld 0 held i=(v(strobe) < 0.9) ? 1*(v(drive) - v(held)) : 0
cheld held 0 1p
rheld held 0 1t
bnext next 0 v=v(previous) + (1.8*(v(held) > 0) - v(previous))*decides
+ *min(max((v(ramp) - (delay0 + delay_k/max(abs(v(held)), 1m))*1e9)/0.02 + 0.5, 0), 1)
bq 0 q i=(v(strobe) > 0.9) ? 1*(v(next) - v(q)) : 0
cq q 0 1p
rq q 0 1t
bprevious 0 previous i=(v(strobe) < 0.9) ? 1*(v(q) - v(previous)) : 0
cprevious previous 0 1p
rprevious previous 0 1t
.ends stand_in

xcmp_a filtered det_ref thr_a strobe ramp q_a stand_in offset={offset_a}
xcmp_b filtered det_ref thr_b strobe ramp q_b stand_in offset={offset_b}

TRICE detector and comparator bench, offset, decision time, headroom and settling

* The first run drives the antenna node with a 2.45 GHz burst from 5 ns, at 1.6 V peak so that
* det - det_ref passes 0.6 V at every corner, and strobes 50 ns after the burst starts as the
* sequencer does. The other runs keep the RF off, where det equals det_ref but for the follower
* pair's mismatch, and search thr_a for the trip point, because a run without RF takes about a
* second. Note that the offset with det - det_ref near 0.5 V differs from the one found near zero
* by a few mV (scratch searches, up to 3.2 mV at ff_hot).
.param amp=1.6
.param thr_a=0.55
.param thr_b=0.06
.param t_stack=45n

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* ANTENNA NODE
vrf rf_s 0 sin(0 {2*amp} 2.45g 5n)
rrf rf_s rf 50
rantenna rf 0 50

* DETECTOR AND COMPARATORS
* xcmp_b stands for the second comparator of the core and loads det and det_ref as it does.
xdet rf det det_ref vdd vss trice_det
xcmp_a det det_ref thr_a stack strobe q_a vdd vss trice_cmp
xcmp_b det det_ref thr_b stack strobe q_b vdd vss trice_cmp

* TESTER SIGNALS
* A first stack and strobe before the burst clear q_a with thr_a 30 mV above its test value, so
* the decision under test is a rising edge.
vthr_a thr_a_s 0 pwl(0 {thr_a+0.03} 6.2n {thr_a+0.03} 6.3n {thr_a})
rthr_a thr_a_s thr_a 1k
vthr_b thr_b_s 0 {thr_b}
rthr_b thr_b_s thr_b 1k
vstack stack_s 0 pwl(0 0 0.5n 0 0.6n {vdd} 6n {vdd} 6.1n 0 {t_stack} 0 {t_stack+100p} {vdd})
rstack stack_s stack 500
vstrobe strobe_s 0 pwl(0 0 3.5n 0 3.6n {vdd} 6n {vdd} 6.1n 0 {t_stack+10n} 0 {t_stack+10.1n} {vdd})
rstrobe strobe_s strobe 500

.control
set num_threads=1
save v(det) v(det_ref) v(q_a) v(strobe) v(vdd) i(vvdd)

* Vectors that outlive a run are kept in the const plot.
setplot const
let half = 0
let low = -0.04
let high = 0.04
let step = 0

* BURST RUN
tran 10p 57.5n 0 10p
let const.half = v(vdd)[0]/2
let difference = v(det) - v(det_ref)
meas tran held avg difference from=44.592n to=45n
let band = 0.95*held
meas tran settled when difference=$&band cross=last from=5n to=45n
meas tran level avg difference from=54.592n to=55n
meas tran lowest min difference from=54.592n to=55n
meas tran highest max difference from=54.592n to=55n
meas tran reference avg v(det_ref) from=54.592n to=55n
meas tran headroom trig v(strobe) val=$&half td=10n rise=1 targ v(q_a) val=$&half td=10n rise=1
let det_settle_ns = (settled - 5e-9)*1e9
let det_diff_mv = level*1e3
let det_ripple_mv = (highest - lowest)*1e3
let cmp_headroom_ns = headroom*1e9
echo "det_settle_ns = $&det_settle_ns"
echo "det_diff_mv = $&det_diff_mv"
echo "det_ripple_mv = $&det_ripple_mv"
echo "det_ref_v = $&reference"
echo "cmp_headroom_ns = $&cmp_headroom_ns"

* OFFSET SEARCH
* q_a high means det - det_ref is above thr_a plus the offset, so the trip lies above thr_a.
alterparam amp=0
alterparam t_stack=40n
while step < 8
  let middle = (low + high)/2
  alterparam thr_a=$&middle
  reset
  tran 20p 52.5n 0 50p
  meas tran decided find v(q_a) at=52.4n
  if decided > half
    let const.low = (low + high)/2
  else
    let const.high = (low + high)/2
  end
  let const.step = step + 1
end
let trip = (low + high)/2
meas tran quiet avg v(det) from=39n to=40n
meas tran quiet_ref avg v(det_ref) from=39n to=40n
meas tran supply avg i(vvdd) from=30n to=39n
let cmp_offset_mv = (quiet - quiet_ref - trip)*1e3
let test_power_uw = -supply*v(vdd)[0]*1e6
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "test_power_uw = $&test_power_uw"

* DECISION TIME
* 10 mV of overdrive from the trip point just found
let overdriven = trip - 0.01
alterparam thr_a=$&overdriven
reset
tran 20p 52.5n 0 50p
meas tran decision trig v(strobe) val=$&half td=10n rise=1 targ v(q_a) val=$&half td=10n rise=1
let cmp_decision_ns = decision*1e9
echo "cmp_decision_ns = $&cmp_decision_ns"
.endc
.end

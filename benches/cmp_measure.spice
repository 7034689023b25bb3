.control
set num_threads=1
* The latches' operating point is metastable. With 20 gmin steps it converges in about 190
* iterations, where the default stepping falls back on source stepping (2800 at ff_hot).
option gminsteps=20
save v(det) v(det_ref) v(thr_a) v(thr_b) v(q_a) v(q_b) v(strobe) v(vdd) i(vvdd)

* Vectors that outlive a run are kept in the const plot.
setplot const
let half = 0
let rail = 0
let burst_level = 0
let tone_index = 0
let estimate = 0
let edge = 0.016
let resolution = 0.5e-3
let tie = 0.1e-3
let step = 0
let wrong_setup = 0
let clearing_a = 0.03
let clearing_b = -0.03
let prior_a = 0
let prior_b = 0
let point_a = 0
let point_b = 0
let threshold_a = 0
let threshold_b = 0
let low_a = 0
let low_b = 0
let high_a = 0
let high_b = 0
let offset_a = 0
let offset_b = 0
let clear_start = 0
let thr_hold = 0
let thr_test = 0
let strobe_start = 0
let read_time = 0
let stop_time = 0

* BURST RUN
tran 10p 57.5n 0 30p
let const.half = v(vdd)[0]/2
let const.rail = v(vdd)[0]
let difference = v(det) - v(det_ref)
meas tran held avg difference from=44.592n to=45n
let band = 0.95*held
meas tran settled when difference=$&band cross=last from=5n to=45n
meas tran level avg difference from=54.592n to=55n
meas tran lowest min difference from=54.592n to=55n
meas tran highest max difference from=54.592n to=55n
meas tran reference avg v(det_ref) from=54.592n to=55n
meas tran headroom trig v(strobe) val=$&half td=10n rise=1 targ v(q_a) val=$&half td=10n rise=1
let const.burst_level = level
let det_settle_ns = (settled - 5e-9)*1e9
let det_diff_mv = level*1e3
let det_ripple_mv = (highest - lowest)*1e3
let cmp_headroom_ns = headroom*1e9
echo "det_settle_ns = $&det_settle_ns"
echo "det_diff_mv = $&det_diff_mv"
echo "det_ripple_mv = $&det_ripple_mv"
echo "det_ref_v = $&reference"
echo "cmp_headroom_ns = $&cmp_headroom_ns"

* OFFSET SEARCHES
* The RF off, then a tone at rf of 0.282 and 0.661 V peak (the typical curve's -1 dBm and
* 6.4 dBm). Each run first clears xcmp_a to "det low" with its pin 30 mV above its test
* threshold and xcmp_b to "det high" with its pin 30 mV below, as a part slightly weaker or
* stronger than this one would leave them. With a tone the clearing strobe waits 13.5 ns for det
* to rise. The flying capacitors then sample for 30 ns, and the stack and strobe follow 10 ns
* apart. At 14 ns of sampling the capacitors still held up to 5 mV of the clearing decision at
* ss_cold, and at 30 ns 0.15 mV, where the part samples for at least 40 ns. q is read 2.4 ns
* after the strobe.
*
* The offset is the difference at the strobe less the pin's voltage at the trip point. The
* difference is the mean over the RF period before the strobe, because the stack switches filter
* the ripple that the comparator sees, and the ripple's value at the strobe moved the offset by
* up to 3 mV with the RF phase. It is read in every run, because the flying capacitors' bottom
* plates move det with both thresholds, and each bound is set from that run's own reading.
*
* The search starts at a prior (zero, then the offset that the previous search found), steps
* away from it by 0.45, 0.9, 1.8, 3.6 and 7.2 mV until the trip is bounded, and halves the
* bracket to 0.5 mV. The window is 16 mV, and an offset beyond it reads at its edge.
foreach amplitude 0 0.2818 0.6607

  * TIMING OF THE RUNS
  let tone = 2*$amplitude
  let const.clear_start = 0
  if tone_index > 0
    let const.clear_start = 10e-9
  end
  let stack_low = clear_start + 0.5e-9
  let stack_clear = clear_start + 0.6e-9
  let strobe_low = clear_start + 3.5e-9
  let strobe_clear = clear_start + 3.6e-9
  let clear_end = clear_start + 6e-9
  let sample_start = clear_start + 6.1e-9
  let const.thr_hold = clear_start + 6.2e-9
  let const.thr_test = clear_start + 6.3e-9
  let stack_start = clear_start + 36e-9
  let stack_top = clear_start + 36.1e-9
  let const.strobe_start = clear_start + 46e-9
  let strobe_top = clear_start + 46.1e-9
  let const.read_time = clear_start + 48.4e-9
  let const.stop_time = clear_start + 48.45e-9
  alter @vstack[pwl] = [ 0 0 $&stack_low 0 $&stack_clear $&rail $&clear_end $&rail $&sample_start 0 $&stack_start 0 $&stack_top $&rail ]
  alter @vstrobe[pwl] = [ 0 0 $&strobe_low 0 $&strobe_clear $&rail $&clear_end $&rail $&sample_start 0 $&strobe_start 0 $&strobe_top $&rail ]

  * The tone starts at a zero crossing of the carrier, twelve RF periods before 5 ns.
  alter @vtone[pwl] = [ 0 0 0.102041n 0 0.103041n $&tone ]

  * The first run sits at the level that the burst's difference predicts, by a fit to the nominal
  * runs of the four corners.
  let const.estimate = 0
  if tone_index = 1
    let const.estimate = burst_level*(-0.0015 + 0.1523*burst_level)
  end
  if tone_index = 2
    let const.estimate = burst_level*(0.1883 + 0.2257*burst_level)
  end
  foreach side a b
    let const.low_$side = -edge
    let const.high_$side = edge
  end
  let const.wrong_setup = 0
  let const.step = 0
  while step < 12 & (high_a - low_a > resolution | high_b - low_b > resolution)

    * NEXT THRESHOLDS
    foreach side a b
      let middle = (low_$side + high_$side)/2
      let const.point_$side = prior_$side
      if prior_$side < low_$side + tie
        let reach = 0
        while prior_$side + reach < low_$side + tie
          let reach = 2*reach + 0.45e-3
        end
        let const.point_$side = min(prior_$side + reach, middle)
      end
      if prior_$side > high_$side - tie
        let reach = 0
        while prior_$side - reach > high_$side - tie
          let reach = 2*reach + 0.45e-3
        end
        let const.point_$side = max(prior_$side - reach, middle)
      end
      let const.threshold_$side = estimate - point_$side
      let threshold = threshold_$side
      let clearing = threshold_$side + clearing_$side
      alter @vthr_{$side}[pwl] = [ 0 $&clearing $&thr_hold $&clearing $&thr_test $&threshold ]
    end

    if tone_index = 0
      tran 20p $&stop_time 0 200p
    else
      tran 20p $&stop_time 0 60p
    end

    * BOUNDS FROM THIS RUN
    let difference = v(det) - v(det_ref)
    meas tran strobe_time when v(strobe)=$&half rise=2
    let period_start = strobe_time - 408.163e-12
    meas tran at_strobe avg difference from=$&period_start to=$&strobe_time
    foreach side a b
      meas tran cleared_$side find v(q_$side) at=$&strobe_start
      meas tran decided_$side find v(q_$side) at=$&read_time
      meas tran pin_$side find v(thr_$side) at=$&strobe_time
      let history = abs((cleared_$side gt half) - (clearing_$side lt 0))
      let const.wrong_setup = wrong_setup + (abs(pin_$side - threshold_$side) gt tie) + history*(step gt 0)
      let overdrive = min(max(at_strobe - pin_$side, -edge), edge)
      if history < 0.5
        if decided_$side > half
          let const.high_$side = min(high_$side, overdrive)
        else
          let const.low_$side = max(low_$side, overdrive)
        end
      end
    end
    let const.estimate = at_strobe
    let const.step = step + 1
  end
  let const.offset_a = (low_a + high_a)/2
  let const.offset_b = (low_b + high_b)/2
  let offset_after_low_mv = offset_a*1e3
  let offset_after_high_mv = offset_b*1e3
  let level_mv = estimate*1e3

  * A search in which a clearing strobe left a comparator in the wrong state, or a threshold pin
  * missed its setting, prints no offset. Only the first run may miss its clearing, when the
  * level is not yet known, and its decision is then left out.
  if wrong_setup > 0
    echo "error: $&wrong_setup search decisions followed the wrong earlier decision or missed their threshold"
  else
    if tone_index = 0
      echo "cmp_offset_mv = $&offset_after_low_mv"
      echo "cmp_offset_after_high_mv = $&offset_after_high_mv"
    end
    if tone_index = 1
      echo "cmp_offset_lo_mv = $&offset_after_low_mv"
      echo "cmp_offset_lo_after_high_mv = $&offset_after_high_mv"
      echo "cmp_level_lo_mv = $&level_mv"
    end
    if tone_index = 2
      echo "cmp_offset_hi_mv = $&offset_after_low_mv"
      echo "cmp_offset_hi_after_high_mv = $&offset_after_high_mv"
      echo "cmp_level_hi_mv = $&level_mv"
    end
  end
  let const.prior_a = offset_a
  let const.prior_b = offset_b

  * DECISION TIME
  * 10 mV of overdrive from the trip point near zero, after a "det low" decision
  if tone_index = 0
    let overdriven = estimate - offset_a - 0.01
    let clearing = overdriven + clearing_a
    alter @vthr_a[pwl] = [ 0 $&clearing $&thr_hold $&clearing $&thr_test $&overdriven ]
    tran 20p $&stop_time 0 200p
    meas tran decision trig v(strobe) val=$&half td=10n rise=1 targ v(q_a) val=$&half td=10n rise=1
    meas tran supply avg i(vvdd) from=30n to=35.9n
    let cmp_decision_ns = decision*1e9
    let test_power_uw = -supply*rail*1e6
    echo "cmp_decision_ns = $&cmp_decision_ns"
    echo "test_power_uw = $&test_power_uw"
  end
  let const.tone_index = tone_index + 1
end
.endc

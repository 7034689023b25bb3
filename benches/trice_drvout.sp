TRICE last driver stage into the switch gate, fall and rise times
.include $ROOT/spice/trice_drv.spice
.include $ROOT/spice/trice_net.spice

.param trf=408.163p

* SUPPLIES AND PACKAGE BOND WIRES
* As in the pa deck, so that the driver's damped bank and the cascode bypass work as in the part
vvdd vdd_s 0 {vdd}
lvdd vdd_s vdd_l 1n
rvdd vdd_l vdd 0.1
vvpa vpa_s 0 {vpa}
lvpa vpa_s vpa_l 1n
rvpa vpa_l vpa 0.1

* RF CLOCK
vrf rf_s 0 pulse(0 {vdd} 1n 40p 40p {trf/2-40p} {trf})
rrf rf_s rf_in 50

* DRIVER
xdrv rf_in vdd pre vdd 0 trice_drv
xdut pre g vdd 0 trice_drvout

* SWITCH AND OUTPUT NETWORK
* The load is trice_sw as the models configuration simulates it, extracted with its fingers merged
* (make extract), with the cascode gate on vdd, the gate route estimate of trice_core, and the
* drain fed from vpa through the output network into the antenna.
.include $ROOT/build/extracted/trice_sw_merged.spice
xsw d g vdd 0 trice_sw
cwg g 0 20f
xnet d vpa rf_out 0 trice_net
rantenna rf_out 0 50

.control
set num_threads=1
save v(g) v(vdd_s)
tran 1p 8.4n 0 1p

* EDGES OF CYCLES 13 TO 15
* The supply leads and the output network settle over the first cycles, so the edges are read
* from the thirteenth on, where they repeat within 0.2 ps. Each edge is searched from the clock
* edge that causes it, so a gate that stops short of 10 % in one cycle reads as a long fall and
* never shifts the count of the later edges.
let v90 = 0.9*v(vdd_s)[0]
let v10 = 0.1*v(vdd_s)[0]
let v50 = 0.5*v(vdd_s)[0]
let up13 = 1n + 12*408.163p
let down13 = up13 + 204.082p
let up14 = 1n + 13*408.163p
let down14 = up14 + 204.082p
let up15 = 1n + 14*408.163p
let down15 = up15 + 204.082p
meas tran fall13 trig v(g) val=$&v90 td=$&down13 fall=1 targ v(g) val=$&v10 td=$&down13 fall=1
meas tran fall14 trig v(g) val=$&v90 td=$&down14 fall=1 targ v(g) val=$&v10 td=$&down14 fall=1
meas tran fall15 trig v(g) val=$&v90 td=$&down15 fall=1 targ v(g) val=$&v10 td=$&down15 fall=1
meas tran rise13 trig v(g) val=$&v10 td=$&up13 rise=1 targ v(g) val=$&v90 td=$&up13 rise=1
meas tran rise14 trig v(g) val=$&v10 td=$&up14 rise=1 targ v(g) val=$&v90 td=$&up14 rise=1
meas tran rise15 trig v(g) val=$&v10 td=$&up15 rise=1 targ v(g) val=$&v90 td=$&up15 rise=1
meas tran gate_low min v(g) from=$&up13 to=$&up15
meas tran high13 trig v(g) val=$&v50 td=$&up13 rise=1 targ v(g) val=$&v50 td=$&down13 fall=1
meas tran high14 trig v(g) val=$&v50 td=$&up14 rise=1 targ v(g) val=$&v50 td=$&down14 fall=1
meas tran high15 trig v(g) val=$&v50 td=$&up15 rise=1 targ v(g) val=$&v50 td=$&down15 fall=1

* WORST FALL, WORST RISE, MEAN DUTY
let fall_ps = max(max(fall13, fall14), fall15)*1e12
let rise_ps = max(max(rise13, rise14), rise15)*1e12
let duty_pct = (high13 + high14 + high15)/(3*408.163e-12)*100
echo "fall_ps = $&fall_ps"
echo "rise_ps = $&rise_ps"
echo "duty_pct = $&duty_pct"
echo "gate_low_v = $&gate_low"
.endc
.end

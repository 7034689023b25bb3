.subckt trice_det rf det det_ref vdd vss

* BIAS
* The bias follower copies the detector followers and their source resistors, so det_ref sits at
* the drop across xrsource and the comparators see a low, corner-tracking level. It is resistor fed
* and needs no start-up.
xrfeed vdd bias vss sky130_fd_pr__res_high_po w=0.35 l=114 $ 115 kohm sets the idle current of this branch and of both followers
xmbias bias bias source vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ same as the followers, so det_ref follows the drop across xrsource
xrsource source vss vss sky130_fd_pr__res_high_po w=0.69 l=31 $ same as the follower loads
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF keeps RF leaking through xrgate off the replica's gate

* DETECTOR
xctap rf tap sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 80 fF tap, large against the lower arm so the gate sees most of the antenna swing
xcdivide tap vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ lower arm with the gate capacitance, so the MIM corner moves both arms
xrgate bias tap vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 50 kohm, far above the gate node's reactance at 2.45 GHz, with a gate recovery well inside the burst
xmfollow vdd tap det vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ 6 um2 of gate for the pair's matching, W/L 24 to charge the hold capacitor inside the settling row
xchold det vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, small ripple at full power
xrload det vss vss sky130_fd_pr__res_high_po w=0.69 l=31 $ 15 kohm, a 30 ns decay with xchold after the burst

* REPLICA
xctap_ref vss tap_ref sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ matches xctap with its RF end grounded
xcdivide_ref tap_ref vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 $ matches xcdivide
xrgate_ref bias tap_ref vss sky130_fd_pr__res_high_po w=0.35 l=50 $ matches xrgate
xmfollow_ref vdd tap_ref det_ref vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ matched to xmfollow, placed as a common-centroid pair
xchold_ref det_ref vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ matches xchold, so both comparator inputs see the same kickback load
xrload_ref det_ref vss vss sky130_fd_pr__res_high_po w=0.69 l=31 $ matches xrload
.ends trice_det

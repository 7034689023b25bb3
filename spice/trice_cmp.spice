.subckt trice_cmp det det_ref thr stack strobe q vdd vss

* INPUT CAPACITORS
* Both gates sit on identical flying capacitors whose top plates are sampled to common while
* stack is low. The det capacitor is charged to common - thr and the reference capacitor to
* common, then their bottom plates move onto det and det_ref. The gates become common + det - thr
* and common + det_ref, so the pair always decides near common + det_ref and both inputs share one
* charge-sharing gain and one kickback load. The bottom plate (metal 3) is on the switched side.
xcflying_det top_det bottom_det sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, 20 times the 100 fF of gate, neutralization and switches it drives
xcflying_ref top_ref bottom_ref sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ matches xcflying_det

* COMMON LEVEL
xrcommon_top vdd common vss sky130_fd_pr__res_high_po w=0.35 l=70 $ with xrcommon_bottom sets common to 0.56 vdd for 11 uA
xrcommon_bottom common vss vss sky130_fd_pr__res_high_po w=0.35 l=90 $ 0.91 V at ss_cold puts the pair at 1.0 V, in strong inversion

* SAMPLE SWITCHES
* The bottom-plate switches open two gate delays after the top-plate switches, so the sampled
* charge doesn't depend on the thr pin's source impedance. Every switch is low-threshold, because
* common sits near the middle of a 1.62 V rail at ss_cold, where a standard transmission gate
* barely conducts.
xstop_det_n common sample top_det vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 8 um resets the 2 pF from the last decision within 14 ns at ss_cold
xstop_det_p common sample_n top_det vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ twice the n side, so the injected charge partly cancels
xstop_ref_n common sample top_ref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ matches xstop_det_n
xstop_ref_p common sample_n top_ref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ matches xstop_det_p
xsthr_n thr bottom_sample bottom_det vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fast enough that the top switch sets the sampling time
xsthr_p thr bottom_sample_n bottom_det vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ twice the n side
xsvss_n vss bottom_sample bottom_ref vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xsthr_n, so both bottom plates carry equal junctions
xsvss_p vss bottom_sample_n bottom_ref vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ matches xsthr_p

* STACK SWITCHES
* hold drops when strobe rises, ahead of the latch clock, so both inputs float through the decision
* as two identical capacitor chains. Kickback then moves both gates alike whatever the switch
* resistance at det and det_ref.
xsdet_n det hold bottom_det vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small for little injection when it opens, it only charges about 0.1 pF
xsdet_p det hold_n bottom_det vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the n side
xsref_n det_ref hold bottom_ref vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches xsdet_n
xsref_p det_ref hold_n bottom_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches xsdet_p

* KICKBACK NEUTRALIZATION
* The gates float through the decision, so the pair's own charge moves them. xcneutral returns
* the channel charge from the rising clock and keeps the pair's common mode where it was
* sampled. xcross cancels the drain-to-gate feedback, which otherwise takes back most of the
* input difference while the side nodes fall and leaves the cross pair's mismatch in control.
* With 12 fF of neutralization the gates fell about 0.28 V during the decision. At ss_cold that
* left the pair near threshold, and the slow latch leaned about 4 mV toward its previous decision.
xcneutral_det top_det clock sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46 $ 24 fF, keeps the pair conducting through the decision at ss_cold
xcneutral_ref top_ref clock sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46 $ matches xcneutral_det
xcross_det top_det side_b sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 $ 20 fF, smallest that brings the 3 sigma offset within 10 mV
xcross_ref top_ref side_a sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16 $ matches xcross_det

* NON-OVERLAPPING PHASES
* sample and hold are never high together, so no plate is driven from both sides.
xstack_p stack_n stack vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xstack_n stack_n stack vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xsample_p1 sample_mid stack vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter p
xsample_p2 sample hold_late sample_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter p
xsample_n1 sample stack vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xsample_n2 sample hold_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xhold_p1 hold_mid stack_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series triple, three times the inverter p
xhold_p2 hold_low sample_late hold_mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series triple, three times the inverter p
xhold_p3 hold strobe hold_low vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series triple, three times the inverter p
xhold_n1 hold stack_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xhold_n2 hold sample_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xhold_n3 hold strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice minimum, so hold falls before the latch clock rises
xsample_inv_p sample_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xsample_inv_n sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbottom_p bottom_sample sample_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbottom_n bottom_sample sample_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbottom_inv_p bottom_sample_n bottom_sample vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbottom_inv_n bottom_sample_n bottom_sample vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xsample_late_p sample_late bottom_sample_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xsample_late_n sample_late bottom_sample_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xhold_inv_p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xhold_inv_n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xhold_late_p hold_late hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xhold_late_n hold_late hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* STROBE BUFFER
* Four stages put the latch clock after the stack switches have opened.
xstrobe_p strobe_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, light load on the sequencer's buffer
xstrobe_n strobe_n strobe vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xdelay_p strobe_late strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xdelay_n strobe_late strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xdrive_p clock_n strobe_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of two
xdrive_n clock_n strobe_late vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper of two
xclock_p clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ drives the tail and the neutralization capacitors
xclock_n clock clock_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the p

* STRONGARM LATCH
* out_a falls when det - thr is above det_ref.
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ decision in 0.86 ns at tt and 1.3 ns at ss with 10 mV overdrive
xin_det side_a top_det tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ 6 um2 gives 1.9 mV sigma for the pair, W/L 24 for speed at ss_cold
xin_ref side_b top_ref tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ matched to xin_det
xcross_na out_a out_b side_a vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L 0.5 for matching, its mismatch sets most of the offset
xcross_nb out_b out_a side_b vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xcross_na
xcross_pa out_a out_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same size as the n pair
xcross_pb out_b out_a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xcross_pa
xpre_sa side_a strobe_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gated one stage ahead of the clock, so it is off before the tail conducts
xpre_sb side_b strobe_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpre_sa
xpre_oa out_a strobe_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpre_sa
xpre_ob out_b strobe_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xpre_sa

* OUTPUT BUFFERS
* Buffers give out_a and out_b the same load whatever the latch holds, so the latch state can't
* bias the next decision.
xbuffer_a1_p inverted_a out_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbuffer_a1_n inverted_a out_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbuffer_a2_p set_n inverted_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbuffer_a2_n set_n inverted_a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbuffer_b1_p inverted_b out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbuffer_b1_n inverted_b out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xbuffer_b2_p reset_n inverted_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbuffer_b2_n reset_n inverted_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* SR LATCH
xq_p1 q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq_p2 q q_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq_n1 q set_n q_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter n
xq_n2 q_mid q_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter n
xq_n_p1 q_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq_n_p2 q_n q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xq_n_n1 q_n reset_n q_n_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter n
xq_n_n2 q_n_mid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter n

* WIRE LOAD ESTIMATES
cwstrobe strobe vss 2f $ estimate, strobe route into the cell
cwstrobe_n strobe_n vss 1f $ estimate
cwclock_n clock_n vss 1f $ estimate
cwstrobe_late strobe_late vss 2f $ estimate, route to the precharge gates
cwclock clock vss 5f $ estimate, clock route over the latch
cwtail tail vss 2f $ estimate
cwside_a side_a vss 1f $ estimate
cwside_b side_b vss 1f $ estimate
cwout_a out_a vss 1f $ estimate
cwout_b out_b vss 1f $ estimate
.ends trice_cmp

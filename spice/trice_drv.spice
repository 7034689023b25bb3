.subckt trice_drv in en out vdd vss

* CLOCK GATE
* The clock drives the nfet next to the output, because en is static and its nfet keeps the tail node discharged.
xpa nand in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ light load on the 50 ohm clock source, yet wide enough that nand rises in time for pre to reach vdd at ss_cold
xpb nand en vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xpa
xna nand in nand_tail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair as strong as the single pfet
xnb nand_tail en vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches xna

* TAPER
* The inverters are skewed towards a fast rise of buf and pre. This lengthens the switch gate pulse
* past half a period, which raises the output power at the slow corners.
xp1 buf nand vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper 2.8 to inv2, p to n 2.8
xn1 buf nand vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ its fall sets the rise of pre, which at ss_cold must still reach vdd inside the clock's high half
xp2 out buf vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.15 nf=4 ad=2.088 as=3.132 pd=15.56 ps=23.34 $ taper 3.5 to trice_drvout, rise of out starts the switch turn-off, 14.4 um for a gate fall inside 70 ps at ss_cold
xn2 out buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper 3.5 to trice_drvout

* VDD DECOUPLING
* The cascode bypass in trice_sw (6.1 pF) resonates with the 1 nH vdd bond wire near 2 GHz, right under
* the clock, so this bank damps it and carries the driver's supply pulses.
xrdd vdd vdd_damped sky130_fd_pr__res_generic_po w=23.5 l=1 $ 2.05 ohm, a third of the bond wire's impedance against all 26 pF
xcdd1 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73 $ twelve make 19.8 pF, three times the cascode bypass
xcdd2 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd3 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd4 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd5 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd6 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd7 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd8 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd9 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd10 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd11 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcdd12 vdd_damped vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73

* WIRE LOAD ESTIMATES
cwin in vss 2f $ estimate, clock input route
cwnand nand vss 1f $ estimate
cwbuf buf vss 2f $ estimate
cwout out vss 5f $ estimate, route to trice_drvout
.ends trice_drv

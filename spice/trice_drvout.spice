.subckt trice_drvout in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=14 ad=12.18 as=13.92 pd=88.06 ps=100.64 $ rise of 39 ps 20-80 % into a 0.25 pF switch gate
xn out in vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ fall of 39 ps 10-90 % into 0.25 pF, the switch turn-off

* WIRE LOAD ESTIMATE
cwout out vss 10f $ estimate, wide route to the switch gate
.ends trice_drvout

.subckt trice_drvout in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32 $ rise into the switch gate; turn-on finds the drain near its minimum, so a slow rise costs little
xn out in vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ fall is the switch turn-off
.ends trice_drvout

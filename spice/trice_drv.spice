.subckt trice_drv in en out vdd vss

* CLOCK GATE
* The clock drives the nfet next to the output, because en is static and its nfet keeps the tail node discharged.
xpa nand in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ pulls up for the fall of g, 12 % over the taper to centre the duty cycle
xpb nand en vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ matches xpa
xna nand in nand_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the inverter width for the series pair, taper 2.5 to the next stage
xnb nand_tail en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xna

* TAPER
xp1 buf nand vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ taper 3 to the next stage, p to n 2.9 for the weaker pfet
xn1 buf nand vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ pulls down for the fall of g, 12 % over the taper to centre the duty cycle
xp2 out buf vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ taper 2.8 to trice_drvout, 12 % over for the fall of g
xn2 out buf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ taper 3 to trice_drvout

* WIRE LOAD ESTIMATES
cwin in vss 2f $ estimate, clock input route
cwnand nand vss 1f $ estimate
cwbuf buf vss 2f $ estimate
cwout out vss 5f $ estimate, route to trice_drvout
.ends trice_drv

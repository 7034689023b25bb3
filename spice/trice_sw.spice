.subckt trice_sw d g vdd vss

* SWITCH PAIR
* Drains sit on the shared inner strips (0.29 um contacted diffusion), so mid and d carry the smaller junctions.
xm1 mid g vss vss sky130_fd_pr__nfet_01v8 w=184 l=0.15 nf=92 ad=26.68 as=27.26 pd=210.68 ps=215.26 $ on-resistance half the cascode's, because the cascode saturates below the Class-E peak current at ss
xm2 d vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=440 l=0.5 nf=88 ad=63.8 as=65.25 pd=465.52 ps=476.1 $ widest whose drain charge to 3.65 vpa stays within the 536 fF shunt capacitance at ss and ff

* CASCODE GATE BYPASS
xcb1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73 $ four make ten times the 0.67 pF cascode gate
xcb2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcb3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73
xcb4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=28.73 l=28.73

* WIRE LOAD ESTIMATES
cwd d vss 20f $ estimate, drain route to the coils outside the core
cwg g vss 10f $ estimate, gate route from trice_drvout
.ends trice_sw

.subckt trice_sw d g vdd vss

* SWITCH PAIR
* Drains sit on the shared inner strips (0.29 um contacted diffusion), so mid and d carry the smaller junctions.
xm1 mid g vss vss sky130_fd_pr__nfet_01v8 w=164 l=0.15 nf=82 ad=23.78 as=24.36 pd=187.78 ps=192.36 $ on-resistance half the cascode's, because the cascode saturates below the Class-E peak current at ss
xm2 d vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78 $ widest whose drain charge to 3.65 vpa stays within the 536 fF shunt capacitance at ss and ff

* CASCODE GATE BYPASS
xcb1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39 $ four make ten times the cascode gate capacitance that model/size_network.py measures
xcb2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcb3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
xcb4 vdd vss sky130_fd_pr__cap_mim_m3_1 w=27.39 l=27.39
.ends trice_sw

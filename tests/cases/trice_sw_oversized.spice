.subckt trice_sw d g vdd vss
xm1 mid g vss vss sky130_fd_pr__nfet_01v8 w=164 l=0.15 nf=82 ad=23.78 as=24.36 pd=187.78 ps=192.36
xm2 d vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=200 ad=145 as=145.73 pd=1058 ps=1068.58 $ two and a half times the cascode that fits
xcb1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=27.38 l=27.38
cwd d vss 20f
cwg g vss 10f
.ends trice_sw

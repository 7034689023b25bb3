.subckt trice_sw d g vdd vss
xm1 d g vss vss sky130_fd_pr__nfet_01v8 w=164 l=0.15 nf=82 ad=23.78 as=24.36 pd=187.78 ps=192.36
cwd d vss 20f
cwg g vss 10f
.ends trice_sw

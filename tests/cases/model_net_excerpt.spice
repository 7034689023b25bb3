* made-up excerpt in the form of trice_net, for the netlist readers
.subckt other a b
lfeed a b 1n
.ends other
.subckt trice_net d vpa out vss
lfeed d feed 3.951n $ feed coil
rfeed feed vpa 6.08
xcd1 vpa vss sky130_fd_pr__cap_mim_m3_1 w=29.69 l=29.69
xcd2 vpa vss sky130_fd_pr__cap_mim_m3_1 w=29.69
+ l=29.69
xcq1 dec vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwd d vss 20f
.ends trice_net

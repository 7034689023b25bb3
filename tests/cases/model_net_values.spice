* made-up trice_net and antenna values, each field a different number, for the network readers
.subckt trice_net d vpa out vss
lfeed d feed 3.9n
rfeed feed vpa 6.1
xcsh d vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
l0 d res 6.5n
r0 res res_c 9.9
xc0 res_c match sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xct match trap sky130_fd_pr__cap_mim_m3_1 w=14 l=14
lt trap trap_r 2.7n
rt trap_r vss 4.2
lm match match_r 2.3n
rm match_r out 3.5
xcd1 vpa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd2 vpa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd3 vpa vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrd vpa dec sky130_fd_pr__res_generic_po w=26 l=1
xcq1 dec vss sky130_fd_pr__cap_mim_m3_1 w=30
+ l=30
xcq2 dec vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cwd d vss 21f
cwout out vss 31f
.ends trice_net

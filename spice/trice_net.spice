.subckt trice_net d vpa out vss
* Coils are lumped, outside the drawn core, each an L in series with R = 2 pi 2.45 GHz L / 10.

* DC FEED
lfeed d feed 4.346n $ 0.732 R / omega for R = 91.4 ohm
rfeed feed vpa 6.69 $ coil loss, drops Veff to 0.818 V at vpa 0.9 V

* SHUNT CAPACITANCE
xcsh d vss sky130_fd_pr__cap_mim_m3_1 w=7.02 l=7.02 $ 103 fF, the 487 fF shunt capacitance less the switch's mean drain charge

* SERIES RESONATOR
l0 d res 8.311n $ QL 1.4, the lowest with HD2 5 dB inside the row at every MIM corner
r0 res res_c 12.79 $ coil loss
xc0 res_c match sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78 $ 508 fF, resonant with l0 at 2.45 GHz

* L-MATCH SHUNT ARM, 2F0 TRAP
xct match trap sky130_fd_pr__cap_mim_m3_1 w=14.44 l=14.44 $ 426 fF, series resonant with lt at 4.9 GHz
lt trap trap_r 2.478n $ arm reads as the match capacitor at 2.45 GHz
rt trap_r vss 3.81 $ coil loss

* L-MATCH SERIES COIL
lm match match_r 2.532n $ takes R' = 78.6 ohm to 50 ohm with the coil losses and the antenna route counted
rm match_r out 3.90 $ coil loss

* VPA DECOUPLING
xrd vpa dec sky130_fd_pr__res_generic_po w=5 l=1.05 $ 10 ohm, damps the decoupling against a 1 nH supply lead
xcd1 dec vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3 $ six make 9.7 pF, a tenth of the feed coil's reactance
xcd2 dec vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcd3 dec vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcd4 dec vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcd5 dec vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcd6 dec vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* WIRE LOAD ESTIMATE
cwout out vss 30f $ estimate, antenna route
.ends trice_net

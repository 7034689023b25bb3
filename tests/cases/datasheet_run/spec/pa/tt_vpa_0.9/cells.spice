* The cells of bench pa
.subckt trice_sw d g vdd vss
.ends trice_sw
.subckt trice_cmp det det_ref thr stack strobe q vdd vss
.ends trice_cmp

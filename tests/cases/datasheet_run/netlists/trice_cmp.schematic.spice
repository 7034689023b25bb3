.subckt trice_cmp det det_ref thr stack strobe q vdd vss
.ends trice_cmp

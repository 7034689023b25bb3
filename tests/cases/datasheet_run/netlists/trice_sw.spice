.subckt trice_sw d g vdd vss
.ends trice_sw

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "pout_0v9"
figure = "pa.pout_dbm"
min = 3
unit = "dBm"
about = "Output power into 50 ohm at a 0.9 V PA supply"

[[spec]]
name = "vds_switch"
figure = "pa.vds_peak_v"
max = 1.9
unit = "V"
about = "Peak drain-source voltage of the nfet_01v8 switch"

[[spec]]
name = "detector_error"
figure = "pa.det_error_db"
min = -2
max = 2
unit = "dB"
about = "Output power inferred from the detector, mean and 3 sigma of mismatch"

[[spec]]
name = "model_agreement"
figure = "model.pout_error_db"
max = 0.5
unit = "dB"
about = "Output power of the model against the transistors"

[[spec]]
name = "logic_bench"
figure = "seq_bench.failures"
max = 0
about = "Failed checks of the self-checking sequencer bench"

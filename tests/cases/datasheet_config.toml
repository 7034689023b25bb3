include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "pa"
deck = "benches/pa.sp"

[[bench]]
name = "cmp"
deck = "benches/cmp.sp"

[[bench]]
name = "model"
command = "python3 benches/model_bench.py"

[[bench]]
name = "seq_bench"
command = "bash benches/icarus_bench.sh seq_bench failures"
no_corners = "an RTL simulation has no process corner"

[[spec]]
name = "cmp_offset"
figure = "cmp.cmp_offset_mv"
min = -10
max = 10
unit = "mV"
about = "Comparator trip point against its threshold pin"

[[spec]]
name = "transimpedance"
figure = "chain.zt_mohm"
min = 2.0
max = 3.5
unit = "MOhm"

[[spec]]
name = "active_current"
figure = "supply.iact_ma"
max = 1.1
unit = "mA"

[[spec]]
name = "offset"
figure = "backend.offset_na"
min = -2.0
max = 2.0
unit = "nA"

[[spec]]
name = "seq_bench"
figure = "seqbench.failures"
max = 0

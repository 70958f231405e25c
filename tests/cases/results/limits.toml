# Results table test rows
[[spec]]
name = "output_power"
figure = "channel.pout_dbm"
min = 16
unit = "dBm"

[[spec]]
name = "dnl"
figure = "dnl.dnl_max_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "startup"
figure = "startup.settle_ns"
max = 100
unit = "ns"

[[spec]]
name = "code_zero"
figure = "channel.code0_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "encoder_bench"
figure = "encoder.failures"
max = 0

[[spec]]
name = "evm_256qam"
figure = "channel.evm_db"
max = -30
unit = "dB"
stretch = true

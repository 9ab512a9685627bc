# make clock-pulses on commit ccf062f, then python3 benches/clock_pulse_windows.py build/clock_pulses --corner tt --corner ff_cold

[tt.high]
pulses = 109
overlap_max_ns = 2.1248
below_ns = 2.3934
first_ns = 2.3944
last_ns = 2.5284
above_ns = 2.5294
clean_inside = 2

[tt.low]
pulses = 68
overlap_max_ns = 1.7364
below_ns = 2.6265
first_ns = 2.6275
last_ns = 2.6275
above_ns = 2.6285
clean_inside = 0

[ff_cold.high]
pulses = 109
overlap_max_ns = 1.5778
below_ns = 1.7174
first_ns = 1.7184
last_ns = 1.8324
above_ns = 1.8334
clean_inside = 1

[ff_cold.low]
pulses = 68
overlap_max_ns = 0.0000

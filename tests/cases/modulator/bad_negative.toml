# state_limit below zero
a1 = 0.5
b1 = 0.5
a2 = 1.5
b2 = 1.5

snr_db = 90
temp_k = 300

state_limit = -20

[study]
dc_step = 0.005
sine_amplitudes = [0.5, 1.0]
sine_periods = [1, 2, 4]
sine_conversions = 8

[bias]
i0_ua = 100.0
target_swing_mv = 300 mV

[[corner]
name = "typ_1p20V_25C"

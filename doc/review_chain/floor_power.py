#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# floor_power.py   candidate 3 noise floor and the cost of the input current
# -----------------------------------------------------------------------------
import math

# Rf alone, noise_jitter.log
ENC_RF = 1459.0
RF = 4389.0

# offset sink, 40 um / 1 um at 163.5 uA (sink_gm.log), gamma 2/3 and 1
GM_SINK = 1.184863e-03
print("white parallel floor of candidate 3 at tt")
for gamma in (2 / 3, 1.0):
    enc_sink = ENC_RF * math.sqrt(gamma * GM_SINK * RF)
    total = math.hypot(ENC_RF, enc_sink)
    print(f"  gamma {gamma:.2f}  sink {enc_sink:5.0f} e-  with Rf {total:5.0f} e-  (stretch row 800 e-)")
print()

# input device current restored to 420 uA, candidate3.txt power figures
OFFSET = 163.5e-6
POWER_FF = 2.9373e-3
RATIO_FF = 1.258
VDD_FF = 3.6
extra_tt = OFFSET * 3.3
extra_ff = OFFSET * RATIO_FF * VDD_FF
print("load raised by the offset current")
print(f"  tt  +{extra_tt*1e3:.2f} mW")
print(f"  ff  +{extra_ff*1e3:.2f} mW, total {(POWER_FF + extra_ff)*1e3:.2f} mW against 3.0 mW")

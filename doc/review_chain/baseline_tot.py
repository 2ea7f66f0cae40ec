#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# baseline_tot.py   candidate 3 baseline moves against a 0.05 threshold
# -----------------------------------------------------------------------------
from chain_model import *

# study figures, candidate3.txt at tt
FULL_SCALE = 0.1051
REST_OUT = 1.5435
REST_IN = 0.8258
RF = 4389.0
DROP = REST_OUT - REST_IN

# trim step, 8 bits over 0.62 to 1.6 of nominal
STEP_NOMINAL = (1.6 - 0.62) / 255
STEP_LOW = STEP_NOMINAL / 1.54
STEP_HIGH = STEP_NOMINAL / 0.67

# input device Vgs slope at 256 uA, input_device.log
VGS_SLOPE = (0.7390770 - 0.8925716) / 125.0

print(f"offset current         = {DROP / RF * 1e6:.1f} uA")
print(f"drop over Rf           = {DROP * 1e3:.1f} mV")
print(f"trim step              = {STEP_LOW*100:.3f} to {STEP_HIGH*100:.3f} % of value")
step_mv = (DROP * STEP_LOW * 1e3, DROP * STEP_HIGH * 1e3)
print(f"baseline per code step = {step_mv[0]:.2f} to {step_mv[1]:.2f} mV "
      f"= {step_mv[0]/FULL_SCALE/10:.2f} to {step_mv[1]/FULL_SCALE/10:.2f} % of full scale")
print(f"threshold              = {0.05 * FULL_SCALE * 1e3:.2f} mV")
print(f"Vgs slope, code fixed  = {VGS_SLOPE*1e3:.3f} mV/C = {VGS_SLOPE/FULL_SCALE*100:.2f} % of full scale per C")
print(f"Vgs over -40 to 85 C   = {VGS_SLOPE*125*1e3:.0f} mV = {abs(VGS_SLOPE*125)/FULL_SCALE:.2f} of full scale")
print()

# ToT with the threshold fixed while the baseline moves by delta
print("ToT change (ns) when the baseline moves by delta under a fixed threshold")
deltas_mv = [-4.12, -1.79, -1.23, -0.105, 0.105, 1.23, 1.79, 4.12]
print("delta (mV)   " + "  ".join(f"{d:+7.3f}" for d in deltas_mv))
for a in [0.1, 0.2, 0.3, 1.0]:
    base = tot(REFERENCE, a, 0.05)
    row = []
    for d in deltas_mv:
        try:
            row.append(f"{(tot(REFERENCE, a, 0.05 - d * 1e-3 / FULL_SCALE) - base)*1e9:+7.2f}")
        except (TypeError, IndexError):
            row.append("   none")
    print(f"A = {a:<8} " + "  ".join(row))

# ---------------------------------------------------------------------------
# settle.py   time after which the output stays within 0.1 % of full scale
# ---------------------------------------------------------------------------
import sys
import numpy as np

folder, full, ramp = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
d = np.loadtxt(f'{folder}/startup.data', skiprows=1)
t, out, hold = d[:, 0], d[:, 1], d[:, 3]
final = out[-1]
outside = np.where(np.abs(out - final) > 1e-3 * full)[0]
settle = t[outside[-1] + 1] if len(outside) else 0.0
print('%s settled_ms %.2f after_ramp_ms %.2f final_out %.5f final_hold %.4f slope_v_per_ms %.4f'
      % (folder.split('/')[-1], settle * 1e3, (settle - ramp) * 1e3, final, hold[-1],
         np.polyfit(t[(hold > 0.2) & (hold < 0.7)], hold[(hold > 0.2) & (hold < 0.7)], 1)[0] * 1e-3))

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# switch_width.py   trim switch width needed in Rf of candidate 3
# -----------------------------------------------------------------------------
import re
import numpy as np

RF = 4389.0
LIMIT = 1e-3 * RF

# rest levels and 1.12 pC excursion from candidate3.txt
CASES = {
    "ss_85": dict(vin=0.7924, vout=1.3263, excursion=1.3263 - 0.6 - 0.3162),
    "tt_27": dict(vin=0.8258, vout=1.5435, excursion=1.5435 - 0.6 - 0.4050),
}

# ss at -40 C was not run by the study, so its rest is estimated: the input
# rises by the tt Vgs shift from 85 to -40 C (input_device.log), and the drop
# follows the reference law of 0.967 at ss, -40 C over the MIM factor 1.115
VIN_COLD = 0.7924 + (0.8925716 - 0.7390770)
CASES["ss_-40"] = dict(vin=VIN_COLD, vout=VIN_COLD + (1.5435 - 0.8258) * 0.967 / 1.115,
                       excursion=CASES["ss_85"]["excursion"])


def read(log):
    text = open(log).read()
    rows = re.findall(r"^\d+\s+(\S+)\s+\S+\s+(\S+)\s*$", text, re.M)
    level = np.array([float(a) for a, _ in rows])
    ron_w = np.array([float(b) for _, b in rows])
    caps = [float(c) for c in re.findall(r"^cap = (\S+)", text, re.M)]
    return level, ron_w, np.mean(caps) / 10.0


print(f"switch directly in series with Rf, 0.1 % of Rf = {LIMIT:.1f} Ohm allowed")
print("corner  position         rest (V)  low (V)   Ron.W rest/low (kOhm.um)  W (um)  C (pF)")
for corner, case in CASES.items():
    level, ron_w, cap_per_um = read(f"switch_ron_{corner}.log")
    for fraction in (1.0, 0.6, 0.3):
        rest = case["vin"] + fraction * (case["vout"] - case["vin"])
        low = rest - fraction * case["excursion"]
        r_rest = np.interp(rest, level, ron_w)
        r_low = np.interp(low, level, ron_w)
        width = (r_rest - r_low) / LIMIT
        print(f"{corner:7s} {fraction:.1f} of Rf       {rest:6.3f}    {low:6.3f}    {r_rest/1e3:6.2f} / {r_low/1e3:5.2f}"
              f"            {width:6.0f}  {width*cap_per_um*1e12:5.2f}")

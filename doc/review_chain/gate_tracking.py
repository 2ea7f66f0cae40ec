#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gate_tracking.py   untrimmed gate capacitance on C2 after calibration
# -----------------------------------------------------------------------------
from chain_model import *
from model_gap import TAU_CSA_256

C_GATE = 44e-15
MIM = {"ss": 1.115, "tt": 1.0, "ff": 0.89}


def corner(k, c2, c_gate, scale=1.0):
    # calibration holds every R times its MIM capacitor at nominal
    return network(rf=4389.0 / k, cf=1e-12 * k, r1=6e4 / k / scale,
                   c1=2.776e-13 * k * scale, r2=6e4 / k / scale, c2=c2 * k * scale,
                   tau_csa=TAU_CSA_256, c_gate=c_gate)


# impedance scaling: R1, R2 divided and C1, C2 multiplied by the factor
designs = [
    ("C2 175 fF MIM plus 44 fF gate (as studied)", 1.746e-13, 1.0),
    ("C2 131 fF MIM plus 44 fF gate (gate counted in the solve)", 1.746e-13 - C_GATE, 1.0),
    ("Sallen-Key impedance / 4, gate counted", 1.746e-13 - C_GATE / 4, 4.0),
    ("Sallen-Key impedance / 8, gate counted", 1.746e-13 - C_GATE / 8, 8.0),
]
for name, c2, scale in designs:
    print(name)
    base = corner(1.0, c2, C_GATE, scale)
    base_tot = tot_table(base)
    for label, k in MIM.items():
        pulse = corner(k, c2, C_GATE, scale)
        shift = tot_table(pulse) - base_tot
        worst = shift[np.argmax(abs(shift))]
        print(f"  {label}  peak = {peak_time(pulse)*1e9:6.2f} ns  ToT shift from tt = {worst*1e9:+5.2f} ns  [{fmt(shift*1e9)}]")

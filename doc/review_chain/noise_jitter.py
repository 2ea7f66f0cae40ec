#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# noise_jitter.py   ToT spread from the output noise of candidate 3
# -----------------------------------------------------------------------------
from chain_model import *

ELECTRONS_PER_PC = 1e-12 / 1.602177e-19
p = REFERENCE / REFERENCE.max()
slope = np.gradient(p, STEP)

# white current noise at the input has the signal's own shape, so the
# output autocorrelation is that of the pulse
def correlation(lag):
    n = int(round(lag / STEP))
    return np.sum(p[:len(p) - n] * p[n:]) / np.sum(p * p)

print(f"integral of p      = {np.sum(p)*STEP*1e9:.1f} ns")
print(f"integral of p^2    = {np.sum(p*p)*STEP*1e9:.1f} ns")
kT = 1.380649e-23 * 300.15
enc_rf = np.sqrt(2 * kT / 4389.0 * np.sum(p * p) * STEP) / 1.602177e-19
print(f"ENC of Rf 4389 Ohm = {enc_rf:.0f} e- (parallel white, analytic pulse)")
print()
print("ToT rms spread (ns); sigma in % of full scale")
print("ENC (e-)   sigma    A=0.1 rise/fall/ToT      A=0.3 ToT   A=1.0 ToT")
for enc in [32991, 20000, 10214, 4661, 800]:
    sigma = enc / ELECTRONS_PER_PC
    cells = []
    for a in [0.1, 0.3, 1.0]:
        rise, fall = crossings(a * p, 0.05)
        s_rise = a * np.interp(rise, TIME, slope)
        s_fall = -a * np.interp(fall, TIME, slope)
        rho = correlation(fall - rise)
        var = sigma**2 * (1 / s_rise**2 + 1 / s_fall**2 + 2 * rho / (s_rise * s_fall))
        cells.append((sigma / s_rise, sigma / s_fall, np.sqrt(var)))
    r, f, t = cells[0]
    print(f"{enc:8d}  {sigma*100:5.3f}   {r*1e9:5.2f} / {f*1e9:5.2f} / {t*1e9:5.2f}"
          f"       {cells[1][2]*1e9:5.2f}       {cells[2][2]*1e9:5.2f}")

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# chain_model.py   ideal-element model of candidate 3 around the study
# -----------------------------------------------------------------------------
import numpy as np

# analytic shaper
TPEAK = 25e-9
ALPHA = TPEAK / 1.5
P0, R1N, C1N = 1.263 / ALPHA, 1.149 / ALPHA, 0.786 / ALPHA
F0_NOM = np.hypot(R1N, C1N) / (2 * np.pi)
Q_NOM = np.hypot(R1N, C1N) / (2 * R1N)
AMPLITUDES = [0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.7, 0.85, 1.0]
STEP = 5e-12
TIME = np.arange(0, 400e-9, STEP)


def response(a, b, c, x0):
    """Output c.x(t) of x' = a x with x(0) = x0, by eigen decomposition."""
    values, vectors = np.linalg.eig(a)
    coeff = np.linalg.solve(vectors, x0)
    out = (c @ vectors) * coeff
    return np.real(np.exp(np.outer(TIME, values)) @ out)


def ideal_model(real_factor, f0_factor, q_factor, extra):
    """Analytic-form poles with extra real poles in cascade."""
    p0 = P0 * real_factor
    w0 = 2 * np.pi * F0_NOM * f0_factor
    q = Q_NOM * q_factor
    poles = [-p0, -w0 / (2 * q) + 1j * w0 * np.sqrt(1 - 1 / (4 * q * q)),
             -w0 / (2 * q) - 1j * w0 * np.sqrt(1 - 1 / (4 * q * q))]
    poles += [-1 / t for t in extra]
    den = np.poly(poles)
    n = len(den) - 1
    a = np.zeros((n, n))
    a[0, :] = -np.real(den[1:])
    a[1:, :-1] = np.eye(n - 1)
    x0 = np.zeros(n)
    x0[0] = 1.0
    c = np.zeros(n)
    c[-1] = 1.0
    return response(a, None, c, x0)


def network(rf=4389.0, cf=1e-12, r1=6e4, c1=2.776e-13, r2=6e4, c2=1.746e-13,
            tau_csa=2.236e-9, unity=1.617e8, c_gate=0.0):
    """CSA as Rf||Cf transimpedance with one pole, unity-gain Sallen-Key
    around a one-pole A2 follower; states vr, vx, v1, v2, vo."""
    wu = 2 * np.pi * unity
    c2t = c2 + c_gate
    a = np.zeros((5, 5))
    a[0, 0] = -1 / (rf * cf)
    a[1, 0], a[1, 1] = 1 / tau_csa, -1 / tau_csa
    # vo' = wu (v2 - vo)
    a[4, 3], a[4, 4] = wu, -wu
    # v2' = (v1 - v2) / (r2 c2t)
    a[3, 2], a[3, 3] = 1 / (r2 * c2t), -1 / (r2 * c2t)
    # v1' = vo' + ((vx - v1)/r1 - (v1 - v2)/r2) / c1
    a[2, :] = a[4, :]
    a[2, 1] += 1 / (r1 * c1)
    a[2, 2] += -1 / (r1 * c1) - 1 / (r2 * c1)
    a[2, 3] += 1 / (r2 * c1)
    x0 = np.array([1.0 / cf * 1e-12, 0, 0, 0, 0])
    c = np.array([0, 0, 0, 0, 1.0])
    return response(a, None, c, x0)


def crossings(pulse, level):
    above = pulse >= level
    idx = np.flatnonzero(above)
    if len(idx) == 0:
        return None
    i0, i1 = idx[0], idx[-1]
    t_rise = TIME[i0 - 1] + (level - pulse[i0 - 1]) / (pulse[i0] - pulse[i0 - 1]) * STEP
    t_fall = TIME[i1] + (pulse[i1] - level) / (pulse[i1] - pulse[i1 + 1]) * STEP
    return t_rise, t_fall


def peak_time(pulse):
    return TIME[np.argmax(pulse)]


def tot(pulse, amplitude, threshold=0.05):
    p = pulse / pulse.max()
    rise, fall = crossings(amplitude * p, threshold)
    return fall - rise


def tot_table(pulse, threshold=0.05):
    return np.array([tot(pulse, a, threshold) for a in AMPLITUDES])


REFERENCE = ideal_model(1, 1, 1, [])
REFERENCE_TOT = tot_table(REFERENCE)


def errors(pulse):
    return tot_table(pulse) - REFERENCE_TOT


def fmt(values):
    return " ".join(f"{a}:{v:+.2f}" for a, v in zip(AMPLITUDES, values))


if __name__ == "__main__":
    print(f"reference peak      = {peak_time(REFERENCE)*1e9:.2f} ns")
    print("reference ToT       = " + " ".join(f"{v*1e9:.2f}" for v in REFERENCE_TOT))

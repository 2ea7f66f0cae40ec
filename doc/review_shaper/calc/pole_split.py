# ---------------------------------------------------------------------------
# pole_split.py   ToT shift when the MIM factors of the poles differ
# ---------------------------------------------------------------------------
import numpy as np

ALPHA = 25e-9 / 1.5
P0, R1, C1 = 1.263 / ALPHA, 1.149 / ALPHA, 0.786 / ALPHA
FACTORS = (2.9392, 0.8021, 0.9376)
AMPLITUDES = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0)


def design_poles(real_scale=1.0, pair_scale=1.0, q_scale=1.0):
    w0 = np.hypot(R1, C1) * FACTORS[1] / pair_scale
    q = np.hypot(R1, C1) / (2 * R1) * FACTORS[2] * q_scale
    p = P0 * FACTORS[0] / real_scale
    return p, w0, q


def response(p, w0, q, t):
    # impulse response of 1 / ((s + p)(s^2 + s w0/q + w0^2)) by residues
    a = w0 / (2 * q)
    b = np.sqrt(w0 * w0 - a * a)
    poles = np.array([-p, -a + 1j * b, -a - 1j * b])
    h = np.zeros_like(t, dtype=complex)
    for k, s in enumerate(poles):
        others = np.prod([s - poles[j] for j in range(3) if j != k])
        h += np.exp(s * t) / others
    return h.real


def tot_curve(h, t, threshold=0.05):
    h = h / h.max()
    result = []
    for amplitude in AMPLITUDES:
        above = np.where(amplitude * h > threshold)[0]
        i0, i1 = above[0], above[-1]
        def cross(i, j):
            y0, y1 = amplitude * h[i] - threshold, amplitude * h[j] - threshold
            return t[i] + (t[j] - t[i]) * (-y0) / (y1 - y0)
        result.append(cross(i1, i1 + 1) - cross(i0 - 1, i0))
    return np.array(result)


t = np.arange(0, 400e-9, 2e-12)
base = tot_curve(response(*design_poles(), t), t)
cases = {
    'ss: pair +0.60 % against the real pole (kit plates 10.1, 11.7 um against 22.2 um)': dict(pair_scale=1.1313 / 1.1245, q_scale=1.0014),
    'ff: pair -0.57 % against the real pole': dict(pair_scale=0.8775 / 0.8825, q_scale=0.9980),
    'ss: real pole with 44 fF of wiring in Cf (1.1190) against the pair (1.1313)': dict(real_scale=1.1190 / 1.1313),
    'ff: real pole with 44 fF of wiring in Cf (0.8862) against the pair (0.8775)': dict(real_scale=0.8862 / 0.8775),
    'ss: whole time scale +1 %': dict(real_scale=1.01, pair_scale=1.01),
    'ss: every pole against an area-only replica (1.115)': dict(real_scale=1.1245 / 1.115, pair_scale=1.1313 / 1.115, q_scale=1.0014),
    'ff: every pole against an area-only replica (0.89)': dict(real_scale=0.8825 / 0.89, pair_scale=0.8775 / 0.89, q_scale=0.9980),
}
print('amplitudes', AMPLITUDES)
print('nominal ToT (ns)', np.round(base * 1e9, 3))
for name, scales in cases.items():
    shift = (tot_curve(response(*design_poles(**scales), t), t) - base) * 1e9
    print('%-78s' % name, np.round(shift, 3), 'worst %.3f ns' % shift[np.argmax(abs(shift))])

# ---------------------------------------------------------------------------
# tot_read.py   peak, full scale and ToT errors of a tot.sp run
# ---------------------------------------------------------------------------
import sys
import numpy as np

REFERENCE = {0.1: 38.47, 0.2: 53.98, 0.3: 61.05, 0.5: 68.71, 0.7: 73.18, 1.0: 77.50}
CENTROID = 5.75e-9


def load(folder, name):
    d = np.loadtxt(f'{folder}/pulse_{name}.data', skiprows=1)
    t, out, cout = d[:, 0], d[:, 1], d[:, 2]
    base = out[t < 5e-9][-1]
    cbase = cout[t < 5e-9][-1]
    return t, base - out, cbase - cout, cout


def width(t, v, level):
    above = np.where(v > level)[0]
    i0, i1 = above[0], above[-1]
    rise = t[i0 - 1] + (t[i0] - t[i0 - 1]) * (level - v[i0 - 1]) / (v[i0] - v[i0 - 1])
    fall = t[i1] + (t[i1 + 1] - t[i1]) * (v[i1] - level) / (v[i1] - v[i1 + 1])
    crossings = np.sum(np.diff((v > level).astype(int)) != 0)
    return (fall - rise) * 1e9, crossings


folder = sys.argv[1]
t, full, csafull, cout = load(folder, '1m')
peak = full.max()
level = 0.05 * peak
print('peak_ns %.3f full_scale_mv %.2f' % ((t[full.argmax()] - CENTROID) * 1e9, peak * 1e3))
errors = []
for amplitude, name in [(0.1, '0.1m'), (0.2, '0.2m'), (0.3, '0.3m'), (0.5, '0.5m'), (0.7, '0.7m'), (1.0, '1m')]:
    t, v, c, _ = load(folder, name)
    tot, crossings = width(t, v, level)
    errors.append(tot - REFERENCE[amplitude])
    print('amplitude %.1f tot %.3f error %+.3f crossings %d' % (amplitude, tot, tot - REFERENCE[amplitude], crossings))
print('worst_error_ns %+.3f' % errors[int(np.argmax(np.abs(errors)))])
t, v, c, cout = load(folder, '0.01m')
small_peak = (t[v.argmax()] - CENTROID) * 1e9
print('small_peak_ns %.3f' % small_peak)
t, v, c, cout = load(folder, '1.12m')
print('csa_min_v_at_1.12pC %.4f  csa_excursion_v %.4f  out_excursion_mv %.2f' % (cout.min(), c.max(), v.max() * 1e3))
t, v, c, _ = load(folder, '0.01m')
small_tot, _ = width(t, v, 0.05 * v.max())
t, v, c, _ = load(folder, '1m')
full_tot, _ = width(t, v, 0.05 * v.max())
print('amplitude_term_ns %+.3f' % (full_tot - small_tot))
t, v, c, _ = load(folder, '0.01m')
early = [(x, np.interp(x * 1e-9, t, v) / v.max()) for x in (6, 7, 8, 9, 10)]
print('small pulse, early output over its peak', ' '.join('%d ns: %+.4f' % e for e in early))
t, v, c, _ = load(folder, '1m')
early = [(x, np.interp(x * 1e-9, t, v) / v.max()) for x in (6, 7, 8, 9, 10)]
print('1 pC pulse, early output over its peak  ', ' '.join('%d ns: %+.4f' % e for e in early))

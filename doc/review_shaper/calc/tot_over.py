# ---------------------------------------------------------------------------
# tot_over.py   ToT and crossings just above full scale
# ---------------------------------------------------------------------------
import sys
import numpy as np

folder = sys.argv[1]


def load(name):
    d = np.loadtxt(f'{folder}/pulse_{name}.data', skiprows=1)
    t, out = d[:, 0], d[:, 1]
    return t, out[t < 5e-9][-1] - out


t, full = load('1m')
level = 0.05 * full.max()
for name in ['1m', '1.02m', '1.04m', '1.06m', '1.08m', '1.1m', '1.12m']:
    t, v = load(name)
    above = v > level
    edges = np.where(np.diff(above.astype(int)) != 0)[0]
    times = [t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i]) for i in edges]
    first, last = times[0], times[-1]
    print('%s pC: first crossing %.3f ns, crossings %d, ToT from first to last %.3f ns' % (
        name[:-1], first * 1e9, len(times), (last - first) * 1e9))

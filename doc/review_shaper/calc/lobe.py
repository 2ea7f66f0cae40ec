# ---------------------------------------------------------------------------
# lobe.py   early feed-through lobe against the ToT threshold
# ---------------------------------------------------------------------------
import sys
import numpy as np


def load(folder, name):
    d = np.loadtxt(f'{folder}/pulse_{name}.data', skiprows=1)
    t, out = d[:, 0], d[:, 1]
    return t, out[t < 5e-9][-1] - out


for folder in sys.argv[1:]:
    t, full = load(folder, '1m')
    level = 0.05 * full.max()
    report = []
    for name in ('0.7m', '1m', '1.12m'):
        t, v = load(folder, name)
        peak = np.argmax(v)
        window = (t > 5e-9) & (t < t[peak])
        index = np.where(window)[0]
        lobe = None
        for i in index[1:-1]:
            if v[i] > v[i - 1] and v[i] >= v[i + 1] and 0.01 * v[peak] < v[i] < 0.5 * v[peak]:
                lobe = i
                break
        if lobe is None:
            report.append('%s: no lobe' % name)
            continue
        dip = lobe + np.argmin(v[lobe:peak])
        report.append('%s: lobe %.2f%% at %.2f ns, dip %.2f%% (threshold 5%%)' % (
            name, 100 * v[lobe] / full.max(), t[lobe] * 1e9, 100 * v[dip] / full.max()))
    print(folder.split('/')[-1], ' | '.join(report))

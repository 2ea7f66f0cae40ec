# ---------------------------------------------------------------------------
# hand.py   hand figures behind the review
# ---------------------------------------------------------------------------
import math

# MIM corner factors per plate, kit model C = ca (w + dw)(l + dw)
def mim(side, ca, dw):
    return ca * (side + dw) ** 2

for name, side in (('Cf', 22.22), ('C1', 11.73), ('C2', 10.1)):
    nominal = mim(side, 2.0, 0.15)
    print('%-3s plate %5.2f um: high %.4f low %.4f' % (
        name, side, mim(side, 2.23, 0.245) / nominal, mim(side, 1.78, 0.055) / nominal))

# C2 with A2's gate (ampcin.sp: 8.77 fF at ss, 9.00 fF at ff), plate 210.13 fF
for corner, factor, gate in (('ss', 1.1357, 8.767), ('ff', 0.8736, 9.000)):
    print('C2 with gate at %s: %.4f of nominal' % (corner, (210.13 * factor + gate) / (210.13 + 8.867)))

# xhigh_po voltage coefficient of one Rf segment at the 0.55 V rest drop
leff, w = 5.69 - 0.0592, 0.69
efac = 1 / leff * (1 - 0.2874 / w + 0.5252 * min(0.2, leff - 0.5) * math.log(leff / w))
for volts in (0.55, 0.0):
    x = 1.304 * volts * efac
    print('Rf body factor at %.2f V: %+.4f %%' % (volts, 100 * (-0.1228) * (math.sqrt(1 + x * x) - 1)))

# holder input offset from the kit's mismatch coefficients (W L = 2 x 4 um)
pmos = 12.0 / math.sqrt(8.0)
nmos = 8.2 / math.sqrt(8.0)
print('holder offset sigma, hand: %.1f mV' % math.hypot(math.sqrt(2) * pmos, math.sqrt(2) * nmos))

# baseline shift of a linear holder: mean charge rate times Rf
for rate, charge in ((20e3, 1e-12), (100e3, 1e-12), (250e3, 0.1e-12)):
    print('linear shift at %.0f kHz of %.1f pC: %.0f uV' % (rate / 1e3, charge * 1e12, rate * charge * 4486.7 * 1e6))

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_gap.py   candidate 3 peak, ideal model against the network
# -----------------------------------------------------------------------------
from chain_model import *

# gm ratio of the input device, 256 uA against 420 uA (input_device.log, tt)
GM_RATIO = 4.435789e-03 / 6.872098e-03
TAU_CSA_420 = 2.236e-9
TAU_CSA_256 = TAU_CSA_420 / GM_RATIO

def main():
    cases = [
        ("ideal model, study factors", ideal_model(3.0044, 0.9064, 1.0406, [2.236e-9, 0.984e-9])),
        ("network, CSA 2.236 ns", network()),
        ("network, CSA 2.236 ns, gate 44 fF", network(c_gate=44e-15)),
        (f"network, CSA {TAU_CSA_256*1e9:.2f} ns", network(tau_csa=TAU_CSA_256)),
        (f"network, CSA {TAU_CSA_256*1e9:.2f} ns, gate 44 fF", network(tau_csa=TAU_CSA_256, c_gate=44e-15)),
    ]
    print(f"csa pole at 256 uA  = {TAU_CSA_256*1e9:.3f} ns (gm ratio {GM_RATIO:.3f})")
    for name, pulse in cases:
        err = errors(pulse)
        print(f"{name:45s} peak = {peak_time(pulse)*1e9:6.2f} ns  worst ToT error = {err[np.argmax(abs(err))]*1e9:+6.2f} ns")
    print("study: ideal model 22.83 ns, chain small-signal 26.49 ns, chain ToT error -0.24 ns")

    # swing hand check of the study with either CSA pole, Rf Cf = 4.392 ns
    tau_f = 4.392e-9
    for tau_c in (TAU_CSA_420, TAU_CSA_256):
        t = np.linspace(0, 30e-9, 30001)
        h = tau_f / (tau_f - tau_c) * (np.exp(-t / tau_f) - np.exp(-t / tau_c))
        print(f"CSA excursion at 1.12 pC, pole {tau_c*1e9:.3f} ns = {1.12*h.max():.3f} V (study measured 0.539 V)")


if __name__ == "__main__":
    main()

"""Writes the two-port cases of this folder from the values typed in below."""

import numpy as np


def polar(magnitude, degrees):
    return magnitude * np.exp(1j * np.deg2rad(degrees))


CASES = {
    "unilateral": ("a unilateral amplifier, s12 = 0",
                   [(60e9, polar(0.6, -60), polar(4, 100), 0, polar(0.5, -30))]),
    "attenuator": ("a matched 6 dB pad, passive and reciprocal",
                   [(60e9, 0, 0.5, 0.5, 0)]),
    "unstable": ("a potentially unstable transistor, k < 1",
                 [(10e9, polar(0.9, -40), polar(5, 120), polar(0.08, 60), polar(0.7, -20))]),
    "stable": ("an unconditionally stable amplifier at three frequencies",
               [(50e9, polar(0.35, -120), polar(3.2, 70), polar(0.05, 40), polar(0.3, -60)),
                (60e9, polar(0.30, -140), polar(2.8, 55), polar(0.06, 35), polar(0.28, -75)),
                (70e9, polar(0.28, -160), polar(2.4, 40), polar(0.07, 30), polar(0.27, -90))]),
}

for name, (about, rows) in CASES.items():
    with open(f"{name}.s2p", "w") as handle:
        handle.write(f"! {about}\n! written by make_cases.py from magnitudes and angles\n# HZ S RI R 50\n")
        for frequency, *parameters in rows:
            values = " ".join(f"{complex(v).real:.8f} {complex(v).imag:.8f}" for v in parameters)
            handle.write(f"{frequency:.6e} {values}\n")

"""The ideal loop: the architecture's equations, in volts differential.

CIFF, delaying integrators (architecture, section Loop):

    x1[n+1] = x1[n] + b1 (u[n] - v[n])        b1 = Cs1/Ci1 = 0.5
    x2[n+1] = x2[n] + b2 x1[n]                b2 = Cs2/Ci2 = 1
    y[n]    = u[n] + a1 x1[n] + a2 x2[n]      a1 = 4, a2 = 2
    v[n]    = Q5(y[n]),  n = number of thresholds below y, v = (n - 2) LSB

with the thresholds at +-0.225 and +-0.675 V and LSB = 0.45 V, so
NTF = (1 - z^-1)^2 and STF = 1. No error, noise or DWA here: this is the
reference the transistors' codes are read against, and the base the model of
errors and noise is to be built on.
"""

B1, B2 = 0.5, 1.0
A1, A2 = 2 / B1, 1 / (B1 * B2)
VREF = 0.9                      # V differential, full scale
LSB = VREF / 2                  # 0.45 V between levels
THRESHOLDS = (-0.675, -0.225, 0.225, 0.675)


def quantize(y):
    """Q5: the code n = 0..4, the number of comparators high."""
    return sum(y > t for t in THRESHOLDS)


def level(n):
    """The DAC level of code n, volts differential."""
    return (n - 2) * LSB


def run(u, x1=0.0, x2=0.0):
    """Clock the loop once a sample of u (volts differential).

    Yields (n, x1, x2) of each cycle: the code decided from y[n] and the
    integrator states that y[n] was formed from.
    """
    for un in u:
        n = quantize(un + A1 * x1 + A2 * x2)
        yield n, x1, x2
        x1, x2 = x1 + B1 * (un - level(n)), x2 + B2 * x1

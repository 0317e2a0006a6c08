"""The modulator's loop as difference equations (architecture, section 1), one line each.

    v1[n+1] = (1 - eps1) v1[n] + b1 (x[n] - y[n]) - gr v2[n]
    v2[n+1] = (1 - eps2) v2[n] + c1 v1[n] - b2 y[n]
    y[n]    = sign(v2[n] - vos)            for n >= 1;  y[0] = y_rst

x and y are in units of full scale (1.0 V differential); v1 and v2 are in volts differential
referred to a 1.0 V reference, so they read directly as volts. The loop starts as the circuit
leaves reset: v1 = v2 = 0 (the reset switches short both Cint) and the first decision y[0] = +1,
the state that rstb forces on the comparator's SR latch; it drives both DACs in the first Phi2
after release and is the first decision that dout registers (sdm/record.py reads it as decision
0; review F3). Used by the error budget and by
the tests of the SNDR script; the Verilator model (model/sdm_model.sv) carries the same equations
with the circuit's errors added (tests/test_model.py compares the two on ideal parameters).
"""

from dataclasses import dataclass

import numpy as np


@dataclass
class Loop:
    b1: float = 12 / 78          # Cs1 / Cint1
    gr: float = 1 / 78           # Cg / Cint1 (the resonator, 1:78)
    c1: float = 13 / 13          # Cs2 / Cint2
    b2: float = 4 / 13           # Cdac2 / Cint2
    eps1: float = 0.0            # leak of integrator 1 per cycle (finite gain)
    eps2: float = 1 / 13         # leak of integrator 2 per cycle (damping Cd / Cint2)
    vos: float = 0.0             # comparator offset, volts differential
    clip1: float = 0.9           # OTA output limits, volts differential (overload only)
    clip2: float = 1.3
    y_rst: float = 1.0           # first decision: the comparator's latch forced by rstb

    @property
    def g(self) -> float:
        return self.gr * self.c1

    def run(self, x, v1=0.0, v2=0.0):
        """Run the loop over input samples x (units of FS); return bits y (+1/-1), v1 and v2."""
        x = np.asarray(x, dtype=float)
        n = len(x)
        y = np.empty(n)
        s1 = np.empty(n)
        s2 = np.empty(n)
        a1, a2 = 1.0 - self.eps1, 1.0 - self.eps2
        b1, gr, c1, b2, vos = self.b1, self.gr, self.c1, self.b2, self.vos
        c1lim, c2lim = self.clip1, self.clip2
        for i in range(n):
            yi = self.y_rst if i == 0 else (1.0 if v2 > vos else -1.0)
            y[i], s1[i], s2[i] = yi, v1, v2
            v1, v2 = (a1 * v1 + b1 * (x[i] - yi) - gr * v2,
                      a2 * v2 + c1 * v1 - b2 * yi)
            v1 = min(max(v1, -c1lim), c1lim)
            v2 = min(max(v2, -c2lim), c2lim)
        return y, s1, s2


def ntf_zeros(g: float, eps2: float = 0.0, eps1: float = 0.0):
    """Zeros of the realised NTF: (1 - (1-eps1) z^-1)(1 - (1-eps2) z^-1) + g z^-2."""
    a1, a2 = 1.0 - eps1, 1.0 - eps2
    return np.roots([1.0, -(a1 + a2), a1 * a2 + g])

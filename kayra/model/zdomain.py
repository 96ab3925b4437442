"""Linear z-domain loop: bandwidth, phase margin and gains for a setting."""

from dataclasses import dataclass

import numpy as np

F_REF = 250e6


@dataclass(frozen=True)
class Loop:
    """Loop gains normalised by the fine step.

    beta is KP*K and gamma is KI*K, both per UI of phase error, where K is the phase change in UI
    per reference cycle per fine LSB. delay is the fraction of a reference cycle from the
    reference edge k+1 to the CKR edge at which the code computed from e[k] is applied.
    """

    beta: float
    gamma: float
    delay: float = 0.25
    f_ref: float = F_REF

    def open_loop(self, frequency):
        z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / self.f_ref)
        filter_ = self.beta + self.gamma * z / (z - 1)
        hold = ((1 - self.delay) + self.delay / z) / z
        return filter_ * hold / (z - 1)

    def closed_loop(self, frequency):
        g = self.open_loop(frequency)
        return g / (1 + g)

    def bandwidth(self):
        """Closed-loop -3 dB frequency in Hz."""
        grid = np.logspace(4, np.log10(0.499 * self.f_ref), 4000)
        magnitude = np.abs(self.closed_loop(grid))
        above = np.nonzero(magnitude >= 1 / np.sqrt(2))[0]
        if len(above) == 0:
            raise ValueError("closed loop never reaches -3 dB on the grid")
        last = above[-1]
        if last + 1 >= len(grid):
            raise ValueError("closed loop stays above -3 dB up to half the reference")
        return float(np.interp(1 / np.sqrt(2), magnitude[[last + 1, last]], grid[[last + 1, last]]))

    def poles(self):
        """Closed-loop poles: z^2 (z-1)^2 + (beta (z-1) + gamma z)((1-delay) z + delay) = 0."""
        loop_filter = np.array([self.beta + self.gamma, -self.beta])
        hold = np.array([1 - self.delay, self.delay])
        plant = np.polymul(np.polymul([1, 0], [1, 0]), np.polymul([1, -1], [1, -1]))
        return np.roots(np.polyadd(plant, np.polymul(loop_filter, hold)))

    def stable(self):
        return bool(np.all(np.abs(self.poles()) < 1))

    def phase_margin(self):
        """Phase margin in degrees at the unity crossing of the open loop, negative when unstable."""
        grid = np.logspace(4, np.log10(0.499 * self.f_ref), 4000)
        g = self.open_loop(grid)
        crossing = np.nonzero(np.abs(g) < 1)[0]
        if len(crossing) == 0:
            raise ValueError("open loop never falls below unity")
        # a type-II loop starts near -180 degrees, so unwrap from there
        phase = np.unwrap(np.angle(g))
        if phase[0] > 0:
            phase -= 2 * np.pi * np.ceil(phase[0] / (2 * np.pi))
        return float(180 + np.degrees(phase[crossing[0]]))


def setting(bandwidth_hz, zeta=1.0, delay=0.25, f_ref=F_REF):
    """beta and gamma for a closed-loop bandwidth, with gamma = beta**2 / (4 zeta**2)."""
    low, high = 1e-4, 1.5
    for _ in range(80):
        beta = np.sqrt(low * high)
        loop = Loop(beta, beta**2 / (4 * zeta**2), delay, f_ref)
        if loop.bandwidth() < bandwidth_hz:
            low = beta
        else:
            high = beta
    beta = np.sqrt(low * high)
    loop = Loop(beta, beta**2 / (4 * zeta**2), delay, f_ref)
    if not loop.stable() or abs(loop.bandwidth() / bandwidth_hz - 1) > 0.01:
        raise ValueError(f"no stable loop reaches {bandwidth_hz / 1e6:.2f} MHz")
    return loop


def quantiser_gain(sigma_ui, step_ui=0.1):
    """Average small-signal gain of a quantiser level boundary under Gaussian phase noise."""
    if not (np.isfinite(sigma_ui) and sigma_ui > 0 and np.isfinite(step_ui) and step_ui > 0):
        raise ValueError("sigma and step must be finite and positive")
    return step_ui / (np.sqrt(2 * np.pi) * sigma_ui)


def with_quantiser(loop, gain):
    """The same loop with both paths scaled by the quantiser's gain."""
    return Loop(loop.beta * gain, loop.gamma * gain, loop.delay, loop.f_ref)

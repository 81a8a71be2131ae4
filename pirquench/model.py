"""Envelope model of the two-stage receiver."""

import math
from dataclasses import dataclass

import numpy as np

CARRIER_HZ = 2.44e9
SOURCE_OHM = 50.0
PERIOD_S = 100e-9
FILTER_TAU_S = 398e-9
TARGET_SNR_DB = 10.0

# time grid of one quench period, from before q1 rises to after both stages decay
START_S = -15e-9
STEP_S = 0.1e-9
AFTER_S = 12e-9

# Monte Carlo periods and their fixed seed
PERIODS = 500
SEED = 20261221

POWERS_DBM = np.concatenate((np.arange(-94.0, -58.0, 2.0), [-50.0, -40.0, -30.0, -20.0]))

# stage-1 gain at t_d between stage 2's own noise through the transfer and the
# stage-1 limit for a -40 dBm input (design review R4)
WINDOW_DB = (14.0, 29.5)


def emf_volts(power_dbm, resistance=SOURCE_OHM):
    """Peak open-circuit emf of a source that gives power_dbm into a matched load."""
    return 2.0 * math.sqrt(2.0 * resistance * 10.0 ** ((power_dbm - 30.0) / 10.0))


# describing function of the cross-coupled pair, tabulated once on a log grid
_LIMIT_X = np.concatenate(([0.0], np.logspace(-3, 3, 400)))
_LIMIT_Y = []


def steering(x):
    """Differential current of a square-law pair over half its tail, at x = 2 gm_d v / I."""
    x = np.asarray(x, dtype=float)
    u = np.clip(np.abs(x) / math.sqrt(2.0), 0.0, 1.0)
    return np.sign(x) * u * np.sqrt(2.0 - u * u)


def limiter(x):
    """Fundamental of steering(x sin t) over x, for x of any shape.

    With x = 2 gm_d A / I, the pair delivers a fundamental of gm_d A limiter(x),
    which is 1 while the pair stays linear and falls to (4/pi)/x once it is hard
    steered.
    """
    if not _LIMIT_Y:
        theta = np.linspace(0.0, math.pi, 2001)
        weight = np.sin(theta)
        inner = steering(_LIMIT_X[1:, None] * weight) * weight
        _LIMIT_Y.append(np.concatenate(([1.0], (2.0 / math.pi) *
                                        np.trapezoid(inner, theta, axis=1) / _LIMIT_X[1:])))
    x = np.asarray(x, dtype=float)
    table = np.interp(x, _LIMIT_X, _LIMIT_Y[0])
    return np.where(x > _LIMIT_X[-1], (4.0 / math.pi) / np.maximum(x, 1e-30), table)


@dataclass
class Stage:
    """One oscillator stage against its loaded tank, tabulated over its tail current."""

    tail: np.ndarray          # tail current (A)
    resonance: np.ndarray     # zero-phase frequency (Hz)
    conductance: np.ndarray   # net differential conductance, pair included (S)
    capacitance: np.ndarray   # differential capacitance (F)
    noise_off: float          # noise density with the tail off
    noise_on: float           # noise density with the tail fully on
    limit: float = 1.0        # fundamental of the steered pair over (4/pi) I/2

    def __post_init__(self):
        order = np.argsort(self.tail)
        for name in ("tail", "resonance", "conductance", "capacitance"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float)[order])
        if len(self.tail) < 3:
            raise ValueError("a stage needs at least three tail currents")
        if not self.conductance[0] > 0:
            raise ValueError("the quenched tank must have a positive conductance")

    @property
    def tank_conductance(self):
        """Loss of the tank alone, read with the tail off."""
        return float(self.conductance[0])

    def at(self, current):
        """Pair conductance gm_d, capacitance and resonance at tail currents."""
        current = np.clip(np.asarray(current, dtype=float), self.tail[0], self.tail[-1])
        net = np.interp(current, self.tail, self.conductance)
        return (self.tank_conductance - net,
                np.interp(current, self.tail, self.capacitance),
                np.interp(current, self.tail, self.resonance))

    def noise(self, current):
        """Noise density at a tail current; the pair's noise power follows its gm."""
        full = self.tank_conductance - self.conductance[-1]
        gm = self.at(current)[0]
        share = np.clip(gm / full, 0.0, None) if full > 0 else np.zeros_like(gm)
        return np.sqrt(self.noise_off ** 2 + (self.noise_on ** 2 - self.noise_off ** 2) * share)

    def critical_tail(self):
        """Tail current at which the pair just cancels the tank loss."""
        below = np.nonzero(self.conductance <= 0)[0]
        if len(below) == 0:
            raise ValueError("the pair never cancels the tank loss")
        index = below[0]
        low, high = self.conductance[index - 1], self.conductance[index]
        return float(self.tail[index - 1] + (self.tail[index] - self.tail[index - 1]) * low / (low - high))

    def margin(self):
        """Pair conductance over the tank's, tail fully on."""
        return (self.tank_conductance - self.conductance[-1]) / self.tank_conductance


@dataclass
class Detector:
    """Source-follower peak detector and its filter."""

    amplitude: np.ndarray     # stage-2 differential amplitude (V)
    rise: np.ndarray          # det_raw over its idle level (V)
    idle: float               # det_raw with no signal (V)
    slew: float               # det_raw fall rate once the tank quenches (V/s)
    lag: float = 0.0          # time constant of det_raw's rise towards a higher crest (s)
    tau: float = FILTER_TAU_S

    def follow(self, amplitude):
        amplitude = np.asarray(amplitude, dtype=float)
        top = self.amplitude[-1]
        gain = (self.rise[-1] - self.rise[-2]) / (self.amplitude[-1] - self.amplitude[-2])
        return np.where(amplitude <= top, np.interp(amplitude, self.amplitude, self.rise),
                        self.rise[-1] + gain * (amplitude - top))

    def step(self, level, amplitude):
        """det_raw one step later: it rises towards the crest's level, or falls at the sink's rate."""
        target = self.follow(amplitude)
        rising = level + (target - level) * (1 - math.exp(-STEP_S / self.lag)) if self.lag > 0 else target
        return np.where(target > level, rising, np.maximum(level - self.slew * STEP_S, target))

    def variance_factor(self, period=PERIOD_S):
        """Share of a white per-period variance left after the first-order filter."""
        a = math.exp(-period / self.tau)
        return (1 - a) / (1 + a)


@dataclass
class Timing:
    """Tail currents of one period, on a grid relative to the q1 rise."""

    grid: np.ndarray          # time from the q1 rise (s)
    tail1: np.ndarray         # stage-1 tail current (A)
    tail2_rise: np.ndarray    # stage-2 tail current from its own rise (A)
    tail2_fall: np.ndarray    # stage-2 tail current from the q1 fall (A)
    on_time: float            # q1 high time (s)
    delays: np.ndarray        # q1 to q2 delay of each code (s)

    def tails(self, times, delay):
        tail1 = np.interp(times, self.grid, self.tail1)
        if not np.isfinite(delay):
            return tail1, np.full_like(times, self.tail2_rise[0])
        rising = np.interp(times - delay, self.grid, self.tail2_rise)
        falling = np.interp(times - self.on_time, self.grid, self.tail2_fall, left=np.inf)
        return tail1, np.minimum(rising, falling)


@dataclass
class Receiver:
    """Both stages, their coupling, the injection, the kick and the detector at one corner."""

    stage1: Stage
    stage2: Stage
    inject: float             # tank-1 differential volts per volt of source emf, tails off
    coupling_ratio: float     # tank-2 over tank-1 differential voltage, tails off
    timing: Timing
    detector: Detector
    offset: float = 0.0       # stage-2 pair input offset (V)
    carrier: float = CARRIER_HZ

    @property
    def injection(self):
        """Differential current into tank 1 per volt of source emf (S)."""
        return self.inject * self.stage1.tank_conductance

    @property
    def kappa(self):
        """Coupling rate between the envelopes (1/s), from the quenched transfer."""
        _, c1, f1 = self.stage1.at(0.0)
        _, c2, f2 = self.stage2.at(0.0)
        damping = self.stage2.tank_conductance / (2 * c2)
        return self.coupling_ratio * abs(complex(damping, 2 * math.pi * (f2 - f1)))

    def kick(self, delay):
        """Envelope that stage 2's offset current rings into tank 2 as its tail turns on.

        The offset current gm_d(t) V_os is a baseband edge; only its content at the
        carrier rings the tank, so the kick is |integral of its slope times
        exp(-j w t)| / (w C).
        """
        grid = self.timing.grid
        rising = grid < self.timing.on_time - delay - 1e-9
        grid = grid[rising]
        gm2, c2, _ = self.stage2.at(self.timing.tail2_rise[rising])
        current = gm2 * self.offset
        omega = 2 * math.pi * self.carrier
        slope = np.gradient(current, grid)
        ring = np.trapezoid(slope * np.exp(-1j * omega * grid), grid)
        return abs(ring) / (omega * float(np.median(c2)))

    def simulate(self, emf, delay, periods=PERIODS, noise=True, kick=True, seed=SEED,
                 keep=False, second=True):
        """Per-period means of det_raw for each source emf (rows) and period (columns).

        Both envelopes follow
          da1/dt = [(gm1 L(x1) - G1)/2C1 + j dw1] a1 + j kappa a2 + Y (e + n_e)/2C1
          da2/dt = [(gm2 L(x2) - G2)/2C2 + j dw2] a2 + j kappa a1 + n_2/2C2
        with L the steered pair's describing function and dw the tank's detuning from
        the carrier. The noise terms are white, each quadrature with a two-sided
        density equal to the one-sided .noise density. Stage 2's kick enters with a
        carrier phase drawn for each period, because the carrier and the quench
        clock come from different crystals.
        """
        emf = np.atleast_1d(np.asarray(emf, dtype=float))
        rng = np.random.default_rng(seed)
        times = np.arange(START_S, self.timing.on_time + AFTER_S, STEP_S)
        tail1, tail2 = self.timing.tails(times, delay if second else np.inf)
        gm1, c1, f1 = self.stage1.at(tail1)
        gm2, c2, f2 = self.stage2.at(tail2)
        tail1 = np.maximum(tail1, 1e-9)
        tail2 = np.maximum(tail2, 1e-9)
        g1 = self.stage1.tank_conductance
        g2 = self.stage2.tank_conductance
        detune1 = 2j * math.pi * (f1 - self.carrier)
        detune2 = 2j * math.pi * (f2 - self.carrier)
        density1 = self.stage1.noise(tail1)
        density2 = self.stage2.noise(tail2)
        coupling = 1j * self.kappa

        # the kick rings in halfway up stage 2's edge
        edge = np.nonzero(tail2 >= 0.5 * tail2.max())[0]
        kick_step = int(edge[0]) if len(edge) else None
        kick_size = self.kick(delay) if (kick and self.offset) else 0.0
        phases = rng.uniform(0, 2 * math.pi, periods)

        shape = (len(emf), periods)
        a1 = np.zeros(shape, dtype=complex)
        a2 = np.zeros(shape, dtype=complex)
        det = np.zeros(shape)
        area = np.zeros(shape)
        drive = self.injection * emf[:, None]
        trace = []
        for step, _ in enumerate(times):
            # white noise over one step, shared by every emf
            if noise:
                n1 = (rng.standard_normal(periods) + 1j * rng.standard_normal(periods)) \
                    * density1[step] * math.sqrt(STEP_S)
                n2 = (rng.standard_normal(periods) + 1j * rng.standard_normal(periods)) \
                    * density2[step] * math.sqrt(STEP_S)
            else:
                n1 = n2 = 0.0

            # limited pair conductance at each envelope
            x1 = 2 * gm1[step] * np.abs(a1) / (self.stage1.limit * tail1[step])
            x2 = 2 * gm2[step] * np.abs(a2) / (self.stage2.limit * tail2[step])
            rate1 = (gm1[step] * limiter(x1) - g1) / (2 * c1[step]) + detune1[step]
            rate2 = (gm2[step] * limiter(x2) - g2) / (2 * c2[step]) + detune2[step]

            # step both envelopes, holding each input over the step
            grow1, grow2 = np.exp(rate1 * STEP_S), np.exp(rate2 * STEP_S)
            hold1, hold2 = held(rate1, grow1), held(rate2, grow2)
            a1, a2 = (a1 * grow1 + hold1 * (coupling * a2 + drive / (2 * c1[step]))
                      + hold1 / STEP_S * self.injection * n1 / (2 * c1[step]),
                      a2 * grow2 + hold2 * coupling * a1 + hold2 / STEP_S * n2 / (2 * c2[step]))
            if step == kick_step and kick_size:
                a2 = a2 + kick_size * np.exp(1j * phases)

            # follow the crest with the follower's lag, fall at the sink's rate
            det = self.detector.step(det, np.abs(a2))
            area += det * STEP_S
            if keep:
                trace.append((np.abs(a1[0]), np.abs(a2[0]), det[0].copy()))

        # let det_raw fall back to idle after the tanks have quenched
        area += det ** 2 / (2 * self.detector.slew)
        means = self.detector.idle + area / PERIOD_S
        if keep:
            return means, times, trace
        return means

    def stopped_amplitude(self, emf):
        """Tank-2 amplitude with both tails off, from the steady state of both envelopes."""
        _, c1, f1 = self.stage1.at(0.0)
        _, c2, f2 = self.stage2.at(0.0)
        rate1 = -self.stage1.tank_conductance / (2 * c1) + 2j * math.pi * (f1 - self.carrier)
        rate2 = -self.stage2.tank_conductance / (2 * c2) + 2j * math.pi * (f2 - self.carrier)
        system = np.array([[rate1, 1j * self.kappa], [1j * self.kappa, rate2]])
        drive = np.array([-self.injection * emf / (2 * c1), 0.0])
        return float(abs(np.linalg.solve(system, drive)[1]))

    def stage1_alone(self, power_dbm):
        """Stage 1's envelope over the period with stage 2 held off, no noise."""
        _, times, trace = self.simulate([emf_volts(power_dbm)], 0.0, periods=1, noise=False,
                                        kick=False, keep=True, second=False)
        return times, np.array([row[0][0] for row in trace])

    def stage1_gain_db(self, delays, power_dbm=-60.0):
        """Stage 1's envelope gain from the q1 rise to each delay, stage 2 held off, no noise."""
        times, envelope = self.stage1_alone(power_dbm)
        start = np.interp(0.0, times, envelope)
        return 20 * np.log10(np.interp(delays, times, envelope) / start), times, envelope

    def stage1_half_swing(self, power_dbm):
        """Time from the q1 rise until stage 1 alone reaches half its largest swing."""
        times, envelope = self.stage1_alone(power_dbm)
        half = np.nonzero((times > 0) & (envelope >= envelope.max() / 2))[0]
        if len(half) == 0:
            raise ValueError("stage 1 does not grow in the on-phase")
        return float(times[half[0]])

    def figures(self, delay, low_dbm=-60.0, high_dbm=-40.0, periods=PERIODS):
        """Contrast, slope and sensitivity at one delay."""
        emf = np.array([0.0] + [emf_volts(p) for p in POWERS_DBM])
        means = self.simulate(emf, delay, periods=periods)
        level = means.mean(axis=1)
        off_variance = means[0].var(ddof=1) * self.detector.variance_factor()
        change = level - level[0]
        snr_db = 10 * np.log10(np.maximum(change[1:] ** 2, 1e-30) / off_variance)
        return {
            "powers": POWERS_DBM,
            "level": level[1:],
            "level_off": level[0],
            "snr_db": snr_db,
            "contrast_mv": 1e3 * (np.interp(low_dbm, POWERS_DBM, level[1:]) - level[0]),
            "slope_mv_db": 1e3 * (np.interp(high_dbm, POWERS_DBM, level[1:]) -
                                  np.interp(low_dbm, POWERS_DBM, level[1:])) / (high_dbm - low_dbm),
            "sensitivity_dbm": sensitivity(POWERS_DBM, snr_db),
            "off_sigma_mv": 1e3 * math.sqrt(means[0].var(ddof=1)),
        }


def limit_ratio(swing, tail, conductance):
    """Swing of a steered stage over the (4/pi) I/2 of an ideal switching pair on its tank.

    The tail current of a switching pair is not flat over a carrier cycle, so its
    fundamental differs from that of a square wave of the mean current.
    """
    if not (swing > 0 and tail > 0 and conductance > 0):
        raise ValueError(f"no steered swing to read (swing {swing:g} V, tail {tail:g} A)")
    return swing / (2 * tail / (math.pi * conductance))


def held(rate, growth):
    """Integral of exp(rate t) over one step, for an input held over that step."""
    small = np.abs(rate * STEP_S) < 1e-6
    return np.where(small, STEP_S, (growth - 1) / np.where(small, 1.0, rate))


def sensitivity(powers, snr_db, target=TARGET_SNR_DB):
    """Lowest power at which the SNR reaches the target and stays above it, interpolated.

    Where the SNR never reaches the target, the highest power is returned: the
    sensitivity is worse than that, so a limit below it still fails.
    """
    powers = np.asarray(powers, dtype=float)
    snr_db = np.asarray(snr_db, dtype=float)
    if len(powers) != len(snr_db) or len(powers) < 2:
        raise ValueError("need an SNR for each of at least two powers")
    if np.any(np.diff(powers) <= 0):
        raise ValueError("powers must rise")
    if not np.all(np.isfinite(snr_db)):
        raise ValueError("an SNR is not a number")
    above = snr_db >= target
    if not above[-1]:
        return float(powers[-1])
    below = np.nonzero(~above)[0]
    if len(below) == 0:
        raise ValueError(f"the SNR is above {target:g} dB already at {powers[0]:g} dBm")
    index = below[-1]
    share = (target - snr_db[index]) / (snr_db[index + 1] - snr_db[index])
    return float(powers[index] + share * (powers[index + 1] - powers[index]))

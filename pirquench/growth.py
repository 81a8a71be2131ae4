"""Stage growth figures"""

import math

import numpy as np

from pirquench.measure import MeasureError, load_wrdata, on_phases, peak_in_phases, rising_edges

CARRIER_HZ = 2.44e9
CODES = range(16)
WINDOW_DB = (14.0, 29.5)
LEAD = 2e-9
SETTLED = 0.9

STAGE1 = "stage1"
STAGE2 = "stage2"
SOLO1 = "solo1"
GATE = "v(q1)"
GATE2 = "v(q2)"
SOLO_GATE = "v(q1solo)"
TRIM_TAIL = "v(q2trim)"


def code_tail(code):
    return f"v(q2_{code})"


def last_phase(time, gate, vdd):
    """Last on-phase of a quench gate that lies wholly inside the run."""
    if not vdd > 0:
        raise MeasureError("supply is not positive")
    phases = on_phases(time, gate, vdd / 2, time[0], time[-1])
    if not phases:
        raise MeasureError("no whole quench on-phase in the run")
    return phases[-1]


def envelope(time, value, start, stop, carrier=CARRIER_HZ):
    """Peak magnitude of value in each half carrier cycle from start to stop.

    The magnitude of a sine repeats every half cycle, so each half-cycle window
    holds one peak whatever its phase. Each peak is placed at the centre of its
    window, which is within a quarter cycle of the true peak.
    """
    half = 0.5 / carrier
    count = int(math.floor((stop - start) / half + 1e-9))
    if count < 1:
        raise MeasureError(f"span {start:.4g} to {stop:.4g} s is shorter than half a carrier cycle")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"span {start:.4g} to {stop:.4g} s lies outside the waveform")
    edges = start + half * np.arange(count + 1)
    peaks = peak_in_phases(time, value, list(zip(edges[:-1], edges[1:])))
    return edges[:-1] + half / 2, peaks


def level_at(times, env, when):
    """Envelope at a time, interpolated between half cycles."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the envelope "
                           f"({times[0]:.4g} to {times[-1]:.4g} s)")
    return float(np.interp(when, times, env))


def first_reach(times, env, level, start):
    """First time at or after start that the envelope reaches level, interpolated."""
    start = max(start, float(times[0]))
    if level_at(times, env, start) >= level:
        return start
    edges = rising_edges(times, env, level)
    edges = edges[edges >= start]
    if len(edges) == 0:
        raise MeasureError(f"envelope never reaches {1e3 * level:.4g} mV "
                           f"(peak {1e3 * env.max():.4g} mV)")
    return float(edges[0])


def growth_rate(times, env, start, low, high):
    """Exponential growth rate of an envelope, in 1/s.

    The rate is the least-squares slope of ln(envelope) against time over the
    half cycles from the first time at or after start that the envelope
    reaches low up to the first time after that it reaches high.
    """
    if not 0 < low < high:
        raise MeasureError(f"no growth span between {1e3 * low:.4g} and {1e3 * high:.4g} mV")
    begin = first_reach(times, env, low, start)
    end = first_reach(times, env, high, begin)
    span = (times >= begin) & (times <= end)
    if np.count_nonzero(span) < 4:
        raise MeasureError(f"growth from {1e3 * low:.4g} to {1e3 * high:.4g} mV spans "
                           f"fewer than 4 half cycles")
    slope = np.polyfit(times[span], np.log(env[span]), 1)[0]
    if not slope > 0:
        raise MeasureError("envelope does not grow over its growth span")
    return float(slope)


class Growth:
    """Envelope of one stage over the last quench on-phase."""

    def __init__(self, time, gate, value, vdd):
        self.rise, self.fall = last_phase(time, gate, vdd)

        # average the half cycles before q1 rises
        _, before = envelope(time, value, self.rise - LEAD, self.rise)
        self.start = float(before.mean())
        if not self.start > 0:
            raise MeasureError("stage has no starting level")

        # take the envelope over the on-phase
        self.times, self.env = envelope(time, value, self.rise, self.fall)
        self.final = float(self.env.max())

    def tau(self):
        """Growth time constant from 3x the starting level to half the final level.

        tau is 1/g, where g is the least-squares slope of ln(envelope) against
        time from the first time after q1 rises that the envelope reaches three
        times its level before the rise, to the first time after that it reaches
        half its largest value in the on-phase.
        """
        low, high = 3 * self.start, self.final / 2
        if not high > low:
            raise MeasureError(f"stage does not grow: peak {1e3 * self.final:.4g} mV "
                               f"from {1e3 * self.start:.4g} mV")
        return 1.0 / growth_rate(self.times, self.env, self.rise, low, high)

    def level(self, delay):
        if delay < 0:
            raise MeasureError(f"negative delay {delay:.4g} s")
        return level_at(self.times, self.env, self.rise + delay)

    def gain_db(self, delay):
        """Gain from the q1 rise to delay after it, in dB."""
        return 20 * math.log10(self.level(delay) / self.start)


def tail_delay(time, tail, vdd, rise, fall):
    """Time from rise to the first rise of tail through vdd/2 inside the on-phase."""
    edges = rising_edges(time, tail, vdd / 2)
    edges = edges[(edges >= rise) & (edges <= fall)]
    if len(edges) == 0:
        raise MeasureError("tail gate does not rise inside the q1 on-phase")
    return float(edges[0] - rise)


def window_codes(gains, low=WINDOW_DB[0], high=WINDOW_DB[1]):
    """First and last code whose gain lies within the phase window, or None."""
    inside = [code for code, gain in enumerate(gains) if low <= gain <= high]
    if not inside:
        return None
    return inside[0], inside[-1]


def growth_figures(path, vdd):
    """Figures of the growth bench, and the reasons for any that could not be read."""
    wave = load_wrdata(path, [STAGE1, GATE, TRIM_TAIL] + [code_tail(code) for code in CODES])
    time = wave["time"]
    problems = []

    # fit stage 1's growth
    stage = Growth(time, wave[GATE], wave[STAGE1], vdd)
    figures = {}
    try:
        figures["tau1_ns"] = 1e9 * stage.tau()
    except MeasureError as error:
        problems.append(f"tau1: {error}")
    figures["start1_mv"] = 1e3 * stage.start
    figures["final1_mv"] = 1e3 * stage.final

    # read the level and gain at every code's delay
    gains = []
    for code in CODES:
        delay = tail_delay(time, wave[code_tail(code)], vdd, stage.rise, stage.fall)
        gains.append(stage.gain_db(delay))
        figures[f"td_code{code}_ns"] = 1e9 * delay
        figures[f"env_code{code}_mv"] = 1e3 * stage.level(delay)
        figures[f"gain_code{code}_db"] = gains[-1]

    # read the trim code through the receiver's own line
    delay = tail_delay(time, wave[TRIM_TAIL], vdd, stage.rise, stage.fall)
    figures["td_trim_ns"] = 1e9 * delay
    figures["gain_trim_db"] = stage.gain_db(delay)

    # count the codes inside the phase window, which may be none
    window = window_codes(gains)
    if window is None:
        figures["window_codes"] = 0
    else:
        figures["window_first_code"], figures["window_last_code"] = window
        figures["window_codes"] = window[1] - window[0] + 1
    return figures, problems


def read_coupled(path):
    return load_wrdata(path, [STAGE1, STAGE2, SOLO1, GATE, GATE2, SOLO_GATE])


def coupled_figures(wave, vdd):
    """Growth of both stages after t_d, from the coupled bench's waveforms."""
    time = wave["time"]

    # follow both stages over the same on-phase
    first = Growth(time, wave[GATE], wave[STAGE1], vdd)
    second = Growth(time, wave[GATE], wave[STAGE2], vdd)
    delay = tail_delay(time, wave[GATE2], vdd, first.rise, first.fall)
    handover = first.rise + delay
    level1 = first.level(delay)
    level2 = second.level(delay)

    # fit the growth after t_d
    if not level1 < first.final / 2:
        raise MeasureError(f"stage 1 is past half its peak at t_d "
                           f"({1e3 * level1:.4g} of {1e3 * first.final:.4g} mV)")
    g1 = growth_rate(first.times, first.env, handover, level1, first.final / 2)
    g2 = growth_rate(second.times, second.env, handover, 3 * level2, second.final / 2)

    # find the deepest stage-2 dip before it settles
    settled = first_reach(second.times, second.env, SETTLED * second.final, handover)
    span = (second.times >= handover) & (second.times <= settled)
    if not np.any(span):
        raise MeasureError("stage 2 is already settled at t_d")
    null_ratio = float(second.env[span].min()) / level2

    return {
        "td_ns": 1e9 * delay,
        "env1_td_mv": 1e3 * level1,
        "env2_td_mv": 1e3 * level2,
        "g1_per_ns": 1e-9 * g1,
        "g2_per_ns": 1e-9 * g2,
        "null_ratio": null_ratio,
        "final1_mv": 1e3 * first.final,
        "final2_mv": 1e3 * second.final,
    }


def solo_figures(wave, vdd, level=0.4):
    """Time from the q1 rise until stage 1, with stage 2 held off, reaches level."""
    solo = Growth(wave["time"], wave[SOLO_GATE], wave[SOLO1], vdd)
    reach = first_reach(solo.times, solo.env, level, solo.rise) - solo.rise
    return {
        "solo1_final_mv": 1e3 * solo.final,
        "stage1_400mv_ns": 1e9 * reach,
    }

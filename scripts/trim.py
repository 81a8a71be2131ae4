#!/usr/bin/env python3
"""Trim: tank codes from the tank bench, noise sources from the noise bench, stage-2 delay from a detect sweep."""

import argparse
import concurrent.futures
import glob
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from pirquench import codes  # noqa: E402
from pirquench.delay_codes import read_delays  # noqa: E402
from pirquench.measure import MeasureError  # noqa: E402
from pirquench.noise_source import start_sources  # noqa: E402
from pirquench.tank import CODES, choose_code, read_peak  # noqa: E402
import detect_post  # noqa: E402

CONFIG = "signoff/pirquench.toml"
SWEEP_CORNER = "tt_1v80_25"
WORK = os.path.join(ROOT, "build", "trim")
SLOPE_MV_DB = 0.5
SPAN = 2
LAST_CODE = 15
NOISE_FILE = os.path.join(ROOT, "trim", "noise.spice")

# The delay's mismatch spread is about one step at ss (0.73 ns over 20 samples), so
# the slope is held half a step longer than the code's own delay.
SPREAD_STEPS = 0.5
VDD = {"tt_1v80_25": 1.80, "ss_1v62_m40": 1.62, "ff_1v98_105": 1.98}


class TrimError(RuntimeError):
    pass


def simulate(bench, corner, out, extra=()):
    """Run one bench at one corner into its own folder and return that run's folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, *extra]
    # A missed row also exits non-zero, so the run's own files decide
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    runs = glob.glob(os.path.join(out, "spec", bench, corner + "*"))
    if len(runs) != 1 or "ngspice:" in result.stdout:
        raise TrimError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return runs[0]


def tank_codes(corner):
    run = simulate("tank", corner, os.path.join(WORK, f"tank_{corner}"))
    chosen = {}
    for tank in (1, 2):
        resonances = [read_peak(os.path.join(run, f"tank{tank}_code_{code}")) for code in CODES]
        code = choose_code(resonances)
        print(f"trim: {corner} tank {tank}: " +
              " ".join(f"{f / 1e9:.3f}" for f in resonances) + f" GHz, code {code}", flush=True)
        if code in (CODES[0], CODES[-1]):
            raise TrimError(f"{corner}: tank {tank} needs code {code}, an end of the bank")
        chosen[f"tank{tank}_code"] = code
    return chosen


def noise_sizes(corner, tanks):
    extra = ["--at", f"tank1_code={tanks['tank1_code']}", "--at", f"tank2_code={tanks['tank2_code']}"]
    run = simulate("noise", corner, os.path.join(WORK, f"noise_{corner}"), extra)
    with open(os.path.join(run, "run.log")) as handle:
        sizes = start_sources(handle.read())
    print(f"trim: {corner} noise at regeneration start: input {sizes['input_density'] * 1e9:.3f} "
          f"nV/rtHz, tank 2 {sizes['tank2_density'] * 1e12:.3f} pA/rtHz", flush=True)
    return sizes


def delay_table(corner):
    run = simulate("delay", corner, os.path.join(WORK, f"delay_{corner}"), ["--samples", "0"])
    return read_delays(os.path.join(run, "delays.csv"))


def sweep_point(corner, code, tanks, reuse=False):
    out = os.path.join(WORK, f"sweep_{corner}_{code}")
    done = glob.glob(os.path.join(out, "spec", "detect", corner + "*", "detect.txt"))
    if reuse and len(done) == 1:
        run, note = os.path.dirname(done[0]), " (earlier run)"
    else:
        extra = ["--at", f"dcode={code}", "--at", f"tank1_code={tanks['tank1_code']}",
                 "--at", f"tank2_code={tanks['tank2_code']}"]
        run, note = simulate("detect", corner, out, extra), ""
    figures = detect_post.figures(os.path.join(run, "detect.txt"), VDD[corner])
    print(f"trim: {corner} delay code {code:2d}: contrast {figures['contrast_mv']:7.2f} mV, "
          f"slope {figures['slope_mv_db']:6.3f} mV/dB{note}", flush=True)
    return figures


def held_slope(points, code, spread=SPREAD_STEPS):
    """Slope at the code's delay plus spread steps, by the next longer code where it falls."""
    slope = points[code]["slope_mv_db"]
    later = points.get(code + 1)
    if later is not None and later["slope_mv_db"] < slope:
        slope += spread * (later["slope_mv_db"] - slope)
    return slope


def best_code(points, spread=SPREAD_STEPS):
    """Largest contrast among the codes whose log slope holds the bar over the delay's spread."""
    if not points:
        raise ValueError("no sweep points")
    allowed = {code: figures for code, figures in points.items()
               if held_slope(points, code, spread) >= SLOPE_MV_DB}
    if not allowed:
        print(f"trim: no code holds {SLOPE_MV_DB} mV/dB, so the contrast alone decides")
        allowed = points
    return max(allowed, key=lambda code: allowed[code]["contrast_mv"])


def widen(points):
    """Codes to sweep next so that the choice lies inside the sweep, or None when it does."""
    chosen = best_code(points)
    low, high = min(points), max(points)
    if sorted(points) != list(range(low, high + 1)):
        raise ValueError(f"swept codes {sorted(points)} are not contiguous")
    if low < chosen < high:
        return None
    if chosen in (0, LAST_CODE):
        raise TrimError(f"the best code {chosen} is an end of the delay line")
    if chosen == low:
        return list(range(max(low - SPAN, 0), low))
    return list(range(high + 1, min(high + SPAN, LAST_CODE) + 1))


def write_sweep(path, corner, delays, points):
    with open(path, "w") as handle:
        handle.write("# Generated by scripts/trim.py (make trim); detect bench at "
                     f"{corner}, extracted core, input and tank-2 noise sources\n")
        handle.write("delay_code,delay_ns,contrast_mv,slope_mv_db,swing_mv\n")
        for code in sorted(points):
            figures = points[code]
            handle.write(f"{code},{delays[code]:.3f},{figures['contrast_mv']:.3f},"
                         f"{figures['slope_mv_db']:.4f},{figures['swing_mv']:.1f}\n")


def plot_sweep(path, delays, sweeps):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner, style in zip(codes.CORNERS, ("o-", "s--", "^:")):
        points = sweeps[corner]
        order = sorted(points)
        axis.plot([delays[corner][code] for code in order],
                  [points[code]["contrast_mv"] for code in order], style, label=corner,
                  markersize=4)
    for code in sorted(sweeps[SWEEP_CORNER]):
        axis.annotate(str(code), (delays[SWEEP_CORNER][code],
                                  sweeps[SWEEP_CORNER][code]["contrast_mv"]),
                      textcoords="offset points", xytext=(0, 5), ha="center", fontsize=7)
    axis.axhline(10, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("stage-2 delay t_d (ns), tail to tail")
    axis.set_ylabel("-60 dBm contrast (mV)")
    axis.set_title("Delay-code sweep, detect bench, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--reuse", action="store_true",
                        help="take sweep points from earlier runs of the same netlist")
    arguments = parser.parse_args()
    jobs = arguments.jobs
    os.makedirs(WORK, exist_ok=True)
    old_noise = None

    try:
        # tank codes and delay tables at every corner
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            tank_jobs = {corner: pool.submit(tank_codes, corner) for corner in codes.CORNERS}
            delay_jobs = {corner: pool.submit(delay_table, corner) for corner in codes.CORNERS}
            tanks = {corner: job.result() for corner, job in tank_jobs.items()}
            delays = {corner: job.result() for corner, job in delay_jobs.items()}

        # noise sources at regeneration start
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            noise_jobs = {corner: pool.submit(noise_sizes, corner, tanks[corner])
                          for corner in codes.CORNERS}
            sizes = {corner: job.result() for corner, job in noise_jobs.items()}

        # The detect sweep reads the sources from trim/noise.spice, so the new
        # file goes in now and the old one comes back if the trim fails.
        with open(NOISE_FILE) as handle:
            old_noise = handle.read()
        codes.write_noise(sizes, NOISE_FILE)
        print("trim: sweeping with the new trim/noise.spice", flush=True)

        # a window around the recorded delay, widened until the choice lies inside
        recorded = codes.read_codes(os.path.join(ROOT, "trim", "codes.csv"))
        sweeps = {corner: {} for corner in codes.CORNERS}
        todo = {}
        for corner in codes.CORNERS:
            nearest = int(np.argmin(np.abs(np.asarray(delays[corner]) -
                                           recorded[corner]["best_delay_ns"])))
            nearest = min(max(nearest, SPAN), LAST_CODE - SPAN)
            todo[corner] = list(range(nearest - SPAN, nearest + SPAN + 1))
        while todo:
            with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
                runs = {(corner, code): pool.submit(sweep_point, corner, code, tanks[corner],
                                                    arguments.reuse)
                        for corner, chosen in todo.items() for code in chosen}
                for (corner, code), job in runs.items():
                    sweeps[corner][code] = job.result()
            todo = {}
            for corner in codes.CORNERS:
                more = widen(sweeps[corner])
                if more:
                    print(f"trim: {corner} widens to codes {more[0]} to {more[-1]}", flush=True)
                    todo[corner] = more
        best = {corner: best_code(sweeps[corner]) for corner in codes.CORNERS}
    except (TrimError, MeasureError, OSError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        if old_noise is not None:
            with open(NOISE_FILE, "w") as handle:
                handle.write(old_noise)
        print("trim: nothing written", file=sys.stderr)
        return 1

    # recorded codes and the best delay of each corner
    table = {}
    for corner in codes.CORNERS:
        code = best[corner]
        table[corner] = {**tanks[corner], "delay_code": code,
                         "best_delay_ns": delays[corner][code]}
        print(f"trim: {corner}: tank codes {tanks[corner]['tank1_code']} and "
              f"{tanks[corner]['tank2_code']}, delay code {code} at {delays[corner][code]:.2f} ns, "
              f"contrast {sweeps[corner][code]['contrast_mv']:.2f} mV")
    codes.write_codes(table, os.path.join(ROOT, "trim", "codes.csv"))
    codes.write_spice(table, os.path.join(ROOT, "trim", "codes.spice"))
    for corner in codes.CORNERS:
        write_sweep(os.path.join(ROOT, "trim", f"sweep_{corner}.csv"), corner, delays[corner],
                    sweeps[corner])
    plot_sweep(os.path.join(ROOT, "doc", "contrast_sweep.png"), delays, sweeps)
    print("trim: wrote trim/codes.csv, trim/codes.spice, trim/noise.spice, trim/sweep_*.csv and "
          "doc/contrast_sweep.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

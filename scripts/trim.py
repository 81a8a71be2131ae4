#!/usr/bin/env python3
"""Trim: tank codes from the tank bench, noise sources from the noise bench, stage-2 delay from the model, checked by a detect sweep, or from the detect sweep alone."""

import argparse
import concurrent.futures
import glob
import os
import subprocess
import sys


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from pirquench import codes  # noqa: E402
from pirquench.model_run import SLOPE_MV_DB, SPREAD_STEPS, held_slope, read_sweep  # noqa: E402
from pirquench.delay_codes import read_delays  # noqa: E402
from pirquench.measure import MeasureError  # noqa: E402
from pirquench.noise_source import start_sources  # noqa: E402
from pirquench.tank import CODES, choose_code, read_peak  # noqa: E402
import detect_post  # noqa: E402

CONFIG = "signoff/pirquench.toml"
SWEEP_CORNER = "tt_1v80_25"
WORK = os.path.join(ROOT, "build", "trim")
CONTRAST_MV = 10.0
SWEEP_SLOPE_MV_DB = 0.6
SPAN = 2
LAST_CODE = 15
NOISE_FILE = os.path.join(ROOT, "trim", "noise.spice")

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


def model_choice(corner, tanks):
    """The model's best delay code at a corner, and its sweep of every code."""
    extra = ["--at", f"tank1_code={tanks['tank1_code']}", "--at", f"tank2_code={tanks['tank2_code']}"]
    run = simulate("model", corner, os.path.join(WORK, f"model_{corner}"), extra)
    sweep = read_sweep(os.path.join(run, "model_sweep.csv"))
    with open(os.path.join(run, "command.log")) as handle:
        chosen = [int(float(line.split("=")[1])) for line in handle if line.startswith("best_code =")]
    if len(chosen) != 1:
        raise TrimError(f"{corner}: the model printed no best_code")
    code = chosen[0]
    print(f"trim: {corner} model: best code {code} at {sweep[code]['delay_ns']:.2f} ns, "
          f"{sweep[code]['sensitivity_dbm']:.2f} dBm, slope {sweep[code]['slope_mv_db']:.3f} mV/dB",
          flush=True)
    if code in (0, LAST_CODE):
        raise TrimError(f"{corner}: the model's best code {code} is an end of the delay line")
    return code, sweep


def check(corner, code, points, spread=SPREAD_STEPS):
    """Fail unless the transistors meet the bars at the model's choice."""
    contrast = points[code]["contrast_mv"]
    slope = held_slope(points, code, spread)
    print(f"trim: {corner} check of code {code} on transistors: contrast {contrast:.2f} mV, "
          f"slope {slope:.3f} mV/dB half a step later", flush=True)
    if contrast < CONTRAST_MV or slope < SLOPE_MV_DB:
        raise TrimError(f"{corner}: the model's code {code} misses on transistors "
                        f"(contrast {contrast:.2f} mV against {CONTRAST_MV}, "
                        f"slope {slope:.3f} mV/dB against {SLOPE_MV_DB})")


def sweep_choice(points, spread=SPREAD_STEPS):
    """Largest contrast among the swept codes whose slope holds the sweep's bar half a step later."""
    if not points:
        raise TrimError("no sweep points")
    allowed = [code for code in points if held_slope(points, code, spread) >= SWEEP_SLOPE_MV_DB]
    if not allowed:
        raise TrimError(f"no swept code holds {SWEEP_SLOPE_MV_DB} mV/dB half a step later")
    return max(allowed, key=lambda code: points[code]["contrast_mv"])


def widen(points):
    """Codes to sweep next so that the choice lies inside the sweep, or an empty list when it does."""
    low, high = min(points), max(points)
    if sorted(points) != list(range(low, high + 1)):
        raise TrimError(f"swept codes {sorted(points)} are not contiguous")
    try:
        chosen = sweep_choice(points)
    except TrimError:
        # every swept code is past the slope bar, so shorter delays come next
        chosen = low
    if low < chosen < high:
        return []
    if chosen in (0, LAST_CODE):
        raise TrimError(f"the best code {chosen} is an end of the delay line")
    if chosen == low:
        return list(range(max(low - SPAN, 0), low))
    return list(range(high + 1, min(high + SPAN, LAST_CODE) + 1))


def transistor_choice(jobs, tanks, reuse):
    """Sweep the detect bench around each recorded delay code, widened until the choice lies inside."""
    recorded = codes.read_codes(os.path.join(ROOT, "trim", "codes.csv"))
    sweeps = {corner: {} for corner in codes.CORNERS}
    todo = {}
    for corner in codes.CORNERS:
        middle = min(max(int(recorded[corner]["delay_code"]), SPAN), LAST_CODE - SPAN)
        todo[corner] = list(range(middle - SPAN, middle + SPAN + 1))
    while todo:
        with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
            runs = {(corner, code): pool.submit(sweep_point, corner, code, tanks[corner], reuse)
                    for corner, chosen in todo.items() for code in chosen}
            for (corner, code), job in runs.items():
                sweeps[corner][code] = job.result()
        todo = {}
        for corner in codes.CORNERS:
            more = widen(sweeps[corner])
            if more:
                print(f"trim: {corner} widens to codes {more[0]} to {more[-1]}", flush=True)
                todo[corner] = more
    return {corner: sweep_choice(sweeps[corner]) for corner in codes.CORNERS}, sweeps


def write_model(path, corner, sweep):
    with open(path, "w") as handle:
        handle.write(f"# Generated by scripts/trim.py (make trim); model bench at {corner}, "
                     "sensitivity a .noise estimate\n")
        handle.write("delay_code,delay_ns,gain1_db,contrast_mv,slope_mv_db,sensitivity_dbm\n")
        for code in sorted(sweep):
            row = sweep[code]
            handle.write(f"{code},{row['delay_ns']:.3f},{row['gain1_db']:.2f},{row['contrast_mv']:.3f},"
                         f"{row['slope_mv_db']:.4f},{row['sensitivity_dbm']:.2f}\n")


def write_sweep(path, corner, delays, points):
    with open(path, "w") as handle:
        handle.write("# Generated by scripts/trim.py (make trim); detect bench at "
                     f"{corner}, extracted core, input and tank-2 noise sources\n")
        handle.write("delay_code,delay_ns,contrast_mv,slope_mv_db,swing_mv\n")
        for code in sorted(points):
            figures = points[code]
            handle.write(f"{code},{delays[code]:.3f},{figures['contrast_mv']:.3f},"
                         f"{figures['slope_mv_db']:.4f},{figures['swing_mv']:.1f}\n")


def plot_sweep(path, sweeps, models):
    """Model sensitivity, contrast and slope against the delay code, transistor points beside."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(9, 3.0))
    for corner, colour in zip(codes.CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        model = models[corner] if models else {}
        order = sorted(model)
        for axis, key in zip(axes, ("sensitivity_dbm", "contrast_mv", "slope_mv_db")):
            if order:
                axis.plot(order, [model[code][key] for code in order], "-", color=colour,
                          linewidth=1, label=f"{corner}, model")
        points = sweeps[corner]
        swept = sorted(points)
        for axis, key in zip(axes[1:], ("contrast_mv", "slope_mv_db")):
            axis.plot(swept, [points[code][key] for code in swept], "o", color=colour,
                      markersize=3.5, label=f"{corner}, detect")
    axes[0].axhline(-68, color="grey", linestyle=":", linewidth=0.8)
    axes[1].axhline(10, color="grey", linestyle=":", linewidth=0.8)
    axes[2].axhline(SLOPE_MV_DB, color="grey", linestyle=":", linewidth=0.8)
    if not models:
        axes[2].axhline(SWEEP_SLOPE_MV_DB, color="grey", linestyle="--", linewidth=0.8)
    axes[0].set_ylabel("sensitivity, 10 dB SNR (dBm)")
    axes[1].set_ylabel("-60 dBm contrast (mV)")
    axes[2].set_ylabel("log slope (mV/dB)")
    for axis in axes:
        axis.set_xlabel("delay code")
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(8)
        axis.xaxis.label.set_size(8)
    axes[1].legend(fontsize=6)
    if models:
        title = "Delay-code sweep: model (lines, .noise estimate) and detect bench (points), extracted core"
    else:
        title = "Delay-code sweep: detect bench, extracted core (no model run)"
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_from_run(folder):
    """Redraw the sweep plot from a sign-off run: the model's sweep and the detect bench at the recorded code."""
    recorded = codes.read_codes(os.path.join(ROOT, "trim", "codes.csv"))
    points, models = {}, {}
    for corner in codes.CORNERS:
        found = {bench: glob.glob(os.path.join(folder, "spec", bench, corner + "*", name))
                 for bench, name in (("model", "model_sweep.csv"), ("detect", "detect.txt"))}
        for bench, paths in found.items():
            if len(paths) != 1:
                print(f"trim: error: {folder} has {len(paths)} {bench} runs at {corner}", file=sys.stderr)
                return 1
        models[corner] = read_sweep(found["model"][0])
        try:
            figures = detect_post.figures(found["detect"][0], VDD[corner])
        except MeasureError as error:
            print(f"trim: error: {error}", file=sys.stderr)
            return 1
        points[corner] = {recorded[corner]["delay_code"]: figures}
    plot_sweep(os.path.join(ROOT, "doc", "contrast_sweep.png"), points, models)
    print(f"trim: redrew doc/contrast_sweep.png from the model and detect runs in {folder}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--reuse", action="store_true",
                        help="take sweep points from earlier runs of the same netlist")
    parser.add_argument("--transistors", action="store_true",
                        help="choose the delay from the detect sweep alone, without the model")
    parser.add_argument("--plot", metavar="FOLDER",
                        help="only redraw the sweep plot from the model and detect runs of a signoff run in FOLDER")
    arguments = parser.parse_args()
    if arguments.plot:
        return plot_from_run(arguments.plot)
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

        if arguments.transistors:
            best, sweeps = transistor_choice(jobs, tanks, arguments.reuse)
            models = None
        else:
            best, sweeps, models = model_trim(jobs, tanks, arguments.reuse)
    except (TrimError, MeasureError, OSError, ValueError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        if old_noise is not None:
            with open(NOISE_FILE, "w") as handle:
                handle.write(old_noise)
        print("trim: nothing written", file=sys.stderr)
        return 1
    return record(best, tanks, delays, sweeps, models)


def model_trim(jobs, tanks, reuse):
    """The model's best delay code at each corner, checked on transistors with the codes either side."""
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        model_jobs = {corner: pool.submit(model_choice, corner, tanks[corner])
                      for corner in codes.CORNERS}
        models = {corner: job.result() for corner, job in model_jobs.items()}
    best = {corner: models[corner][0] for corner in codes.CORNERS}

    # check each choice on transistors, with the codes on either side
    sweeps = {corner: {} for corner in codes.CORNERS}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = {(corner, code): pool.submit(sweep_point, corner, code, tanks[corner], reuse)
                for corner in codes.CORNERS
                for code in range(max(best[corner] - SPAN, 0), min(best[corner] + SPAN, LAST_CODE) + 1)}
        for (corner, code), job in runs.items():
            sweeps[corner][code] = job.result()
    for corner in codes.CORNERS:
        check(corner, best[corner], sweeps[corner])
    return best, sweeps, models


def record(best, tanks, delays, sweeps, models):
    """Write the recorded codes, the sweeps and the plot."""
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
    written = ["trim/codes.csv", "trim/codes.spice", "trim/noise.spice", "trim/sweep_*.csv"]
    for corner in codes.CORNERS:
        write_sweep(os.path.join(ROOT, "trim", f"sweep_{corner}.csv"), corner, delays[corner],
                    sweeps[corner])
    if models is not None:
        for corner in codes.CORNERS:
            write_model(os.path.join(ROOT, "trim", f"model_{corner}.csv"), corner, models[corner][1])
        written.append("trim/model_*.csv")
    plot_sweep(os.path.join(ROOT, "doc", "contrast_sweep.png"), sweeps,
               {corner: models[corner][1] for corner in codes.CORNERS} if models else None)
    written.append("doc/contrast_sweep.png")
    print("trim: wrote " + ", ".join(written))
    return 0


if __name__ == "__main__":
    sys.exit(main())

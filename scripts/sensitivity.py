#!/usr/bin/env python3
"""Receiver SNR on transistors at one input power."""

import argparse
import math
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pirquench.toml"
BENCH = "sensitivity"
CORNER = "tt_1v80_25"
VDD = 1.8
OUT = Path("build/sensitivity")
RECORD = OUT / "result.txt"
NOISE = Path("build/noise/wave_long.spi")

LARGEST_DBM = -10.0
SMALLEST_PERIODS = 4
DEFAULT_PERIODS = 100

# Cost of a receiver transient with both noise sources on the merged core,
# from a pair of 0.98 us runs that took 3.1 and 3.3 CPU-minutes
CPU_MINUTES_PER_US = 3.4

# Simulated time besides the measured periods, run-in and the stop margin
RUN_IN_US = 0.58


class UsageError(Exception):
    pass


def parse_pin(text, source):
    try:
        power = float(text)
    except ValueError:
        power = math.nan
    if not math.isfinite(power):
        raise UsageError(f"PIN must be a number in dBm, got '{text}' from {source}")
    if power > LARGEST_DBM:
        raise UsageError(f"PIN {power:g} dBm from {source} is above the largest input, "
                         f"{LARGEST_DBM:g} dBm")
    return power


def read_pin_file(path):
    """Input power from a file that holds one number in dBm, with '#' comments allowed."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise UsageError(f"cannot read PIN from {path}: {error}") from None
    values = [line.split("#")[0].strip() for line in lines]
    values = [value for value in values if value]
    if len(values) != 1:
        raise UsageError(f"{path} must hold exactly one number in dBm, found {len(values)} values")
    return parse_pin(values[0], path)


def resolve_pin(pin, pin_file):
    if pin:
        return parse_pin(pin, "PIN")
    if pin_file and Path(pin_file).is_file():
        return read_pin_file(pin_file)
    if pin_file:
        raise UsageError(f"PIN is not given and SENSITIVITY_PIN_FILE {pin_file} does not exist; "
                         "run make model, which writes the model's level there, or give PIN=-72 (dBm)")
    raise UsageError("PIN is required: give PIN=-72 (dBm), or SENSITIVITY_PIN_FILE naming a file "
                     "that holds it")


def resolve_periods(text):
    try:
        periods = int(text)
    except ValueError:
        raise UsageError(f"PERIODS must be a whole number, got '{text}'") from None
    if periods < SMALLEST_PERIODS:
        raise UsageError(f"PERIODS must be at least {SMALLEST_PERIODS}, got {periods}")
    return periods


def pair_folder(pin, periods):
    return OUT / f"pin{pin:g}_periods{periods}".replace("-", "m")


def run_folder(folder, carrier):
    return folder / f"carrier{carrier}"


def waveform(folder, carrier):
    """Path of a run's waveform in the folder that signoff sim writes."""
    found = sorted((run_folder(folder, carrier) / "spec" / BENCH).glob("*/sensitivity.txt"))
    if len(found) != 1:
        raise ValueError(f"{run_folder(folder, carrier)}: expected one sensitivity.txt, "
                         f"found {len(found)}")
    return found[0]


def write_noise(periods):
    """Noise waveform that covers the run-in, the measured periods and the stop margin."""
    sys.path.insert(0, str(ROOT))
    from pirquench import noise_wave

    stop_us = RUN_IN_US + 0.1 * periods + 0.02
    NOISE.parent.mkdir(parents=True, exist_ok=True)
    NOISE.write_text(noise_wave.deck_text(stop_us * 1e-6))
    print(f"sensitivity: wrote {NOISE}, {stop_us:.2f} us of noise", flush=True)


def simulate(folder, pin, periods):
    """Run the carrier-off and carrier-on transients at once and wait for both."""
    folder.mkdir(parents=True, exist_ok=True)
    runs = {}
    for carrier in (0, 1):
        command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--at", f"pin={pin:g}",
                   "--at", f"carrier={carrier}", "--at", f"periods={periods}",
                   "--out", str(run_folder(folder, carrier))]
        log = open(folder / f"carrier{carrier}.log", "w")
        print(f"sensitivity: {' '.join(command)}", flush=True)
        runs[carrier] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT), log)

    failed = []
    for carrier, (process, log) in runs.items():
        status = process.wait()
        log.close()
        state = "done" if status == 0 else f"failed with status {status}"
        print(f"sensitivity: carrier {carrier} run {state}, log {log.name}", flush=True)
        if status != 0:
            failed.append(log.name)
    if failed:
        raise RuntimeError(f"signoff sim failed; see {', '.join(failed)}")


def analysis_minutes(folder, carrier):
    """ngspice's own CPU time of a run, from the rusage line of its log."""
    log = waveform(folder, carrier).with_name("run.log")
    try:
        text = log.read_text()
    except OSError:
        return math.nan
    for line in text.splitlines():
        if line.strip().lower().startswith("total analysis time"):
            try:
                return float(line.split("=")[1].split()[0]) / 60
            except (IndexError, ValueError):
                return math.nan
    return math.nan


def report(folder, pin, periods):
    # Import the measurement here, because the checks above run before the
    # project's Python environment is built.
    sys.path.insert(0, str(ROOT))
    from pirquench.snr import NOTE, run_means, snr

    off = run_means(waveform(folder, 0), VDD)
    on = run_means(waveform(folder, 1), VDD)
    if not len(off) == len(on) == periods:
        raise ValueError(f"runs hold {len(off)} and {len(on)} periods, not {periods}")
    result = snr(off, on)

    # Scale the periods that 1 dB needs from the variance's N - 1
    needed = math.ceil(1 + (periods - 1) * result.uncertainty_db ** 2)
    verdict = ("within 1 dB" if result.uncertainty_db <= 1.0 else
               f"not within 1 dB, about {needed} periods needed")
    independence = "both inside" if result.independent else "at least one outside"
    lines = [
        f"SNR after the 400 kHz filter ({NOTE})",
        f"corner = {CORNER}",
        f"pin_dbm = {pin:g}",
        f"periods = {result.periods}",
        f"snr_db = {result.snr_db:.2f}",
        f"uncertainty_db = {result.uncertainty_db:.2f}  ({verdict}, one standard error)",
        f"change_mv = {1e3 * result.change_v:.4f} +- {1e3 * result.change_error_v:.4f}",
        f"sigma_off_mv = {1e3 * result.sigma_off_v:.4f} +- {100 * result.variance_error / 2:.1f} %",
        f"filter_factor = {result.filter_factor:.3f}",
        f"lag1 = {result.lag1:.3f}",
        f"lag2 = {result.lag2:.3f}  (white-noise bound {result.independence_bound:.3f}: {independence})",
        f"correlation_db = {result.correlation_db:.2f}  (SNR change if lags 1 and 2 are real)",
        f"carrier_off_run = {run_folder(folder, 0)}",
        f"carrier_on_run = {run_folder(folder, 1)}",
        f"ngspice_minutes = {analysis_minutes(folder, 0):.1f} and {analysis_minutes(folder, 1):.1f}",
    ]
    cost = folder / "cost.txt"
    if cost.is_file():
        lines += cost.read_text().splitlines()
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pin", default="", help="available power in dBm")
    parser.add_argument("--pin-file", default="", help="file holding the power when --pin is empty")
    parser.add_argument("--periods", default=str(DEFAULT_PERIODS), help="measured quench periods")
    parser.add_argument("--check", action="store_true", help="check the arguments and stop")
    parser.add_argument("--report", action="store_true", help="report an existing pair, no runs")
    arguments = parser.parse_args(argv[1:])

    # Check the arguments before anything is written
    try:
        pin = resolve_pin(arguments.pin, arguments.pin_file)
        periods = resolve_periods(arguments.periods)
    except UsageError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if arguments.check:
        return 0

    os.chdir(ROOT)
    folder = pair_folder(pin, periods)
    if not arguments.report:
        # Estimate the cost before the runs
        simulated = RUN_IN_US + 0.1 * periods
        estimate = CPU_MINUTES_PER_US * simulated
        print(f"sensitivity: {pin:g} dBm at {CORNER}, {periods} periods: two runs of {simulated:.2f} us, "
              f"about {estimate:.0f} CPU-minutes each; they run at once, so expect about "
              f"{estimate:.0f} minutes on an idle machine", flush=True)

        start = time.monotonic()
        write_noise(periods)
        try:
            simulate(folder, pin, periods)
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        wall_minutes = (time.monotonic() - start) / 60
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
        (folder / "cost.txt").write_text(f"cpu_minutes = {cpu_minutes:.1f}\n"
                                         f"wall_minutes = {wall_minutes:.1f}\n")

    # Report the pair and keep its record
    try:
        text = report(folder, pin, periods)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    RECORD.write_text(text)
    (folder / "result.txt").write_text(text)
    print(f"sensitivity: record written to {RECORD} and {folder / 'result.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

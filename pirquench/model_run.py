"""Model and agreement benches."""

import argparse
import csv
import os
import re
import resource
import sys
from pathlib import Path

from pirquench import codes, model
from pirquench import model_bench as blocks
from pirquench.measure import MeasureError, load_wrdata, period_means, rising_edges

# Trim bars. The delay's mismatch spread is about one step at ss (0.73 ns over
# 20 samples), so the slope is held half a step longer than the code's own delay.
SLOPE_MV_DB = 0.5
SPREAD_STEPS = 0.5

SWEEP_COLUMNS = ("delay_code", "delay_ns", "gain1_db", "contrast_mv", "slope_mv_db", "sensitivity_dbm")

# agreement harness schedule of benches/agree.spi
AGREE_STOP_S = 2.17e-6
STOPPED = (0.3e-6, 2)
SECTION_60 = (0.87e-6, 6)
SECTION_50 = (1.57e-6, 6)
AGREE_FIRST_QUENCH = (0.65e-6, 0.75e-6)
AGREE_CARRIER_HZ = 2.44e9 + 10e6 / 6


class RunError(RuntimeError):
    pass


def signoff_settings():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner_index": int(os.environ["SIGNOFF_CORNER_INDEX"]),
        }
    except (KeyError, ValueError) as error:
        raise RunError(f"not started by signoff with a corner: {error}") from None


def recorded_codes(corner_index):
    table = codes.read_codes(blocks.ROOT / "trim" / "codes.csv")
    return table[codes.CORNERS[corner_index]]


def anchor_code(recorded):
    """Delay code of the receiver's own line: the recorded one unless a sweep sets dcode."""
    swept = os.environ.get("SIGNOFF_DCODE")
    if swept is not None and float(swept) >= 0:
        return int(round(float(swept)))
    return recorded["delay_code"]


def receiver(settings, recorded):
    """Run every block at the corner and build the receiver model from them."""
    folder, header, netlist, vdd = (settings[key] for key in ("folder", "header", "netlist", "vdd"))

    # small-signal runs of both stages, the injection and the noise
    log = blocks.run_deck("model_ac", blocks.compose(
        "pirquench model blocks, small signal", "model_ac.spi", header, netlist,
        control=blocks.ac_control(vdd)), folder)
    small = blocks.read_ac(folder, log, vdd)

    # tail currents of both stages, then the delay of every code
    blocks.run_deck("model_ramp", blocks.compose(
        "pirquench model blocks, tail currents", "model_ramp.spi", header, netlist,
        control=blocks.ramp_control()), folder)
    edges = blocks.read_ramp(folder, vdd)
    blocks.run_deck("model_delay", blocks.compose(
        "pirquench model blocks, stage-2 delays", "model_delay.spi", header, netlist,
        control=blocks.delay_control()), folder)
    line = blocks.read_delays(folder, vdd)

    # detector law and filter
    source, control = blocks.detector_control()
    blocks.run_deck("model_detector", blocks.compose(
        "pirquench model blocks, detector", "model_detector.spi", header, netlist,
        control=control, circuit=source), folder)
    follower = blocks.read_detector(folder)

    # stage-2 pair offset from the kit's mismatch
    tail2 = small["stages"][2][-1, 1]
    devices, control = blocks.mismatch_control(tail2 / 2)
    log = blocks.run_deck("model_mismatch", blocks.compose(
        "pirquench model blocks, pair offset", "model_mismatch.spi", header, netlist,
        control=control, circuit=devices), folder)
    offset = blocks.read_mismatch(log)

    # anchor the code delays at the receiver's own line
    code = anchor_code(recorded)
    delays = edges["trim_delay"] + line - line[code]

    def stage(number):
        rows = small["stages"][number]
        made = model.Stage(rows[:, 1], rows[:, 2], rows[:, 3], rows[:, 4],
                           small["noise"][(number, 0)], small["noise"][(number, 1)])

        # A steered pair's fundamental is set against its swing at the end of the on-phase
        made.limit = model.limit_ratio(edges[f"swing{number}"], edges[f"end_tail{number}"],
                                       made.tank_conductance)
        return made

    timing = model.Timing(edges["grid"], edges["tail1"], edges["tail2"], edges["tail2_fall"],
                          edges["on_time"], delays)
    detector = model.Detector(follower["amplitude"], follower["level"] - follower["level"][0],
                              follower["level"][0], follower["slew"], follower["lag"], follower["tau"])
    return model.Receiver(stage(1), stage(2), small["inject"], small["coupling_ratio"], timing,
                          detector, offset=offset)


def held_slope(sweep, code, spread=SPREAD_STEPS):
    """Slope at the code's delay plus spread steps, by the next longer code where it falls."""
    slope = sweep[code]["slope_mv_db"]
    later = sweep.get(code + 1)
    if later is not None and later["slope_mv_db"] < slope:
        slope += spread * (later["slope_mv_db"] - slope)
    return slope


def best_code(sweep):
    """Best model sensitivity among codes whose slope holds the bar over the delay's spread."""
    allowed = [code for code in sweep if held_slope(sweep, code) >= SLOPE_MV_DB]
    if not allowed:
        raise RunError(f"no delay code holds {SLOPE_MV_DB} mV/dB on the model")
    return min(allowed, key=lambda code: sweep[code]["sensitivity_dbm"])


def parameters(rx):
    """The model's parameters at this corner, in the units printed."""
    _, c1, f1 = rx.stage1.at(0.0)
    _, c2, f2 = rx.stage2.at(0.0)
    return {
        "rp1_ohm": 1 / rx.stage1.tank_conductance,
        "rp2_ohm": 1 / rx.stage2.tank_conductance,
        "c1_pf": 1e12 * float(c1),
        "c2_pf": 1e12 * float(c2),
        "f1_ghz": 1e-9 * float(f1),
        "f2_ghz": 1e-9 * float(f2),
        "margin1": rx.stage1.margin(),
        "margin2": rx.stage2.margin(),
        "tail1_ma": 1e3 * rx.stage1.tail[-1],
        "tail2_ma": 1e3 * rx.stage2.tail[-1],
        "limit1": rx.stage1.limit,
        "limit2": rx.stage2.limit,
        "critical1_ma": 1e3 * rx.stage1.critical_tail(),
        "critical2_ma": 1e3 * rx.stage2.critical_tail(),
        "kappa_per_ns": 1e-9 * rx.kappa,
        "injection_ms": 1e3 * rx.injection,
        "input_noise_off_nv": 1e9 * rx.stage1.noise_off,
        "input_noise_on_nv": 1e9 * rx.stage1.noise_on,
        "tank2_noise_off_pa": 1e12 * rx.stage2.noise_off,
        "tank2_noise_on_pa": 1e12 * rx.stage2.noise_on,
        "offset2_mv": 1e3 * rx.offset,
        "detector_slew_mv_ns": 1e-6 * rx.detector.slew,
        "detector_lag_ns": 1e9 * rx.detector.lag,
        "detector_tau_ns": 1e9 * rx.detector.tau,
        "on_time_ns": 1e9 * rx.timing.on_time,
    }


def write_sweep(path, rx, sweep, gains):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(SWEEP_COLUMNS)
        for code in sorted(sweep):
            figures = sweep[code]
            writer.writerow([code, f"{1e9 * rx.timing.delays[code]:.3f}", f"{gains[code]:.2f}",
                             f"{figures['contrast_mv']:.3f}", f"{figures['slope_mv_db']:.4f}",
                             f"{figures['sensitivity_dbm']:.2f}"])


def write_response(path, figures):
    """The model's detector level and SNR against input power at one delay."""
    with open(path, "w", newline="") as handle:
        handle.write(f"# level_off_v={figures['level_off']:.6g}\n")
        writer = csv.writer(handle)
        writer.writerow(["power_dbm", "level_v", "snr_db"])
        for power, level, snr in zip(figures["powers"], figures["level"], figures["snr_db"]):
            writer.writerow([f"{power:g}", f"{level:.6g}", f"{snr:.3f}"])


def read_sweep(path):
    """{code: row} of a model sweep table, comment lines skipped; fails on gaps or garble."""
    with open(path, newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    table = {}
    for row in csv.DictReader(rows):
        try:
            table[int(row["delay_code"])] = {key: float(row[key]) for key in SWEEP_COLUMNS[1:]}
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: bad row {row}: {error}") from None
    if sorted(table) != list(blocks.CODES):
        raise ValueError(f"{path}: codes {sorted(table)} are not 0 to {blocks.CODES[-1]}")
    return table


def run_model(settings):
    """Block runs, then the model's sweep of every delay code at this corner."""
    recorded = recorded_codes(settings["corner_index"])
    rx = receiver(settings, recorded)
    print("model: sensitivity for 10 dB SNR, a .noise estimate (the noise densities come "
          "from .noise runs of each block)", flush=True)

    # sweep every code
    sweep = {}
    for code in blocks.CODES:
        sweep[code] = rx.figures(rx.timing.delays[code])
        print(f"model: code {code:2d} at {1e9 * rx.timing.delays[code]:6.2f} ns: "
              f"{sweep[code]['sensitivity_dbm']:7.2f} dBm, contrast {sweep[code]['contrast_mv']:6.2f} mV, "
              f"slope {sweep[code]['slope_mv_db']:5.3f} mV/dB", flush=True)
    gains, _, _ = rx.stage1_gain_db(rx.timing.delays)
    write_sweep(settings["folder"] / "model_sweep.csv", rx, sweep, gains)

    # figures at the recorded code, then the model's own choice
    code = anchor_code(recorded)
    write_response(settings["folder"] / "model_response.csv", sweep[code])
    try:
        chosen = best_code(sweep)
    except RunError as error:
        print(f"model: {error}, so the model has no best delay here")
        chosen = None
    window = [c for c in blocks.CODES if model.WINDOW_DB[0] <= gains[c] <= model.WINDOW_DB[1]]
    figures = {
        "sensitivity_dbm": sweep[code]["sensitivity_dbm"],
        "contrast_mv": sweep[code]["contrast_mv"],
        "slope_mv_db": sweep[code]["slope_mv_db"],
        "off_sigma_mv": sweep[code]["off_sigma_mv"],
        "gain1_td_db": gains[code],
        "recorded_code": code,
        "recorded_delay_ns": 1e9 * rx.timing.delays[code],
        "window_codes": len(window),
        "half_swing40_ns": 1e9 * rx.stage1_half_swing(-40.0),
        "half_swing60_ns": 1e9 * rx.stage1_half_swing(-60.0),
        "kick_uv": 1e6 * rx.kick(rx.timing.delays[code]),
    }
    if chosen is not None:
        figures.update({"best_code": chosen, "best_delay_ns": 1e9 * rx.timing.delays[chosen],
                        "best_sensitivity_dbm": sweep[chosen]["sensitivity_dbm"]})
    top = model.POWERS_DBM[-1]
    if figures["sensitivity_dbm"] >= top:
        print(f"model: the SNR stays below {model.TARGET_SNR_DB:g} dB up to {top:g} dBm, "
              f"so the sensitivity is printed as {top:g} dBm and is worse than that")
    figures.update(parameters(rx))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def agree_levels(path, vdd):
    """Per-period means of det_raw with the quench stopped, at -60 dBm and at -50 dBm."""
    wave = load_wrdata(path, ["v(xdut.xanalog.det_raw)", "v(xdut.q1)"])
    time_s, raw = wave["time"], wave["v(xdut.xanalog.det_raw)"]
    edges = rising_edges(time_s, wave["v(xdut.q1)"], vdd / 2)
    if len(edges) == 0 or not AGREE_FIRST_QUENCH[0] <= edges[0] <= AGREE_FIRST_QUENCH[1]:
        raise MeasureError("first quench outside the agreement schedule")
    return {name: float(period_means(time_s, raw, start, model.PERIOD_S, count).mean())
            for name, (start, count) in (("stopped", STOPPED), ("level_60", SECTION_60),
                                         ("level_50", SECTION_50))}


def agreement(transistor, predicted):
    """Worse of the two relative errors of the model's rises, in percent."""
    errors = []
    for low in ("stopped", "level_60"):
        measured = transistor["level_50"] - transistor[low]
        if measured == 0:
            raise MeasureError(f"the transistors show no rise from {low} to -50 dBm")
        errors.append(abs((predicted["level_50"] - predicted[low]) - measured) / abs(measured))
    return 100 * max(errors), errors


def run_agree(settings):
    """Receiver on transistors with the quench stopped, -60 and -50 dBm, against the model."""
    folder, vdd = settings["folder"], settings["vdd"]
    recorded = recorded_codes(settings["corner_index"])

    # run the receiver on transistors
    control = "\n".join([f"tran $&tstep {AGREE_STOP_S * 1e9:g}n 0 $&tstep",
                         "wrdata agree.txt v(xdut.xanalog.det_raw) v(xdut.q1)"])
    blocks.run_deck("agree", blocks.compose(
        "pirquench agreement, receiver on transistors", "agree.spi", settings["header"],
        settings["netlist"], control=control), folder)
    transistor = agree_levels(folder / "agree.txt", vdd)

    # run the model, noise-free with a nominal pair as on the transistors
    rx = receiver(settings, recorded)
    rx.offset = 0.0
    rx.carrier = AGREE_CARRIER_HZ
    delay = rx.timing.delays[anchor_code(recorded)]
    emf = [0.0, model.emf_volts(-60.0), model.emf_volts(-50.0)]
    means = rx.simulate(emf, delay, periods=1, noise=False, kick=False)[:, 0]
    stopped = rx.detector.idle + rx.detector.follow(rx.stopped_amplitude(model.emf_volts(-50.0)))
    predicted = {"stopped": float(stopped), "level_60": float(means[1]), "level_50": float(means[2])}

    error, parts = agreement(transistor, predicted)
    print("agree: det_raw period means, which carry det_out's settled level; no noise sources, "
          "nominal pair, carrier phase walking against the quench")
    for name in ("stopped", "level_60", "level_50"):
        print(f"transistor_{name}_v = {transistor[name]:.6g}")
        print(f"model_{name}_v = {predicted[name]:.6g}")
    print(f"rise50_error_pct = {100 * parts[0]:.4g}")
    print(f"rise60_50_error_pct = {100 * parts[1]:.4g}")
    print(f"error_pct = {error:.4g}")
    return 0


def report(folder):
    """A table of the model bench's figures at every corner of a signoff sim run."""
    columns = {}
    for corner in codes.CORNERS:
        logs = sorted(Path(folder).glob(f"spec/model/{corner}*/command.log"))
        if len(logs) != 1:
            raise RunError(f"{folder}: expected one model run at {corner}, found {len(logs)}")
        columns[corner] = dict(re.findall(r"^(\w+) = (\S+)$", logs[0].read_text(), re.M))
        if "sensitivity_dbm" not in columns[corner]:
            raise RunError(f"{logs[0]}: the model printed no sensitivity")
    names = list(columns[codes.CORNERS[0]])

    # leave the typical figure for make sensitivity
    typical = codes.CORNERS[0]
    (Path(folder) / f"sensitivity_{typical}.txt").write_text(
        f"# model sensitivity at {typical} from make model, a .noise estimate\n"
        f"{float(columns[typical]['sensitivity_dbm']):.1f}\n")
    print("model: figures and parameters; the sensitivity is a .noise estimate")
    print(f"{'':24s}" + "".join(f"{corner:>14s}" for corner in codes.CORNERS))
    for name in names:
        print(f"{name:24s}" + "".join(f"{columns[corner].get(name, '-'):>14s}" for corner in codes.CORNERS))
    return 0


def cpu_minutes():
    """CPU time of this process and the simulations it ran, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "agree", "report"))
    parser.add_argument("folder", nargs="?", help="with report: the signoff sim output folder")
    arguments = parser.parse_args(argv)
    if arguments.bench == "report":
        try:
            return report(arguments.folder or "build/model")
        except (RunError, OSError) as error:
            print(f"model_run: {error}", file=sys.stderr)
            return 1
    try:
        settings = signoff_settings()
        status = run_model(settings) if arguments.bench == "model" else run_agree(settings)
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        return status
    except (RunError, blocks.BenchError, MeasureError, ValueError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Block simulations behind the receiver model."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from pirquench.measure import MeasureError, load_wrdata, rising_edges, falling_edges

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)

# quench gate levels of the admittance sweep, volts, each capped at vdd
GATE_LEVELS = (0.0, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80,
               0.90, 1.00, 1.20, 1.40, 9.99)

# stepped detector burst: amplitude a side in volts, each held STEP_S
DETECTOR_LEVELS = (0.0, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7)
DETECTOR_STEP_S = 8e-9
DETECTOR_FALL_S = 40e-9

# mismatch draw of the stage-2 pair
MISMATCH_DEVICES = 40

# two quench periods and a margin past the second q1 fall
RAMP_STOP_S = 210e-9

SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class BenchError(RuntimeError):
    pass


def inline(path):
    """A bench or cell file with its bench includes inlined and its cell includes dropped.

    The configured netlist carries every listed cell, so a second copy of a cell
    from cells/ would redefine it.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        target = include.group(1).replace("$ROOT/", "") if include else ""
        if target.startswith("benches/"):
            lines.append(inline(ROOT / target))
        elif include and (target.startswith("cells/") or "$ROOT" not in include.group(1)):
            continue
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def top_levels():
    """pq_analog and pirquench without their includes; they are not listed cells."""
    return "\n".join(inline(ROOT / "cells" / name) for name in ("pq_analog.spice", "pirquench.spice"))


def overrides(header):
    """The header's corner and --at parameters, to repeat after the bench body.

    A bench body includes trim/codes.spice, whose .param lines would otherwise
    hide a code given with --at, because the later definition holds. The kit's
    statistical switches are left out, so the mismatch deck keeps its own.
    """
    lines = Path(header).read_text().splitlines()
    return "\n".join(line for line in lines if re.match(r"\.param\s+(?!MC_|\w*_factor\b)", line, re.I))


def compose(title, body, header, netlist, control="", circuit=""):
    """A whole deck from the corner's header, the configured cells and a bench body."""
    parts = [f"* {title}", f".include {header}", f".include {netlist}", top_levels(),
             inline(ROOT / "benches" / body)]
    if circuit:
        parts.append(circuit)
    parts.append(overrides(header))
    parts += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              control.strip(), ".endc", ".end"]
    return "\n".join(parts) + "\n"


def run_deck(name, text, folder):
    """Run one deck in ngspice and return its log; fail on any ngspice error."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)

    # Start ngspice in the kit's compatibility mode, from the run's own folder
    (Path(folder) / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    print(f"model_bench: running {name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment)
    output = log.read_text()
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|could not find|singular matrix|timestep too small", line, re.I)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): "
                         f"{bad[0] if bad else 'see ' + str(log)}")
    return output


def read_printed(text, name):
    """Last value printed as 'name = number'."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not matches:
        raise BenchError(f"{name} is missing from the log")
    value = float(matches[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# admittance sweep

def ac_control(vdd):
    lines = ["op", "let idd_off = -i(vdd)", "set idd_off = $&idd_off"]
    for stage in (1, 2):
        lines += [f"alterparam drive1={int(stage == 1)}", f"alterparam drive2={int(stage == 2)}",
                  "reset"]
        for point, level in enumerate(GATE_LEVELS):
            level = min(level, vdd)
            other = "vq2" if stage == 1 else "vq1"
            lines += [f"alter vq{stage} dc = {level}", f"alter {other} dc = 0", "op",
                      "let tail = -i(vdd) - $idd_off",
                      f"echo \"tail{stage}_{point} = $&tail\"",
                      "ac lin 101 2.2g 2.7g",
                      f"let y = 1/(v(xana.out{stage}n)-v(xana.out{stage}p))",
                      "let yr = real(y)", "let yi = imag(y)",
                      f"wrdata stage{stage}_{point}.txt yr yi"]
        lines += ["alter vq1 dc = 0", "alter vq2 dc = 0"]

    # injection and coupling, tails off
    lines += ["alterparam emf_ac=1", "alterparam drive1=0", "alterparam drive2=0", "reset",
              "ac lin 101 2.2g 2.7g",
              "let v1 = v(xana.out1n)-v(xana.out1p)", "let v2 = v(xana.out2n)-v(xana.out2p)",
              "let v1r = real(v1)", "let v1i = imag(v1)", "let v2r = real(v2)", "let v2i = imag(v2)",
              "wrdata inject.txt v1r v1i v2r v2i"]

    # noise with each tail off and fully on
    for stage in (1, 2):
        for state in (0, 1):
            if stage == 1:
                lines += ["alterparam emf_ac=1", "alterparam drive2=0", "reset",
                          f"alter vq1 dc = {state * vdd}", "alter vq2 dc = 0",
                          "noise v(xana.out1p,xana.out1n) vemf lin 1 2.44g 2.44g 1"]
            else:
                lines += ["alterparam emf_ac=0", "alterparam drive2=1", "reset",
                          "alter vq1 dc = 0", f"alter vq2 dc = {state * vdd}",
                          "noise v(xana.out2p,xana.out2n) iac2 lin 1 2.44g 2.44g 1"]
            lines += ["let density = inoise_spectrum",
                      f"echo \"noise{stage}_{state} = $&density\"", "setplot const"]
    return "\n".join(lines)


def tank_point(path):
    """Zero-phase frequency, conductance and capacitance of a differential admittance."""
    wave = load_wrdata(path, ["yr", "yi"], scale="frequency")
    frequency, real, imag = wave["frequency"], wave["yr"], wave["yi"]
    crossings = np.nonzero((imag[:-1] < 0) & (imag[1:] >= 0))[0]
    if len(crossings) != 1:
        raise MeasureError(f"{path}: {len(crossings)} zero-phase points in the sweep")
    index = crossings[0]
    share = -imag[index] / (imag[index + 1] - imag[index])
    f0 = frequency[index] + share * (frequency[index + 1] - frequency[index])
    g0 = real[index] + share * (real[index + 1] - real[index])
    slope = (imag[index + 1] - imag[index]) / (2 * math.pi * (frequency[index + 1] - frequency[index]))

    # A parallel tank's susceptance has slope 2C at resonance
    return f0, g0, slope / 2


def read_ac(folder, log, vdd):
    stages = {}
    for stage in (1, 2):
        rows = []
        for point, level in enumerate(GATE_LEVELS):
            f0, g0, c0 = tank_point(Path(folder) / f"stage{stage}_{point}.txt")
            rows.append((min(level, vdd), read_printed(log, f"tail{stage}_{point}"), f0, g0, c0))
        stages[stage] = np.array(rows)

    # injection per volt of source emf, and tank 2 per volt of tank 1, at tank 1's resonance
    wave = load_wrdata(Path(folder) / "inject.txt", ["v1r", "v1i", "v2r", "v2i"], scale="frequency")
    f1 = stages[1][0, 2]
    v1 = np.interp(f1, wave["frequency"], wave["v1r"]) + 1j * np.interp(f1, wave["frequency"], wave["v1i"])
    v2 = np.interp(f1, wave["frequency"], wave["v2r"]) + 1j * np.interp(f1, wave["frequency"], wave["v2i"])
    noise = {(stage, state): read_printed(log, f"noise{stage}_{state}")
             for stage in (1, 2) for state in (0, 1)}
    return {"stages": stages, "inject": abs(v1), "coupling_ratio": abs(v2 / v1), "noise": noise}


# quench edges

def ramp_control():
    return "\n".join([
        "save v(q1) v(q2) v(out1p) v(out1n) v(out2p) v(out2n) i(lt1p) i(lt1n) i(lt2p) i(lt2n)",
        f"tran $&tstep {RAMP_STOP_S * 1e9:g}n 0 $&tstep",
        "let tail1 = i(lt1p) + i(lt1n)",
        "let tail2 = i(lt2p) + i(lt2n)",
        "let stage1 = v(out1p) - v(out1n)",
        "let stage2 = v(out2p) - v(out2n)",
        "wrdata ramp.txt tail1 tail2 stage1 stage2 v(q1) v(q2)",
    ])


def cycle_means(time, value, centres):
    """Means over one carrier cycle around each centre, which removes the 2w ripple."""
    cycle = 1 / 2.44e9
    if np.min(centres) - cycle / 2 < time[0] or np.max(centres) + cycle / 2 > time[-1]:
        raise MeasureError("a carrier cycle to average lies outside the run")
    return np.array([np.mean(value[(time > c - cycle / 2) & (time <= c + cycle / 2)]) for c in centres])


def cycle_peaks(time, value, centres):
    cycle = 1 / 2.44e9
    return np.array([np.max(np.abs(value[(time > c - cycle / 2) & (time <= c + cycle / 2)]))
                     for c in centres])


def read_ramp(folder, vdd):
    """Both tail currents over the last whole period and each stage's swing at its end."""
    names = ["tail1", "tail2", "stage1", "stage2", "v(q1)", "v(q2)"]
    wave = load_wrdata(Path(folder) / "ramp.txt", names)
    time = wave["time"]
    rise, fall = last_phase(time, wave["v(q1)"], vdd)
    edges = rising_edges(time, wave["v(q2)"], vdd / 2)
    edges = edges[(edges > rise) & (edges < fall)]
    if len(edges) == 0:
        raise MeasureError("q2 does not rise inside the last on-phase")
    trim_delay = float(edges[0] - rise)

    # both tails on a grid from the q1 rise, stage 2's from its own rise
    grid = np.arange(-10e-9, 50e-9, 0.1e-9)
    if rise + trim_delay + grid[-1] > time[-1] or rise + grid[0] < time[0]:
        raise MeasureError("the last on-phase leaves too little of the run around it")
    tail1 = cycle_means(time, wave["tail1"], rise + grid)
    tail2 = cycle_means(time, wave["tail2"], rise + trim_delay + grid)
    after = grid[fall + grid < time[-1] - 1e-9]
    tail2_fall = np.interp(grid, after, cycle_means(time, wave["tail2"], fall + after))

    # hold stage 2's edge past the q1 fall, for codes shorter than this one
    held = grid > fall - rise - trim_delay - 1e-9
    tail2[held] = tail2[~held][-1]

    # The fall is taken from this code's tail. Before the fall it stands at 1 A,
    # so that it never limits the rising edge of another code.
    tail2_fall[grid < 0] = 1.0

    # swing and tail at the end of the on-phase
    ends = fall - np.array([2e-9, 1.5e-9, 1e-9])
    return {
        "on_time": fall - rise,
        "grid": grid,
        "tail1": np.where(grid < 0, 0.0, np.maximum(tail1, 0.0)),
        "tail2": np.where(grid < 0, 0.0, np.maximum(tail2, 0.0)),
        "tail2_fall": np.maximum(tail2_fall, 0.0),
        "trim_delay": trim_delay,
        "swing1": float(cycle_peaks(time, wave["stage1"], ends).mean()),
        "swing2": float(cycle_peaks(time, wave["stage2"], ends).mean()),
        "end_tail1": float(cycle_means(time, wave["tail1"], ends).mean()),
        "end_tail2": float(cycle_means(time, wave["tail2"], ends).mean()),
    }


def last_phase(time, gate, vdd):
    rises = rising_edges(time, gate, vdd / 2)
    falls = falling_edges(time, gate, vdd / 2)
    if len(rises) < 2:
        raise MeasureError("fewer than two q1 edges in the run")
    rise = float(rises[-1])
    later = falls[falls > rise]
    if len(later) == 0:
        raise MeasureError("q1 does not fall after its last rise")
    return rise, float(later[0])


def delay_control():
    """Control of the delay-line run.

    A 0.2 ns step keeps each delay within 0.09 ns of a 0.1 ns run (tt_1v80_25),
    a sixth of a code step, in half the time.
    """
    saves = ["v(q1)"] + [f"v(q2_{code})" for code in CODES]
    return "\n".join(["save " + " ".join(saves), f"tran 0.2n {RAMP_STOP_S * 1e9:g}n",
                      "wrdata delay.txt " + " ".join(saves)])


def read_delays(folder, vdd):
    """q1 to q2 delay of every code over the last whole period."""
    names = ["v(q1)"] + [f"v(q2_{code})" for code in CODES]
    wave = load_wrdata(Path(folder) / "delay.txt", names)
    time = wave["time"]
    rise, fall = last_phase(time, wave["v(q1)"], vdd)
    delays = []
    for code in CODES:
        edges = rising_edges(time, wave[f"v(q2_{code})"], vdd / 2)
        edges = edges[(edges > rise) & (edges < fall)]
        if len(edges) == 0:
            raise MeasureError(f"code {code} does not rise inside the last on-phase")
        delays.append(float(edges[0] - rise))
    return np.array(delays)


# detector law

def detector_control():
    """The stepped amplitude source and the control lines of the detector run."""
    points = []
    for step, level in enumerate(DETECTOR_LEVELS):
        start = step * DETECTOR_STEP_S
        points += [f"{start * 1e9:g}n {level:g}",
                   f"{(start + DETECTOR_STEP_S - 0.5e-9) * 1e9:g}n {level:g}"]
    end = len(DETECTOR_LEVELS) * DETECTOR_STEP_S
    points.append(f"{end * 1e9:g}n 0")
    source = "vamp amp 0 pwl(" + " ".join(points) + ")"
    stop = end + DETECTOR_FALL_S
    control = "\n".join([
        "ac dec 40 10k 100meg", "let filter = mag(v(det_out)/v(det_raw))",
        "wrdata filter.txt filter",
        "alter iprobe ac = 0", f"tran 10p {stop * 1e9:g}n 0 20p",
        "wrdata detector.txt v(det_raw) v(amp)"])
    return source, control


def read_detector(folder):
    """Settled det_raw at each burst level, and its fall rate after the burst."""
    wave = load_wrdata(Path(folder) / "detector.txt", ["v(det_raw)", "v(amp)"])
    time, raw = wave["time"], wave["v(det_raw)"]
    levels = []
    for step, level in enumerate(DETECTOR_LEVELS):
        end = (step + 1) * DETECTOR_STEP_S - 0.6e-9
        window = (time > end - 1e-9) & (time <= end)
        if not np.any(window):
            raise MeasureError("no detector samples at the end of a burst step")
        levels.append(float(raw[window].mean()))

    # time constant of the rise after each step, from its first half nanosecond
    lags = []
    for step in range(1, len(DETECTOR_LEVELS)):
        start = step * DETECTOR_STEP_S
        before = float(np.interp(start, time, raw))
        early = float(np.interp(start + 0.5e-9, time, raw))
        change = levels[step] - before
        if change > 0.005 and early > before:
            lags.append(change * 0.5e-9 / (early - before))
    if not lags:
        raise MeasureError("det_raw does not rise after any burst step")

    # fall rate after the burst, between 10 % and 60 % of the drop
    end = len(DETECTOR_LEVELS) * DETECTOR_STEP_S
    after = time > end + 1e-9
    top, bottom = levels[-1], levels[0]
    high = bottom + 0.6 * (top - bottom)
    low = bottom + 0.3 * (top - bottom)
    span = after & (raw <= high) & (raw >= low)
    if np.count_nonzero(span) < 4:
        raise MeasureError("det_raw does not fall through its middle after the burst")
    slew = -np.polyfit(time[span], raw[span], 1)[0]

    # filter time constant from its -3 dB corner
    response = load_wrdata(Path(folder) / "filter.txt", ["filter"], scale="frequency")
    below = np.nonzero(response["filter"] < 1 / math.sqrt(2))[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the filter has no -3 dB corner in its sweep")
    index = below[0]
    corner = float(np.interp(1 / math.sqrt(2), response["filter"][[index, index - 1]],
                             response["frequency"][[index, index - 1]]))
    return {"amplitude": 2 * np.array(DETECTOR_LEVELS), "level": np.array(levels), "slew": float(slew),
            "lag": float(np.median(lags)), "tau": 1 / (2 * math.pi * corner)}


# stage-2 pair offset

def pair_size():
    """Width, fingers and length of stage 2's cross-coupled devices, from pq_core."""
    text = (ROOT / "cells" / "pq_core.spice").read_text()
    line = re.search(r"^X2 .*?pq_osc\s*\n\+(.*)$", text, re.M)
    if not line:
        raise BenchError("cells/pq_core.spice: no stage-2 instance X2")
    values = dict(re.findall(r"(\w+)=([\d.]+)", line.group(1)))
    return float(values["wpair"]), int(values["nfpair"]), float(values.get("lpair", 0.15))


def mismatch_control(current):
    width, fingers, length = pair_size()
    devices = []
    for index in range(MISMATCH_DEVICES):
        devices.append(f"i{index} vdd d{index} {current:.6g}")
        devices.append(f"xm{index} d{index} d{index} 0 0 sky130_fd_pr__nfet_01v8_lvt "
                       f"w={width:g} l={length:g} nf={fingers}")
    control = ["op"] + [f"print v(d{index})" for index in range(MISMATCH_DEVICES)]
    return "\n".join(devices), "\n".join(control)


def read_mismatch(log):
    values = [float(v) for v in re.findall(r"^v\(d\d+\)\s*=\s*(\S+)", log, re.M)]
    if len(values) != MISMATCH_DEVICES:
        raise BenchError(f"mismatch run printed {len(values)} of {MISMATCH_DEVICES} gate voltages")
    spread = float(np.std(values, ddof=1))
    if not spread > 0:
        raise BenchError("mismatch run shows no spread, so the kit's mismatch did not act")

    # the pair's input offset is the difference of two independent devices
    return math.sqrt(2) * spread

#!/usr/bin/env python3
"""Real-number model against the transistors"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import FULL_SCALE_V, conversions  # noqa: E402
from ota_loop import TEMPLATE, loop_gain, margin, op_check, op_values, probe_cell, sections, setup_lines  # noqa: E402
from subckt import NetlistError  # noqa: E402
from waveform import WaveError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = [ROOT / "model" / "caesura.sv", ROOT / "model" / "caesura_record_tb.sv"]
PERIOD = 500e-9
SWEEP = "dec 20 1 10g"
BETA_HZ = 1e3

# staircase: zero-input conversions for the warm-up, then 16 levels in x8
WARMUP = 8
STEPS = 16
STAIR_FS = 0.9
GAIN = {1: 8.0, 0: 2.0}

# zero-input run: settle in x8, then two conversions averaged in each range
ZERO_SETTLE = 8
ZERO = 2

# slew step: 1 V differential at the output, the largest that a 0.9 FS sample asks for
SLEW_STEP_V = 1.0
SLEW_STOP = {1: 150e-9, 0: 1.5e-6}
SLEW_WINDOW = {1: 1e-9, 0: 10e-9}
STEP_START = 10e-9

# long record for SNDR: 4096 conversions, 1021 cycles, 0.9 FS in x8
SNDR_COUNT = 4096
SNDR_CYCLES = 1021
SNDR_SEED = 20261222

FAILURES = re.compile(r"simulation\(s\) aborted|Timestep too small|^\s*Error|no such vector|can't find|not found",
                      re.I | re.M)


class BenchError(Exception):
    pass


def fill(template, **values):
    """The template with each $name replaced, failing on a name it lacks."""
    text = template
    for name, value in values.items():
        token = f"${name}"
        if token not in text:
            raise BenchError(f"the template has no {token}")
        text = text.replace(token, str(value))
    return text


def ngspice(folder, name, deck):
    """Run one deck in the folder and return its log, failing on any error."""
    (folder / f"{name}.sp").write_text(deck)
    print(f"# running ngspice on {name}.sp")
    with open(folder / f"{name}.log", "w") as output:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    failure = FAILURES.search(log)
    if done.returncode != 0 or failure:
        reason = failure[0].strip() if failure else f"exit status {done.returncode}"
        raise BenchError(f"{name}.sp failed: {reason}")
    return log


def tagged(log, tag):
    """Values of the '@TAG ...' lines of a log."""
    return [line.split()[1:] for line in log.splitlines() if line.startswith(f"@{tag} ")]


# Capacitor ratio with parasitics

def capacitor_ratios(folder, cells):
    deck = fill((ROOT / "benches" / "model_caps.spice").read_text(), cells=cells)
    log = ngspice(folder, "model_caps", deck)
    found = {}
    for words in tagged(log, "cap"):
        if len(words) != 4:
            raise BenchError(f"model_caps: unread line @cap {' '.join(words)}")
        x8, plates = (int(word.split("=")[1]) for word in words[:2])
        found[x8, plates] = (float(words[2]), float(words[3]))
    if len(found) != 4:
        raise BenchError(f"model_caps: {len(found)} of 4 capacitances printed")
    ratios, feedback = {}, {}
    for x8 in (1, 0):
        (sample_p, sample_n), (feedback_p, feedback_n) = found[x8, 1], found[x8, 0]
        print(f"# x{GAIN[x8]:.0f}: Cs {sample_p * 1e15:.2f} and {sample_n * 1e15:.2f} fF, "
              f"Cf {feedback_p * 1e15:.2f} and {feedback_n * 1e15:.2f} fF")
        ratios[x8] = (sample_p / feedback_p + sample_n / feedback_n) / 2
        feedback[x8] = (feedback_p + feedback_n) / 2
    return ratios, feedback


# Amplifier: loop gain, crossover and offset in p2, slew with its load

SLEW_FIXTURE = """* charge step into the summing nodes, off unless qstep is set
.param qstep=0
istepp xp 0 dc 0 pulse(0 {qstep/1n} 10n 0.1n 0.1n 0.9n 1)
istepn 0 xn dc 0 pulse(0 {qstep/1n} 10n 0.1n 0.1n 0.9n 1)"""


def loop_control():
    lines = [".control", "set num_threads=1",
             "save v(xp) v(xn) v(outp) v(outn) v(vcmi) v(vcmo) v(vbref) v(xcap.r8) v(ainp) v(ainn) i(vdp) i(vdn)"]

    # inject at the differential break, voltage then current, in each speed and range
    for fast in (1, 0):
        for x8 in (1, 0):
            tag = f"loop_{fast}_{x8}"
            lines += setup_lines(tag, {"fast": fast, "x8": x8, "ph2": 1})
            lines.append("if opok")
            for kind, drive in (("v", ["vdp", "vdn"]), ("i", ["idp", "idn"])):
                lines += [f"alter @{drive[0]}[acmag] = 1", f"alter @{drive[1]}[acmag] = 1",
                          f"alter @{drive[1]}[acphase] = 180", f"ac {SWEEP}"]
                vectors = "v(xn) v(xp) v(ainp) v(ainn) v(outp) v(outn)" if kind == "v" else "i(vdp) i(vdn)"
                lines.append(f"wrdata {tag}_differential_{kind}.txt {vectors}")
                lines += [f"alter @{source}[acmag] = 0" for source in drive]
            lines += ["end", "destroy all"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def slew_control(charge):
    lines = [".control", "set num_threads=1", "save v(xp) v(xn) v(outp) v(outn) v(vcmi) v(vcmo) v(vbref) v(xcap.r8)"]

    # step the summing nodes' charge in x8 and follow the outputs
    for fast in (1, 0):
        tag = f"slew_{fast}"
        lines += setup_lines(tag, {"fast": fast, "x8": 1, "ph2": 1, "qstep": f"{charge:.6e}"})
        stop = SLEW_STOP[fast]
        lines += ["if opok", f"tran {stop / 3000:.4g} {stop:.4g}", f"wrdata {tag}.txt v(outp) v(outn)", "end",
                  "destroy all"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def slew_rate(path, fast):
    """Fastest rate of the differential output over a window, after the charge step."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) < 100:
        raise BenchError(f"{path.name} holds {data.shape} values")
    time, output = data[:, 0], data[:, 1] - data[:, 3]
    grid = np.arange(STEP_START + 1.5e-9, time[-1], SLEW_WINDOW[fast] / 20)
    level = np.interp(grid, time, output)
    lag = 20
    rate = np.abs(level[lag:] - level[:-lag]) / SLEW_WINDOW[fast]
    step = abs(output[-1] - output[0])
    if step < 0.5 * SLEW_STEP_V:
        raise BenchError(f"{path.name}: the output stepped {step:.3f} V, {SLEW_STEP_V} V asked for")
    return float(rate.max()), step


def amplifier(folder, header, netlist, feedback, vdd):
    text = netlist.read_text()
    probe, _, _ = probe_cell(text)
    (folder / "ota_probe.spice").write_text(probe)
    cells = "\n".join(f".include {path}" for path in (header, netlist, folder / "ota_probe.spice"))
    charge = feedback[1] * SLEW_STEP_V / 2
    template = TEMPLATE.read_text().replace("$cells", cells).replace("$root", str(ROOT))
    log = ngspice(folder, "model_amplifier", template.replace("$outputs", "").replace("$control", loop_control()))

    # A transient does not start with the 1 TH fixtures of the loop deck, so the slew deck
    # holds the same nodes through 100 MOhm. That stays open for the 1.5 us of the step and
    # keeps the summing nodes within the operating-point checks against junction leakage at
    # 125 C, which moved them by 13 mV through 1 GOhm.
    held, count = re.subn(r"(?m)^l(\w+) (\S+) (\S+) 1e12\s*$", r"r\1 \2 \3 1e8", template)
    if count != 6:
        raise BenchError(f"the loop template holds {count} fixtures, 6 expected")
    slew_log = ngspice(folder, "model_slew", held.replace("$outputs", SLEW_FIXTURE).replace("$control", slew_control(charge)))
    if slew_log.count("@op xp") != 2:
        raise BenchError("model_slew printed no operating point for both speeds")

    parts = sections(log)
    found = {}
    for fast in (1, 0):
        for x8 in (1, 0):
            tag = f"loop_{fast}_{x8}"
            if tag not in parts:
                raise BenchError(f"{tag} was not reached")
            op = op_values(parts[tag].split("@attempt")[-1])
            failed, summary = op_check(op, {"x8": x8}, vdd)
            if failed:
                raise BenchError(f"{tag}: op check failed ({'; '.join(failed)})")
            frequency, gain, open_loop = loop_gain(folder, tag, "differential")
            phase_margin, crossover = margin(frequency, gain)
            if phase_margin is None:
                raise BenchError(f"{tag}: {crossover}")
            middle = int(np.searchsorted(frequency, BETA_HZ))
            dc_gain = abs(open_loop[0])
            beta = abs(gain[middle] / open_loop[middle])
            loop = beta * dc_gain
            found[fast, x8] = {"a0": dc_gain, "beta": beta, "crossover": crossover,
                               "offset": (op["outp"] - op["outn"]) / dc_gain}
            print(f"# {tag}: {summary}, A0 {20 * math.log10(dc_gain):.1f} dB, T {20 * math.log10(loop):.1f} dB, "
                  f"crossover {crossover / 1e6:.2f} MHz, phase margin {phase_margin:.1f} deg")
    slews = {}
    for fast in (1, 0):
        slews[fast], step = slew_rate(folder / f"slew_{fast}.txt", fast)
        print(f"# slew_{fast}: {step:.3f} V step, {slews[fast] / 1e6:.1f} V/us")
    return found, slews


# Noise estimate, as the noise bench makes it

def noise(folder, header, netlist):
    place = folder / "noise"
    place.mkdir(exist_ok=True)
    deck = (ROOT / "benches" / "noise.spice").read_text()
    title, rest = deck.split("\n", 1)
    rest = rest.replace(".include benches/", f".include {ROOT}/benches/")
    deck = f"{title}\n.include {header}\n.include {netlist}\n{rest}"
    log = ngspice(place, "noise", deck)
    (place / "run.log").write_text(log)
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_estimate.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(place)})
    print("\n".join(f"# noise: {line.lstrip('# ')}" for line in done.stdout.splitlines()))
    match = re.search(r"(?m)^input_noise_uv = (\S+)$", done.stdout)
    if done.returncode != 0 or not match:
        raise BenchError("the noise estimate gave no figure")
    return float(match[1]) * 1e-6


# Staircase: levels, transistor run and model run

def staircase():
    """(differential input, x8) for every conversion of the compared record, and the judged ones."""
    levels = [(0.0, 1)] * WARMUP
    top = STAIR_FS * FULL_SCALE_V / 2 / GAIN[1]
    judged = list(range(len(levels), len(levels) + STEPS))
    levels += [(-top + 2 * top * step / (STEPS - 1), 1) for step in range(STEPS)]
    return levels, judged


def zero_levels():
    """(differential input, x8) for every conversion of the zero-input run."""
    return [(0.0, 1)] * (ZERO_SETTLE + ZERO) + [(0.0, 0)] * ZERO


def pwl(values, hold=0.5e-9):
    """A pwl list that moves to each value in mid-p2 of the conversion before its sample."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        change = index * PERIOD + PERIOD / 4
        points += [(change - hold, values[index - 1]), (change + hold, values[index])]
    return " ".join(f"{time:.5g} {value:.6g}" for time, value in points)


def channel(folder, name, cells, levels, vddd):
    """Settled outputs of the transistor channel by conversion, on the given levels."""
    stop = (len(levels) + 1) * PERIOD
    deck = fill((ROOT / "benches" / "model_channel.spice").read_text(), cells=cells, root=ROOT, record=name,
                levels=pwl([level for level, _ in levels]), ranges=pwl([x8 * vddd for _, x8 in levels]),
                stop=f"{stop:.4g}")
    ngspice(folder, name, deck)
    samples = conversions(read_table(folder / f"{name}.dat"), vddd)
    outputs = {}
    for sample in samples:
        index = round(sample.sample_time / PERIOD) - 1
        if abs(sample.sample_time - (index + 1) * PERIOD) > 0.05 * PERIOD:
            raise BenchError(f"a sample at {sample.sample_time * 1e6:.4f} us lies off the clock")
        if sample.x8 != bool(levels[index][1]):
            raise BenchError(f"conversion {index} was taken in the wrong range")
        outputs[index] = sample.vout
    missing = [index for index in range(len(levels)) if index not in outputs]
    if missing:
        raise BenchError(f"the {name} record lacks conversions {missing[:5]}")
    return outputs


def zero_input(folder, cells, vddd):
    """Output at zero input in each range, from a channel run of its own that is never compared."""
    levels = zero_levels()
    outputs = channel(folder, "model_zero", cells, levels, vddd)
    zero = {}
    for x8 in (1, 0):
        taken = [index for index, (_, range_x8) in enumerate(levels) if range_x8 == x8][-ZERO:]
        zero[x8] = float(np.mean([outputs[index] for index in taken]))
        print(f"# zero input, x{GAIN[x8]:.0f}: conversions {taken[0]} and {taken[-1]}, {zero[x8] * 1e6:.2f} uV")
    return zero


def model(folder, name, parameters, levels=None):
    """Outputs of the model by conversion, from Icarus."""
    options = [f"-Pcaesura_record_tb.{key}={value}" for key, value in parameters.items()]
    image = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "caesura_record_tb", *options, "-o", str(image), *map(str, MODEL)],
                   check=True, cwd=folder)
    arguments = ["vvp", "-n", str(image), f"+out={name}.txt"]
    if levels is not None:
        (folder / f"{name}_levels.txt").write_text("".join(f"{level:.9e} {x8}\n" for level, x8 in levels))
        arguments.append(f"+levels={name}_levels.txt")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    print("\n".join(line for line in done.stdout.splitlines() if line.startswith("#")))
    if done.returncode != 0 or "ERROR" in done.stdout:
        raise BenchError(f"the model run {name} failed: {done.stdout[-300:]}")
    rows = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    expected = len(levels) if levels is not None else SNDR_COUNT
    if rows.shape != (expected, 4):
        raise BenchError(f"the model run {name} wrote {rows.shape} values, {expected} conversions expected")
    return rows[:, 3]


def sndr_db(record):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    power = np.abs(np.fft.rfft(record)) ** 2
    signal = power[SNDR_CYCLES]
    rest = power[1:].sum() - signal
    return 10 * math.log10(signal / rest)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    print(f"# model at {os.environ.get('SIGNOFF_CORNER', '?')}, netlist {netlist}")
    cells = f".include {header}\n.include {netlist}"

    # block simulations
    ratios, feedback = capacitor_ratios(folder, cells)
    loops, slews = amplifier(folder, header, netlist, feedback, vdd)
    noise_rms = noise(folder, header, netlist)
    zero = zero_input(folder, cells, vddd)

    # transistor channel on the staircase
    levels, judged = staircase()
    transistor = channel(folder, "model_channel", cells, levels, vddd)

    # model parameters
    parameters = {"RATIO_X8": ratios[1], "RATIO_X2": ratios[0],
                  "BETA_X8": loops[1, 1]["beta"], "BETA_X2": loops[1, 0]["beta"],
                  "A0_FAST": loops[1, 1]["a0"], "A0_SLOW": loops[0, 1]["a0"],
                  "CROSSOVER_X8_FAST": loops[1, 1]["crossover"], "CROSSOVER_X2_FAST": loops[1, 0]["crossover"],
                  "CROSSOVER_X8_SLOW": loops[0, 1]["crossover"], "CROSSOVER_X2_SLOW": loops[0, 0]["crossover"],
                  "SLEW_FAST": slews[1], "SLEW_SLOW": slews[0], "OFFSET": loops[1, 1]["offset"]}
    for x8, key in ((1, "INJECTION_X8"), (0, "INJECTION_X2")):
        gain = parameters[f"RATIO_X{GAIN[x8]:.0f}"]
        parameters[key] = zero[x8] - gain * parameters["OFFSET"]
    quiet = {key: f"{value:.9e}" for key, value in parameters.items()}
    modelled = model(folder, "model_staircase", quiet, levels)

    # compare the settled outputs of the staircase
    worst, worst_index = -1.0, None
    for index in judged:
        error = 100 * abs(transistor[index] - modelled[index]) / FULL_SCALE_V
        level, x8 = levels[index]
        print(f"# step {index:2d} x{GAIN[x8]:.0f} vin {level:+.5f} V: transistors {transistor[index]:+.6f} V, "
              f"model {modelled[index]:+.6f} V, difference {error:.5f} % FS")
        if error > worst:
            worst, worst_index = error, index

    # long record of the model with its noise
    noisy = quiet | {"NOISE": f"{noise_rms:.6e}", "SEED": SNDR_SEED, "COUNT": SNDR_COUNT, "CYCLES": SNDR_CYCLES,
                     "AMPLITUDE": f"{STAIR_FS * FULL_SCALE_V / 2 / GAIN[1]:.6e}"}
    record = model(folder, "model_sndr", noisy)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu of the simulations {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"error_pct_fs = {worst:.5f}  # step {worst_index}")
    print(f"sndr_db = {sndr_db(record):.2f}  # x8, {SNDR_COUNT} conversions, 0.9 FS, model with noise")
    gain_error = 100 * max(1 / (parameters["BETA_X8"] * parameters[f"A0_{speed}"]) for speed in ("FAST", "SLOW"))
    print(f"gain_error_pct = {gain_error:.6f}  # x8, 1/(beta A0), the slower of both speeds")
    print(f"ratio_x8 = {parameters['RATIO_X8']:.6f}")
    print(f"ratio_x2 = {parameters['RATIO_X2']:.6f}")
    print(f"beta_x8 = {parameters['BETA_X8']:.5f}")
    print(f"beta_x2 = {parameters['BETA_X2']:.5f}")
    print(f"a0_fast_db = {20 * math.log10(parameters['A0_FAST']):.2f}")
    print(f"a0_slow_db = {20 * math.log10(parameters['A0_SLOW']):.2f}")
    for key in ("CROSSOVER_X8_FAST", "CROSSOVER_X2_FAST", "CROSSOVER_X8_SLOW", "CROSSOVER_X2_SLOW"):
        print(f"{key.lower()}_mhz = {parameters[key] / 1e6:.3f}")
    print(f"slew_fast_v_per_us = {parameters['SLEW_FAST'] / 1e6:.2f}")
    print(f"slew_slow_v_per_us = {parameters['SLEW_SLOW'] / 1e6:.2f}")
    print(f"offset_uv = {parameters['OFFSET'] * 1e6:.4f}")
    print(f"injection_x8_mv = {parameters['INJECTION_X8'] * 1e3:.4f}")
    print(f"injection_x2_mv = {parameters['INJECTION_X2'] * 1e3:.4f}")
    print(f"noise_uv = {noise_rms * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, NetlistError, WaveError, OSError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"# model bench cannot run: {error}")
        sys.exit(1)

#!/usr/bin/env python3
"""Amplifier loop gains"""

import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_fingers import MergeError, merge  # noqa: E402
from subckt import NetlistError, flatten, nets, read, split_gates, stacked, write  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "ota_loop.spice"
OTA_PORTS = "vdd vss inp inn outp outn vcmo ibmain ibauxn ibauxp ibcm p1 p1b p2 p2b pd".split()
VCMO = 1.2
SWING = 0.5
SWEEP = "dec 20 1 10g"
CHECK_HZ = 10.0

# gates split off for the loop probes, and the channel ends that pick the devices
SPLITS = [("vcmfb", ["xp", "xn"]), ("gnp", ["outp", "outn"]), ("gnn", ["outp", "outn"]),
          ("gpp", ["outp", "outn"]), ("gpn", ["outp", "outn"])]

# loop: probe sources (the second one driven in antiphase), return nodes, forward nodes
LOOPS = {
    "differential": (["vdp", "vdn"], ["xn", "xp"], ["ainp", "ainn"]),
    "cmfb": (["vcp"], ["vcmfb"], ["vcmfb_gate"]),
    "nmos boost": (["vgnp", "vgnn"], ["gnp", "gnn"], ["gnp_gate", "gnn_gate"]),
    "pmos boost": (["vgpp", "vgpn"], ["gpp", "gpn"], ["gpp_gate", "gpn_gate"]),
}
FIGURE = {"differential": "pm_deg", "cmfb": "cm_pm_deg", "nmos boost": "boost_pm_deg", "pmos boost": "boost_pm_deg"}

LIMITS = {"xp": 5e-3, "xn": 5e-3, "cm": 10e-3, "diff": 10e-3}

# Pivot thresholds (pivrel, pivtol) tried in turn until .op converges, ngspice's defaults
# first. At ff_cold the gmin stepping of some merged-ota cases runs into NaN and a fold,
# and which cases do changes with the pivots, so no single setting serves every case.
# The setting that found the case's .op stays for its .ac runs, which repeat the .op.
# An attempt counts only when its levels pass the operating-point checks, because ngspice
# falls back to a transient .op when every stepping fails and returns the levels wherever
# that stopped.
PIVOTS = [(1e-3, 1e-13), (1e-2, 1e-13), (1e-3, 1e-18)]

# The saturation-margin cases, with the outputs held 0.5 V off their common mode, try the
# larger pivot first. With ngspice's defaults first, all four failed at ff_cold, through every
# stepping and a transient .op that costs about 28 CPU-seconds each, before the larger pivot
# found them; taken first, it finds every case at every corner with the same printed levels.
MARGIN_PIVOTS = [(1e-2, 1e-13), (1e-3, 1e-13), (1e-3, 1e-18)]

FAILURES = re.compile(r"simulation\(s\) aborted|Transient op|Timestep too small|"
                      r"^\s*Error|no such vector|can't find|not found", re.I | re.M)


class BenchError(Exception):
    pass


def cases():
    for fast in (1, 0):
        for x8 in (1, 0):
            for ph2 in (1, 0):
                label = f"{'fast' if fast else 'slow'} {'x8' if x8 else 'x2'} {'p2' if ph2 else 'p1'}"
                yield label.replace(" ", "_"), label, {"fast": fast, "x8": x8, "ph2": ph2}


def swings():
    for fast in (1, 0):
        for swing in (SWING, -SWING):
            label = f"{'fast' if fast else 'slow'} x8 p2 outp {VCMO + swing:.1f} V"
            yield f"swing_{fast}_{'up' if swing > 0 else 'down'}", label, {"fast": fast, "x8": 1, "ph2": 1, "swing": swing}


def probe_cell(netlist_text):
    """The ota cell flattened, with each split gate on a net of its own, as subcircuit ota_probe."""
    cells = read(netlist_text)
    flat = flatten(cells, "ota")

    # merge the fingers that extraction lists one by one, a third of the devices to evaluate
    try:
        merged = merge(write(flat).splitlines())
    except MergeError as error:
        raise NetlistError(str(error)) from error
    devices = sum(1 for element in flat.elements if element.mos)
    flat = read("\n".join(merged))[flat.name.lower()]
    print(f"# ota: {devices} MOS instances, {sum(1 for element in flat.elements if element.mos)} after merging fingers")
    if [port.lower() for port in flat.ports] != OTA_PORTS:
        raise NetlistError(f"ota has ports {' '.join(flat.ports)}, expected {' '.join(OTA_PORTS)}")
    extra, unused = split_loops(flat)
    if "vbref" not in nets(flat):
        raise NetlistError("ota has no net vbref")
    extra.append("vbref")
    stack = stacked(flat, "vdd", "vss", ["outp", "outn"], ["inp", "inn"])
    return write(flat, "ota_probe", flat.ports + extra), stack, unused


def split_loops(cell):
    """Split each probed gate net onto a net of its own.

    Returns the nets that the probe cell adds to its ports, and the boost outputs that reach no
    main cascode gate. A boost loop with such an output is open, so it is reported as failed
    while the gain and the other loops are still measured.
    """
    existing = nets(cell)
    extra, unused = [], []
    for net, channel in SPLITS:
        gate = f"{net}_gate"
        if gate in existing:
            raise NetlistError(f"ota already has a net {gate}")
        try:
            moved = split_gates(cell, net, channel, gate)
        except NetlistError:
            if net == "vcmfb" or net not in existing:
                raise
            unused.append(net)
            print(f"# split {net}: no gate with a drain on {', '.join(channel)}, so its boost loop is open")
        else:
            print(f"# split {net}: {len(moved)} gates to {gate} ({' '.join(moved)})")
        extra += [net, gate]
    return extra, unused


def open_nets(loop, unused):
    """The break nets of a loop that reach no gate on the amplifier side."""
    return [net for net in LOOPS[loop][1] if net in unused]


# The saturation margins run in a deck of their own, whose outputs are held at 0.7 V and
# 1.7 V through two more inductors. Closing the summing nodes on the outputs instead made
# .op of the extracted ota fail at ff_cold, even with the feedback multiplied by 0.
OUTPUT_FIXTURES = """* output fixtures for the saturation margins
vsetp setp 0 {vcmo+swing}
lsetp outp setp 1e12
vsetn setn 0 {vcmo-swing}
lsetn outn setn 1e12"""


def op_guard(swing):
    """The ngspice test that an .op attempt passes the checks of op_check."""
    return " and ".join([f"abs(v(xp) - v(vcmi)) lt {LIMITS['xp']:g}", f"abs(v(xn) - v(vcmi)) lt {LIMITS['xn']:g}",
                         f"abs((v(outp) + v(outn)) / 2 - v(vcmo)) lt {LIMITS['cm']:g}",
                         f"abs(v(outp) - v(outn) - ({2 * swing:g})) lt {LIMITS['diff']:g}"])


def setup_lines(tag, settings, pivots=PIVOTS):
    """Control lines that set up one case and print its operating point."""
    values = {"fast": 1, "x8": 1, "ph2": 1, "swing": 0} | settings
    lines = [f"echo @case {tag}"]
    lines.extend(f"alterparam {key} = {value}" for key, value in values.items())
    lines.extend(["reset", "let opok = 0"])
    for attempt, (relative, absolute) in enumerate(pivots, 1):
        guard = [] if attempt == 1 else ["if opok = 0"]
        lines.extend(guard + [f"echo @attempt {attempt} pivrel {relative:g} pivtol {absolute:g}",
                              f"option pivrel={relative:g} pivtol={absolute:g}", "op",
                              f"let opok = {op_guard(values['swing'])}"])
        lines.extend(["end"] if guard else [])
    for name, expression in [("xp", "v(xp)"), ("xn", "v(xn)"), ("outp", "v(outp)"), ("outn", "v(outn)"),
                             ("vcmi", "v(vcmi)"), ("vcmo", "v(vcmo)"), ("r8", "v(xcap.r8)"), ("vbref", "v(vbref)")]:
        lines.extend([f"let op_{name} = {expression}", f"echo @op {name} $&op_{name}"])
    return lines


def control_block(folder, stack, loops, unused=()):
    lines = [".control", "set num_threads=1"]

    # save the probed nodes only
    saved = ["v(xp)", "v(xn)", "v(outp)", "v(outn)", "v(vcmi)", "v(vcmo)", "v(vbref)", "v(xcap.r8)",
             "v(ainp)", "v(ainn)"] + [f"v({node})" for _, returns, forwards in LOOPS.values() for node in returns + forwards]
    saved += [f"i({source})" for sources, _, _ in LOOPS.values() for source in sources]
    lines.append("save " + " ".join(dict.fromkeys(saved)))

    # inject at each break, voltage then current, and write the responses
    for tag, _, settings in cases() if loops else ():
        lines.extend(setup_lines(tag, settings))

        # skip the sweeps, which would each repeat a failed .op
        lines.append("if opok")
        for loop, (sources, _, _) in LOOPS.items():
            if (loop == "differential" and not settings["ph2"]) or open_nets(loop, unused):
                continue
            name = loop.replace(" ", "_")
            currents = ["i" + source[1:] for source in sources]
            for kind, drive in (("v", sources), ("i", currents)):
                lines.append(f"alter @{drive[0]}[acmag] = 1")
                if len(drive) == 2:
                    lines += [f"alter @{drive[1]}[acmag] = 1", f"alter @{drive[1]}[acphase] = 180"]
                lines.append(f"ac {SWEEP}")
                returns, forwards = LOOPS[loop][1:]
                vectors = " ".join(f"v({node})" for node in returns + forwards) if kind == "v" else " ".join(f"i({source})" for source in sources)
                if loop == "differential" and kind == "v":
                    vectors += " v(outp) v(outn)"
                lines.append(f"wrdata {folder}/{tag}_{name}_{kind}.txt {vectors}")
                lines += [f"alter @{source}[acmag] = 0" for source in drive]
        lines += ["end", "destroy all"]

    # read each stacked device's margin over its saturation voltage
    for tag, _, settings in () if loops else swings():
        lines.extend(setup_lines(tag, settings, MARGIN_PIVOTS))
        for group, devices in stack.items():
            for device in devices:
                kind = "nsg13_hv_pmos" if device.pmos else "nsg13_hv_nmos"
                path = f"@n.xota.{device.name.lower()}.{kind}"
                lines += [f"let sat = abs({path}[vds]) - abs({path}[vdss])", f"echo @sat {group.replace(' ', '_')}:{device.name} $&sat"]
        lines.append("destroy all")
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def superseded(log):
    """The log without the attempts that a later attempt of the same case replaced."""
    kept, attempt = [], []
    for line in log.splitlines(keepends=True):
        if line.startswith("@attempt "):
            attempt = [line]
        elif line.startswith("@case "):
            kept += attempt + [line]
            attempt = []
        elif attempt:
            attempt.append(line)
        else:
            kept.append(line)
    return "".join(kept + attempt)


def sections(log):
    """The log's text after each '@case TAG' line, by tag."""
    parts = re.split(r"(?m)^@case (\S+)\s*$", log)
    return dict(zip(parts[1::2], parts[2::2]))


def op_values(text):
    found = {}
    for name, value in re.findall(r"(?m)^@op (\w+) (\S+)\s*$", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"the operating point value {name} reads {value!r}") from None
    missing = {"xp", "xn", "outp", "outn", "vcmi", "vcmo", "r8", "vbref"} - set(found)
    if missing:
        raise BenchError(f"no operating point value for {', '.join(sorted(missing))}")
    return found


def op_check(op, settings, vdd):
    """The list of failed checks, empty when the operating point may be used."""
    swing = settings.get("swing", 0.0)
    errors = {"xp": op["xp"] - op["vcmi"], "xn": op["xn"] - op["vcmi"],
              "cm": (op["outp"] + op["outn"]) / 2 - op["vcmo"], "diff": op["outp"] - op["outn"] - 2 * swing}
    failed = [f"{name} off by {error * 1e3:.2f} mV" for name, error in errors.items() if abs(error) > LIMITS[name]]
    if (op["r8"] > vdd / 2) != bool(settings["x8"]):
        failed.append(f"range latch in the wrong state (r8 = {op['r8']:.2f} V)")
    summary = ", ".join(f"{name} {error * 1e3:+.2f} mV" for name, error in errors.items())
    return failed, summary


def read_ac(path, columns):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns or len(data) < 10:
        raise BenchError(f"{path.name} holds {data.shape} values, expected {columns} complex columns")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def loop_gain(folder, tag, loop):
    """T from the voltage and current injections (Tian's combination), negative feedback positive.

    A differential loop is taken from the differences of the two sides, so that the common
    mode, which its own loop holds far less tightly, cannot leak into it.
    """
    name = loop.replace(" ", "_")
    sources = LOOPS[loop][0]
    sides = len(sources)
    frequency, voltages = read_ac(folder / f"{tag}_{name}_v.txt", 2 * sides + 2 * (loop == "differential"))
    _, currents = read_ac(folder / f"{tag}_{name}_i.txt", sides)
    if sides == 2:
        returned, forward = voltages[0] - voltages[1], voltages[2] - voltages[3]
        current, injected = currents[0] - currents[1], 2
    else:
        returned, forward = voltages
        current, injected = currents[0], 1
    voltage_gain = -returned / forward
    current_gain = current / (injected - current)
    gain = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
    if loop == "differential":
        outp, outn = voltages[4:]
        return frequency, gain, (outp - outn) / forward
    return frequency, gain, None


def feeds_back(value):
    """True where a gain that is positive at DC lies after its dominant pole."""
    return -135 < np.degrees(np.angle(value)) < 45


def margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency, or the reason there is none."""

    # Judge the sign at 10 Hz, above the fixtures' resonances (0.05 to 0.1 Hz), whose
    # pull still turns T by tens of degrees at 1 Hz in the p2 CMFB loop. A dominant pole
    # below 10 Hz puts negative feedback near -90 deg and positive feedback near +90 deg.
    low = int(np.searchsorted(frequency, CHECK_HZ))
    if not feeds_back(gain[low]):
        return None, f"no negative feedback at {frequency[low]:g} Hz (T phase {np.degrees(np.angle(gain[low])):.1f} deg)"
    if abs(gain[low]) <= 1:
        return None, f"loop gain {20 * np.log10(abs(gain[low])):.1f} dB at {frequency[low]:g} Hz"

    # follow the phase up from there to the first unity-gain crossing
    frequency, gain = frequency[low:], gain[low:]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        return None, "no unity-gain crossing below 10 GHz"
    k = below[0]
    weight = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = np.exp(np.log(frequency[k - 1]) + weight * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase_at = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return 180 + phase_at, crossing


def report(folder, log, stack, vdd, unused=()):
    """Print every figure, and return the number of cases that could not be judged."""
    parts = sections(log)
    broken = 0
    for tag, label, settings in [*cases(), *swings()]:
        text = parts.get(tag)
        if text is None:
            print(f"# {label}: not reached by the simulation")
            broken += 1
            continue

        # judge the last attempt only, after naming the failed ones
        attempts = re.split(r"(?m)^@attempt (.*)$", text)
        if len(attempts) > 3:
            print(f"# {label}: .op failed with {'; '.join(attempts[1:-2:2])}, found with {attempts[-2].strip()}")
        text = attempts[-1]
        if failure := FAILURES.search(text):
            print(f"# {label}: ngspice reported '{failure[0].strip()}'")
            broken += 1
            continue
        try:
            op = op_values(text)
        except BenchError as error:
            print(f"# {label}: {error}")
            broken += 1
            continue
        failed, summary = op_check(op, settings, vdd)
        print(f"# {label}: op {summary}, vbref {op['vbref']:.3f} V")
        names = ["sat_margin_v"] if "swing" in settings else (
            ["dc_gain_db", "pm_deg"] * settings["ph2"] + ["cm_pm_deg", "boost_pm_deg", "boost_pm_deg"])
        if failed:
            print(f"# {label}: op check failed ({'; '.join(failed)}), no figures")
            for name in dict.fromkeys(names):
                print(f"{name} = failed")
            continue

        if "swing" in settings:
            values = dict(re.findall(r"(?m)^@sat (\S+) (\S+)\s*$", text))
            expected = {f"{group.replace(' ', '_')}:{device.name}" for group, devices in stack.items() for device in devices}
            if set(values) != expected:
                print(f"# {label}: saturation margins missing for {', '.join(sorted(expected - set(values)))}")
                broken += 1
                continue
            margins = {name: float(value) for name, value in values.items()}
            worst = min(margins, key=margins.get)
            print(f"# {label}: worst {worst}")
            print(f"sat_margin_v = {margins[worst]:.4f}  # {label}")
            continue

        for loop in LOOPS:
            if loop == "differential" and not settings["ph2"]:
                continue
            if cut := open_nets(loop, unused):
                print(f"# {label} {loop} loop check failed: {' and '.join(cut)} reach no main cascode gate")
                print(f"{FIGURE[loop]} = failed")
                continue
            try:
                frequency, gain, amplifier = loop_gain(folder, tag, loop)
            except (BenchError, ValueError) as error:
                print(f"# {label} {loop}: {error}")
                broken += 1
                continue
            if amplifier is not None:
                angle = np.degrees(np.angle(amplifier[0]))
                if feeds_back(amplifier[0]):
                    print(f"dc_gain_db = {20 * np.log10(abs(amplifier[0])):.2f}  # {label}")
                else:
                    print(f"# {label}: amplifier gain has phase {angle:.1f} deg at 1 Hz, not a non-inverting gain")
                    print("dc_gain_db = failed")
            phase_margin, crossing = margin(frequency, gain)
            if phase_margin is None:
                print(f"# {label} {loop} loop check failed: {crossing}")
                print(f"{FIGURE[loop]} = failed")
                continue
            low = int(np.searchsorted(frequency, CHECK_HZ))
            print(f"# {label} {loop}: T {20 * np.log10(abs(gain[low])):.1f} dB at {frequency[low]:g} Hz, unity gain {crossing / 1e6:.2f} MHz")
            print(f"{FIGURE[loop]} = {phase_margin:.2f}  # {label} {loop}")
    return broken


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"# ota_loop at {os.environ.get('SIGNOFF_CORNER', '?')}, netlist {netlist}")

    # take bias and cap_array from the schematics when the netlist holds only ota
    text = netlist.read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    includes = [header, netlist]
    for cell in ("bias", "cap_array"):
        if cell not in defined:
            path = ROOT / "build" / "xschem" / f"{cell}.spice"
            if not path.exists():
                raise BenchError(f"{cell} is not in {netlist} and {path} is missing (run make netlists)")
            includes.append(path)
            print(f"# {cell} from {path}")

    # write the probe copy of ota and the two decks
    probe, stack, unused = probe_cell(text)
    (folder / "ota_probe.spice").write_text(probe)
    includes.append(folder / "ota_probe.spice")
    template = string.Template(TEMPLATE.read_text())
    cells = "\n".join(f".include {path}" for path in includes)
    decks = {"ota_loop": ("", True), "ota_margin": (OUTPUT_FIXTURES, False)}
    for name, (outputs, loops) in decks.items():
        deck = template.substitute(cells=cells, root=ROOT, outputs=outputs, control=control_block(folder, stack, loops, unused))
        (folder / f"{name}.sp").write_text(deck)

    # run ngspice on both decks, with no responses left from an earlier run
    for stale in [*folder.glob("*_v.txt"), *folder.glob("*_i.txt")]:
        stale.unlink()
    failed = 0
    log = ""
    for name in decks:
        print(f"# running ngspice on {name}.sp")
        with open(folder / f"{name}.log", "w") as output:
            done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                  stdout=output, stderr=subprocess.STDOUT)
        failed += done.returncode != 0
        log += (folder / f"{name}.log").read_text(errors="replace")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice exits {'with errors' if failed else 'cleanly'}, cpu {cpu.ru_utime + cpu.ru_stime:.1f} s")

    # ngspice's status counts the attempts that a later one replaced
    if failed and not FAILURES.search(superseded(log)):
        print("# ngspice's errors all come from .op attempts that a later attempt replaced")
        failed = 0

    broken = report(folder, log, stack, vdd, unused)
    if failed or broken:
        print(f"# {broken} cases could not be judged, see ota_loop.log and ota_margin.log in {folder}")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NetlistError, BenchError, OSError, KeyError) as error:
        print(f"# ota_loop cannot run: {error}")
        sys.exit(1)

#!/usr/bin/env python3
"""Input-referred noise estimate"""

import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CS_UNITS, CF_UNITS = 8, 1
VDD_HALF = 1.5
LIMITS = (5e-3, 5e-3, 10e-3, 10e-3)

# Shot noise of DC leakage: junction currents (ibd, ibs), gate currents (igd, igs, igb)
# and the poly resistor's parasitic junctions.
LEAKAGE = re.compile(r"_(ibd|ibs|igd|igs|igb|end \d parasitic shot noise)$")


class EstimateError(Exception):
    pass


def terms(path):
    """Integrated output noise of one .noise run: the total and every source, in V rms.

    ngspice also lists a sum for each device, which the kit's OSDI models report scaled by
    1e10, so only the sources under each device are kept. They must add up to the total.
    """
    if not path.exists():
        raise EstimateError(f"{path.name} was not written")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        if not match:
            raise EstimateError(f"{path.name}: unread line {line!r}")
        rows.append((match[1], float(match[2])))
    values = dict(rows)
    if "onoise_total" not in values:
        raise EstimateError(f"{path.name} holds no onoise_total")
    names = {name for name, _ in rows if name.startswith("onoise_total_")}
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    sources = [(name, value) for name, value in rows if name in names and name not in devices]
    negative = [name for name, value in sources if value < 0]
    if negative:
        raise EstimateError(f"{path.name}: negative noise from {', '.join(negative[:4])}")
    total = values["onoise_total"]
    summed = math.sqrt(sum(value ** 2 for _, value in sources))
    if abs(summed - total) > 0.01 * total:
        raise EstimateError(f"{path.name}: the sources add up to {summed:.4g} V, the total is {total:.4g} V")
    return total, sources


def tagged(log, tag):
    """The value of the run.log line '@TAG value'."""
    match = re.search(rf"(?m)^@{tag} (\S+)\s*$", log)
    if not match:
        raise EstimateError(f"run.log holds no @{tag} line")
    try:
        return float(match[1])
    except ValueError:
        raise EstimateError(f"run.log: @{tag} reads {match[1]!r}") from None


def power(sources, keep):
    return math.sqrt(sum(value ** 2 for name, value in sources if keep(name)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text(errors="replace")

    # read the operating point checks and the corner's unit capacitor and temperature
    checks = {}
    for phase, rest in re.findall(r"(?m)^@op (p\d)(.*)$", log):
        try:
            checks[phase] = [float(word) for word in rest.split()]
        except ValueError:
            raise EstimateError(f"run.log: the {phase} operating point check reads {rest.strip()!r}") from None
        if len(checks[phase]) != 5:
            raise EstimateError(f"run.log: the {phase} operating point check holds {len(checks[phase])} values, expected 5")
    if set(checks) != {"p1", "p2"}:
        raise EstimateError("the deck printed no operating point check for p1 and p2")
    failed = []
    for phase, (errp, errn, errcm, errdiff, latch) in sorted(checks.items()):
        for name, error, limit in zip(("xp-vcmi", "xn-vcmi", "out cm-vcmo", "outp-outn"), (errp, errn, errcm, errdiff), LIMITS):
            if abs(error) > limit:
                failed.append(f"{phase} {name} {error * 1e3:.2f} mV")
        if latch < VDD_HALF:
            failed.append(f"{phase} range latch not in x8")
    unit, csum, kelvin = (tagged(log, tag) for tag in ("unit", "csum", "kelvin"))
    cs, cf = CS_UNITS * unit, CF_UNITS * unit

    # integrate
    total_p2, sources_p2 = terms(folder / "noise_p2.txt")
    _, sources_p1 = terms(folder / "noise_p1.txt")
    leakage = power(sources_p2, LEAKAGE.search)
    kept = power(sources_p2, lambda name: not LEAKAGE.search(name))

    # The leakage shot noise charges the summing nodes as a white current, which a .noise
    # run with no reset integrates from 1 Hz. The real nodes are reset in every p1, where
    # it is far below a microvolt, so it is left out.
    amp = kept * cf / cs

    # The p1 term: with the inputs on vcmi and the outputs shorted through S5, the amplifier's
    # input noise vn appears across the outputs as gm R(S5) vn. S2 opens with it on Cf, and
    # it reaches the p2 output as it is, so referred to the input it is gm R(S5) vn Cf/Cs,
    # taken here as the amplifier's (xota) share of the p1 output noise times Cf/Cs.
    p1 = power(sources_p1, lambda name: name.startswith("onoise_total_n.xota.")) * cf / cs
    # sampled kT/C of both summing nodes, each holding csum when S2 opens
    ktc = math.sqrt(2 * BOLTZMANN * kelvin * csum) / cs
    total = math.sqrt(amp ** 2 + p1 ** 2 + ktc ** 2)

    if not cs + cf < csum < 10 * (cs + cf):
        raise EstimateError(f"summing node {csum * 1e12:.3f} pF against Cs + Cf of {(cs + cf) * 1e12:.3f} pF")
    print(f"# unit capacitor {unit * 1e15:.1f} fF, Cs {CS_UNITS} units, Cf {CF_UNITS} unit, {kelvin:.2f} K")
    print(f"# summing node {csum * 1e12:.3f} pF at the sampling instant, of which {(csum - cs - cf) * 1e12:.3f} pF besides Cs and Cf")
    print(f"# p2 output noise {total_p2 * 1e6:.1f} uV, of which leakage shot noise {leakage * 1e6:.1f} uV is left out")
    print("# estimate from .noise (1 Hz to 1 GHz, p2 and the p1 share stored on Cf) plus sampled kT/C, not a periodic noise analysis")
    if failed:
        print(f"# op check failed ({'; '.join(failed)}), no figures")
        for name in ("kt_c_uv", "amp_uv", "p1_uv", "input_noise_uv"):
            print(f"{name} = failed")
        return 1
    print(f"kt_c_uv = {ktc * 1e6:.3f}")
    print(f"amp_uv = {amp * 1e6:.3f}")
    print(f"p1_uv = {p1 * 1e6:.3f}")
    print(f"input_noise_uv = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (EstimateError, OSError, KeyError, TypeError, ValueError) as error:
        print(f"# noise estimate cannot run: {error}")
        sys.exit(1)

#!/usr/bin/env python3
"""Held-sample harmonics of the input switches"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 500e-9
CYCLES = 7
POINTS = 16
WARMUP = 3

# MOS, resistor, capacitor, HBT and diode sections, temperature, vdd, vddd
CORNERS = {
    "tt": ("tt", "typ", "typ", "typ", "tt", 27, 3.3, 1.2),
    "ss_hot": ("ss", "wcs", "wcs", "wcs", "ss", 125, 3.0, 1.08),
    "ss_cold": ("ss", "wcs", "wcs", "wcs", "ss", -40, 3.0, 1.08),
    "ff_cold": ("ff", "bcs", "bcs", "bcs", "ff", -40, 3.6, 1.32),
}

DECK = """* switch probe {name}
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerMOShv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.lib {models}/cornerHBT.lib hbt_{hbt}
.lib {models}/cornerDIO.lib dio_{dio}
.temp {temp}
.param vdd={vdd} vddd={vddd} vicm={vicm}
.include {root}/build/xschem/lvlshift.spice
.include {root}/build/xschem/clkgen.spice
.include {root}/build/xschem/cap_array.spice
.include {root}/benches/fixtures.spice
{switch}
.param t=500n fin={{{cycles}/({points}*t)}}
.include {root}/benches/powerup.spice

* single-sided shunt input as in the thd bench
vvsig vsig 0 sin(0 0.45 {{fin}})
vvcm vcm 0 pwl(0 0 200n {{vicm}})
xshunt inp inn vsig vcm shunt

* clock path as in the channel
vclk clk_d 0 pulse(0 {{vddd}} {{t/2-0.5n}} 1n 1n {{t/2-1n}} {{t}})
vpd pd_d 0 0
xdclk clk clk_d driver
xdpd pd pd_d driver
xlsclk vddd vdd 0 clk ck ckb lvlshift
xlspd vddd vdd 0 pd pdh pdhb lvlshift
xclkgen vdd 0 ck pdhb p1 p1b p1p p1pb p2 p2b smp p2pb clkgen

* switches and the capacitor array, x2, outputs held on vcmo
xswp vdd 0 inp bp p1 p1b probe_switch
xswn vdd 0 inn bn p1 p1b probe_switch
vx8 x8 0 0
vx8b x8b 0 {{vdd}}
xcap vdd 0 bp bn xp xn outp outn vcmi vcmo p1 p1b {s2} {s2}b p2 p2b x8 x8b cap_array
rop outp vcmo 1k
ron outn vcmo 1k

.options method=gear reltol=1e-4 vntol=1e-5 abstol=1e-11 itl4=200
.control
set wr_singlescale
set wr_vecnames
save v(xp) v(xn) v(bp) v(bn) v(p1) v(p1p) v(inp) v(xswp.gate)
tran 0.1n {stop} 0 1n uic
wrdata {name}.dat v(xp) v(xn) v(bp) v(bn) v(p1) v(p1p) v(inp) v(xswp.gate)
.endc
.end
"""


def switch_netlist(changes):
    """The boot switch netlist as probe_switch, with a variant's changes applied."""
    text = (ROOT / "build" / "xschem" / "boot_switch.spice").read_text()
    body = text[text.index(".subckt boot_switch"):]
    lines = body.replace(".subckt boot_switch", ".subckt probe_switch", 1).splitlines()
    lines = [line for line in lines if not line.startswith("*")]
    for change in changes:
        key, _, value = change.partition("=")
        if key == "bulk":
            # Msw's bulk on its input: no body effect
            lines = [re.sub(r"^(XMsw \S+ \S+ \S+) \S+", rf"\1 {value}", line) for line in lines]
        elif key == "pre":
            # pre held at vdd: the boot level rises by Mdio's threshold
            lines = ["Rpre vdd pre 1" if line.startswith("XMdio ") else line for line in lines]
        elif key == "gate":
            # Msw driven by an ideal source, in plus a constant while ck is high
            lines = [re.sub(r"^(XMsw \S+) gate", r"\1 gideal", line) for line in lines]
            lines.insert(-1, f"bideal gideal vss v = (v(ck)/vdd)*(v(in) + {value})")
        else:
            device, _, parameter = key.partition(".")
            pattern = re.compile(rf"^(X{device} .*\b{parameter}=)\S+")
            if not any(pattern.match(line) for line in lines):
                raise SystemExit(f"switch_probe: no {key} in the boot switch netlist")
            lines = [pattern.sub(rf"\g<1>{value}", line) for line in lines]
    return "\n".join(lines) + "\n"


def spectrum(values):
    """Harmonics 2 to 5 in dBc and THD of a coherent record."""
    power = np.abs(np.fft.rfft(np.asarray(values) - np.mean(values))) ** 2
    harmonics = {}
    for order in (2, 3, 4, 5):
        index = (order * CYCLES) % POINTS
        harmonics[order] = 10 * np.log10(power[min(index, POINTS - index)] / power[CYCLES])
    thd = 10 * np.log10(sum(10 ** (value / 10) for value in harmonics.values()))
    return thd, harmonics


def analyse(table, vdd):
    """Held samples late in p2, tracked samples at the fall of p1p, and Vgs of Msw."""
    header = table.open().readline().split()
    data = np.loadtxt(table, skiprows=1)
    column = {name: data[:, index] for index, name in enumerate(header)}
    time = column["time"]
    held, tracked, vgs = [], [], []
    for period in range(WARMUP, WARMUP + POINTS):
        start = period * PERIOD
        held.append(np.interp(start + 740e-9, time, column["v(xp)"] - column["v(xn)"]))
        window = (time > start + 480e-9) & (time < start + 560e-9)
        crossing = time[window][np.argmax(column["v(p1p)"][window] < vdd / 2)]
        charge = (column["v(bp)"] - column["v(xp)"]) - (column["v(bn)"] - column["v(xn)"])
        tracked.append(np.interp(crossing, time, charge))
        vgs.append(np.interp(start + 450e-9, time, column["v(xswp.gate)"] - column["v(inp)"]))
    return spectrum(held), spectrum(tracked), (min(vgs), max(vgs))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("vicm", type=float)
    parser.add_argument("variants", nargs="+", help="name:change,change or name: for the switch as drawn")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "switch_probe")
    args = parser.parse_args()
    mos, res, cap, hbt, dio, temp, vdd, vddd = CORNERS[args.corner]
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"

    # write the start-up file
    args.out.mkdir(parents=True, exist_ok=True)
    osdi = "".join(f"osdi {pdk}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))
    (args.out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi)

    for variant in args.variants:
        label, _, spec = variant.partition(":")
        changes = [change for change in spec.split(",") if change]
        s2 = "p1p"
        if "s2=p1" in changes:
            changes.remove("s2=p1")
            s2 = "p1"
        name = f"{label}_{args.corner}_{args.vicm}"
        print(f"switch_probe: {name} ({spec or 'as drawn'})", flush=True)

        # simulate one variant
        stop = (WARMUP + POINTS + 1) * PERIOD + 100e-9
        deck = DECK.format(name=name, models=pdk / "models", mos=mos, res=res, cap=cap, hbt=hbt, dio=dio,
                           temp=temp, vdd=vdd, vddd=vddd, vicm=args.vicm, root=ROOT,
                           switch=switch_netlist(changes), cycles=CYCLES, points=POINTS, s2=s2,
                           stop=f"{stop * 1e9:.0f}n")
        (args.out / f"{name}.sp").write_text(deck)
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=args.out, capture_output=True, text=True)
        (args.out / f"{name}.log").write_text(run.stdout + run.stderr)
        table = args.out / f"{name}.dat"
        if run.returncode or not table.exists():
            print(f"switch_probe: {name} stopped, see {name}.log", flush=True)
            continue

        # report the held and tracked harmonics
        (held, held_hd), (tracked, tracked_hd), (vgs_low, vgs_high) = analyse(table, vdd)
        print(f"{name}: held THD {held:.1f} HD2 {held_hd[2]:.1f} HD3 {held_hd[3]:.1f} dBc, "
              f"tracked THD {tracked:.1f} HD2 {tracked_hd[2]:.1f} dBc, "
              f"Vgs of Msw {vgs_low:.3f} to {vgs_high:.3f} V", flush=True)


if __name__ == "__main__":
    sys.exit(main())

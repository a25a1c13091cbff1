#!/usr/bin/env python3
"""cs_ctrl through the stock flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORES = 2
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# the only endpoints that the SDC leaves untimed on purpose
FIRST_STAGES = re.compile(r"^(en|range|fast)_sync\[0\]\S*/D$")


class FlowError(Exception):
    pass


def route_violations(report_text, log_text):
    """Violations left by detailed routing, from its DRC report, checked against its log."""
    in_report = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    if int(counts[-1]) != in_report:
        raise FlowError(f"the routing log gives {counts[-1]} violations and its report lists {in_report}")
    return in_report


def slacks(sta_text):
    """Worst setup and hold slack in ns, and the endpoints that no check reaches."""
    values = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", sta_text, re.M)
        if len(found) != 1:
            raise FlowError(f"the timing report gives {len(found)} values of {name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise FlowError(f"the timing report gives {name} = {found[0]}") from None
        if values[name] != values[name] or abs(values[name]) > 1e6:
            raise FlowError(f"the timing report gives {name} = {found[0]}, no path was timed")
    untimed = []
    block = re.search(r"There (?:are|is) (\d+) unconstrained endpoints?\.\n((?:[ \t]+\S+[ \t]*(?:\n|$))*)", sta_text)
    if block:
        untimed = block.group(2).split()
        if len(untimed) != int(block.group(1)):
            raise FlowError("the list of unconstrained endpoints is cut short")
    return values["setup_slack_ns"], values["hold_slack_ns"], untimed


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} exits with {status}, see {log}\n{tail}")


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME holds no OpenROAD flow")
    out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_flow")).resolve()
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES=str(CORES))

    # Run the flow from synthesis to the final layout
    print(f"# running the flow in {work}", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"NUM_CORES={CORES}"], out / "flow.log", env)
    results = work / "results" / "ihp-sg13g2" / "cs_ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "cs_ctrl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "cs_ctrl" / "base"
    odb, spef = need(results / "6_final.odb"), need(results / "6_final.spef")
    need(results / "6_final.gds")

    # Count what detailed routing left
    violations = route_violations(need(reports / "5_route_drc.rpt").read_text(),
                                  need(logs / "5_2_route.log").read_text())
    print(f"# detailed routing leaves {violations} violations", flush=True)

    # Time each corner alone with the derate
    figures = {}
    for corner, lib in CORNER_LIBS.items():
        log = out / f"sta_{corner}.log"
        print(f"# timing the {corner} corner", flush=True)
        sta_env = dict(env, CTRL_ODB=str(odb), CTRL_SPEF=str(spef), CTRL_SDC=str(FLOW / "cs_ctrl.sdc"),
                       CTRL_LIB=str(need(Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib" / lib)))
        run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(FLOW / "sta.tcl")], log, sta_env)
        setup, hold, untimed = slacks(log.read_text())
        strays = [name for name in untimed if not FIRST_STAGES.match(name)]
        if strays:
            raise FlowError(f"untimed endpoints at the {corner} corner: {' '.join(strays)}")
        print(f"# {corner}: setup {setup:.3f} ns, hold {hold:.3f} ns, {len(untimed)} synchroniser inputs untimed")
        figures[corner] = min(setup, hold)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow and timing took {cpu.ru_utime + cpu.ru_stime:.1f} CPU-s")
    print(f"slack_slow_ns = {figures['slow']:.3f}")
    print(f"slack_fast_ns = {figures['fast']:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"# ctrl_flow failed: {error}")
        sys.exit(1)

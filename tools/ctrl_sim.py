#!/usr/bin/env python3
"""cs_ctrl testbenches"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT_S = 900


class SimError(Exception):
    pass


def figure(text, name):
    """The one value that a bench prints as 'name = N'."""
    found = re.findall(rf"^{name} = (\S*)\s*$", text, re.M)
    if len(found) != 1:
        raise SimError(f"the bench printed {len(found)} lines '{name} = N'")
    if not re.fullmatch(r"\d+", found[0]):
        raise SimError(f"the bench printed '{name} = {found[0]}'")
    return int(found[0])


def compile_bench(top, sources, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise SimError(f"iverilog cannot compile {top}:\n{result.stdout}{result.stderr}")
    return image


def run_bench(top, image, folder):
    """Run a compiled bench, passing its lines on as progress, and return its output."""
    lines = []
    with open(folder / f"{top}.log", "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        timed_out = threading.Event()

        def stop():
            timed_out.set()
            process.kill()

        watchdog = threading.Timer(TIMEOUT_S, stop)
        watchdog.start()
        try:
            for line in process.stdout:
                log.write(line)
                lines.append(line)
                print(f"# {top}: {line.rstrip()}", flush=True)
            status = process.wait()
        finally:
            watchdog.cancel()
    if timed_out.is_set():
        raise SimError(f"{top} was stopped after {TIMEOUT_S} s")
    if status != 0:
        raise SimError(f"vvp exits with {status} on {top}")
    return "".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, default=ROOT / "model" / "caesura.sv",
                        help="the channel model (default model/caesura.sv)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_sim")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Check the tools and sources
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SimError(f"{tool} is not on the PATH")
    design = ROOT / "rtl" / "cs_ctrl.sv"
    benches = [
        ("cs_ctrl_tb", [ROOT / "rtl" / "cs_ctrl_tb.sv", design, args.model.resolve()], "failures"),
        ("cs_ctrl_reset_tb", [ROOT / "rtl" / "cs_ctrl_reset_tb.sv", design], "reset_unknowns"),
    ]
    for _, sources, _ in benches:
        for path in sources:
            if not path.is_file():
                raise SimError(f"missing {path}")

    # Compile and run each bench
    figures = {}
    for top, sources, name in benches:
        print(f"# compiling {top}", flush=True)
        image = compile_bench(top, sources, folder)
        print(f"# running {top}", flush=True)
        figures[name] = figure(run_bench(top, image, folder), name)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# simulations took {cpu.ru_utime + cpu.ru_stime:.1f} CPU-s")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except SimError as error:
        print(f"# ctrl_sim failed: {error}")
        sys.exit(1)

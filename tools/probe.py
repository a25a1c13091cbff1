#!/usr/bin/env python3
"""Host speed probe"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
CELLS = ["boot_switch", "cap_array", "bias", "clkgen", "lvlshift"]
STOP = "3u"

# tt corner, as the sign-off command writes its header
HEADER = [
    f".lib {MODELS}/cornerMOSlv.lib mos_tt",
    f".lib {MODELS}/cornerMOShv.lib mos_tt",
    f".lib {MODELS}/cornerRES.lib res_typ",
    f".lib {MODELS}/cornerCAP.lib cap_typ",
    f".lib {MODELS}/cornerHBT.lib hbt_typ",
    f".lib {MODELS}/cornerDIO.lib dio_tt",
    ".temp 27",
    ".param vdd=3.3",
    ".param vddd=1.2",
]


class ProbeError(Exception):
    pass


def deck(build):
    """The offset bench's deck cut to its first 3 us, on the built cell netlists."""
    netlists = [build / "xschem" / f"{cell}.spice" for cell in CELLS]
    netlists.append(build / "extracted" / "ota_merged.spice")
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise ProbeError(f"missing netlists: {', '.join(missing)}")

    text = (ROOT / "benches" / "offset.spice").read_text()
    title, body = text.split("\n", 1)
    body, count = re.subn(r"(?m)^tran 1n \S+ ", f"tran 1n {STOP} ", body)
    if count != 1:
        raise ProbeError(f"the offset deck holds {count} tran lines, 1 expected")
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    body = body.replace(".include spice/", f".include {ROOT}/spice/")
    body = re.sub(r"(?m)^wrdata .*$", "", body)
    includes = [f".include {path}" for path in netlists]
    return "\n".join([f"probe: {title}", *HEADER, *includes, body])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    options = parser.parse_args()

    # write the deck beside a start-up file that loads the kit's OSDI models
    folder = options.build / "probe"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    osdi = KIT / "libs.tech" / "ngspice" / "osdi"
    models = [osdi / f"{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    if not all(path.is_file() for path in models):
        raise ProbeError(f"the kit's OSDI models are not in {osdi}")
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", *(f"osdi {path}" for path in models)]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "probe.sp").write_text(deck(options.build))

    # run it on one thread and take its CPU time
    print(f"probe: running the first {STOP} of an offset sample at tt", flush=True)
    with open(folder / "probe.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    text = (folder / "probe.log").read_text(errors="replace")
    failure = re.search(r"Timestep too small|simulation\(s\) aborted|^\s*Error", text, re.M)
    if done.returncode != 0 or failure or "Total analysis time" not in text:
        reason = failure[0] if failure else f"exit status {done.returncode}"
        raise ProbeError(f"the probe deck failed ({reason}), see {folder / 'probe.log'}")
    print(f"probe_cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ProbeError, OSError) as error:
        print(f"probe: {error}")
        sys.exit(1)

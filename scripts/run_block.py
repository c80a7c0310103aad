#!/usr/bin/env python3
"""Run one block bench by hand at one corner, outside signoff.

usage: scripts/run_block.py CORNER DECK [RUNDIR]

The deck includes corner.lib, which is written into the run folder with the
corner's model sections, temperature and parameters. Every $ROOT in the deck
becomes the project's root.
"""

import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

CORNERS = {
    "tt": ("tt", 1.2, 27, "typ", 0),
    "slow_cold": ("ss", 1.08, -40, "wcs", 1),
    "slow_hot": ("ss", 1.08, 85, "wcs", 2),
    "fast_cold": ("ff", 1.32, -40, "bcs", 3),
    # crossings run outside CI (make crossings), with the code of a locked corner of the same process
    "fast_hot_low": ("ff", 1.08, 85, "bcs", 3),
    "slow_cold_bcs": ("ss", 1.08, -40, "bcs", 1),
    "slow_hot_bcs": ("ss", 1.08, 85, "bcs", 1),
    "fast_cold_wcs": ("ff", 1.32, -40, "wcs", 3),
    "fast_hot_wcs": ("ff", 1.32, 85, "wcs", 3),
    "typical_cold_low": ("tt", 1.08, -40, "typ", 0),
    "typical_hot_low": ("tt", 1.08, 85, "typ", 0),
    "typical_cold_high": ("tt", 1.32, -40, "typ", 0),
    "typical_hot_high": ("tt", 1.32, 85, "typ", 0),
    "slow_cold_high": ("ss", 1.32, -40, "wcs", 1),
    "slow_hot_high": ("ss", 1.32, 85, "wcs", 1),
    "fast_cold_low": ("ff", 1.08, -40, "bcs", 3),
    "fast_hot_high": ("ff", 1.32, 85, "bcs", 3),
}


def corner_lib(name):
    process, vdd, temp, passives, number = CORNERS[name]
    return "\n".join([
        f"* corner {name}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".lib cornerRES.lib res_{passives}",
        f".lib cornerCAP.lib cap_{passives}",
        f".lib cornerDIO.lib dio_{process}",
        f".param vdd={vdd} corner_number={number}",
        f".temp {temp}",
        f".options temp={temp}",
        "",
    ])


def main(argv):
    if len(argv) < 2 or argv[0] not in CORNERS:
        sys.exit(f"usage: run_block.py {{{'|'.join(CORNERS)}}} DECK [RUNDIR]")
    corner, deck = argv[0], pathlib.Path(argv[1]).resolve()
    if not deck.is_file():
        sys.exit(f"run_block.py: no deck {deck}")
    rundir = pathlib.Path(argv[2]) if len(argv) > 2 else \
        pathlib.Path("/tmp/legwin-run") / f"{deck.stem}-{corner}"
    rundir.mkdir(parents=True, exist_ok=True)

    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", rundir / ".spiceinit")
    with open(rundir / ".spiceinit", "a") as init:
        init.write("\nset num_threads=1\n")
    (rundir / "corner.lib").write_text(corner_lib(corner))
    (rundir / deck.name).write_text(deck.read_text().replace("$ROOT", str(ROOT)))

    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=rundir, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (rundir / "ngspice.log").write_text(result.stdout)
    print(result.stdout)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Copy of the files that signoff sim reads, for sweeps that change the circuit."""

import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("spice", "benches", "reducers", "model", "signoff", "layout", "scripts")


def copy_project(work):
    """Replace WORK with a copy of the folders that the benches read."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)
    for folder in FOLDERS:
        if (ROOT / folder).is_dir():
            shutil.copytree(ROOT / folder, work / folder,
                            ignore=shutil.ignore_patterns("__pycache__"))

    # the drawn core and its extracted netlist, which the configuration's layout and extracted keys name
    for built in ("gds", "pex"):
        if (ROOT / "build" / built).is_dir():
            shutil.copytree(ROOT / "build" / built, work / "build" / built)
    return work

"""Write the finger-by-finger form of the Legwin schematic into a copy of the project.

After extraction signoff simulates each RF transistor finger as a device of its
own (w/ng, ng=1), so the kit's per-instance gate resistance is divided by the
finger count and the gate capacitance moves. This copy rewrites every rfmode=1
device of spice/ that way, with the schematic's source and drain areas shared
out over the fingers, so the design can be tuned on it before it is drawn.

usage: scripts/finger_form.py [WORK]    (default build/finger)

The copy is generated and never committed. Run benches in it with
``cd WORK && signoff sim signoff/legwin.toml BENCH --corner CORNER``.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from workcopy import ROOT, copy_project  # noqa: E402

DEVICE = re.compile(r"^(?P<name>x\S+)\s+(?P<nodes>(?:\S+\s+){4})(?P<model>sg13_lv_[np]mos)\s+(?P<params>.*?)\s*(?P<comment>;.*)?$",
                    re.IGNORECASE)
Z1 = 0.34e-6
Z2 = 0.38e-6


def value(text):
    """Return a SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unparsed number '{text}'")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "f": 1e-15}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ValueError(f"unknown scale in '{text}'")
    return float(match.group(1)) * scale[suffix]


def finger_lines(line):
    """Return the lines that replace one device line, or the line itself."""
    match = DEVICE.match(line)
    if not match:
        return [line]
    params = dict(item.split("=", 1) for item in match.group("params").split())
    if params.get("rfmode") != "1":
        return [line]
    fingers = int(params.get("ng", "1"))
    if fingers == 1:
        return [line]
    if any(key in params for key in ("as", "ad", "ps", "pd", "m")):
        raise ValueError(f"{match.group('name')}: expected w, l, ng and rfmode only")
    width = value(params["w"]) / fingers

    # the kit model's own area formulas for an even or odd finger count, shared out
    if fingers % 2 == 0:
        source_area = width * (2 * Z1 + (fingers - 2) / 2 * Z2)
        drain_area = width * Z2 / 2 * fingers
        source_perimeter = 2 * (width * (2 + (fingers - 2) / 2) + 2 * Z1 + (fingers - 2) / 2 * Z2)
        drain_perimeter = (width + Z2) * fingers
    else:
        source_area = drain_area = width * (Z1 + (fingers - 1) / 2 * Z2)
        source_perimeter = drain_perimeter = 2 * (width * ((fingers - 1) / 2 + 1) + Z1 + (fingers - 1) / 2 * Z2)

    lines = []
    for finger in range(1, fingers + 1):
        lines.append(
            f"{match.group('name')}_f{finger} {match.group('nodes')}{match.group('model')}"
            f" w={width * 1e6:.4f}u l={params['l']} ng=1 rfmode=1 pre_layout=0"
            f" as={source_area / fingers:.5e} ad={drain_area / fingers:.5e}"
            f" ps={source_perimeter / fingers:.5e} pd={drain_perimeter / fingers:.5e}\n")
    return lines


def rewrite(path):
    lines = []
    for line in path.read_text().splitlines(keepends=True):
        lines.extend(finger_lines(line.rstrip("\n") + "\n") if line.strip() else [line])
    path.write_text("".join(lines))


def write_form(work):
    """Rewrite the copy in WORK to the finger-by-finger schematic."""
    for path in sorted((work / "spice").glob("*.spice")):
        rewrite(path)

    # the copy simulates this schematic, not the drawn core
    config = work / "signoff" / "legwin.toml"
    config.write_text("".join(line for line in config.read_text().splitlines(keepends=True)
                              if not line.startswith(("layout =", "parasitics =", "extracted =", "# Magic cannot"))))


def main(argv):
    work = Path(argv[0]) if argv else ROOT / "build" / "finger"
    copy_project(work)
    write_form(work)
    print(f"finger-by-finger form in {work}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

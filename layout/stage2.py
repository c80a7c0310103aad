import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inverter  # noqa: E402
import kit  # noqa: E402

# device sizes in um, equal to spice/stage2.spice
SIZES = {
    "m3": {"count": 4, "w": 27.0, "l": 0.13, "ng": 12},
    "m4": {"count": 5, "w": 35.0, "l": 0.13, "ng": 7},
    "r2": {"w": 1.0, "l": 1.875},
    "cp2": {"w": 36.5, "l": 36.5},
    "rb2": {"w": 0.5, "l": 19.0},
}


def draw(layout):
    cell, pins, strip = inverter.draw(layout, "stage2", {
        "nmos": SIZES["m3"], "pmos": SIZES["m4"], "feedback": SIZES["r2"],
        "coupling": SIZES["cp2"], "bias": SIZES["rb2"]})

    # substrate ties of M3
    m3_ties = [
        strip,
    ]
    for x, y, tie_width, tie_length in m3_ties:
        kit.place(cell, kit.pcell(layout, "ptap1", w=kit.um(tie_width), l=kit.um(tie_length)), x, y)
    return cell, pins


if __name__ == "__main__":
    target = globals().get("output")
    if not target:
        raise SystemExit("stage2.py: give -rd output=PATH")
    layout = kit.new_layout()
    draw(layout)
    layout.write(target)

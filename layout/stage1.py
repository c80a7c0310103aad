import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import inverter  # noqa: E402
import kit  # noqa: E402

# device sizes in um, equal to spice/stage1.spice
SIZES = {
    "m1": {"count": 4, "w": 35.0, "l": 0.13, "ng": 14},
    "m2": {"count": 3, "w": 45.0, "l": 0.13, "ng": 9},
    "r1": {"w": 2.0, "l": 2.2},
    "cp1": {"w": 36.5, "l": 36.5},
    "rb1": {"w": 0.5, "l": 19.0},
}


def draw(layout):
    cell, pins, strip = inverter.draw(layout, "stage1", {
        "nmos": SIZES["m1"], "pmos": SIZES["m2"], "feedback": SIZES["r1"],
        "coupling": SIZES["cp1"], "bias": SIZES["rb1"]})

    # substrate ties of M1, the only ties within 20 um of it
    m1_ties = [
        strip,
    ]
    for x, y, tie_width, tie_length in m1_ties:
        kit.place(cell, kit.pcell(layout, "ptap1", w=kit.um(tie_width), l=kit.um(tie_length)), x, y)
    return cell, pins


if __name__ == "__main__":
    target = globals().get("output")
    if not target:
        raise SystemExit("stage1.py: give -rd output=PATH")
    layout = kit.new_layout()
    draw(layout)
    layout.write(target)

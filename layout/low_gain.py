import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# device sizes in um, equal to spice/low_gain.spice
SIZES = {
    "minvn": {"w": 1, "l": 0.13, "ng": 1},
    "minvp": {"w": 2, "l": 0.13, "ng": 1},
    "msleep": {"w": 2, "l": 0.13, "ng": 1},
    "cdecouple": {"w": 50, "l": 8},
    "cload": {"w": 200, "l": 26.6},
    "mload": {"w": 48, "l": 0.13, "ng": 12},
    "rload": {"w": 30, "l": 1},
    "rbload": {"w": 0.5, "l": 6.65},
    "cgate": {"w": 150, "l": 13.3},
    "mgate": {"w": 26, "l": 0.13, "ng": 10},
    "rgate": {"w": 8, "l": 1},
    "rbgate": {"w": 0.5, "l": 6.65},
}

# The row lies over the vdd bus from stage 1's left edge. The core's in2 and gate2 risers cross it
# in RISER_GAP, where the cell draws nothing on TopMetal2; the in2 pin lies inside the cell there.
RISER_GAP = (154.0, 169.5)
INNER = ("in2",)

# strip under the gate capacitor: vss rail, source resistors, switches, drain bars, control lines
RAIL_TOP = 1.6
RAIL_VIAS = (0.15, 1.45)
SOURCE_Y = 2.2
BIAS_Y = 2.4
SWITCH_Y = 4.6
DRAIN_BAR = (9.6, 10.2)
LOW_GAIN_Y = (11.0, 11.6)
EN_B_Y = (12.2, 12.8)
LOW_GAIN_B_Y = (2.35, 2.95)

# along the strip
DECOUPLE_PLATE = (2.6, 2.0)
GATE_GROUP_X = 55.0
RBGATE_X = 66.0
INVERTER_DX, INVERTER_DY = 25.5, -10.4
RBLOAD_X = 77.0
LOAD_GROUP_X = 118.0

# capacitor plates, lower left corners
GATE_PLATE = (1.0, 13.6)
LOAD_PLATE = (RISER_GAP[1] + 0.5, 1.9)

# control lines along the bottom of the load side, down from the strip in the riser gap
TRACK_Y = (0.3, 0.9)
JOG_X = {"Metal3": 165.6, "Metal4": 166.6}
EN_B_X = 326.0

# links on TopMetal1 across to the capacitor top plates
LINK_Y = (16.0, 26.0)


def device(cell, name, kind, x, y, turn=pya.DTrans.R0):
    """Place the PCell of NAME at (x, y), turned if asked; return its Metal1 and GatPoly boxes in the cell."""
    layout = cell.layout()
    size = SIZES[name]
    if kind in ("rppd", "rhigh"):
        child = kit.pcell(layout, kind, w=kit.um(size["w"]), l=kit.um(size["l"]), b="0")
    else:
        child = kit.pcell(layout, kind, w=kit.um(size["w"]), l=kit.um(size["l"]), ng=size["ng"])
    trans = pya.DTrans(turn, pya.DVector(x, y))
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    strips = sorted((box.transformed(trans) for box in kit.child_boxes(child, "Metal1")),
                    key=lambda box: (box.left, box.bottom))
    gates = [box.transformed(trans) for box in kit.child_boxes(child, "GatPoly")]
    return strips, gates


def capacitor(cell, name, plate_x, plate_y):
    """Place the cmim of NAME with its Metal5 plate's lower left corner at (plate_x, plate_y); return plate and top."""
    layout = cell.layout()
    size = SIZES[name]
    child = kit.pcell(layout, "cmim", w=kit.um(size["w"]), l=kit.um(size["l"]))
    plate = kit.child_boxes(child, "Metal5")[0]
    x, y = kit.snap(plate_x - plate.left), kit.snap(plate_y - plate.bottom)
    kit.place(cell, child, x, y)
    return plate.moved(x, y), kit.child_boxes(child, "TopMetal1", x, y)[0]


def tie(cell, x, y, width, length):
    kit.place(cell, kit.pcell(cell.layout(), "ptap1", w=kit.um(width), l=kit.um(length)), x, y)


def shunt_group(cell, switch_name, resistor_name, x0, switch_x):
    """Source resistor on the rail, its switch above it with the sources on the resistor's upper head,
    drains on a Metal2 bar and the gate on the low_gain line; returns the drain bar."""
    size = SIZES[switch_name]
    fingers = size["ng"]
    width = fingers * 0.51 + 0.3
    height = size["w"] / fingers

    # source resistor, lower head on the rail
    (low, high), _ = device(cell, resistor_name, "rppd", x0, SOURCE_Y)
    kit.rect(cell, "Metal1", low.left, RAIL_TOP - 0.1, low.right, low.top)
    if switch_x < high.left or switch_x + width > high.right:
        raise ValueError(f"{switch_name} at {switch_x} um leaves the head of {resistor_name}")

    # switch, sources down to the head, drains up to the bar
    device(cell, switch_name, "nmos", switch_x, SWITCH_Y)
    for strip in range(fingers + 1):
        centre = switch_x + 0.15 + strip * 0.51
        if strip % 2 == 0:
            kit.rect(cell, "Metal1", centre - 0.08, high.bottom, centre + 0.08, SWITCH_Y)
        else:
            kit.via_stack(cell, "Metal1", "Metal2", centre - 0.15, SWITCH_Y, centre + 0.15, SWITCH_Y + height)
            kit.rect(cell, "Metal2", centre - 0.15, SWITCH_Y + height, centre + 0.15, DRAIN_BAR[0])
    bar = pya.DBox(switch_x + 0.5, DRAIN_BAR[0], switch_x + width - 0.5, DRAIN_BAR[1])
    kit.rect(cell, "Metal2", bar.left, bar.bottom, bar.right, bar.top)

    # gate bar, stub up to the low_gain line
    top = SWITCH_Y + height + 0.18
    kit.rect(cell, "GatPoly", switch_x + 0.25, top, switch_x + width - 0.25, top + 0.36)
    for finger in range(fingers):
        centre = switch_x + 0.405 + finger * 0.51
        kit.rect(cell, "Cont", centre - 0.08, top + 0.1, centre + 0.08, top + 0.26)
    kit.rect(cell, "Metal1", switch_x + 0.27, top + 0.05, switch_x + width + 0.65, top + 0.31)
    stub = (switch_x + width + 0.2, switch_x + width + 0.7)
    kit.rect(cell, "Metal1", stub[0], top + 0.05, stub[1], LOW_GAIN_Y[1])
    kit.via_stack(cell, "Metal1", "Metal3", stub[0], LOW_GAIN_Y[0] - 0.05, stub[1], LOW_GAIN_Y[1] + 0.05)

    # bulk tie past the resistor's end, down to the rail
    tie_x = max(high.right, switch_x + width + 0.7) + 0.8
    tie(cell, tie_x, SWITCH_Y, 1.0, 1.0)
    kit.rect(cell, "Metal1", tie_x + 0.08, RAIL_TOP - 0.1, tie_x + 0.92, SWITCH_Y + 0.5)
    return bar


def bias_resistor(cell, name, x):
    """An upright rhigh: lower head on the low_gain_b line, upper head on the drain line; returns its x span."""
    (low, high), _ = device(cell, name, "rhigh", x, BIAS_Y)
    centre = kit.snap(low.center().x)
    for head, line in ((low, LOW_GAIN_B_Y), (high, DRAIN_BAR)):
        middle = kit.snap((line[0] + line[1]) / 2)
        kit.rect(cell, "Metal1", head.left, min(head.bottom, middle - 0.145), head.right, max(head.top, middle + 0.145))
        kit.rect(cell, "Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
    return low.left, low.right


def inverter(cell):
    """minvn under minvp on one gate line, msleep left of minvp in the same well; returns the low_gain_b column."""
    dx, dy = INVERTER_DX, INVERTER_DY
    minvn, minvp, msleep = (47.0 + dx, 14.0 + dy), (47.0 + dx, 18.0 + dy), (45.5 + dx, 18.0 + dy)
    well_tie = (43.5 + dx, 18.0 + dy)
    vdd_x = (43.6 + dx, 44.4 + dx)
    n_strips, n_gates = device(cell, "minvn", "nmos", *minvn)
    p_strips, p_gates = device(cell, "minvp", "pmos", *minvp)
    s_strips, s_gates = device(cell, "msleep", "pmos", *msleep)
    n_source, n_drain = n_strips[0], n_strips[-1]
    p_source, p_drain = p_strips[0], p_strips[-1]
    s_source, s_drain = s_strips[0], s_strips[-1]

    # nmos source on its tie, the tie down to the rail
    tie(cell, minvn[0] - 0.1, minvn[1] - 1.8, 1.0, 1.0)
    kit.rect(cell, "Metal1", n_source.left, minvn[1] - 1.1, n_source.right, n_source.bottom)
    kit.rect(cell, "Metal1", minvn[0] - 0.02, RAIL_TOP - 0.1, minvn[0] + 0.82, minvn[1] - 1.5)

    # low_gain: both gates on one Metal1 column, up to the line on Metal3
    low = kit.gate_strap(cell, n_gates, "top")
    high = kit.gate_strap(cell, p_gates, "bottom")
    kit.rect(cell, "Metal1", low.left, low.bottom, low.right, high.top)
    pad = pya.DBox(low.left - 0.94, 16.2 + dy, low.right, 16.9 + dy)
    kit.rect(cell, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
    kit.via_stack(cell, "Metal1", "Metal3", pad.left, pad.bottom, pad.left + 0.6, pad.top)
    kit.rect(cell, "Metal3", pad.left, pad.bottom, pad.left + 0.6, LOW_GAIN_Y[1])

    # low_gain_b: both drains on one Metal2 column, down to its line
    kit.strip_vias(cell, n_drain)
    kit.strip_vias(cell, p_drain)
    centre = kit.snap(n_drain.center().x)
    column = pya.DBox(centre - 0.15, LOW_GAIN_B_Y[0], centre + 0.15, p_drain.top)
    kit.rect(cell, "Metal2", column.left, column.bottom, column.right, column.top)

    # pullup between the two pmos
    kit.rect(cell, "Metal1", s_drain.left, 18.9 + dy, p_source.right, 19.3 + dy)

    # well, its tie and the msleep source on vdd, which comes up on Metal3 from the bottom edge
    kit.place(cell, kit.pcell(cell.layout(), "ntap1", w="1u", l="2u"), *well_tie)
    kit.rect(cell, "NWell", 43.0 + dx, 16.5 + dy, 48.3 + dx, 21.0 + dy)
    kit.rect(cell, "Metal1", well_tie[0] + 0.8, 18.3 + dy, s_source.right, 18.7 + dy)
    kit.via_stack(cell, "Metal1", "Metal2", vdd_x[0], well_tie[1] + 0.1, vdd_x[1], well_tie[1] + 1.0)
    kit.rect(cell, "Metal2", vdd_x[0], LOW_GAIN_B_Y[1] + 0.3, vdd_x[1], well_tie[1] + 1.0)
    kit.via_stack(cell, "Metal2", "Metal3", vdd_x[0], LOW_GAIN_B_Y[1] + 0.3, vdd_x[1], LOW_GAIN_B_Y[1] + 1.0)
    kit.rect(cell, "Metal3", vdd_x[0], 0.0, vdd_x[1], LOW_GAIN_B_Y[1] + 1.0)

    # en_b: msleep gate up to a pad, on Metal2 to the line on Metal4
    bar = kit.gate_strap(cell, s_gates, "top")
    pad = pya.DBox(bar.left - 0.24, bar.bottom, bar.left + 0.56, bar.bottom + 0.79)
    kit.via_stack(cell, "Metal1", "Metal2", pad.left, pad.bottom, pad.right, pad.top)
    kit.rect(cell, "Metal2", pad.left, pad.bottom, pad.right, EN_B_Y[1])
    kit.via_stack(cell, "Metal2", "Metal4", pad.left, EN_B_Y[0], pad.right, EN_B_Y[1])
    return column, pad.left, vdd_x


def draw(layout):
    cell = layout.create_cell("low_gain")
    pins = {}

    # vss rail under the strip and the riser gap
    rail_right = RISER_GAP[1]
    kit.rect(cell, "Metal1", 0.0, 0.0, rail_right, RAIL_TOP)
    kit.rect(cell, "Metal2", 0.0, 0.0, rail_right, RAIL_TOP)
    kit.via_stack(cell, "Metal1", "Metal2", 0.0, RAIL_VIAS[0], rail_right, RAIL_VIAS[1])
    pins["vss"] = ("Metal2", pya.DBox(0.0, 0.0, rail_right, RAIL_TOP))

    # capacitors
    decouple_plate, decouple_top = capacitor(cell, "cdecouple", *DECOUPLE_PLATE)
    gate_plate, gate_top = capacitor(cell, "cgate", *GATE_PLATE)
    load_plate, load_top = capacitor(cell, "cload", *LOAD_PLATE)
    if gate_top.right > RISER_GAP[0] - 2.0:
        raise ValueError("the gate capacitor reaches into the riser gap")

    # gate shunt, its drain up into the gate capacitor's bottom plate
    bar = shunt_group(cell, "mgate", "rgate", GATE_GROUP_X, GATE_GROUP_X + 1.3)
    riser = pya.DBox(bar.left + 0.5, bar.bottom, bar.right - 0.5, bar.top)
    kit.via_stack(cell, "Metal2", "Metal5", riser.left, riser.bottom, riser.right, riser.top)
    kit.rect(cell, "Metal5", riser.left, riser.bottom, riser.right, gate_plate.bottom + 0.6)
    left, right = bias_resistor(cell, "rbgate", RBGATE_X)
    kit.rect(cell, "Metal2", bar.right, DRAIN_BAR[0], right, DRAIN_BAR[1])

    # load shunt, its drain along Metal5 through the riser gap into the load capacitor's bottom plate
    bar = shunt_group(cell, "mload", "rload", LOAD_GROUP_X, LOAD_GROUP_X + 22.0)
    kit.via_stack(cell, "Metal2", "Metal5", bar.left + 0.5, bar.bottom, bar.right - 0.5, bar.top)
    kit.rect(cell, "Metal5", bar.left + 0.5, bar.bottom, load_plate.left + 1.0, bar.top)
    kit.rect(cell, "Metal5", gate_plate.right + 0.8, SOURCE_Y + 0.3, load_plate.left + 1.0, bar.top)
    left, right = bias_resistor(cell, "rbload", RBLOAD_X)
    kit.rect(cell, "Metal2", left, DRAIN_BAR[0], bar.left, DRAIN_BAR[1])

    # inverter and its low_gain_b line to both bias resistors
    column, en_b_x, vdd_x = inverter(cell)
    kit.rect(cell, "Metal2", RBGATE_X, LOW_GAIN_B_Y[0], RBLOAD_X + 0.5, LOW_GAIN_B_Y[1])
    pins["vdd"] = ("Metal3", pya.DBox(vdd_x[0], 0.0, vdd_x[1], 1.0))

    # low_gain decoupling: bottom plate to the rail, top plate to the line's left end
    kit.rect(cell, "Metal5", decouple_plate.left + 1.4, RAIL_VIAS[0], decouple_plate.left + 3.4, decouple_plate.bottom + 0.6)
    kit.via_stack(cell, "Metal2", "Metal5", decouple_plate.left + 1.4, RAIL_VIAS[0], decouple_plate.left + 3.4,
                  RAIL_VIAS[1])
    stack = pya.DBox(0.3, LOW_GAIN_Y[1] - 1.8, 2.1, LOW_GAIN_Y[1])
    kit.via_stack(cell, "Metal3", "TopMetal1", stack.left, stack.bottom, stack.right, stack.top)
    kit.rect(cell, "TopMetal1", stack.left, stack.bottom, decouple_top.left + 2.0, stack.top)
    kit.rect(cell, "TopMetal1", decouple_top.left, decouple_top.top - 2.0, decouple_top.left + 2.0, stack.top)

    # control lines along the strip, down the riser gap, along the load side
    kit.rect(cell, "Metal3", stack.left, LOW_GAIN_Y[0], JOG_X["Metal3"] + 0.6, LOW_GAIN_Y[1])
    kit.rect(cell, "Metal4", en_b_x, EN_B_Y[0], JOG_X["Metal4"] + 0.6, EN_B_Y[1])
    kit.rect(cell, "Metal3", JOG_X["Metal3"], TRACK_Y[0], JOG_X["Metal3"] + 0.6, LOW_GAIN_Y[1])
    kit.rect(cell, "Metal4", JOG_X["Metal4"], TRACK_Y[0], JOG_X["Metal4"] + 0.6, EN_B_Y[1])
    right_edge = load_plate.right
    kit.rect(cell, "Metal3", JOG_X["Metal3"], TRACK_Y[0], right_edge, TRACK_Y[1])
    kit.rect(cell, "Metal4", JOG_X["Metal4"], TRACK_Y[0], EN_B_X + 0.6, TRACK_Y[1])
    kit.rect(cell, "Metal4", EN_B_X, 0.0, EN_B_X + 0.6, TRACK_Y[1])
    pins["low_gain"] = ("Metal3", pya.DBox(right_edge - 1.0, TRACK_Y[0], right_edge, TRACK_Y[1]))
    pins["en_b"] = ("Metal4", pya.DBox(EN_B_X, 0.0, EN_B_X + 0.6, TRACK_Y[1]))

    # gate1 at the left edge and in2 inside the riser gap, on TopMetal1 to the top plates
    link = pya.DBox(0.0, LINK_Y[0], gate_top.left + 3.0, LINK_Y[1])
    kit.rect(cell, "TopMetal1", link.left, link.bottom, link.right, link.top)
    pins["gate1"] = ("TopMetal1", pya.DBox(0.0, LINK_Y[0], 1.0, LINK_Y[1]))
    link = pya.DBox(RISER_GAP[0] + 2.0, LINK_Y[0], load_top.left + 3.0, LINK_Y[1])
    kit.rect(cell, "TopMetal1", link.left, link.bottom, link.right, link.top)
    pins["in2"] = ("TopMetal1", pya.DBox(link.left, LINK_Y[0], link.left + 7.0, LINK_Y[1]))

    for name, (metal, box) in pins.items():
        kit.label(cell, metal, name, box.center().x, box.center().y)
    return cell, pins


if __name__ == "__main__":
    target = globals().get("output")
    if not target:
        raise SystemExit("low_gain.py: give -rd output=PATH")
    layout = kit.new_layout()
    draw(layout)
    layout.write(target)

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
    "cdecouple": {"w": 20, "l": 20},
    "rload": {"w": 20, "l": 1},
    "cload": {"w": 73, "l": 73},
    "mload": {"w": 80, "l": 0.13, "ng": 20},
    "rbload": {"w": 0.5, "l": 38.5},
    "rgate": {"w": 8, "l": 1},
    "cgate": {"w": 44.7, "l": 44.7},
    "mgate": {"w": 26, "l": 0.13, "ng": 10},
    "rbgate": {"w": 0.5, "l": 38.5},
}

WIDTH = 154.0
FINGER_PITCH = 0.51

# strip along the bottom edge: vss rail, switches and the control lines under the capacitors
RAIL_TOP = 1.6
RAIL_VIAS = (0.15, 1.45)
SWITCH_Y = 4.0
LOW_GAIN_Y = (5.8, 6.4)
EN_B_Y = (6.8, 7.4)
GATE_SWITCH_X, GATE_DRAIN_BAR = 31.0, (7.5, 8.7)
LOAD_SWITCH_X, LOAD_DRAIN_BAR = 122.0, (8.9, 10.1)
PLATE_Y = 11.0

# capacitor plates, lower left corners
DECOUPLE_PLATE = (9.6, PLATE_Y)
GATE_PLATE = (9.6, 33.0)
LOAD_PLATE = (70.8, PLATE_Y)

# shunt resistors turned a quarter, between the pin stacks and the top plate stacks
GATE_SHUNT_Y = 52.0
LOAD_SHUNT_Y = 38.1
PIN_STACK = 3.0
PLATE_STACK = 2.6

# inverter over the strip, between the decoupling capacitor and the drain bias resistors
MINVN = (47.0, 14.0)
MINVP = (47.0, 18.0)
MSLEEP = (45.5, 18.0)
WELL_TIE = (43.5, 18.0)
WELL = (43.0, 16.5, 48.3, 21.0)
VDD_X = (43.6, 44.4)

# drain bias resistors upright in the gap between the two shunt capacitors, tie between them
BIAS_Y = 31.5
RBGATE_X, RBLOAD_X = 58.0, 66.0
BIAS_TIE_X = 61.75
LOW_GAIN_B_Y = (30.85, 31.55)


def device(cell, name, kind, x, y, turn=pya.DTrans.R0):
    """Place the PCell of NAME at (x, y), turned if asked; return its Metal1 and GatPoly boxes in the cell."""
    layout = cell.layout()
    size = SIZES[name]
    if kind == "rppd":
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


def switch(cell, name, x0, drain_bar):
    """A shunt switch with its tie strip: sources on the rail, drains on a Metal2 bar, gate on the low_gain line."""
    size = SIZES[name]
    fingers = size["ng"]
    width = fingers * FINGER_PITCH + 0.3
    height = size["w"] / fingers
    device(cell, name, "nmos", x0, SWITCH_Y)

    tie(cell, x0, 2.0, width, 1.0)
    kit.rect(cell, "Metal1", x0 + 0.08, RAIL_TOP - 0.1, x0 + width - 0.08, 2.5)
    for strip in range(fingers + 1):
        center = x0 + 0.15 + strip * FINGER_PITCH
        if strip % 2 == 0:
            kit.rect(cell, "Metal1", center - 0.08, 2.5, center + 0.08, SWITCH_Y)
        else:
            kit.via_stack(cell, "Metal1", "Metal2", center - 0.15, SWITCH_Y, center + 0.15, SWITCH_Y + height)
            kit.rect(cell, "Metal2", center - 0.15, SWITCH_Y + height, center + 0.15, drain_bar[0])
    bar = pya.DBox(x0 + 0.5, drain_bar[0], x0 + width - 0.5, drain_bar[1])
    kit.rect(cell, "Metal2", bar.left, bar.bottom, bar.right, bar.top)

    top = SWITCH_Y + height + 0.18
    kit.rect(cell, "GatPoly", x0 + 0.25, top, x0 + width - 0.25, top + 0.36)
    for finger in range(fingers):
        center = x0 + 0.405 + finger * FINGER_PITCH
        kit.rect(cell, "Cont", center - 0.08, top + 0.1, center + 0.08, top + 0.26)
    kit.rect(cell, "Metal1", x0 + 0.27, top + 0.05, x0 + width + 0.65, top + 0.31)
    stub = (x0 + width + 0.2, x0 + width + 0.7)
    kit.rect(cell, "Metal1", stub[0] + 0.05, LOW_GAIN_Y[0] - 0.05, stub[1] - 0.05, top + 0.31)
    kit.via_stack(cell, "Metal1", "Metal3", stub[0], LOW_GAIN_Y[0] - 0.05, stub[1], LOW_GAIN_Y[1] + 0.05)
    return bar


def shunt_resistor(cell, name, x, y, pin_side):
    """An rppd turned a quarter so that its heads face left and right; the pin stack (to TopMetal2) goes on
    PIN_SIDE and the top plate stack (to TopMetal1) on the other. Returns both stacks."""
    size = SIZES[name]
    # turned, the body runs from x - l to x and from y to y + w
    heads, _ = device(cell, name, "rppd", x, y, pya.DTrans.R90)
    left, right = heads
    body = pya.DBox(x - size["l"], y, x, y + size["w"])
    if pin_side == "left":
        pin = pya.DBox(left.left - 0.4 - PIN_STACK, y, left.left - 0.4, y + size["w"])
        plate = pya.DBox(right.right + 0.34, y, right.right + 0.34 + PLATE_STACK, y + size["w"])
        kit.rect(cell, "Metal1", pin.right - 0.1, left.bottom, left.right, left.top)
        kit.rect(cell, "Metal1", right.left, right.bottom, plate.left + 0.1, right.top)
    else:
        pin = pya.DBox(right.right + 0.4, y, right.right + 0.4 + PIN_STACK, y + size["w"])
        plate = pya.DBox(left.left - 0.34 - PLATE_STACK, y, left.left - 0.34, y + size["w"])
        kit.rect(cell, "Metal1", right.left, right.bottom, pin.left + 0.1, right.top)
        kit.rect(cell, "Metal1", plate.right - 0.1, left.bottom, left.right, left.top)
    pin, plate = (pya.DBox(kit.snap(box.left), box.bottom, kit.snap(box.right), box.top) for box in (pin, plate))
    kit.via_stack(cell, "Metal1", "TopMetal2", pin.left, pin.bottom, pin.right, pin.top)
    kit.via_stack(cell, "Metal1", "TopMetal1", plate.left, plate.bottom, plate.right, plate.top)

    # its tie below, on a Metal1 drop to the rail
    tie(cell, body.left, y - 1.8, 1.0, 1.0)
    kit.rect(cell, "Metal1", body.left + 0.08, 1.0, body.left + 0.92, y - 0.83)
    return pin, plate


def bias_resistor(cell, name, x, plate_edge):
    """An upright drain bias rppd: its lower head on the low_gain_b bar, its upper head stacked to Metal5 at
    PLATE_EDGE, the drain's capacitor plate."""
    size = SIZES[name]
    (low, high), _ = device(cell, name, "rppd", x, BIAS_Y)
    centre = kit.snap(low.center().x)
    middle = kit.snap((LOW_GAIN_B_Y[0] + LOW_GAIN_B_Y[1]) / 2)
    kit.rect(cell, "Metal1", low.left, middle - 0.15, low.right, low.top)
    kit.rect(cell, "Via1", centre - 0.095, middle - 0.095, centre + 0.095, middle + 0.095)
    if plate_edge < x:
        stack = pya.DBox(plate_edge - 0.6, high.bottom - 0.6, x - 0.6, high.top + 0.6)
        kit.rect(cell, "Metal1", stack.right - 0.1, high.bottom, high.right, high.top)
    else:
        stack = pya.DBox(x + size["w"] + 0.6, high.bottom - 0.6, plate_edge + 0.6, high.top + 0.6)
        kit.rect(cell, "Metal1", high.left, high.bottom, stack.left + 0.1, high.top)
    kit.via_stack(cell, "Metal1", "Metal5", stack.left, stack.bottom, stack.right, stack.top)


def inverter(cell):
    """minvn under minvp on one gate line, msleep left of minvp in the same well; returns the low_gain_b column."""
    n_strips, n_gates = device(cell, "minvn", "nmos", *MINVN)
    p_strips, p_gates = device(cell, "minvp", "pmos", *MINVP)
    s_strips, s_gates = device(cell, "msleep", "pmos", *MSLEEP)
    n_source, n_drain = n_strips[0], n_strips[-1]
    p_source, p_drain = p_strips[0], p_strips[-1]
    s_source, s_drain = s_strips[0], s_strips[-1]

    # nmos source on its tie, the tie down to the rail
    tie(cell, MINVN[0] - 0.1, MINVN[1] - 1.8, 1.0, 1.0)
    kit.rect(cell, "Metal1", n_source.left, MINVN[1] - 1.1, n_source.right, n_source.bottom)
    kit.rect(cell, "Metal1", MINVN[0] - 0.02, 1.0, MINVN[0] + 0.82, MINVN[1] - 1.5)

    # low_gain: both gates on one Metal1 column, down to the line on Metal3
    low = kit.gate_strap(cell, n_gates, "top")
    high = kit.gate_strap(cell, p_gates, "bottom")
    kit.rect(cell, "Metal1", low.left, low.bottom, low.right, high.top)
    pad = pya.DBox(low.left - 0.94, 16.2, low.right, 16.9)
    kit.rect(cell, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
    kit.via_stack(cell, "Metal1", "Metal3", pad.left, pad.bottom, pad.left + 0.6, pad.top)
    kit.rect(cell, "Metal3", pad.left, LOW_GAIN_Y[0], pad.left + 0.6, pad.top)

    # low_gain_b: both drains on one Metal2 column
    kit.strip_vias(cell, n_drain)
    kit.strip_vias(cell, p_drain)
    centre = kit.snap(n_drain.center().x)
    column = pya.DBox(centre - 0.15, n_drain.bottom, centre + 0.15, LOW_GAIN_B_Y[1])
    kit.rect(cell, "Metal2", column.left, column.bottom, column.right, column.top)

    # pullup between the two pmos
    kit.rect(cell, "Metal1", s_drain.left, 18.9, p_source.right, 19.3)

    # well, its tie and the msleep source on vdd, which comes up on Metal2 from the bottom edge
    kit.place(cell, kit.pcell(cell.layout(), "ntap1", w="1u", l="2u"), *WELL_TIE)
    kit.rect(cell, "NWell", *WELL)
    kit.rect(cell, "Metal1", WELL_TIE[0] + 0.8, 18.3, s_source.right, 18.7)
    kit.via_stack(cell, "Metal1", "Metal2", VDD_X[0], WELL_TIE[1] + 0.1, VDD_X[1], WELL_TIE[1] + 1.0)
    kit.rect(cell, "Metal2", VDD_X[0], 2.0, VDD_X[1], WELL_TIE[1] + 1.0)
    kit.via_stack(cell, "Metal2", "Metal3", VDD_X[0], 2.0, VDD_X[1], 2.7)
    kit.rect(cell, "Metal3", VDD_X[0], 0.0, VDD_X[1], 2.7)

    # en_b: msleep gate up to a pad, down to the line on Metal4
    bar = kit.gate_strap(cell, s_gates, "top")
    pad = pya.DBox(bar.left - 0.24, bar.bottom, bar.left + 0.56, bar.bottom + 0.79)
    kit.via_stack(cell, "Metal1", "Metal4", pad.left, pad.bottom, pad.right, pad.top)
    kit.rect(cell, "Metal4", pad.left, EN_B_Y[0], pad.left + 0.6, pad.top)
    return column, pad.left


def draw(layout):
    cell = layout.create_cell("low_gain")
    pins = {}

    # vss rail
    kit.rect(cell, "Metal1", 0.0, 0.0, WIDTH, RAIL_TOP)
    kit.rect(cell, "Metal2", 0.0, 0.0, WIDTH, RAIL_TOP)
    kit.via_stack(cell, "Metal1", "Metal2", 0.0, RAIL_VIAS[0], WIDTH, RAIL_VIAS[1])
    pins["vss"] = ("Metal2", pya.DBox(0.0, 0.0, WIDTH, RAIL_TOP))

    # capacitors
    decouple_plate, decouple_top = capacitor(cell, "cdecouple", *DECOUPLE_PLATE)
    gate_plate, gate_top = capacitor(cell, "cgate", *GATE_PLATE)
    load_plate, load_top = capacitor(cell, "cload", *LOAD_PLATE)

    # gate shunt: gate1 stack on the left edge, rgate, the top plate stack
    pin, plate = shunt_resistor(cell, "rgate", PIN_STACK + 0.4 + 1.43, GATE_SHUNT_Y, "left")
    if abs(pin.left) > 1e-6:
        raise ValueError(f"gate1 stack at {pin.left} um, not on the left edge")
    pins["gate1"] = ("TopMetal2", pin)
    kit.rect(cell, "TopMetal1", plate.left, plate.bottom, gate_top.left + 4.0, plate.top)
    if gate_plate.left - plate.right < 0.8 - 1e-6:
        raise ValueError("the gate shunt's plate stack is too near the gate capacitor")

    # load shunt: the top plate stack, rload, in2 stack on the right edge
    pin, plate = shunt_resistor(cell, "rload", WIDTH - PIN_STACK - 0.4 - 0.43, LOAD_SHUNT_Y, "right")
    if abs(pin.right - WIDTH) > 1e-6:
        raise ValueError(f"in2 stack ends at {pin.right} um, not on the right edge")
    pins["in2"] = ("TopMetal2", pin)
    kit.rect(cell, "TopMetal1", load_top.right - 4.0, plate.bottom, plate.right, plate.top)
    if plate.left - load_plate.right < 0.8 - 1e-6:
        raise ValueError("the load shunt's plate stack is too near the load capacitor")

    # switches, drains up into their capacitor plates
    bar = switch(cell, "mgate", GATE_SWITCH_X, GATE_DRAIN_BAR)
    riser = pya.DBox(bar.left + 1.0, bar.bottom, bar.left + 4.0, bar.top)
    kit.via_stack(cell, "Metal2", "Metal5", riser.left, riser.bottom, riser.right, riser.top)
    kit.rect(cell, "Metal5", riser.left, riser.bottom, riser.right, gate_plate.bottom + 0.6)
    if riser.left - decouple_plate.right < 0.8 - 1e-6:
        raise ValueError("the gate switch's drain riser is too near the decoupling capacitor")
    bar = switch(cell, "mload", LOAD_SWITCH_X, LOAD_DRAIN_BAR)
    riser = pya.DBox(bar.left + 0.5, bar.bottom, bar.right - 0.5, bar.top)
    kit.via_stack(cell, "Metal2", "Metal5", riser.left, riser.bottom, riser.right, riser.top)
    kit.rect(cell, "Metal5", riser.left, riser.bottom, riser.right, load_plate.bottom + 0.6)

    # low_gain decoupling: bottom plate to the rail, top plate to the low_gain line
    kit.rect(cell, "Metal5", decouple_plate.left + 0.4, 0.0, decouple_plate.left + 2.4, decouple_plate.bottom + 0.6)
    kit.via_stack(cell, "Metal2", "Metal5", decouple_plate.left + 0.4, RAIL_VIAS[0], decouple_plate.left + 2.4,
                  RAIL_VIAS[1])
    stack = pya.DBox(decouple_plate.left + 4.4, 7.8, decouple_plate.left + 7.0, decouple_plate.bottom - 0.8)
    kit.via_stack(cell, "Metal3", "TopMetal1", stack.left, stack.bottom, stack.right, stack.top)
    kit.rect(cell, "TopMetal1", stack.left, stack.bottom, stack.right, decouple_top.bottom + 1.0)
    kit.rect(cell, "Metal3", stack.left, LOW_GAIN_Y[0], stack.right, stack.bottom)

    # inverter and the drain bias resistors
    column, en_b_x = inverter(cell)
    bias_resistor(cell, "rbgate", RBGATE_X, gate_plate.right)
    bias_resistor(cell, "rbload", RBLOAD_X, load_plate.left)
    kit.rect(cell, "Metal2", column.left, LOW_GAIN_B_Y[0], RBLOAD_X + 0.5, LOW_GAIN_B_Y[1])
    length = SIZES["rbgate"]["l"]
    tie(cell, BIAS_TIE_X, BIAS_Y, 1.0, length)
    kit.rect(cell, "Metal1", BIAS_TIE_X + 0.08, 1.0, BIAS_TIE_X + 0.92, BIAS_Y + 1.0)

    # control lines along the strip, out at the right edge
    kit.rect(cell, "Metal3", stack.left, LOW_GAIN_Y[0], WIDTH - 1.6, LOW_GAIN_Y[1])
    kit.via_stack(cell, "Metal2", "Metal3", WIDTH - 2.6, LOW_GAIN_Y[0], WIDTH - 1.6, LOW_GAIN_Y[1])
    kit.rect(cell, "Metal2", WIDTH - 2.6, LOW_GAIN_Y[0], WIDTH, LOW_GAIN_Y[1])
    pins["low_gain"] = ("Metal2", pya.DBox(WIDTH - 1.0, LOW_GAIN_Y[0], WIDTH, LOW_GAIN_Y[1]))
    kit.rect(cell, "Metal4", en_b_x, EN_B_Y[0], WIDTH, EN_B_Y[1])
    pins["en_b"] = ("Metal4", pya.DBox(WIDTH - 1.0, EN_B_Y[0], WIDTH, EN_B_Y[1]))
    pins["vdd"] = ("Metal3", pya.DBox(VDD_X[0], 0.0, VDD_X[1], 1.0))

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

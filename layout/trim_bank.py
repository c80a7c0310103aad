import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit

# device sizes in um, as in the trim_bank subcircuit
SIZES = {
    "fixed": {"w": 18.2, "l": 18.2},
    "unit": {"w": 5.5, "l": 5.5},
    "units": (1, 2, 4),
    "switch": ({"w": 26, "l": 0.13, "ng": 10}, {"w": 52, "l": 0.13, "ng": 20}, {"w": 104, "l": 0.13, "ng": 40}),
    "pullup": {"w": 0.5, "l": 98},
    "pullup_switch": {"w": 4, "l": 0.13, "ng": 1},
    "decouple": ({"w": 10, "l": 10}, {"w": 10, "l": 20}, {"w": 20, "l": 20}),
}

# pull-ups are drawn as two series halves, which LVS merges
PULLUP_SEGMENTS = 2

# unit row, dummies at both ends, common centroid
ROW = ("dummy", 2, 1, 2, 0, 2, 1, 2, "dummy")
UNIT_PITCH = 8.0
ROW_X, ROW_Y = 13.6, 19.0

FINGER_PITCH = 0.51
SWITCH_X = (50.0, 37.0, 14.0)
SWITCH_Y = 4.0
DRAIN_BAR = (7.5, 8.7)

# drain bars on Metal4 under the row and trim lines on Metal3 under the switch gates
BAR_Y = ((12.0, 13.2), (13.8, 15.0), (15.6, 16.8))
TRIM_Y = ((5.8, 6.2), (5.0, 5.4), (4.2, 4.6))
TRIM_X = (85.5, 87.7, 89.9)

RES_X, RES_Y, RES_PITCH = 3.0, 5.0, 1.5
DECAP_X = 93.1
DECAP_Y = (46.6, 24.6, 2.6)
TRIM_STACK_Y = (50.0, 33.0, 10.0)

FIXED_X, FIXED_Y = 13.6, 31.0
BANK_BAR = (21.6, 18.4, 75.1, 27.5)
BANK_RISER = (36.0, 44.0)

RAIL_TOP = 1.6

# pull-up switch in its own well left of the resistor taps, en_b riser at the left edge
SUPPLY_SWITCH_X, SUPPLY_SWITCH_Y = -5.0, 1.6
SUPPLY_TAP_X = -3.4
EN_B_X = -7.0
HEAD_BAR = (2.2, 3.4)

# arrays of more than three rows and columns need a wider via space
RAIL_VIAS = (0.15, 1.45)




def switch(cell, bit):
    """One trim switch with its tap, gate strap and drain comb; returns (drain bar x range, gate stub box)."""
    layout = cell.layout()
    size = SIZES["switch"][bit]
    fingers = size["ng"]
    device = kit.pcell(layout, "nmos", w=kit.um(size["w"]), l=kit.um(size["l"]), ng=fingers)
    x0, y0 = SWITCH_X[bit], SWITCH_Y
    width = fingers * FINGER_PITCH + 0.3
    height = size["w"] / fingers
    kit.place(cell, device, x0, y0)

    # tap strip under the sources
    tap = kit.pcell(layout, "ptap1", w=kit.um(width), l="1u")
    kit.place(cell, tap, x0, 2.0)
    kit.rect(cell, "Metal1", x0 + 0.08, RAIL_TOP - 0.1, x0 + width - 0.08, 2.5)

    for strip in range(fingers + 1):
        center = x0 + 0.15 + strip * FINGER_PITCH
        if strip % 2 == 0:
            kit.rect(cell, "Metal1", center - 0.08, 2.5, center + 0.08, y0)
        else:
            kit.via_stack(cell, "Metal1", "Metal2", center - 0.15, y0, center + 0.15, y0 + height)
            kit.rect(cell, "Metal2", center - 0.15, y0 + height, center + 0.15, DRAIN_BAR[0])
    kit.rect(cell, "Metal2", x0 + 0.5, DRAIN_BAR[0], x0 + width - 0.5, DRAIN_BAR[1])

    # gate strap over the finger ends
    top = y0 + height + 0.18
    kit.rect(cell, "GatPoly", x0 + 0.25, top, x0 + width - 0.25, top + 0.36)
    for finger in range(fingers):
        center = x0 + 0.405 + finger * FINGER_PITCH
        kit.rect(cell, "Cont", center - 0.08, top + 0.1, center + 0.08, top + 0.26)
    kit.rect(cell, "Metal1", x0 + 0.27, top + 0.05, x0 + width + 0.65, top + 0.31)
    stub = (x0 + width + 0.2, x0 + width + 0.7)
    kit.rect(cell, "Metal1", stub[0] + 0.05, TRIM_Y[bit][0], stub[1] - 0.05, top + 0.31)
    kit.via_stack(cell, "Metal1", "Metal3", stub[0], TRIM_Y[bit][0] - 0.05, stub[1], TRIM_Y[bit][1] + 0.05)
    return (x0, x0 + width), stub


def pullup(cell, bit):
    """Two series halves side by side, joined at the top; the vdd head and the drain head sit at the bottom."""
    layout = cell.layout()
    length = SIZES["pullup"]["l"] / PULLUP_SEGMENTS
    segment = kit.pcell(layout, "rppd", w=kit.um(SIZES["pullup"]["w"]), l=kit.um(length), b="0")
    left = RES_X + 2 * bit * RES_PITCH
    right = left + RES_PITCH
    for x in (left, right):
        kit.place(cell, segment, x, RES_Y)
    head_low = (RES_Y - 0.43, RES_Y - 0.13)
    head_high = (RES_Y + length + 0.13, RES_Y + length + 0.43)
    kit.rect(cell, "Metal1", left + 0.02, head_high[0], right + 0.48, head_high[1])

    kit.via_stack(cell, "Metal1", "Metal2", left + 0.02, head_low[0], left + 0.48, head_low[1])
    kit.rect(cell, "Metal2", left + 0.02, HEAD_BAR[0], left + 0.48, head_low[1])
    kit.via_stack(cell, "Metal1", "Metal3", right + 0.02, head_low[0], right + 0.48, head_low[1])
    kit.rect(cell, "Metal2", right + 0.02, head_low[0] - 0.1, right + 0.48, head_low[1])
    return right + 0.25


def supply_switch(cell):
    """The pmos that feeds the pull-up heads, with its well tie; returns the vdd pin and the en_b pin."""
    layout = cell.layout()
    size = SIZES["pullup_switch"]
    device = kit.pcell(layout, "pmos", w=kit.um(size["w"]), l=kit.um(size["l"]), ng=size["ng"])
    x0, y0 = SUPPLY_SWITCH_X, SUPPLY_SWITCH_Y
    kit.place(cell, device, x0, y0)
    drain, source = kit.child_boxes(device, "Metal1", x0, y0)
    tap = kit.pcell(layout, "ntap1", w="1u", l=kit.um(size["w"]))
    kit.place(cell, tap, SUPPLY_TAP_X, y0)
    kit.rect(cell, "NWell", x0 - 0.6, y0 - 0.5, SUPPLY_TAP_X + 1.3, y0 + size["w"] + 0.5)

    # source and tie to vdd below the device
    # the tap's own Metal1 starts 0.17 um inside its Activ, so the strap runs up into it
    kit.rect(cell, "Metal1", source.left, y0 - 1.0, SUPPLY_TAP_X + 0.92, y0 + 0.05)
    kit.rect(cell, "Metal1", SUPPLY_TAP_X + 0.08, y0 - 1.0, SUPPLY_TAP_X + 0.92, y0 + 0.4)
    kit.via_stack(cell, "Metal1", "Metal2", source.left, 0.0, SUPPLY_TAP_X + 0.92, y0 - 0.3)

    # drain over to the pull-up heads
    kit.strip_vias(cell, drain)
    centre = drain.center().x
    kit.rect(cell, "Metal2", centre - 0.15, drain.bottom, centre + 0.15, drain.top)
    kit.rect(cell, "Metal2", centre - 0.15, HEAD_BAR[0], RES_X + 0.5, HEAD_BAR[1])

    # gate up and over to the en_b riser
    bar = kit.gate_strap(cell, kit.child_boxes(device, "GatPoly", x0, y0), "top")
    kit.rect(cell, "Metal1", EN_B_X, bar.bottom, bar.right, bar.top)
    kit.via_stack(cell, "Metal1", "Metal3", EN_B_X, bar.bottom - 0.2, EN_B_X + 0.6, bar.top + 0.2)
    kit.rect(cell, "Metal3", EN_B_X, 0.0, EN_B_X + 0.6, bar.top + 0.2)
    return (pya.DBox(source.left, 0.0, SUPPLY_TAP_X + 0.92, 1.0),
            pya.DBox(EN_B_X, 0.0, EN_B_X + 0.6, 1.0))


def draw(layout):
    for bit, count in enumerate(SIZES["units"]):
        if ROW.count(bit) != count:
            raise ValueError(f"the unit row holds {ROW.count(bit)} units of bit {bit}, not {count}")
    cell = layout.create_cell("trim_bank")
    unit = kit.pcell(layout, "cmim", w=kit.um(SIZES["unit"]["w"]), l=kit.um(SIZES["unit"]["l"]))
    side = SIZES["unit"]["w"]

    # switches and pull-ups
    drains, stubs, heads = [], [], []
    for bit in range(3):
        drain, stub = switch(cell, bit)
        drains.append(drain)
        stubs.append(stub)
        heads.append(pullup(cell, bit))

    # resistor tap column
    tap = kit.pcell(layout, "ptap1", w="1u", l=kit.um(SIZES["pullup"]["l"] / PULLUP_SEGMENTS + 0.5))
    kit.place(cell, tap, 1.0, RES_Y - 0.5)
    kit.rect(cell, "Metal1", 1.08, RAIL_TOP - 0.1, 1.92, RES_Y)

    # unit row, tails down to the drain bars
    reach = [[heads[bit] - 0.5] for bit in range(3)]
    for position, bit in enumerate(ROW):
        x = ROW_X + position * UNIT_PITCH
        kit.place(cell, unit, x, ROW_Y)
        center = x + side / 2
        if bit == "dummy":
            # both plates on vss, so LVS drops it as a shorted dummy
            kit.rect(cell, "Metal5", center - 1.0, 0.0, center + 1.0, ROW_Y - 0.6)
            kit.rect(cell, "TopMetal1", x, 15.8, x + side, ROW_Y + side)
            kit.via_stack(cell, "Metal5", "TopMetal1", center - 1.0, 15.8, center + 1.0, 17.8)
            kit.via_stack(cell, "Metal2", "Metal5", center - 1.0, RAIL_VIAS[0], center + 1.0, RAIL_VIAS[1])
            continue
        low, high = BAR_Y[bit]
        kit.rect(cell, "Metal5", center - 1.0, low, center + 1.0, ROW_Y - 0.6)
        kit.via_stack(cell, "Metal4", "Metal5", center - 1.0, low, center + 1.0, high)
        reach[bit].append(center + 1.0)

    # drain bars, drops to the switches and to the pull-ups
    for bit in range(3):
        low, high = BAR_Y[bit]
        middle = (drains[bit][0] + drains[bit][1]) / 2
        reach[bit].append(middle + 0.5)
        kit.rect(cell, "Metal4", min(reach[bit]), low, max(reach[bit]), high)
        kit.via_stack(cell, "Metal2", "Metal3", middle - 0.5, DRAIN_BAR[0], middle + 0.5, DRAIN_BAR[1])
        kit.rect(cell, "Metal3", middle - 0.5, DRAIN_BAR[1], middle + 0.5, low)
        kit.via_stack(cell, "Metal3", "Metal4", middle - 0.5, low, middle + 0.5, high)
        kit.rect(cell, "Metal3", heads[bit] - 0.3, RES_Y - 0.43, heads[bit] + 0.3, low)
        kit.via_stack(cell, "Metal3", "Metal4", heads[bit] - 0.3, low, heads[bit] + 0.3, high)

    # bank plate over the units, out at the top edge
    kit.rect(cell, "TopMetal1", *BANK_BAR)

    # fixed part
    fixed = kit.pcell(layout, "cmim", w=kit.um(SIZES["fixed"]["w"]), l=kit.um(SIZES["fixed"]["l"]))
    kit.place(cell, fixed, FIXED_X, FIXED_Y)
    kit.rect(cell, "TopMetal1", 22.0, BANK_BAR[3] - 0.5, 30.0, FIXED_Y + 0.5)
    kit.rect(cell, "Metal5", FIXED_X - 0.6, ROW_Y + side, FIXED_X + 1.4, FIXED_Y - 0.6)

    # trim decoupling, east column, with the trim pins on its edge
    east = DECAP_X + SIZES["decouple"][2]["w"] + 0.6
    top = DECAP_Y[0] + SIZES["decouple"][0]["l"] + 0.6
    pins = {}
    for bit in range(3):
        size = SIZES["decouple"][bit]
        decap = kit.pcell(layout, "cmim", w=kit.um(size["w"]), l=kit.um(size["l"]))
        kit.place(cell, decap, DECAP_X, DECAP_Y[bit])
        low = TRIM_STACK_Y[bit]
        kit.rect(cell, "TopMetal1", TRIM_X[bit] - 0.9, low, DECAP_X + 1.0, low + 1.8)
        kit.rect(cell, "TopMetal1", DECAP_X + size["w"] - 1.0, low, east, low + 1.8)
        kit.via_stack(cell, "Metal3", "TopMetal1", TRIM_X[bit] - 0.9, low + 0.25, TRIM_X[bit] + 0.9, low + 1.55)
        kit.rect(cell, "Metal3", TRIM_X[bit] - 0.3, TRIM_Y[bit][0], TRIM_X[bit] + 0.3, low + 1.0)
        kit.rect(cell, "Metal3", stubs[bit][0], TRIM_Y[bit][0], TRIM_X[bit] + 0.3, TRIM_Y[bit][1])
        pins[f"trim{bit}"] = ("TopMetal1", pya.DBox(east - 1.0, low, east, low + 1.8))
    kit.rect(cell, "Metal5", DECAP_X - 0.6, 0.0, DECAP_X + 1.4, top)
    kit.via_stack(cell, "Metal2", "Metal5", DECAP_X - 0.6, RAIL_VIAS[0], DECAP_X + 3.4, RAIL_VIAS[1])

    kit.rect(cell, "TopMetal1", BANK_RISER[0], BANK_BAR[1], BANK_RISER[1], top)
    pins["bank"] = ("TopMetal1", pya.DBox(BANK_RISER[0], top - 1.0, BANK_RISER[1], top))

    # supply rails along the bottom edge
    kit.rect(cell, "Metal1", 1.0, 0.0, east, RAIL_TOP)
    kit.rect(cell, "Metal2", 12.0, 0.0, east, RAIL_TOP)
    kit.via_stack(cell, "Metal1", "Metal2", 12.0, RAIL_VIAS[0], east, RAIL_VIAS[1])
    kit.rect(cell, "Metal2", RES_X, HEAD_BAR[0], RES_X + 4 * RES_PITCH + 0.5, HEAD_BAR[1])
    vdd, en_b = supply_switch(cell)
    pins["vss"] = ("Metal2", pya.DBox(12.0, 0.0, east, RAIL_TOP))
    pins["vdd"] = ("Metal2", vdd)
    pins["en_b"] = ("Metal3", en_b)

    for name, (metal, box) in pins.items():
        kit.label(cell, metal, name, box.center().x, box.center().y)
    return cell, pins


if __name__ == "__main__":
    layout = kit.new_layout()
    cell, pins = draw(layout)
    layout.write(output)

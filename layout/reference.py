import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

# device sizes in um, equal to spice/reference.spice
SIZES = {
    "mn1": {"w": 20.0, "l": 2.0, "ng": 8},
    "mn2": {"w": 80.0, "l": 2.0, "ng": 32},
    "mn3": {"w": 80.0, "l": 2.0, "ng": 32},
    "mp1": {"w": 40.0, "l": 2.0, "ng": 16},
    "mp2": {"w": 40.0, "l": 2.0, "ng": 16},
    "rs": {"w": 2.0, "l": 15.0},
    "mpd": {"w": 5.0, "l": 0.13, "ng": 1},
    "ms1": {"w": 1.0, "l": 1.0, "ng": 1},
    "ms2": {"w": 0.15, "l": 10.0, "ng": 1},
    "ms3": {"w": 1.0, "l": 0.5, "ng": 1},
    "meni": {"w": 1.0, "l": 0.13, "ng": 1},
    "menp": {"w": 2.0, "l": 0.13, "ng": 1},
    "mcn": {"w": 1.0, "l": 0.5, "ng": 1},
    "mcs": {"w": 1.0, "l": 0.5, "ng": 1},
    "mcp": {"w": 1.0, "l": 0.5, "ng": 1},
    "mcv": {"w": 2.0, "l": 0.13, "ng": 1},
    "cdec": {"w": 40.0, "l": 40.0},
}

# common centroid row of mn1 units: A is mn1, B mn2, C mn3
N_ROW = "BCBCACBCB"
P_ROW = ["mp1", "mp2", "mp2", "mp1"]

RAIL = 3.0
PITCH = 4.6
BUS = 1.0
SPACE = 0.6

# enable devices: nmos column below ms3, pmos row above ms2, Metal2 risers at the right
N_COLUMN_X = 50.0
N_ROW_Y = {"meni": 12.6, "mcn": 15.4, "mcs": 18.2}
P_ROW_Y = 38.5
P_ROW_X = {"mcv": 44.0, "mcp": 46.6, "menp": 49.6}
NBIAS_X, EN_B_X, EN_X = 53.7, 54.5, 55.3




def mos(layout, kind, size, fingers=None, width=None):
    return kit.pcell(layout, kind, w=kit.um(width or size["w"]), l=kit.um(size["l"]), ng=fingers or size["ng"])


def unit_cell(layout, name, device):
    """Device with gates strapped on its top edge, sources joined below and drains on a Metal2 plate."""
    unit = layout.create_cell(name)
    kit.place(unit, device, 0.0, 0.0)
    strips = kit.child_boxes(device, "Metal1")
    active = max(kit.child_boxes(device, "Activ"), key=lambda box: box.area())
    bar = kit.gate_strap(unit, kit.child_boxes(device, "GatPoly"), "top")
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            kit.rect(unit, "Metal1", strip.left, -0.5, strip.right, strip.bottom)
        else:
            kit.strip_vias(unit, strip)
    kit.rect(unit, "Metal1", strips[0].left, -1.1, strips[-1].right, -0.5)
    kit.rect(unit, "Metal2", active.left, active.bottom, active.right, active.top)
    return unit, bar, active


def draw(layout):
    cell = layout.create_cell("reference")
    pins = {}

    def port(name, metal, box):
        pins[name] = (metal, box)
        kit.label(cell, metal, name, box.center().x, box.center().y)

    unit_size = SIZES["mn1"]
    for name in ("mn2", "mn3"):
        if abs(SIZES[name]["w"] - N_ROW.count("BC"[name == "mn3"]) * unit_size["w"]) > 1e-6:
            raise ValueError(f"{name} is not {N_ROW.count('BC'[name == 'mn3'])} mn1 units")
    p_size = SIZES["mp1"]
    p_units = P_ROW.count("mp1")
    n_unit, n_bar, n_active = unit_cell(layout, "reference_nunit", mos(layout, "nmos", unit_size))
    p_unit, p_bar, p_active = unit_cell(
        layout, "reference_punit",
        mos(layout, "pmos", p_size, p_size["ng"] // p_units, p_size["w"] / p_units))
    finger = n_active.height()
    length = n_active.width()

    # vertical plan
    x0 = 3.5
    degen_bus = pya.DBox(0, 4.0, 0, 4.8)
    n_y = 5.6
    n_join = pya.DBox(0, n_y + length + 0.5, 0, n_y + length + 0.9)
    top_tie = kit.snap(n_join.top + 0.46)
    buses = {}
    y = kit.snap(top_tie + 0.1)
    for net, height in (("vbp", 1.7), ("nbias", BUS), ("pbias", BUS)):
        buses[net] = (y, y + height)
        y = kit.snap(y + height + SPACE)
    p_y = kit.snap(buses["pbias"][1] + 1.3)
    p_join = (p_y - 0.8, p_y - 0.4)
    height = kit.snap(p_y + p_active.width() + 0.5 + RAIL)
    width = 57.0

    def rotated(unit, x, y_unit):
        cell.insert(pya.DCellInstArray(unit.cell_index(),
                                       pya.DTrans(pya.DTrans.R90, pya.DVector(x + finger, y_unit))))

    def drain_strip(x1, x2, y1, y2, net):
        kit.rect(cell, "Metal2", x1, min(y1, y2), x2, max(y1, y2))
        bottom, top = buses[net]
        kit.via_stack(cell, "Metal2", "Metal3", x1, bottom, x2, top)

    # nmos row, sources down, gates joined above
    n_nets = {"A": ("nbias", "vss"), "B": ("pbias", "degen"), "C": ("vbp", "vss")}
    for index, kind in enumerate(N_ROW):
        ux = kit.snap(x0 + index * PITCH)
        rotated(n_unit, ux, n_y)
        drain, source = n_nets[kind]
        gate_x = (ux + finger - n_bar.top, ux + finger - n_bar.bottom)
        kit.rect(cell, "Metal1", gate_x[0], n_y + n_bar.right - 0.1, gate_x[1], n_join.top)
        bar_x = (ux + finger + 0.5, ux + finger + 1.1)
        if source == "degen":
            kit.rect(cell, "Metal1", bar_x[0], degen_bus.bottom, bar_x[1], n_y + 0.3)
            kit.via_stack(cell, "Metal1", "Metal2", bar_x[0], degen_bus.bottom, bar_x[1], degen_bus.top)
        else:
            kit.rect(cell, "Metal1", bar_x[0], RAIL - 0.1, bar_x[1], n_y + 0.3)
        drain_strip(ux, ux + 1.0, n_y, buses[drain][1], drain)
    kit.rect(cell, "Metal1", 1.0, n_join.bottom, gate_x[1], n_join.top)
    kit.via_stack(cell, "Metal1", "Metal3", 1.0, n_join.bottom, 2.6, buses["nbias"][1])

    # pmos row, sources up, gates joined below
    for index, name in enumerate(P_ROW):
        ux = kit.snap(x0 + index * PITCH)
        rotated(p_unit, ux, p_y)
        gate_x = (ux + finger - p_bar.top, ux + finger - p_bar.bottom)
        kit.rect(cell, "Metal1", gate_x[0], p_join[0], gate_x[1], p_y + p_bar.left + 0.1)
        kit.rect(cell, "Metal1", ux + finger + 0.5, p_y + 0.3, ux + finger + 1.1, height - RAIL + 0.1)
        drain_strip(ux + 1.5, ux + finger, p_y, buses["nbias" if name == "mp1" else "pbias"][0],
                    "nbias" if name == "mp1" else "pbias")
    kit.rect(cell, "Metal1", 1.0, p_join[0], gate_x[1], p_join[1])
    kit.via_stack(cell, "Metal1", "Metal3", 1.0, buses["pbias"][0], 2.6, p_join[1])

    # bias buses, vbp out to the right edge
    ends = {"vbp": (x0, width), "nbias": (1.0, NBIAS_X + 0.4), "pbias": (1.0, 52.6)}
    for net, (bottom, top) in buses.items():
        kit.rect(cell, "Metal3", ends[net][0], bottom, ends[net][1], top)
    port("vbp", "Metal3", pya.DBox(width - 1.0, buses["vbp"][0], width, buses["vbp"][1]))

    # rails and ties
    for y1, y2 in ((0.0, RAIL), (height - RAIL, height)):
        kit.via_stack(cell, "Metal1", "Metal2", 0.0, y1, width, y2)
    port("vss", "Metal2", pya.DBox(0.0, 0.0, width, RAIL))
    port("vdd", "Metal2", pya.DBox(0.0, height - RAIL, width, height))
    vss_x = 47.6
    kit.place(cell, kit.pcell(layout, "ptap1", w=kit.um(vss_x + 1.0 - x0 + 0.5), l="1u"), x0 - 0.5, 1.0)
    kit.place(cell, kit.pcell(layout, "ptap1", w=kit.um(vss_x + 1.0 - x0 + 0.5), l="1u"), x0 - 0.5, top_tie)
    kit.place(cell, kit.pcell(layout, "ptap1", w="1u", l=kit.um(kit.snap(top_tie - 3.8))), vss_x, 3.3)
    kit.rect(cell, "Metal1", vss_x, RAIL - 0.1, vss_x + 1.0, top_tie + 0.9)
    kit.place(cell, kit.pcell(layout, "ntap1", w=kit.um(52.0 - x0), l="1u"), x0 - 0.5, height - 2.0)
    kit.rect(cell, "NWell", 1.0, p_y - 0.5, 53.3, height - 0.5)
    # the rail tie alone leaves the lower pmos ends over 20 um away (LU.a)
    well_tie = kit.snap(x0 + len(P_ROW) * PITCH - 0.2)
    kit.place(cell, kit.pcell(layout, "ntap1", w="1u", l=kit.um(kit.snap(height - RAIL - p_y - 1.0))), well_tie, p_y)
    kit.rect(cell, "Metal1", well_tie + 0.1, p_y + 0.5, well_tie + 0.9, height - RAIL + 0.1)

    # degeneration resistor
    rs = SIZES["rs"]
    rs_x, rs_y = 44.8, kit.snap(degen_bus.top + 0.5)
    kit.place(cell, kit.pcell(layout, "rppd", w=kit.um(rs["w"]), l=kit.um(rs["l"]), b=0), rs_x, rs_y)
    kit.rect(cell, "Metal1", rs_x, degen_bus.bottom, rs_x + rs["w"], rs_y - 0.13)
    kit.via_stack(cell, "Metal1", "Metal2", rs_x, degen_bus.bottom, rs_x + rs["w"], degen_bus.top)
    kit.rect(cell, "Metal2", x0 + finger + 0.5, degen_bus.bottom, rs_x + rs["w"], degen_bus.top)
    kit.rect(cell, "Metal1", rs_x + 0.02, rs_y + rs["l"] + 0.13, rs_x + rs["w"] - 0.02, top_tie + 0.5)

    # diode of the stage pmos mirrors
    mpd_x = kit.snap(x0 + 4 * PITCH + 2.1)
    mpd = mos(layout, "pmos", SIZES["mpd"])
    kit.place(cell, mpd, mpd_x, p_y)
    strips = kit.child_boxes(mpd, "Metal1", mpd_x, p_y)
    bar = kit.gate_strap(cell, kit.child_boxes(mpd, "GatPoly", mpd_x, p_y), "bottom")
    kit.rect(cell, "Metal1", strips[0].left, strips[0].top, strips[0].right, height - RAIL + 0.1)
    kit.rect(cell, "Metal1", strips[-1].left - 0.1, bar.bottom, strips[-1].right + 0.025, strips[-1].bottom + 0.3)
    kit.strip_vias(cell, strips[-1])
    centre = strips[-1].center().x
    drain_strip(centre - 0.25, centre + 0.25, strips[-1].top, buses["vbp"][1], "vbp")

    # start-up: ms1 and ms3 beside the vss tie line, ms2 in the nwell
    ms3_x, ms3_y = 50.0, kit.snap(n_join.bottom - 4.8)
    ms3 = mos(layout, "nmos", SIZES["ms3"])
    kit.place(cell, ms3, ms3_x, ms3_y)
    ms3_strips = kit.child_boxes(ms3, "Metal1", ms3_x, ms3_y)
    ms3_bar = kit.gate_strap(cell, kit.child_boxes(ms3, "GatPoly", ms3_x, ms3_y), "top")
    source, drain = ms3_strips[0], ms3_strips[-1]
    kit.rect(cell, "Metal1", vss_x + 0.5, source.center().y - 0.3, source.right, source.center().y + 0.3)
    kit.strip_vias(cell, drain)

    ms1_x, ms1_y = 50.0, kit.snap(ms3_bar.top + 1.46)
    ms1 = mos(layout, "nmos", SIZES["ms1"])
    kit.place(cell, ms1, ms1_x, ms1_y)
    ms1_strips = kit.child_boxes(ms1, "Metal1", ms1_x, ms1_y)
    ms1_bar = kit.gate_strap(cell, kit.child_boxes(ms1, "GatPoly", ms1_x, ms1_y), "top")
    kit.rect(cell, "Metal1", ms1_strips[0].left - 0.025, ms3_bar.bottom, ms3_bar.left + 0.16, ms1_strips[0].top)
    for strip, net in ((ms1_strips[0], "nbias"), (ms1_strips[-1], "pbias")):
        kit.strip_vias(cell, strip)
        centre = strip.center().x
        drain_strip(centre - 0.15, centre + 0.15, strip.bottom, buses[net][1], net)
    start_x = 52.35
    kit.rect(cell, "Metal1", ms1_bar.right, ms1_bar.bottom, start_x + 0.3, ms1_bar.top)
    kit.rect(cell, "Via1", start_x - 0.095, ms1_bar.center().y - 0.095, start_x + 0.095, ms1_bar.center().y + 0.095)
    kit.rect(cell, "Metal2", drain.left - 0.05, drain.bottom + 0.1, start_x + 0.15, drain.top - 0.1)

    ms2_x, ms2_y = kit.snap(start_x - 10.59), kit.snap(p_y + 2.4)
    ms2 = mos(layout, "pmos", SIZES["ms2"])
    kit.place(cell, ms2, ms2_x, ms2_y)
    pads = kit.child_boxes(ms2, "Metal1", ms2_x, ms2_y)
    gate = kit.child_boxes(ms2, "GatPoly", ms2_x, ms2_y)[0]
    kit.rect(cell, "Metal1", pads[0].left, pads[0].top, pads[0].right, height - RAIL + 0.1)
    pad = pads[-1]
    kit.rect(cell, "Metal1", start_x - 0.15, pad.bottom - 0.04, start_x + 0.15, pad.top + 0.04)
    kit.rect(cell, "Via1", start_x - 0.095, pad.center().y - 0.095, start_x + 0.095, pad.center().y + 0.095)
    kit.rect(cell, "Metal2", start_x - 0.15, drain.bottom + 0.1, start_x + 0.15, pad.top + 0.05)

    # enable inverter and sleep clamps
    def device(name, kind, x, y, side):
        placed = mos(layout, kind, SIZES[name])
        kit.place(cell, placed, x, y)
        strips = kit.child_boxes(placed, "Metal1", x, y)
        bar = kit.gate_strap(cell, kit.child_boxes(placed, "GatPoly", x, y), side)
        return strips[0], strips[-1], bar

    def to_column(bar, column):
        kit.rect(cell, "Metal1", bar.right, bar.bottom, column + 0.3, bar.top)
        middle = bar.center().y
        kit.rect(cell, "Via1", column + 0.055, middle - 0.095, column + 0.245, middle + 0.095)

    # nmos sources on the vss tie line, like ms3
    drains, bars = {}, {}
    for name in ("meni", "mcn", "mcs"):
        source, drains[name], bars[name] = device(name, "nmos", N_COLUMN_X, N_ROW_Y[name], "top")
        kit.rect(cell, "Metal1", vss_x + 0.5, source.center().y - 0.3, source.right, source.center().y + 0.3)
        kit.strip_vias(cell, drains[name])
        to_column(bars[name], EN_X if name == "meni" else EN_B_X)
    en_low = bars["meni"].bottom

    # inverter drain to the en_b column, clamp drains to nbias and to start
    strip = drains["meni"]
    en_b_low = strip.bottom + 0.15
    kit.rect(cell, "Metal2", strip.center().x - 0.15, en_b_low, EN_B_X + 0.3, strip.top - 0.15)
    strip = drains["mcn"]
    kit.rect(cell, "Metal2", strip.left - 0.07, strip.bottom + 0.15, NBIAS_X + 0.3, strip.top - 0.15)
    kit.rect(cell, "Metal2", NBIAS_X, strip.bottom + 0.15, NBIAS_X + 0.3, buses["nbias"][1])
    kit.via_stack(cell, "Metal2", "Metal3", NBIAS_X - 0.1, buses["nbias"][0] + 0.05, NBIAS_X + 0.4,
                  buses["nbias"][1] - 0.05)
    strip = drains["mcs"]
    kit.rect(cell, "Metal2", strip.left - 0.07, strip.bottom + 0.15, strip.right + 0.07, drain.bottom + 0.2)

    # pmos sources up to the vdd rail, gates on one Metal1 line out to the en column
    drains, bars = {}, []
    for name in ("mcv", "mcp", "menp"):
        source, drains[name], bar = device(name, "pmos", P_ROW_X[name], P_ROW_Y, "bottom")
        bars.append(bar)
        kit.rect(cell, "Metal1", source.left, source.top, source.right, height - RAIL + 0.1)
        kit.strip_vias(cell, drains[name])
    to_column(bars[0], EN_X)
    line = pya.DBox(bars[0].left, bars[0].bottom, EN_X + 0.3, bars[0].top)
    for name, net in (("mcv", "vbp"), ("mcp", "pbias")):
        centre = drains[name].center().x
        bottom, top = buses[net]
        kit.rect(cell, "Metal2", centre - 0.15, bottom + 0.1, centre + 0.15, drains[name].top)
        kit.via_stack(cell, "Metal2", "Metal3", centre - 0.2, bottom + 0.05, centre + 0.2, top - 0.05)

    # ms2's gate taken up to the inverter output
    centre = drains["menp"].center().x
    kit.rect(cell, "GatPoly", centre - 0.2, gate.top - 0.05, centre + 0.2, gate.top + 0.55)
    kit.rect(cell, "Cont", centre - 0.08, gate.top + 0.275, centre + 0.08, gate.top + 0.435)
    kit.rect(cell, "Metal1", centre - 0.2, gate.top + 0.195, centre + 0.2, gate.top + 1.0)
    link = pya.DBox(centre - 0.15, gate.top + 0.545, EN_B_X + 0.3, gate.top + 1.045)
    kit.rect(cell, "Via1", centre - 0.095, link.center().y - 0.095, centre + 0.095, link.center().y + 0.095)
    kit.rect(cell, "Metal2", link.left, link.bottom, link.right, link.top)
    kit.rect(cell, "Metal2", link.left, link.bottom, link.left + 0.3, drains["menp"].top)

    # en and en_b columns, out to the right edge
    kit.rect(cell, "Metal2", EN_B_X, en_b_low, EN_B_X + 0.3, link.top)
    kit.rect(cell, "Metal2", EN_X, en_low, EN_X + 0.3, line.top)
    kit.via_stack(cell, "Metal2", "Metal3", EN_B_X - 0.05, link.bottom, EN_B_X + 0.35, link.top)
    kit.rect(cell, "Metal3", EN_B_X - 0.05, link.bottom, width, link.top)
    port("en_b", "Metal3", pya.DBox(width - 1.0, link.bottom, width, link.top))
    kit.rect(cell, "Metal2", EN_X, line.top - 0.6, width, line.top)
    port("en", "Metal2", pya.DBox(width - 1.0, line.top - 0.6, width, line.top))

    # decoupling capacitor over the arrays, vdd plate below
    cdec = SIZES["cdec"]
    cap = kit.pcell(layout, "cmim", w=kit.um(cdec["w"]), l=kit.um(cdec["l"]))
    plate = kit.child_boxes(cap, "Metal5")[0]
    cap_x, cap_y = kit.snap(0.5 - plate.left), kit.snap(height - 0.5 - plate.top)
    kit.place(cell, cap, cap_x, cap_y)
    plate = plate.moved(cap_x, cap_y)
    top_plate = kit.child_boxes(cap, "TopMetal1", cap_x, cap_y)[0]
    kit.via_stack(cell, "Metal2", "Metal5", 1.0, height - RAIL + 0.1, plate.right - 0.5, plate.top - 0.1)
    stack = pya.DBox(plate.right + 0.9, buses["vbp"][0], plate.right + 2.7, buses["vbp"][1])
    kit.via_stack(cell, "Metal3", "TopMetal1", stack.left, stack.bottom, stack.right, stack.top)
    kit.rect(cell, "TopMetal1", top_plate.right - 2.0, stack.bottom, stack.right, stack.top)

    return cell, pins


if __name__ == "__main__":
    target = globals().get("output")
    if not target:
        raise SystemExit("reference.py: give -rd output=PATH")
    layout = kit.new_layout()
    draw(layout)
    layout.write(target)

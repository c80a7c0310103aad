"""Current-reuse inverter stage shared by stage 1 and stage 2."""

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

RAIL = 3.0
STRAP = 4.0


def mos_row(cell, kind, size, x, y, gap):
    layout = cell.layout()
    device = kit.pcell(layout, kind, w=kit.um(size["w"]), l=kit.um(size["l"]), ng=size["ng"])
    width = max(box.width() for box in kit.child_boxes(device, "Activ"))
    strips, gates = [], []
    for index in range(size["count"]):
        left = kit.snap(x + index * (width + gap))
        kit.place(cell, device, left, y)
        strips.append(kit.child_boxes(device, "Metal1", left, y))
        gates.append(kit.child_boxes(device, "GatPoly", left, y))
    return strips, gates, kit.snap(x + size["count"] * (width + gap) - gap)


def draw(layout, name, sizes):
    """Draw one inverter stage of SIZES (nmos, pmos, feedback, coupling, bias); return the cell, its pins and
    the place (x, y, width, length) of the nmos tie strip, which the stage's own script draws."""
    cell = layout.create_cell(name)
    pins = {}
    nmos, pmos, feedback, coupling, bias_resistor = (sizes[key] for key in ("nmos", "pmos", "feedback", "coupling", "bias"))
    n_finger = nmos["w"] / nmos["ng"]
    p_finger = pmos["w"] / pmos["ng"]

    def port(name, metal, box):
        pins[name] = (metal, box)
        kit.label(cell, metal, name, box.center().x, box.center().y)

    # coupling capacitor, bottom plate on pgate
    cap = kit.pcell(layout, "cmim", w=kit.um(coupling["w"]), l=kit.um(coupling["l"]))
    plate = kit.child_boxes(cap, "Metal5")[0]
    cap_x, cap_y = kit.snap(0.5 - plate.left), kit.snap(8.6 - plate.bottom)
    kit.place(cell, cap, cap_x, cap_y)
    plate = plate.moved(cap_x, cap_y)
    top_plate = kit.child_boxes(cap, "TopMetal1", cap_x, cap_y)[0]
    right = plate.right

    height = kit.snap(plate.top + 4.2)
    n_x = kit.snap(right + 2.2)
    n_y = 4.5
    p_y = kit.snap(height - RAIL - 1.5 - p_finger)
    p_x = kit.snap(right + 2.7)

    # nmos row with sources down to vss
    n_strips, n_gates, n_end = mos_row(cell, "nmos", nmos, n_x, n_y, 0.6)
    width = kit.snap(n_end + 1.0 + STRAP)
    gate_bar = None
    for strips, gates in zip(n_strips, n_gates):
        bar = kit.gate_strap(cell, gates, "top")
        gate_bar = bar if gate_bar is None else gate_bar + bar
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                kit.rect(cell, "Metal1", strip.left, RAIL - 0.1, strip.right, strip.bottom)
            else:
                kit.strip_vias(cell, strip)
    n_top = gate_bar.top

    # pmos row with sources up to vdd
    p_strips, p_gates, p_end = mos_row(cell, "pmos", pmos, p_x, p_y, 0.8)
    pgate_bar = None
    for strips, gates in zip(p_strips, p_gates):
        bar = kit.gate_strap(cell, gates, "bottom")
        pgate_bar = bar if pgate_bar is None else pgate_bar + bar
        for index, strip in enumerate(strips):
            if index % 2 == 0:
                kit.rect(cell, "Metal1", strip.left, strip.top, strip.right, height - RAIL + 0.1)
            else:
                kit.strip_vias(cell, strip)

    # supply rails, vdd over the nwell tie
    for y1, y2 in ((0.0, RAIL), (height - RAIL, height)):
        kit.via_stack(cell, "Metal1", "Metal2", 0.0, y1, width, y2)
    kit.place(cell, kit.pcell(layout, "ntap1", w=kit.um(p_end - p_x), l="1u"), p_x, height - 2.0)
    kit.rect(cell, "NWell", p_x - 0.5, pgate_bar.bottom - 0.2, p_end + 0.5, height - 0.5)
    port("vss", "Metal2", pya.DBox(0.0, 0.0, width, RAIL))
    port("vdd", "Metal2", pya.DBox(0.0, height - RAIL, width, height))

    # out: drain plates of both rows and the strap on the right edge
    kit.via_stack(cell, "Metal2", "Metal4", n_x, n_y, n_end, n_y + n_finger)
    kit.via_stack(cell, "Metal2", "Metal4", p_x, p_y, p_end, p_y + p_finger)
    kit.rect(cell, "Metal4", n_end, n_y, width, n_y + n_finger)
    kit.rect(cell, "Metal4", p_end, p_y, width, p_y + p_finger)
    kit.rect(cell, "Metal4", width - STRAP, n_y, width, p_y + p_finger)
    port("out", "Metal4", pya.DBox(width - STRAP, n_y, width, p_y + p_finger))

    # gate: bus on Metal4 below the capacitor
    stack = pya.DBox(n_x - 5.7, 4.0, n_x - 2.2, n_top)
    kit.via_stack(cell, "Metal1", "Metal4", stack.left, stack.bottom, stack.right, stack.top)
    kit.rect(cell, "Metal1", stack.left, gate_bar.bottom, gate_bar.right, gate_bar.top)
    kit.rect(cell, "Metal4", 0.0, 4.0, stack.right, 7.0)
    port("gate", "Metal4", pya.DBox(0.0, 4.0, 2.0, 7.0))

    # pgate: capacitor bottom plate down to the pmos gate bar
    stack = pya.DBox(right + 0.5, pgate_bar.bottom - 2.0, right + 2.3, pgate_bar.top)
    kit.via_stack(cell, "Metal1", "Metal5", stack.left, stack.bottom, stack.right, stack.top)
    kit.rect(cell, "Metal5", right - 0.3, stack.bottom, stack.right, stack.top)
    kit.rect(cell, "Metal1", stack.left, pgate_bar.bottom, pgate_bar.right, pgate_bar.top)

    # in: top plate out to the left edge
    in_y = kit.snap(top_plate.center().y)
    kit.rect(cell, "TopMetal1", 0.0, in_y - 3.0, top_plate.left + 1.0, in_y + 3.0)
    port("in", "TopMetal1", pya.DBox(0.0, in_y - 3.0, 2.0, in_y + 3.0))

    # feedback resistor between dummies, its ties more than 20 um from the nmos row
    resistor = kit.pcell(layout, "rppd", w=kit.um(feedback["w"]), l=kit.um(feedback["l"]), b=0)
    tie_centre = kit.snap(n_top + 21.0)
    r_y = kit.snap(tie_centre - feedback["l"] / 2)
    vss_x = kit.snap(right + 0.9)
    left_bar = pya.DBox(vss_x, r_y - 0.43, vss_x + 2.8, r_y + feedback["l"] + 0.43)
    body_x = [kit.snap(left_bar.right + 0.5 + index * (feedback["w"] + 1.0)) for index in range(3)]
    for x in body_x:
        kit.place(cell, resistor, x, r_y)
    right_bar = pya.DBox(body_x[2] + feedback["w"] + 0.8, left_bar.bottom,
                         body_x[2] + feedback["w"] + 2.2, left_bar.top)
    ties = [left_bar, right_bar]
    for bar, dummy in ((left_bar, body_x[0]), (right_bar, body_x[2])):
        kit.rect(cell, "Metal1", bar.left, bar.bottom, bar.right, bar.top)
        for y1 in (r_y - 0.43, r_y + feedback["l"] + 0.13):
            kit.rect(cell, "Metal1", min(bar.left, dummy + 0.02), y1,
                     max(bar.right, dummy + feedback["w"] - 0.02), y1 + 0.3)
    r_x = body_x[1]
    in_stack = pya.DBox(r_x - 0.2, r_y - 2.6, r_x + max(feedback["w"] + 0.2, 1.8), r_y - 0.6)
    kit.via_stack(cell, "Metal1", "TopMetal1", in_stack.left, in_stack.bottom, in_stack.right, in_stack.top)
    kit.rect(cell, "Metal1", r_x + 0.02, in_stack.top - 0.1, r_x + feedback["w"] - 0.02, r_y - 0.13)
    kit.rect(cell, "TopMetal1", top_plate.right - 2.0, in_stack.bottom, in_stack.right, in_stack.top)
    out_stack = pya.DBox(in_stack.left, r_y + feedback["l"] + 1.0, in_stack.right, r_y + feedback["l"] + 2.5)
    kit.via_stack(cell, "Metal1", "Metal4", out_stack.left, out_stack.bottom, out_stack.right, out_stack.top)
    kit.rect(cell, "Metal1", r_x + 0.02, r_y + feedback["l"] + 0.13, r_x + feedback["w"] - 0.02, out_stack.bottom + 0.1)
    kit.rect(cell, "Metal4", out_stack.left, out_stack.bottom, width - STRAP, out_stack.top)

    # pgate bias resistor from vbp, under the pmos gate bar
    bias = kit.pcell(layout, "rppd", w=kit.um(bias_resistor["w"]), l=kit.um(bias_resistor["l"]), b=0)
    rb_x = kit.snap(right_bar.right + 1.5)
    rb_y = kit.snap(pgate_bar.bottom - 1.0 - bias_resistor["l"] - 0.43)
    kit.place(cell, bias, rb_x, rb_y)
    kit.rect(cell, "Metal1", rb_x + 0.02, rb_y + bias_resistor["l"] + 0.13, rb_x + bias_resistor["w"] - 0.02, pgate_bar.top)
    vbp = pya.DBox(rb_x - 0.2, rb_y - 1.4, rb_x + bias_resistor["w"] + 0.2, rb_y - 0.5)
    kit.via_stack(cell, "Metal1", "Metal3", vbp.left, vbp.bottom, vbp.right, vbp.top)
    kit.rect(cell, "Metal1", rb_x + 0.02, vbp.top - 0.1, rb_x + bias_resistor["w"] - 0.02, rb_y - 0.13)
    kit.rect(cell, "Metal3", vbp.left, vbp.bottom, width, vbp.top)
    port("vbp", "Metal3", pya.DBox(width - 1.0, vbp.bottom, width, vbp.top))
    rb_tie = kit.snap(rb_x + bias_resistor["w"] + 1.0)
    ties.append(pya.DBox(rb_tie - 0.2, tie_centre - 0.7, rb_tie + 1.2, tie_centre + 0.7))
    kit.rect(cell, "Metal1", ties[-1].left, ties[-1].bottom, ties[-1].right, ties[-1].top)

    # resistor ties, joined to the vss rail on the left
    tie = kit.pcell(layout, "ptap1", w="1u", l="1u")
    for bar in ties:
        x = kit.snap(bar.center().x - 0.5)
        kit.place(cell, tie, x, tie_centre - 0.5)
        kit.via_stack(cell, "Metal1", "Metal2", x, tie_centre - 0.3, x + 1.0, tie_centre + 0.3)
    kit.rect(cell, "Metal2", vss_x, tie_centre - 0.3, ties[-1].right, tie_centre + 0.3)
    kit.rect(cell, "Metal2", vss_x, 0.0, vss_x + 0.8, tie_centre + 0.3)

    return cell, pins, (n_x, 1.0, n_end - n_x, 1.0)

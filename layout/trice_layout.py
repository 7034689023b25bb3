import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "poly_res": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXTS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.20, 0.20),
        "via3": (0.20, 0.20)}  # size, space
VIAS = {"mcon": ("li", "met1", 0.06), "via1": ("met1", "met2", 0.085), "via2": ("met2", "met3", 0.085),
        "via3": ("met3", "met4", 0.09)}  # metal below, metal above, cut margin
STACK = ["met1", "via1", "met2", "via2", "met3", "via3", "met4"]

STRIP = 0.29             # contacted source and drain strip
RING = 0.29              # substrate tap ring width
FOLLOWER_ENDCAP = 0.13   # poly past the diffusion below a vertical finger
HEAD = 2.08              # resistor poly past its marker, the contact head


# PRIMITIVES
def grid(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x0, y0, x1, y1):
    box = db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def square(x, y, half):
    return x - half, y - half, x + half, y + half


def cut_row(cell, layer, x0, y0, x1, y1, margin=0.0, space=None):
    """Cuts centred in a box, as many as fit inside the margin. Returns the cuts' extent."""
    size = CUTS[layer][0]
    pitch = size + (CUTS[layer][1] if space is None else space)
    columns = max(1, math.floor((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, math.floor((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = grid((x0 + x1 - (columns - 1) * pitch - size) / 2) / 1000
    bottom = grid((y0 + y1 - (rows - 1) * pitch - size) / 2) / 1000
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return left, bottom, left + (columns - 1) * pitch + size, bottom + (rows - 1) * pitch + size


def via(cell, cut, x0, y0, x1, y1, metals=True):
    below, above, margin = VIAS[cut]
    cut_row(cell, cut, x0, y0, x1, y1, margin)
    if metals:
        rect(cell, below, x0, y0, x1, y1)
        rect(cell, above, x0, y0, x1, y1)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for cut in levels[1::2]:
        via(cell, cut, x0, y0, x1, y1)


def label(cell, metal, text, x0, y0, x1=None, y1=None):
    """Text at the centre of a pin box, or text alone at x0, y0 when no box is given."""
    layout = cell.layout()
    if x1 is None:
        centre = db.Point(grid(x0), grid(y0))
    else:
        box = db.Box(grid(x0), grid(y0), grid(x1), grid(y1))
        cell.shapes(layout.layer(*PINS[metal])).insert(box)
        centre = box.center()
    cell.shapes(layout.layer(*TEXTS[metal])).insert(db.Text(text, db.Trans(centre.x, centre.y)))


def active(cell, layer, implant, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)


def tap(cell, x0, y0, x1, y1, implant="psdm", li=(0.0, 0.08), metal=True):
    """Contacted tap, li drawn li[0] and li[1] inside its x and y edges."""
    active(cell, "tap", implant, x0, y0, x1, y1)
    cut_row(cell, "licon", x0, y0, x1, y1, 0.12)
    rect(cell, "li", x0 + li[0], y0 + li[1], x1 - li[0], y1 - li[1])
    cut_row(cell, "mcon", x0, y0, x1, y1, 0.12)
    if metal:
        rect(cell, "met1", x0, y0 + 0.05, x1, y1 - 0.05)


def mos_row(cell, x, y, fingers, width, length, implant, poly_left, poly_right):
    """Horizontal fingers on shared strips, source first at y. Returns the strip centres."""
    pitch = length + STRIP
    active(cell, "diff", implant, x, y, x + width, y + fingers * pitch + STRIP)
    for finger in range(fingers):
        bottom = y + STRIP + finger * pitch
        rect(cell, "poly", poly_left, bottom, poly_right, bottom + length)
    return [y + strip * pitch + STRIP / 2 for strip in range(fingers + 1)]


def gate_bar(cell, x0, y0, x1, y1, keep_off, li_past):
    """Poly bar with a licon column down its middle. Returns the li box over the column."""
    middle = (x0 + x1) / 2
    rect(cell, "poly", x0, y0, x1, y1)
    left, bottom, right, top = middle - 0.085, y0 + keep_off, middle + 0.085, y1 - keep_off
    cut_row(cell, "licon", left, bottom, right, top)
    rect(cell, "npc", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    rect(cell, "li", left, y0 - li_past, right, y1 + li_past)
    return left, y0 - li_past, right, y1 + li_past


def mim(cell, x, y, size, space=None):
    """cap_mim_m3_1 with its capm at x, y, a met3 bottom plate and a met4 top plate."""
    rect(cell, "capm", x, y, x + size, y + size)
    rect(cell, "met3", x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)
    rect(cell, "met4", x + 0.195, y + 0.195, x + size - 0.195, y + size - 0.195)
    cut_row(cell, "via3", x, y, x + size, y + size, 0.265, space)


def tap_ring(cell, x0, y0, x1, y1):
    """Substrate tap ring around an inner box, li all round and met1 on the bottom and top."""
    sides = {
        "bottom": (x0 - RING, y0 - RING, x1 + RING, y0),
        "top": (x0 - RING, y1, x1 + RING, y1 + RING),
        "left": (x0 - RING, y0, x0, y1),
        "right": (x1, y0, x1 + RING, y1),
    }
    for name, (left, bottom, right, top) in sides.items():
        active(cell, "tap", "psdm", left, bottom, right, top)
        if name in ("bottom", "top"):
            cut_row(cell, "licon", left + 0.12, bottom, right - 0.12, top)
            rect(cell, "li", left + 0.04, bottom + 0.06, right - 0.04, top - 0.06)
            rect(cell, "met1", left, bottom, right, top)
            cut_row(cell, "mcon", left, bottom, right, top, 0.06)
        else:
            cut_row(cell, "licon", left, bottom + 0.2, right, top - 0.2)
            rect(cell, "li", left + 0.06, bottom - RING + 0.06, right - 0.06, top + RING - 0.06)
    return sides


def contacted_strip(cell, x, y0, y1, metal=True):
    """Licon column on diffusion with li, and mcon and met1 when asked."""
    cut_row(cell, "licon", x - 0.085, y0, x + 0.085, y1, 0.12)
    rect(cell, "li", x - 0.085, y0 - 0.02, x + 0.085, y1 + 0.02)
    if metal:
        cut_row(cell, "mcon", x - 0.085, y0, x + 0.085, y1, 0.1)
        rect(cell, "met1", x - 0.13, y0, x + 0.13, y1)


def nfet_island(cell, x0, y0, width, length, fingers):
    """Diffusion with vertical gates, every strip contacted. Returns strip and gate centres."""
    strips = [x0 + STRIP / 2 + index * (STRIP + length) for index in range(fingers + 1)]
    gates = [x + STRIP / 2 + length / 2 for x in strips[:-1]]
    active(cell, "diff", "nsdm", x0, y0, strips[-1] + STRIP / 2, y0 + width)
    for x in strips:
        contacted_strip(cell, x, y0, y0 + width)
    return strips, gates


def gate(cell, x, y0, top, length):
    """One finger's poly from its bottom endcap to a contacted head ending at top."""
    rect(cell, "poly", x - length / 2, y0 - FOLLOWER_ENDCAP, x + length / 2, top)
    rect(cell, "licon", x - 0.085, top - 0.25, x + 0.085, top - 0.08)
    rect(cell, "li", x - length / 2, top - 0.25, x + length / 2, top - 0.08)


def poly_resistor(cell, x, y0, width, length):
    """res_high_po body from y0 with a head at each end. rpm, psdm and npc are drawn per array."""
    top = y0 + length
    rect(cell, "poly", x - width / 2, y0 - HEAD, x + width / 2, top + HEAD)
    rect(cell, "poly_res", x - width / 2, y0, x + width / 2, top)
    half = 0.085 if width < 0.5 else 0.265
    metal = 0.125 if width < 0.5 else 0.295
    for end, sign in ((y0, -1), (top, 1)):
        # One licon slot per head, 0.19 x 2.0 um, as Magic's generator draws it
        rect(cell, "licon", x - 0.095, end, x + 0.095, end + sign * 2.0)
        rect(cell, "li", x - width / 2, end - sign * 0.08, x + width / 2, end + sign * HEAD)
        low, high = sorted((end, end + sign * 2.0))
        cut_row(cell, "mcon", x - half, low + 0.01, x + half, high - 0.02)
        rect(cell, "met1", x - metal, end - sign * 0.055, x + metal, end + sign * (HEAD - 0.03))


def picture(gds, png, width, height):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


# TRICE_DRVOUT
DRIVER_LENGTH = 0.15  # gate length of both rows
PFET_FINGER, PFET_FINGERS = 6.0, 6
NFET_FINGER, NFET_FINGERS = 4.0, 8
ROW_GAP = 0.8  # ndiff to pdiff, room for the in stub between the rows


def driver_row(cell, x, y, width, fingers, implant):
    """Fingers fed from a 0.33 um poly bar at each end. Returns the strip centres and bar edges."""
    left, right = x - 0.53, x + width + 0.2
    centres = mos_row(cell, x, y, fingers, width, DRIVER_LENGTH, implant, left, right + 0.33)
    for centre in centres:
        cut_row(cell, "licon", x, centre - 0.085, x + width, centre + 0.085, 0.1)
        rect(cell, "li", x + 0.02, centre - 0.085, x + width - 0.02, centre + 0.085)
        cut_row(cell, "mcon", x, centre - 0.085, x + width, centre + 0.085, 0.1)
    for bar in (left, right):
        gate_bar(cell, bar, centres[0] + STRIP / 2, bar + 0.33, centres[-1] - STRIP / 2, 0.05, 0.05)
    return centres, left, right


def draw_drvout(layout):
    cell = layout.create_cell("trice_drvout")
    pitch = STRIP + DRIVER_LENGTH

    # FLOORPLAN
    # The drains of both rows end on one strap at the right (east) edge, the side that faces the
    # switch's gate pin, and the sources leave to the left on the vdd and vss rails.
    drain_end = PFET_FINGER
    n_height = NFET_FINGERS * pitch + STRIP
    p_height = PFET_FINGERS * pitch + STRIP
    n_x1, n_y1 = drain_end - NFET_FINGER, 0.0
    p_x1, p_y1 = drain_end - PFET_FINGER, n_height + ROW_GAP
    top = p_y1 + p_height
    tap_x1, tap_x2 = p_x1 - 1.24, p_x1 - 0.83
    rail_x1 = tap_x1 - 0.4
    strap_x1, strap_x2 = drain_end + 0.7, drain_end + 1.5

    # DEVICES
    n_strips, n_left, _ = driver_row(cell, n_x1, n_y1, NFET_FINGER, NFET_FINGERS, "nsdm")
    p_strips, p_left, p_right = driver_row(cell, p_x1, p_y1, PFET_FINGER, PFET_FINGERS, "psdm")
    rect(cell, "nwell", tap_x1 - 0.18, p_y1 - 0.18, drain_end + 0.2, top + 0.18)

    # TAPS AND RAILS
    for bottom, height, implant, name in ((n_y1, n_height, "psdm", "vss"), (p_y1, p_height, "nsdm", "vdd")):
        tap(cell, tap_x1, bottom, tap_x2, bottom + height, implant, (0.12, 0.04), metal=False)
        via(cell, "via1", rail_x1, bottom, tap_x2, bottom + height)
        label(cell, "met1", name, (rail_x1 + tap_x2) / 2, bottom + height / 2)

    # SOURCE AND DRAIN STRIPS
    # Every strip leaves the diffusion on met2 to keep met1 off the gate straps. The preceding
    # driver barely settles at ss_cold, so the in node must carry as little wiring as possible.
    for strips, x1, x2 in ((n_strips, n_x1, drain_end), (p_strips, p_x1, drain_end)):
        for index, middle in enumerate(strips):
            rect(cell, "met1", x1, middle - 0.115, x2, middle + 0.115)
            if index % 2:
                via(cell, "via1", x2 - 0.7, middle - 0.13, x2, middle + 0.13)
                rect(cell, "met2", x2 - 0.7, middle - 0.13, strap_x1 + 0.1, middle + 0.13)
            else:
                via(cell, "via1", x1, middle - 0.13, x1 + 0.7, middle + 0.13)
                rect(cell, "met2", tap_x2 - 0.1, middle - 0.13, x1 + 0.7, middle + 0.13)

    # OUTPUT STRAP
    rect(cell, "met2", strap_x1, n_y1, strap_x2, top)
    label(cell, "met2", "out", (strap_x1 + strap_x2) / 2, top / 2)

    # GATE LINKS AND INPUT
    # li1 joins the four gate straps across the row gap, so every finger is fed from both ends,
    # and the in stub leaves the gap on met1.
    link_y1 = (n_y1 + n_height + p_y1) / 2 - 0.13
    link_y2 = link_y1 + 0.26
    rect(cell, "li", p_right + 0.08, n_y1 + STRIP, p_right + 0.25, p_y1 + STRIP)
    rect(cell, "li", n_left + 0.08, n_y1 + STRIP, n_left + 0.25, link_y2)
    rect(cell, "li", p_left + 0.08, link_y1, p_left + 0.25, p_y1 + STRIP)
    rect(cell, "li", p_left + 0.08, link_y1, p_right + 0.25, link_y2)
    cut_row(cell, "mcon", p_left + 0.08, link_y1, p_left + 0.25, link_y2)
    rect(cell, "met1", rail_x1, link_y1 - 0.02, p_left + 0.28, link_y2 + 0.02)
    label(cell, "met1", "in", rail_x1 + 0.2, (link_y1 + link_y2) / 2)
    return cell


# TRICE_SW
ENDCAP = 0.15      # poly past the diffusion at the open end of a finger
BAR_GAP = 0.25     # diffusion to the gate bar
BAR = 0.37         # gate bar width, a licon with 0.1 of poly each side
CAP_GAP = 1.0
PLATE = 0.3


def schematic_sizes(path):
    devices = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0] in ("xm1", "xm2", "xcb1"):
            devices[fields[0]] = {k: float(v) for k, v in (item.split("=") for item in fields if "=" in item)}
    if set(devices) != {"xm1", "xm2", "xcb1"}:
        raise SystemExit(f"{path}: xm1, xm2 or xcb1 missing")
    return devices


def switch_row(cell, x, y, device, metal, bar_right=False):
    """NMOS row with every gate on one poly bar at the left end (or the right one).

    metal is the range along the strip, from x, where met1 and its mcons are drawn on every strip.
    Returns the strip centres and the bar's li box.
    """
    fingers, width, length = int(device["nf"]), device["w"] / device["nf"], device["l"]
    bar = x + width + BAR_GAP if bar_right else x - BAR_GAP - BAR
    start, end = (x - ENDCAP, bar + BAR) if bar_right else (bar, x + width + ENDCAP)
    centres = mos_row(cell, x, y, fingers, width, length, "nsdm", start, end)
    bar_li = gate_bar(cell, bar, y, bar + BAR, centres[-1] + STRIP / 2, 0.1, -0.02)
    for centre in centres:
        cuts = cut_row(cell, "licon", x, centre - 0.085, x + width, centre + 0.085, 0.06)
        li_left, li_right = cuts[0] - 0.08, cuts[2] + 0.08
        rect(cell, "li", li_left, centre - 0.085, li_right, centre + 0.085)
        rect(cell, "met1", x + metal[0], centre - 0.13, x + metal[1], centre + 0.13)
        cut_row(cell, "mcon", max(x + metal[0] + 0.06, li_left), centre - 0.085,
                min(x + metal[1] - 0.06, li_right), centre + 0.085)
    return centres, bar_li


def draw_sw(layout):
    cell = layout.create_cell("trice_sw")
    sizes = schematic_sizes(os.path.join(ROOT, "spice", "trice_sw.spice"))
    switch, cascode, cap = sizes["xm1"], sizes["xm2"], sizes["xcb1"]["w"]
    rows = cascode["nf"] * (cascode["l"] + STRIP) + STRIP
    middle = rows / 2

    # BYPASS CAPACITORS
    array = 2 * cap + CAP_GAP
    cap_bottom = middle - array / 2
    for column in range(2):
        for row in range(2):
            mim(cell, PLATE + column * (cap + CAP_GAP), cap_bottom + row * (cap + CAP_GAP), cap)
    plate_right = array + 2 * PLATE
    rect(cell, "met3", 0, cap_bottom - PLATE, plate_right, cap_bottom + array + PLATE)
    rect(cell, "met4", PLATE + 0.195, cap_bottom + 0.195, PLATE + array - 0.195, cap_bottom + array - 0.195)

    # DEVICE PLACEMENT
    x1 = plate_right + 2.5
    switch_height = switch["nf"] * (switch["l"] + STRIP) + STRIP
    y1 = middle - switch_height / 2
    top1 = y1 + switch_height
    x2 = x1 + 4.485  # switch ring, 1 um to the thick-oxide marker, cascode ring

    # NFET_01V8 SWITCH
    switch_strips, switch_bar = switch_row(cell, x1, y1, switch, (0.05, 1.95))
    tap_ring(cell, x1 - 0.92, y1 - 0.34, x1 + 2.34, top1 + 0.34)

    # NFET_G5V0D10V5 CASCODE
    # The gate bar sits on the drain side, so the mid strap never crosses vdd met1. Every strip
    # keeps met1 over its whole length. Met1 on the strip ends alone would lower the drain charge,
    # but it leaves li in series along each strip, which the capacitance-only extraction hides.
    cascode_strips, cascode_bar = switch_row(cell, x2, 0, cascode, (0.05, 4.93), bar_right=True)
    ring = tap_ring(cell, x2 - 0.38, -0.38, x2 + 6.0, rows + 0.38)
    rect(cell, "hvi", x2 - 0.67 - 0.185, -0.67 - 0.185, x2 + 6.29 + 0.185, rows + 0.67 + 0.185)
    rect(cell, "hvntm", x2 - 0.185, -0.185, x2 + 5.185, rows + 0.185)

    # GATE G
    left, bottom, right, top = switch_bar
    rect(cell, "met1", x1 - 0.75, y1, x1 - 0.32, top1)
    cut_row(cell, "mcon", left, bottom + 0.06, right, top - 0.06)
    rect(cell, "met1", 0, middle - 0.5, x1 - 0.32, middle + 0.5)
    label(cell, "met1", "g", 0, middle - 0.5, 0.5, middle + 0.5)

    # GROUND VSS
    rect(cell, "met2", x1 + 0.05, -0.67, x1 + 0.8, rows + 0.67)
    for centre in switch_strips[0::2]:
        cut_row(cell, "via1", x1 + 0.1, centre - 0.075, x1 + 0.75, centre + 0.075)
    for centre in switch_strips[1::2]:
        via(cell, "via2", x1 + 0.325, centre - 0.1, x1 + 0.525, centre + 0.1, metals=False)
    rect(cell, "met3", plate_right - 0.1, y1, x1 + 0.8, top1)
    for edge in (y1 - 0.63, top1 + 0.34):
        cut_row(cell, "via1", x1 + 0.05, edge, x1 + 0.8, edge + 0.29, 0.07)
    for side in ("bottom", "top"):
        left, bottom, right, top = ring[side]
        rect(cell, "met2", x1 + 0.05, bottom, right, top)
        cut_row(cell, "via1", left + 0.1, bottom, right - 0.1, top, 0.07)
    label(cell, "met3", "vss", plate_right, middle + 2.0, x1 - 1.5, middle + 3.0)

    # MIDPOINT MID
    rect(cell, "met2", x1 + 1.2, y1, x2 + 0.9, top1)
    rect(cell, "met2", x2, 0, x2 + 0.9, rows)
    for centre in switch_strips[1::2]:
        cut_row(cell, "via1", x1 + 1.3, centre - 0.075, x1 + 1.9, centre + 0.075)
    for centre in cascode_strips[0::2]:
        cut_row(cell, "via1", x2 + 0.1, centre - 0.075, x2 + 0.81, centre + 0.075)
    label(cell, "met2", "mid", x2 - 2.0, middle - 0.5, x2 - 1.0, middle + 0.5)

    # CASCODE GATE VDD
    left, bottom, right, top = cascode_bar
    rect(cell, "met1", left - 0.03, 0, x2 + 5.85, rows)
    cut_row(cell, "mcon", left, bottom + 0.06, right, top - 0.06)
    for low in (8.0, rows - 11.0):
        via_stack(cell, "met1", "met4", left - 0.03, low, x2 + 5.85, low + 3.0)
        rect(cell, "met4", PLATE + array - 1.0, low + 1.0, x2 + 5.85, low + 2.0)
    label(cell, "met4", "vdd", x1, 9.0, x1 + 1.0, 10.0)

    # DRAIN D
    for centre in cascode_strips[1::2]:
        rect(cell, "met2", x2 + 4.28, centre - 0.14, x2 + 4.92, centre + 0.14)
        for left in (4.365, 4.685):
            rect(cell, "via1", x2 + left, centre - 0.075, x2 + left + 0.15, centre + 0.075)
        rect(cell, "via2", x2 + 4.5, centre - 0.1, x2 + 4.7, centre + 0.1)

    # The kit gives no electromigration limit, so the strap is stepped for an estimated 1.5 mA/um
    # of met3 at 12 mA of mean drain current. It keeps off the mid strap and the vdd stacks.
    first, last = cascode_strips[1] - 0.2, cascode_strips[-2] + 0.2
    for start, end, left, right in ((0.0, 10.0, 3.5, 4.9), (10.0, 22.0, 2.3, 4.9)):
        rect(cell, "met3", x2 + left, first + start, x2 + right, first + end)
        rect(cell, "met3", x2 + left, last - end, x2 + right, last - start)
    rect(cell, "met3", x2 + 1.5, first + 22.0, x2 + 5.5, last - 22.0)
    exit_right = x2 + 7.0
    rect(cell, "met3", x2 + 1.5, middle - 4.0, exit_right, middle + 4.0)
    label(cell, "met3", "d", exit_right - 0.5, middle - 4.0, exit_right, middle + 4.0)
    return cell


# TRICE_DET
# FOLLOWER ROW
FINGER = 6.0       # width of one finger of the nf=2, 12 um devices
LENGTH = 0.5
ROW_Y = 3.0
ROW_TOP = ROW_Y + FINGER
A_HEAD = ROW_TOP + 0.5        # xmfollow and dummy gate heads
B_HEAD = ROW_TOP + 1.1        # xmfollow_ref gate heads, above the xmfollow bar
BIAS_X = 18.0                 # centre of xmbias

# RESISTORS
RES_Y = 16.0                  # bottom of every resistor body
NARROW, WIDE = 0.35, 0.69
FEED, GATE, LOAD = 28.5, 25.0, 31.0
# Array order left to right: x, width, length, role
RESISTORS = [
    (-7.6, NARROW, FEED, "dummy"), (-6.6, NARROW, FEED, "feed1"), (-5.6, NARROW, FEED, "feed2"),
    (-4.6, NARROW, GATE, "gate_bias"), (-3.6, NARROW, GATE, "gate_tap"),
    (-2.1, WIDE, LOAD, "dummy"), (-0.7, WIDE, LOAD, "load"), (0.7, WIDE, LOAD, "load_ref"),
    (2.1, WIDE, LOAD, "dummy"),
    (3.6, NARROW, GATE, "ref_tap"), (4.6, NARROW, GATE, "ref_bias"),
    (5.6, NARROW, FEED, "feed3"), (6.6, NARROW, FEED, "feed4"), (7.6, NARROW, FEED, "dummy"),
    (9.0, WIDE, LOAD, "source"), (10.4, WIDE, LOAD, "dummy"),
]

# CAPACITORS
HOLD, TAP, DIVIDE, BYPASS = 31.6, 6.3, 2.2, 10.0
HOLD_Y = 14.0
EDGE = 33.6                   # half width of the cell

# ROUTING LEVELS
TAP_Y = 10.8                  # tap and tap_ref met1 runs
DET_Y = 12.3                  # det and det_ref met2 runs under the resistor heads
JUMP_Y = 12.85                # xrfeed middle jumper
BIAS_Y = 13.4                 # bias met2 run
RAIL_Y = 0.5                  # vss met2 rail
VDD_Y = 1.25                  # vdd met2 run to the port, clear of the xctap plate
TOP_RAIL_Y = 48.3             # vss met2 rail over the resistor tops
TOP = 50.5


def draw_row(cell):
    strips, gates = nfet_island(cell, -1.725, ROW_Y, FINGER, LENGTH, 4)
    tap_gates, ref_gates = [gates[0], gates[3]], [gates[1], gates[2]]
    for x in tap_gates:
        gate(cell, x, ROW_Y, A_HEAD, LENGTH)
    for x in ref_gates:
        gate(cell, x, ROW_Y, B_HEAD, LENGTH)
        cut_row(cell, "mcon", x - 0.085, B_HEAD - 0.25, x + 0.085, B_HEAD - 0.08)
    rect(cell, "npc", -3.2, A_HEAD - 0.35, 3.2, B_HEAD + 0.02)
    rect(cell, "li", tap_gates[0] - 0.085, A_HEAD - 0.25, tap_gates[1] + 0.085, A_HEAD - 0.08)

    # xmfollow gate out to the left
    cut_row(cell, "mcon", tap_gates[0] - 0.085, A_HEAD - 0.25, tap_gates[0] + 0.085, A_HEAD - 0.08)
    rect(cell, "met1", tap_gates[0] - 0.15, A_HEAD - 0.31, tap_gates[0] + 0.15, TAP_Y + 0.15)

    # xmfollow_ref gates out to the right
    rect(cell, "met1", ref_gates[0] - 0.23, B_HEAD - 0.28, tap_gates[1] + 0.15, B_HEAD - 0.05)
    rect(cell, "met1", tap_gates[1] - 0.15, B_HEAD - 0.28, tap_gates[1] + 0.15, TAP_Y + 0.15)

    # Dummy fingers
    # Each dummy sits on its own diffusion, because the pair's end strips are det and a shared
    # strip would leave the dummy with a terminal off vss, which LVS then keeps as a device.
    for side in (-1, 1):
        x0 = -1.725 - 0.3 - 1.08 if side < 0 else 1.725 + 0.3
        dummy_strips, dummy_gates = nfet_island(cell, x0, ROW_Y, FINGER, LENGTH, 1)
        gate(cell, dummy_gates[0], ROW_Y, A_HEAD, LENGTH)
        for x in dummy_strips:
            rect(cell, "li", x - 0.085, 1.95, x + 0.085, A_HEAD - 0.08)
        rect(cell, "li", dummy_strips[0] - 0.085, A_HEAD - 0.25, dummy_strips[1] + 0.085, A_HEAD - 0.08)

    rect(cell, "nsdm", -3.23, ROW_Y - 0.125, 3.23, ROW_TOP + 0.125)

    # Substrate tap under the row
    tap(cell, -3.3, 1.7, 3.3, 2.2)
    for x in (-3.1, 3.1):
        rect(cell, "met1", x - 0.2, RAIL_Y - 0.25, x + 0.2, 2.1)
        via(cell, "via1", x - 0.2, RAIL_Y - 0.2, x + 0.2, RAIL_Y + 0.2)

    # Source and drain bars over the row
    vdd_y, det_y, ref_y = ROW_Y + 0.6, ROW_Y + 2.5, ROW_Y + 4.0
    rect(cell, "met2", -6.85, vdd_y - 0.25, strips[3] + 0.2, vdd_y + 0.25)
    rect(cell, "met2", -2.85, det_y - 0.25, strips[4] + 0.2, det_y + 0.25)
    rect(cell, "met2", strips[2] - 0.2, ref_y - 0.25, 2.85, ref_y + 0.25)
    for x, y in ((strips[1], vdd_y), (strips[3], vdd_y), (strips[0], det_y), (strips[4], det_y),
                 (strips[2], ref_y)):
        via(cell, "via1", x - 0.13, y - 0.2, x + 0.13, y + 0.2)
    return det_y, ref_y


def draw_bias(cell):
    strips, gates = nfet_island(cell, BIAS_X - 0.79 - STRIP / 2, ROW_Y, FINGER, LENGTH, 2)
    rect(cell, "npc", gates[0] - 0.35, A_HEAD - 0.35, gates[1] + 0.35, A_HEAD + 0.02)
    for x in gates:
        gate(cell, x, ROW_Y, A_HEAD, LENGTH)
    rect(cell, "li", gates[0] - 0.085, A_HEAD - 0.25, gates[1] + 0.085, A_HEAD - 0.08)
    rect(cell, "li", strips[1] - 0.085, ROW_Y, strips[1] + 0.085, A_HEAD - 0.08)

    # Sources down to the xrsource run, drain up to the bias run
    for x in (strips[0], strips[2]):
        rect(cell, "met1", x - 0.13, 1.0, x + 0.13, ROW_Y + 0.2)
    rect(cell, "met1", 8.85, 1.0, strips[2] + 0.13, 1.4)
    via(cell, "via1", strips[1] - 0.13, ROW_TOP - 0.6, strips[1] + 0.13, ROW_TOP - 0.2)
    rect(cell, "met2", strips[1] - 0.2, ROW_TOP - 0.65, strips[1] + 0.2, BIAS_Y + 0.2)

    # Substrate tap beside it
    tap(cell, 19.6, ROW_Y, 20.1, ROW_Y + FINGER)
    rect(cell, "met1", 19.65, RAIL_Y - 0.25, 20.05, ROW_Y + 0.5)
    via(cell, "via1", 19.65, RAIL_Y - 0.2, 20.05, RAIL_Y + 0.2)


def draw_resistors(cell):
    ends = {}
    for x, width, length, role in RESISTORS:
        poly_resistor(cell, x, RES_Y, width, length)
        ends[role if role != "dummy" else f"dummy{x}"] = (x, width, RES_Y + length)
        if role == "dummy":
            metal = 0.125 if width < 0.5 else 0.295
            rect(cell, "met1", x - metal, RES_Y - HEAD + 0.03, x + metal, RES_Y + length + HEAD - 0.03)
    left = min(x - width / 2 for x, width, _, _ in RESISTORS)
    right = max(x + width / 2 for x, width, _, _ in RESISTORS)
    bottom, top = RES_Y - HEAD, RES_Y + max(length for _, _, length, _ in RESISTORS) + HEAD
    rect(cell, "npc", left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)
    rect(cell, "rpm", left - 0.46, bottom - 0.2, right + 0.46, top + 0.2)
    rect(cell, "psdm", left - 0.56, bottom - 0.3, right + 0.56, top + 0.3)

    # Series joins at the top heads
    for first, second in (("feed1", "feed2"), ("gate_bias", "gate_tap"), ("ref_tap", "ref_bias"),
                          ("feed3", "feed4")):
        (xa, _, end), (xb, _, _) = ends[first], ends[second]
        rect(cell, "met1", xa - 0.125, end + 0.75, xb + 0.125, end + 1.25)

    # vss over the tops
    rect(cell, "met2", -7.85, TOP_RAIL_Y - 0.3, 10.75, TOP_RAIL_Y + 0.3)
    for role, (x, width, end) in ends.items():
        if role.startswith("dummy") or role in ("load", "load_ref", "source"):
            rect(cell, "met1", x - 0.15, end + 0.1, x + 0.15, TOP_RAIL_Y + 0.25)
            via(cell, "via1", x - 0.15, TOP_RAIL_Y - 0.2, x + 0.15, TOP_RAIL_Y + 0.2)
    for x in (-6.0, -2.0, 2.0, 6.0):
        via(cell, "via2", x - 0.5, TOP_RAIL_Y - 0.3, x + 0.5, TOP_RAIL_Y + 0.3)

    # Bottom heads down to the routing levels
    def drop(role, y, half=None):
        x = ends[role][0]
        rect(cell, "met1", x - 0.15, y - 0.2, x + 0.15, RES_Y - 1.5)
        if half:
            via(cell, "via1", x - 0.15, y - half, x + 0.15, y + half)

    for role in ("gate_bias", "ref_bias", "feed4"):
        drop(role, BIAS_Y, 0.2)
    rect(cell, "met2", -4.8, BIAS_Y - 0.2, 25.3, BIAS_Y + 0.2)
    for role in ("feed2", "feed3"):
        drop(role, JUMP_Y, 0.15)
    rect(cell, "met2", -5.8, JUMP_Y - 0.2, 5.8, JUMP_Y + 0.2)
    for role in ("load", "load_ref"):
        drop(role, DET_Y, 0.15)
    for role in ("gate_tap", "ref_tap"):
        drop(role, TAP_Y)
    drop("feed1", RES_Y - 1.8, 0.2)
    drop("source", 1.2)


def draw_capacitors(cell, det_y, ref_y):
    # Hold capacitors on one vss plate that also reaches the bottom rail at both edges
    mim(cell, -0.8 - HOLD, HOLD_Y, HOLD, 0.6)
    mim(cell, 0.8, HOLD_Y, HOLD, 0.6)
    rect(cell, "met3", -EDGE, HOLD_Y - 0.14, EDGE, 49.5)
    for side in (-1, 1):
        rect(cell, "met3", side * EDGE, RAIL_Y - 0.3, side * (EDGE - 1.0), HOLD_Y)
        via(cell, "via2", side * (EDGE - 0.9), RAIL_Y - 0.3, side * (EDGE - 0.1), RAIL_Y + 0.3)

    # det and det_ref leave the row, land on the top plates and leave the cell side by side
    for side in (-1, 1):
        x = side * 2.6
        via_stack(cell, "met2", "met4", *square(x, 12.0, 0.4))
        rect(cell, "met4", x - 0.3, 11.6, x + 0.3, HOLD_Y + 1.0)
        rect(cell, "met4", side * 1.4, HOLD_Y + HOLD - 1.0, side * 2.0, TOP)
    rect(cell, "met2", -2.85, det_y - 0.25, -2.35, DET_Y + 0.2)
    rect(cell, "met2", -2.85, DET_Y - 0.2, -0.55, DET_Y + 0.2)
    rect(cell, "met2", 2.35, ref_y - 0.25, 2.85, DET_Y + 0.2)
    rect(cell, "met2", 0.55, DET_Y - 0.2, 2.85, DET_Y + 0.2)

    # Tap and divider pairs, mirrored about the row
    for side in (-1, 1):
        tap_x0 = -15.5 if side < 0 else 9.2
        divide_x0 = -6.6 if side < 0 else 4.4
        mim(cell, tap_x0, 2.0, TAP, 0.6)
        mim(cell, divide_x0, 2.0, DIVIDE, 0.6)
        stack_x = side * 8.0
        rect(cell, "met1", side * 1.035, TAP_Y - 0.15, stack_x, TAP_Y + 0.15)
        via_stack(cell, "met1", "met3", *square(stack_x, TAP_Y, 0.25))
        rect(cell, "met3", side * 9.6, 8.0, side * 7.5, TAP_Y + 0.4)
        via(cell, "via3", stack_x - 0.25, 9.35, stack_x + 0.25, 9.85)
        centre = divide_x0 + DIVIDE / 2
        rect(cell, "met4", centre - 0.3, 3.5, centre + 0.3, 9.9)
        rect(cell, "met4", min(centre, stack_x) - 0.3, 9.3, max(centre, stack_x) + 0.3, 9.9)
        rect(cell, "met3", centre - 0.5, RAIL_Y - 0.3, centre + 0.5, 2.0)
        via(cell, "via2", centre - 0.5, RAIL_Y - 0.3, centre + 0.5, RAIL_Y + 0.3)

    # rf reaches the detector tap only
    rect(cell, "met4", -EDGE, 4.85, -15.0, 5.45)

    # xctap_ref's top plate on the vss plate of xcbias
    rect(cell, "met4", 15.0, 7.3, 20.9, 7.9)
    via(cell, "via3", 20.35, 7.35, 20.85, 7.85)

    # Bias bypass
    mim(cell, 22.0, 0.5, BYPASS, 0.6)
    rect(cell, "met3", 19.5, RAIL_Y - 0.3, EDGE, 10.7)
    via(cell, "via2", 19.7, RAIL_Y - 0.3, 20.5, RAIL_Y + 0.3)
    rect(cell, "met4", 24.7, 10.0, 25.3, 12.6)
    via_stack(cell, "met2", "met4", *square(25.0, 12.25, 0.35))
    rect(cell, "met2", 24.7, 12.0, 25.3, BIAS_Y + 0.2)


def draw_det(layout):
    cell = layout.create_cell("trice_det")
    det_y, ref_y = draw_row(cell)
    draw_bias(cell)
    draw_resistors(cell)
    draw_capacitors(cell, det_y, ref_y)

    # SUPPLY AND GROUND RAILS
    rect(cell, "met2", -EDGE, RAIL_Y - 0.3, EDGE, RAIL_Y + 0.3)
    rect(cell, "met2", -6.85, VDD_Y - 0.2, -6.35, RES_Y - 1.6)
    rect(cell, "met2", -EDGE, VDD_Y - 0.2, -6.35, VDD_Y + 0.2)

    # PORTS
    label(cell, "met4", "rf", -EDGE, 4.85, -EDGE + 0.6, 5.45)
    label(cell, "met4", "det", -2.0, TOP - 0.6, -1.4, TOP)
    label(cell, "met4", "det_ref", 1.4, TOP - 0.6, 2.0, TOP)
    label(cell, "met2", "vdd", -EDGE, VDD_Y - 0.2, -EDGE + 0.6, VDD_Y + 0.2)
    label(cell, "met2", "vss", -EDGE, RAIL_Y - 0.3, -EDGE + 0.6, RAIL_Y + 0.3)
    rect(cell, "boundary", -EDGE, 0.0, EDGE, TOP)
    return cell


# CELLS
CELLS = {
    "trice_drvout": (draw_drvout, 480, 400),
    "trice_sw": (draw_sw, 600, 500),
    "trice_det": (draw_det, 640, 480),
}

if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        if name not in CELLS:
            raise SystemExit(f"unknown cell {name}, expected one of {', '.join(CELLS)}")
        draw, width, height = CELLS[name]
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout)
        gds = os.path.join(ROOT, "build", "layout", f"{name}.gds")
        png = os.path.join(ROOT, "doc", f"{name}.png")
        os.makedirs(os.path.dirname(gds), exist_ok=True)
        layout.write(gds)
        picture(gds, png, width, height)
        print(f"wrote {gds} and {png}")

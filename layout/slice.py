# ============================================================================
# slice.py  comparator slice layout from the kit's PCells
# ============================================================================

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PCELL_PATH = os.path.join(KIT, "libs.tech/klayout/python")
sys.path[:0] = [PCELL_PATH, os.path.join(PCELL_PATH, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

FIXED_CELLS = os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "tgo":       (44, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = ["via1", "via2", "via3", "via4"]

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# npn13G2 cells abut on their pSD frames: 6.70 um across, 6.66 um between a
# row and its mirror, 7.11 um between two rows of the same orientation.
PITCH_X      = 6.70
PITCH_MIRROR = 6.66
PITCH_ROW    = 7.11
WIRE         = 0.30
PAD          = 0.39
CUT          = 0.19
TRACK_NEAR   = 2.10
TRACK_FAR    = 2.90

# npn13G2 terminals, from the cell's centre in its own orientation
COLLECTOR_Y = 1.13
BASE_Y      = -1.14

# first drain stripe of an nmosHV unit (l = 1 um) from the PCell's origin,
# and the stripe pitch
DRAIN_X      = 1.53
FINGER_PITCH = 1.38


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.variants = {}
        self.npn = self._kit_npn()

    # The npn13G2 PCell draws GDS that the DRC deck refuses, so the kit's
    # fixed cell is read from its GDS at build time.
    def _kit_npn(self):
        kit = db.Layout()
        kit.read(FIXED_CELLS)
        cell = self.layout.create_cell("npn13G2")
        cell.copy_tree(kit.cell("npn13G2"))
        return cell

    # shapes
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hwire(self, layer, x1, x2, y, width=WIRE):
        half = width / 2
        self.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        half = width / 2
        self.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def via(self, x, y, lower="metal1", upper="metal2"):
        first, last = METALS.index(lower), METALS.index(upper)
        half, cut = PAD / 2, CUT / 2
        for level in range(first, last + 1):
            self.box(METALS[level], x - half, y - half, x + half, y + half)
        for level in range(first, last):
            self.box(CUTS[level], x - cut, y - cut, x + cut, y + cut)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, x, y))

    # devices
    def pcell(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def mos(self, name, width, length, x, y, fingers=1):
        """MOS PCell with its gates strapped by poly over the top edge of the
        channel; returns the contact stripe centres and the gate contact."""
        self.pcell(name, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
        pitch = 0.38 + length
        top = y + width / fingers
        stripes = [x + 0.15 + index * pitch for index in range(fingers + 1)]
        gates = [x + 0.34 + index * pitch + length / 2 for index in range(fingers)]
        half = max(length / 2, 0.15)
        self.box("gatpoly", gates[0] - half, top + 0.10, gates[-1] + half, top + 0.53)
        for centre in gates:
            self.box("cont", centre - 0.08, top + 0.30, centre + 0.08, top + 0.46)
        self.box("metal1", gates[0] - 0.13, top + 0.25, gates[-1] + 0.13, top + 0.51)
        return stripes, (gates[0], top + 0.38)

    def hbt(self, x, y, flipped=False):
        self.top.insert(db.DCellInstArray(self.npn.cell_index(), db.DTrans(0, flipped, x, y)))

    # npn13G2 terminals: collector and base by an M1 stub to a via at y_to,
    # emitter by a via from its M2 pad
    def collector(self, x, y, flipped, y_to, offset=0.0, upper="metal2"):
        sign = -1 if flipped else 1
        self.vwire("metal1", x + offset, y + sign * COLLECTOR_Y, y_to)
        self.via(x + offset, y_to, "metal1", upper)

    def base(self, x, y, flipped, y_to, offset=0.0, upper="metal2"):
        sign = -1 if flipped else 1
        self.vwire("metal1", x + offset, y + sign * BASE_Y, y_to)
        self.via(x + offset, y_to, "metal1", upper)

    def emitter(self, x, y):
        self.via(x, y, "metal2", "metal3")

    def shorted(self, x, y):
        self.box("metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.26)


# ----------------------------------------------------------------------------
# Tail row
# ----------------------------------------------------------------------------
def tail_unit(drawing, x, y_row, width, fingers):
    """nmosHV unit under the vbn bar, its channel's top edge at y_row + 5;
    returns the first drain's x and the top of the drains' Metal3."""
    finger = width / fingers
    y = y_row + 5.0 - finger
    stripes, _ = drawing.mos("nmosHV", width, 1.0, x, y, fingers)

    # sources down to the gnd bar
    for stripe in stripes[::2]:
        drawing.box("metal1", stripe - 0.08, y_row - 0.8, stripe + 0.08, y + 0.5)

    # drains up to Metal3, joined on Metal2 where there are several
    drains = stripes[1::2]
    for drain in drains:
        drawing.via(drain, y + finger * 0.3, "metal1", "metal3")
        drawing.via(drain, y + finger * 0.7, "metal1", "metal3")
        drawing.vwire("metal3", drain, y + finger * 0.3, y + finger * 0.7)
    if len(drains) > 1:
        drawing.hwire("metal2", drains[0], drains[-1], y + finger * 0.7)
    return drains[0], y + finger * 0.7


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
Y_ROW1    = 0.0
Y_ROW2    = Y_ROW1 - PITCH_MIRROR
Y_CASCODE = Y_ROW1 + PITCH_ROW
Y_LATCH   = Y_ROW1
Y_STEER   = Y_LATCH - PITCH_ROW
Y_TAIL    = -18.0
Y_GND     = Y_TAIL - 1.15
Y_VBN     = Y_TAIL + 5.38
Y_VCC     = 21.0

PREAMP_X0 = 16.0
LATCH_X0  = PREAMP_X0 + 5 * PITCH_X + 10.0


def preamp_x(column):
    return PREAMP_X0 + column * PITCH_X


def latch_x(column):
    return LATCH_X0 + column * PITCH_X


def draw_preamp(drawing):
    x = preamp_x

    # input pair, common centroid with dummies at the row ends
    rows = {Y_ROW1: ("D", "A", "B", "B", "A", "D"), Y_ROW2: ("D", "B", "A", "A", "B", "D")}
    y_inp, y_inn = Y_ROW1 - 3.33 + 0.45, Y_ROW1 - 3.33 - 0.45
    collector_tracks = {Y_ROW1: {"A": Y_ROW1 + TRACK_NEAR, "B": Y_ROW1 + TRACK_FAR},
                        Y_ROW2: {"A": Y_ROW2 - TRACK_NEAR, "B": Y_ROW2 - TRACK_FAR}}
    for y, pattern in rows.items():
        flipped = y == Y_ROW2
        offset = 0.45 if flipped else -0.45
        for column, side in enumerate(pattern):
            drawing.hbt(x(column), y, flipped)
            if side == "D":
                drawing.shorted(x(column), y)
                drawing.emitter(x(column), y)
                continue
            drawing.collector(x(column), y, flipped, collector_tracks[y][side])
            drawing.base(x(column), y, flipped, y_inp if side == "A" else y_inn, offset)
            drawing.emitter(x(column), y)

    # base lines
    drawing.hwire("metal2", x(1) - 0.45, x(4) + 0.45, y_inp)
    drawing.hwire("metal2", x(1) - 0.45, x(4) + 0.45, y_inn)
    drawing.label("metal2", "inp", x(1) - 0.45, y_inp)
    drawing.label("metal2", "inn", x(1) - 0.45, y_inn)

    # collector lines, joined across the rows at the block's sides
    cp_left, cn_right = x(0) - 1.6, x(5) + 1.6
    drawing.hwire("metal2", cp_left, x(4), Y_ROW1 + TRACK_NEAR)
    drawing.hwire("metal2", x(2), cn_right, Y_ROW1 + TRACK_FAR)
    drawing.hwire("metal2", cp_left, x(3), Y_ROW2 - TRACK_NEAR)
    drawing.hwire("metal2", x(1), cn_right, Y_ROW2 - TRACK_FAR)
    for y in (Y_ROW1 + TRACK_NEAR, Y_ROW2 - TRACK_NEAR):
        drawing.via(cp_left, y, "metal2", "metal3")
    for y in (Y_ROW1 + TRACK_FAR, Y_ROW2 - TRACK_FAR):
        drawing.via(cn_right, y, "metal2", "metal3")
    drawing.vwire("metal3", cp_left, Y_ROW1 + TRACK_NEAR, Y_ROW2 - TRACK_NEAR)
    drawing.vwire("metal3", cn_right, Y_ROW1 + TRACK_FAR, Y_ROW2 - TRACK_FAR)

    # emitters: a bus in each row, joined down to the tail drains
    for y in (Y_ROW1, Y_ROW2):
        drawing.hwire("metal2", x(1), x(4), y, 0.5)
    for column in range(1, 5):
        _, drain_top = tail_unit(drawing, x(column) - DRAIN_X, Y_TAIL, 10.0, 2)
        drawing.vwire("metal3", x(column), Y_ROW1, drain_top)

    # dummies to gnd
    for column in (0, 5):
        drawing.vwire("metal3", x(column), Y_ROW1, Y_GND)
        drawing.via(x(column), Y_GND, "metal1", "metal3")

    # cascodes
    y_vcas = Y_CASCODE - 2.3
    y_pn, y_po = Y_CASCODE + TRACK_NEAR, Y_CASCODE + TRACK_FAR
    y_load = Y_CASCODE + 4.79
    for column, y_emitter_track, y_output in ((2, Y_ROW1 + TRACK_NEAR, y_pn), (3, Y_ROW1 + TRACK_FAR, y_po)):
        drawing.hbt(x(column), Y_CASCODE)
        drawing.base(x(column), Y_CASCODE, False, y_vcas)
        drawing.emitter(x(column), Y_CASCODE)
        drawing.vwire("metal3", x(column), Y_CASCODE, y_emitter_track)
        drawing.via(x(column), y_emitter_track, "metal2", "metal3")
        drawing.collector(x(column), Y_CASCODE, False, y_output)
        drawing.vwire("metal1", x(column), y_output, y_load - 0.28)

        # loads, side by side above their cascodes
        drawing.pcell("rppd", {"w": "2u", "l": "7.4u", "b": "0"}, x(column) - 1.0, y_load)
        drawing.vwire("metal1", x(column), y_load + 7.68, Y_VCC)
        drawing.via(x(column), Y_VCC)

    # vcas: 44 um of rppd in two strips, the pull-down unit and the capacitor
    strip = 9.0
    y_strip = 19.6 - 22.28
    for left in (strip, strip + 1.5):
        drawing.pcell("rppd", {"w": "0.5u", "l": "22u", "b": "0"}, left, y_strip)
    drawing.hwire("metal1", strip + 0.25, strip + 1.75, y_strip - 0.28)
    drawing.vwire("metal1", strip + 0.25, y_strip + 22.28, Y_VCC)
    drawing.via(strip + 0.25, Y_VCC)
    x_vcas = strip + 1.75
    drawing.via(x_vcas, y_strip + 22.28, "metal1", "metal3")
    drawing.vwire("metal3", x_vcas, y_strip + 22.28, y_vcas)
    drawing.via(x_vcas, y_vcas, "metal2", "metal3")
    drawing.hwire("metal2", x_vcas, x(3), y_vcas)

    pull_down = x(0) + 1.6
    _, drain_top = tail_unit(drawing, pull_down - DRAIN_X, Y_TAIL, 2.5, 1)
    drawing.vwire("metal3", pull_down, drain_top, y_vcas)
    drawing.via(pull_down, y_vcas, "metal2", "metal3")

    cap_x, cap_y = 2.0, 5.0
    drawing.pcell("cmim", {"w": "8u", "l": "8u"}, cap_x, cap_y)
    drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                "vt1_columns": 1, "vt1_rows": 1}, cap_x + 4.0, cap_y + 10.6)
    drawing.box("topmetal1", cap_x + 3.18, cap_y + 7.0, cap_x + 4.82, cap_y + 11.42)
    drawing.hwire("metal3", cap_x + 4.0, x_vcas, cap_y + 10.6)
    drawing.box("metal5", cap_x + 3.4, cap_y - 2.6, cap_x + 4.6, cap_y)
    drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                  cap_x + 4.0, cap_y - 2.0)
    drawing.vwire("metal3", cap_x + 4.0, cap_y - 2.0, Y_GND)
    drawing.via(cap_x + 4.0, Y_GND, "metal1", "metal3")

    return y_po, y_pn


def draw_latch(drawing, y_po, y_pn):
    x = latch_x
    near_up, far_up = Y_LATCH + TRACK_NEAR, Y_LATCH + TRACK_FAR
    near_down, far_down = Y_LATCH - TRACK_NEAR, Y_LATCH - TRACK_FAR

    # gain and latch pairs, Q1a Q2a Q2b Q1b Q3 Q4 Q5 Q6 Q7 Q8
    near, far = (near_up, near_down), (far_up, far_down)
    row = [near, far, far, near, near, far, near, far, near, far]
    for column, (y_collector, y_base) in enumerate(row):
        drawing.hbt(x(column), Y_LATCH)
        drawing.collector(x(column), Y_LATCH, False, y_collector)
        drawing.base(x(column), Y_LATCH, False, y_base)

    # collector lines: mn mp over the master, sn sp over the slave
    drawing.hwire("metal2", x(0), x(5) + 1.6, near_up)
    drawing.hwire("metal2", x(0), x(5), far_up)
    drawing.hwire("metal2", x(6), x(9) + 1.6, near_up)
    drawing.hwire("metal2", x(6), x(9), far_up)

    # base lines: ip in, then mp mn, then sp sn
    drawing.hwire("metal2", x(0) - 5.0, x(3), near_down)
    drawing.hwire("metal2", x(0) - 4.0, x(3), far_down)
    drawing.hwire("metal2", x(4), x(7), near_down)
    drawing.hwire("metal2", x(4), x(7), far_down)
    drawing.hwire("metal2", x(8), x(9), near_down)
    drawing.hwire("metal2", x(8), x(9) + 1.6, far_down)

    # cross connections
    for x_riser, y_from, y_to in ((x(4) + 1.6, far_up, near_down), (x(5) + 1.6, near_up, far_down),
                                  (x(8) + 1.6, far_up, near_down), (x(9) + 1.6, near_up, far_down),
                                  (x(0) - 5.0, y_po, near_down), (x(0) - 4.0, y_pn, far_down)):
        drawing.via(x_riser, y_from, "metal2", "metal3")
        drawing.via(x_riser, y_to, "metal2", "metal3")
        drawing.vwire("metal3", x_riser, y_from, y_to)
    drawing.hwire("metal2", preamp_x(3), x(0) - 5.0, y_po)
    drawing.hwire("metal2", preamp_x(2), x(0) - 4.0, y_pn)

    # emitter groups down to the steering pairs' collectors
    for first, drop in ((0, 1.5), (4, 4.5), (6, 6.5), (8, 8.5)):
        last = 3 if first == 0 else first + 1
        drawing.hwire("metal2", x(first), x(last), Y_LATCH, 0.5)
        drawing.via(x(drop), Y_LATCH, "metal2", "metal3")
        drawing.vwire("metal3", x(drop), Y_LATCH, Y_STEER + TRACK_NEAR)

    # steering pairs: (column, clock track, tail track)
    y_ckcp, y_ckcn = Y_STEER - TRACK_NEAR, Y_STEER - TRACK_FAR
    y_eg, y_el = Y_STEER - 4.0, Y_STEER - 4.7
    for column, y_clock, y_tail in ((1.5, y_ckcn, y_eg), (4.5, y_ckcp, y_el),
                                    (6.5, y_ckcp, y_eg), (8.5, y_ckcn, y_el)):
        drawing.hbt(x(column), Y_STEER)
        drawing.collector(x(column), Y_STEER, False, Y_STEER + TRACK_NEAR, upper="metal3")
        drawing.base(x(column), Y_STEER, False, y_clock)
        drawing.emitter(x(column), Y_STEER)
        drawing.vwire("metal3", x(column), Y_STEER, y_tail)
        drawing.via(x(column), y_tail, "metal2", "metal3")
    drawing.hwire("metal2", x(1.5), x(8.5), y_ckcp)
    drawing.hwire("metal2", x(1.5), x(8.5), y_ckcn)
    drawing.label("metal2", "ckcp", x(1.5), y_ckcp)
    drawing.label("metal2", "ckcn", x(1.5), y_ckcn)

    # tails: 5 gain units, 6 latch units
    drains = []
    for unit in range(11):
        width, y_tail = (10.0, y_eg) if unit < 5 else (9.4, y_el)
        drain, drain_top = tail_unit(drawing, x(0) + 0.9 + 6.0 * unit - DRAIN_X, Y_TAIL, width, 2)
        drawing.vwire("metal3", drain, drain_top, y_tail)
        drawing.via(drain, y_tail, "metal2", "metal3")
        drains.append(drain)
    drawing.hwire("metal2", drains[0], x(6.5), y_eg)
    drawing.hwire("metal2", x(4.5), drains[-1], y_el)

    # loads, mirrored pairs between the columns they feed
    y_load = Y_LATCH + 4.8
    for x_load, y_track in ((x(2.5) - 1.0, far_up), (x(2.5) + 1.0, near_up),
                            (x(7.5) - 1.0, far_up), (x(7.5) + 1.0, near_up)):
        drawing.pcell("rppd", {"w": "1u", "l": "4u", "b": "0"}, x_load - 0.5, y_load)
        drawing.vwire("metal1", x_load, y_load - 0.28, y_track)
        drawing.via(x_load, y_track)
        drawing.vwire("metal1", x_load, y_load + 4.28, Y_VCC)
        drawing.via(x_load, Y_VCC)


# ----------------------------------------------------------------------------
# CML to CMOS converter
# ----------------------------------------------------------------------------
# Each side is a column: follower over diode over its sink units, with its
# bypass capacitor above. The steering pair with its tail and mirror, then
# the current comparator and the output inverter, sit between the columns.
CONVERTER_X = LATCH_X0 + 9 * PITCH_X + 8.2
Y_DIODE     = Y_LATCH - PITCH_MIRROR - 0.90
Y_GATE      = -1.62
Y_DA        = -4.7
Y_DB        = -3.3
Y_DB_PAIR   = -4.1
Y_JOG       = -12.3


def converter_column(drawing, x, side, y_base_track):
    """Follower, diode, sink and bypass capacitor; side is +1 on the left
    column and -1 on the mirrored right one. Returns the gate lane's x."""
    near, far = x + 0.7 * side, x - 0.7 * side
    y_follower_stub = Y_LATCH - 2.5
    y_diode_top, y_diode_bottom = Y_DIODE + TRACK_NEAR, Y_DIODE - TRACK_NEAR

    # follower, flipped so its base faces the slave outputs
    drawing.hbt(x, Y_LATCH, True)
    drawing.base(x, Y_LATCH, True, y_base_track)
    drawing.collector(x, Y_LATCH, True, y_follower_stub, far - x, "metal3")
    drawing.vwire("metal3", far, y_follower_stub, Y_VCC)
    drawing.via(far, Y_VCC, "metal2", "metal3")
    drawing.emitter(x, Y_LATCH)
    drawing.vwire("metal3", x, Y_LATCH, y_diode_top)

    # diode: collector and base joined around the emitter
    drawing.hbt(x, Y_DIODE)
    drawing.collector(x, Y_DIODE, False, y_diode_top, upper="metal3")
    drawing.base(x, Y_DIODE, False, y_diode_bottom, near - x, "metal3")
    drawing.hwire("metal3", x, near, y_diode_top)
    drawing.vwire("metal3", near, y_diode_top, y_diode_bottom)
    drawing.emitter(x, Y_DIODE)

    # two sink units in four fingers under the diode, spreading towards the
    # middle
    first_drain = x if side > 0 else x - 2 * FINGER_PITCH
    _, drain_top = tail_unit(drawing, first_drain - DRAIN_X, Y_TAIL, 20.0, 4)
    drawing.vwire("metal3", x, Y_DIODE, drain_top)

    # bypass capacitor: top plate to the follower emitter, bottom plate
    # down on Metal4 to the diode emitter and the gate lane
    lane = x + 1.6 * side
    cap_left = x - 1.0 if side > 0 else x - 2.65
    drawing.pcell("cmim", {"w": "3.65u", "l": "3.65u"}, cap_left, 5.5)
    drawing.box("topmetal1", x - 0.78 * side, 8.0, x + 1.17 * side, 12.32)
    drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                "vt1_columns": 1, "vt1_rows": 1}, x + 0.35 * side, 11.5)
    drawing.vwire("metal3", x, 11.5, Y_LATCH)
    drawing.box("metal5", lane - 0.35, 3.9, lane + 0.35, 5.2)
    drawing.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                  lane, 4.3)
    drawing.vwire("metal4", lane, 4.3, Y_JOG)
    drawing.via(lane, Y_JOG, "metal3", "metal4")
    drawing.hwire("metal3", x, lane, Y_JOG)
    drawing.via(lane, Y_GATE, "metal2", "metal4")
    return lane


def draw_converter(drawing):
    left, centre = CONVERTER_X, CONVERTER_X + 8.5
    comparator = centre + 4.0
    right = comparator + 15.0

    # slave outputs to the follower bases
    drawing.hwire("metal2", latch_x(9), left, Y_LATCH + TRACK_FAR)
    drawing.hwire("metal2", latch_x(9), right, Y_LATCH + TRACK_NEAR)
    lane_p = converter_column(drawing, left, 1, Y_LATCH + TRACK_FAR)
    lane_n = converter_column(drawing, right, -1, Y_LATCH + TRACK_NEAR)

    # steering pair, bulk on s
    pair_y = -5.0
    stripes_6, gate_6 = drawing.mos("pmosHV", 3.0, 0.4, centre - 2.3, pair_y, 2)
    stripes_7, gate_7 = drawing.mos("pmosHV", 3.0, 0.4, centre + 0.34, pair_y, 2)
    for stripe in (stripes_6[0], stripes_6[2], stripes_7[0], stripes_7[2]):
        drawing.box("metal1", stripe - 0.08, pair_y - 0.75, stripe + 0.08, pair_y + 0.5)
    drawing.hwire("metal1", centre - 3.9, stripes_7[2], pair_y - 0.6)
    drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, centre - 4.4, pair_y + 1.0)
    drawing.vwire("metal1", centre - 3.9, pair_y - 0.6, pair_y + 1.5)
    drawing.box("nwell", centre - 4.64, pair_y - 0.62, centre + 2.92, pair_y + 3.62)
    drawing.via(centre, pair_y - 0.6, "metal1", "metal3")
    drawing.via(stripes_6[1], Y_DA, "metal1", "metal2")
    drawing.via(stripes_7[1], Y_DB_PAIR, "metal1", "metal2")
    drawing.vwire("metal2", stripes_7[1], Y_DB_PAIR, Y_DB)
    drawing.via(stripes_6[1], Y_GATE)
    drawing.via(stripes_7[1], Y_GATE)
    drawing.vwire("metal1", stripes_6[1], gate_6[1] + 0.05, Y_GATE)
    drawing.vwire("metal1", stripes_7[1], gate_7[1] + 0.05, Y_GATE)
    drawing.hwire("metal2", lane_p, stripes_6[1], Y_GATE)
    drawing.hwire("metal2", stripes_7[1], lane_n, Y_GATE)

    # tail and its mirror diode, bulk on vcc
    tail_y, mirror_y = 2.5, 15.5
    stripes_5, gate_5 = drawing.mos("pmosHV", 30.0, 1.0, centre - 1.53, tail_y, 2)
    stripes_4, gate_4 = drawing.mos("pmosHV", 2.0, 1.0, centre + 2.5, mirror_y, 1)
    y_vcc_bar = 1.3
    for stripe in (stripes_5[0], stripes_5[2]):
        drawing.box("metal1", stripe - 0.08, y_vcc_bar, stripe + 0.08, tail_y + 0.5)
    drawing.box("metal1", stripes_4[0] - 0.08, y_vcc_bar, stripes_4[0] + 0.08, mirror_y + 0.5)
    drawing.hwire("metal1", centre - 3.1, stripes_4[0], y_vcc_bar)
    drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, centre - 3.6, 3.0)
    drawing.vwire("metal1", centre - 3.1, y_vcc_bar, 3.5)
    drawing.box("nwell", centre - 3.84, 1.88, centre + 4.8, mirror_y + 2.62)
    drawing.via(stripes_5[0], y_vcc_bar, "metal1", "metal3")
    drawing.vwire("metal3", stripes_5[0], y_vcc_bar, Y_VCC)
    drawing.via(stripes_5[0], Y_VCC, "metal2", "metal3")
    drawing.via(stripes_5[1], tail_y + 5.0, "metal1", "metal3")
    drawing.vwire("metal3", centre, tail_y + 5.0, pair_y - 0.6)
    y_strap = gate_4[1]
    drawing.hwire("metal1", gate_5[0], stripes_4[1], y_strap, 0.26)
    drawing.box("metal1", stripes_4[1] - 0.08, mirror_y + 1.9, stripes_4[1] + 0.08, y_strap)

    # mirror reference from vbn
    drain, drain_top = tail_unit(drawing, stripes_4[1] - DRAIN_X, Y_TAIL, 2.0, 1)
    drawing.vwire("metal3", drain, drain_top, mirror_y + 1.0)
    drawing.via(drain, mirror_y + 1.0, "metal1", "metal3")

    # bleeds from vbn up to the drain lines
    for x_unit, y_line in ((comparator + 1.8, Y_DA), (comparator + 5.1, Y_DB)):
        drain, drain_top = tail_unit(drawing, x_unit, Y_TAIL, 3.0, 1)
        drawing.vwire("metal3", drain, drain_top, y_line)
        drawing.via(drain, y_line, "metal2", "metal3")

    draw_feed_forward(drawing, centre, lane_p, lane_n, stripes_7[1])
    draw_comparator(drawing, comparator, stripes_6[1], stripes_7[1])
    return right


def draw_feed_forward(drawing, centre, lane_p, lane_n, x_db):
    """gp to db and gn to da, each a MIM over the pair and comparator with
    its bottom plate on the gate lane and its top plate dropped to the
    drain line on Metal3."""
    y_drop, y_lanes = -2.4, 2.0
    for x_cap, x_drop, y_line, lane, x_bottom in (
            (centre - 3.0, centre + 1.1, Y_DB, lane_p, centre - 5.2),
            (centre + 7.0, centre + 9.0, Y_DA, lane_n, centre + 14.1)):
        drawing.pcell("cmim", {"w": "5u", "l": "11.8u"}, x_cap, 0.0)

        # bottom plate: Metal4 from the lane, up to a Metal5 tab
        drawing.hwire("metal4", lane, x_bottom, y_lanes)
        drawing.pcell("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
                      x_bottom, y_lanes)
        drawing.hwire("metal5", x_bottom, x_cap + 2.5, y_lanes, 0.62)

        # top plate: TopMetal1 straight down out of the MIM, then Metal3
        drawing.pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                    "vt1_columns": 1, "vt1_rows": 1}, x_drop, y_drop)
        drawing.box("topmetal1", x_drop - 0.82, y_drop - 0.82, x_drop + 0.82, 0.5)
        drawing.vwire("metal3", x_drop, y_drop, y_line)
        drawing.via(x_drop, y_line, "metal2", "metal3")

    # db starts at the pair drain, just right of its drop
    drawing.hwire("metal2", centre + 1.1, x_db, Y_DB)


def draw_comparator(drawing, x, x_da, x_db):
    """Diodes, mirrors and output inverter in one row, the PMOS on the left
    in their own well; x is the well's left edge."""
    top = -6.0
    y_link = top + 0.38

    # PMOS: pm diode, x pull-up, output
    stripes_13, gate_13 = drawing.mos("pmos", 1.8, 0.13, x + 0.4, top - 1.8)
    stripes_15, gate_15 = drawing.mos("pmos", 2.7, 0.13, x + 2.1, top - 2.7)
    stripes_17, gate_17 = drawing.mos("pmos", 4.0, 0.13, x + 3.8, top - 4.0)

    # NMOS: output, db mirror, db diode, da diode, da mirror
    stripes_16, gate_16 = drawing.mos("nmos", 2.5, 0.13, x + 5.3, top - 2.5)
    stripes_14, gate_14 = drawing.mos("nmos", 1.5, 0.13, x + 6.5, top - 1.5)
    stripes_11, gate_11 = drawing.mos("nmos", 0.5, 0.13, x + 7.7, top - 0.5)
    stripes_10, gate_10 = drawing.mos("nmos", 0.5, 0.13, x + 8.9, top - 0.5)
    stripes_12, gate_12 = drawing.mos("nmos", 1.5, 0.13, x + 10.1, top - 1.5)

    # gate pairs and the diode links
    for first, last in ((gate_13, gate_15), (gate_17, gate_16), (gate_14, gate_11), (gate_10, gate_12)):
        drawing.hwire("metal1", first[0], last[0], y_link, 0.26)
    for gate, stripe in ((gate_13, stripes_13[1]), (gate_11, stripes_11[1]), (gate_10, stripes_10[1])):
        drawing.box("metal1", gate[0] - 0.13, top + 0.25, stripe + 0.08, top + 0.51)
        drawing.box("metal1", stripe - 0.08, top - 0.3, stripe + 0.08, top + 0.51)

    # da and db from the pair
    for x_drain, x_pair, y_line in ((stripes_10[1], x_da, Y_DA), (stripes_11[1], x_db, Y_DB)):
        drawing.hwire("metal2", x_pair, x_drain, y_line)
        drawing.via(x_drain, y_line)
        drawing.vwire("metal1", x_drain, y_line, top + 0.38)

    # x above pm, so the drop from the inverter gates crosses nothing
    y_x, y_pm = top - 0.4, top - 1.1
    x_drop = (gate_17[0] + gate_16[0]) / 2
    drawing.via(stripes_15[1], y_x)
    drawing.via(stripes_14[1], y_x)
    drawing.hwire("metal2", stripes_15[1], stripes_14[1], y_x)
    drawing.via(x_drop, y_link)
    drawing.vwire("metal2", x_drop, y_link, y_x)
    drawing.via(stripes_13[1], y_pm)
    drawing.via(stripes_12[1], y_pm)
    drawing.hwire("metal2", stripes_13[1], stripes_12[1], y_pm)

    # t, under the NMOS output's source drop
    y_out = top - 2.0
    drawing.box("metal1", stripes_16[0] - 0.08, y_out, stripes_16[0] + 0.08, top - 1.2)
    drawing.hwire("metal1", stripes_17[1], stripes_16[0], y_out)
    drawing.via(x_drop, y_out)
    drawing.label("metal2", "t", x_drop, y_out)

    # gnd: NMOS sources on a Metal2 bar, one drop to the rail
    y_gnd_bar, x_gnd = top - 3.8, stripes_12[1] + 0.3
    sources = (stripes_16[1], stripes_14[0], stripes_11[0], stripes_10[0], stripes_12[0])
    for stripe in sources:
        drawing.box("metal1", stripe - 0.08, y_gnd_bar, stripe + 0.08, top - 0.2)
        drawing.via(stripe, y_gnd_bar)
    drawing.hwire("metal2", sources[0], x_gnd, y_gnd_bar)
    drawing.via(x_gnd, y_gnd_bar, "metal2", "metal3")
    drawing.vwire("metal3", x_gnd, y_gnd_bar, Y_GND)
    drawing.via(x_gnd, Y_GND, "metal1", "metal3")

    # dvdd
    y_dvdd = top - 3.6
    for stripe in (stripes_13[0], stripes_15[0], stripes_17[0]):
        drawing.box("metal1", stripe - 0.08, y_dvdd, stripe + 0.08, top - 0.2)
    drawing.hwire("metal1", stripes_13[0], stripes_17[0], y_dvdd)
    drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, x + 0.9, y_dvdd - 1.6)
    drawing.vwire("metal1", x + 1.4, y_dvdd, y_dvdd - 1.1)
    drawing.box("nwell", x, y_dvdd - 1.84, x + 4.95, top + 0.31)
    drawing.label("metal1", "dvdd", stripes_13[0], y_dvdd)


def draw_rails(drawing, left, right, vbn_right):
    drawing.hwire("metal1", left, vbn_right, Y_VBN)
    drawing.box("metal1", left, Y_TAIL - 1.7, right, Y_TAIL - 0.6)
    drawing.hwire("metal2", left, right, Y_VCC, 0.6)
    width = round(right - left - 1.0, 1)
    drawing.pcell("ptap1", {"w": f"{width:g}u", "l": "0.78u"}, left + 0.5, Y_TAIL - 1.7)
    drawing.label("metal1", "vbn", left, Y_VBN)
    drawing.label("metal1", "gnd", left, Y_GND)
    drawing.label("metal2", "vcc", left, Y_VCC)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slice.gds"
    drawing = Drawing("slice")
    y_po, y_pn = draw_preamp(drawing)
    draw_latch(drawing, y_po, y_pn)
    right = draw_converter(drawing)
    draw_rails(drawing, 5.0, right + 5.0, right + 2.5)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    drawing.layout.write(output)


if __name__ == "__main__":
    main()

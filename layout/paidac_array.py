# ======================================================================================================================
# paidac_array.py: the drawn current-cell array of Paidac, in KLayout
# ======================================================================================================================
import os
import sys

KLAYOUT_TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))
import pya                # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers library SG13_dev

# ---- Kit layers (kit layer table, drawing and text purposes) ---------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}

# ---- Floorplan (Paidac architecture, Layout) -------------------------------------------------------------------------
# Lengths in nm.  Sites: 18 x 10 with the ring of dummies, units in rows 1-8 and columns 1-16.
COLUMNS, ROWS = 18, 10
SITE_X = 9600
SITE_Y = 11050
DEVICE_Y = 5300           # bottom of CS and cascode active in a site
SWITCH_Y = DEVICE_Y + 2000  # bottom of the switches' active: tops aligned with the CS
SHIELD_Y = (450, 650)     # Metal2 VDD line under the tracks: the row below's VBC stub ends 0.55 um away
BAND_BOTTOM = 900         # lowest switch-gate track edge
BAND_TOP = SWITCH_Y - 300    # keeps a stub 0.22 um below the switch columns
TRACK_SPACE = 250         # Metal2 beside a line wider than 0.39 um needs 0.24 um
VIA = 190
VIA_PITCH = 480           # Via1-4 arrays: 0.29 um space
PAD = 400                 # Metal2/3 landing pad: 0.16 um^2 passes the 0.144 um^2 minimum area

# ---- Switch-gate lines: widths that level the Elmore delays (Paidac design review, R13) ------------------------------
TRACK_WIDTH = {0: 250, 1: 250, 2: 250, 3: 300, 4: 350, 5: 450, 6: 600}      # Metal2 row tracks
SPINE_WIDTH = {0: 600, 1: 800, 2: 800, 3: 800, 4: 3000, 5: 4000, 6: 5000}  # Metal3 spines, left of the array
SPINE_SPACE = 600
SWITCH_GATE_FF = 5.1      # switch gate seen by a driver, off (paidac_unit schematic, at typical)

# Kit typical sheet resistances (ohm/sq) and capacitances from the Magic extraction rules: Metal2 to the Metal3
# plane above (fF/um^2), fringe (fF/um), sidewall a / (space - b) (fF/um, space in um); Metal3 spines over field.
SHEET = {"Metal2": 0.088, "Metal3": 0.088}
CAP_M2_AREA, CAP_M2_FRINGE, CAP_M2_SIDE = 0.0672, 0.0348, (0.040981, 0.033)
CAP_M3_AREA, CAP_M3_EDGE = 0.0120, 2 * 0.0314

# ---- Placement: bit of each unit site, -1 the spare ------------------------------------------------------------------
# Bits 0-3 and the spare hold the two centre columns, at most two of those bits in a row, so that no row needs more
# than ten switch-gate tracks; bits 4-6 fill the other columns in a pattern shifted by two columns a row.
def placement():
    """Bit per (row, column) of the 8 x 16 unit sites, point-symmetric about the centre."""
    grid = [[None] * 16 for _ in range(8)]

    def pair(r, c, bit):
        grid[r][c] = bit
        grid[7 - r][15 - c] = bit

    grid[4][7], grid[3][8] = 0, -1                               # bit 0 and the spare: a centre site each
    pair(3, 7, 1)
    pair(2, 7, 2), pair(2, 8, 2)
    for r in (0, 1):
        pair(r, 7, 3), pair(r, 8, 3)
    outer = [c for c in range(16) if c not in (7, 8)]
    pattern = [6, 5, 6, 4, 6, 5, 6, 6, 5, 6, 4, 6, 5, 6]        # per row: bit 6 x 8, bit 5 x 4, bit 4 x 2
    for r in range(4):
        for i, c in enumerate(outer):
            pair(r, c, pattern[(i + 2 * r) % 14])
    return grid


# ---- Drawing helpers -------------------------------------------------------------------------------------------------
class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("paidac_array")
        self.index = {name: self.layout.layer(*ld) for name, ld in LAYERS.items()}
        self.regions = {name: pya.Region() for name in LAYERS}

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def vias(self, via, x1, y1, x2, y2):
        """An array of vias filling a box, 0.05 um inside its edges."""
        x1, x2, y1, y2 = min(x1, x2) + 50, max(x1, x2) - 50, min(y1, y2) + 50, max(y1, y2) - 50
        nx = max(1, (x2 - x1 - VIA) // VIA_PITCH + 1)
        ny = max(1, (y2 - y1 - VIA) // VIA_PITCH + 1)
        x0 = (x1 + x2 - (nx - 1) * VIA_PITCH - VIA) // 2
        y0 = (y1 + y2 - (ny - 1) * VIA_PITCH - VIA) // 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * VIA_PITCH, y0 + j * VIA_PITCH
                self.box(via, x, y, x + VIA, y + VIA)

    def stack(self, x, y, lowest, highest):
        """Vias with landing pads at (x, y) from metal `lowest` to metal `highest` (numbers 1-5)."""
        h = PAD // 2
        for level in range(lowest, highest):
            self.box("Via%d" % level, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
            if level + 1 < highest:
                self.box("Metal%d" % (level + 1), x - h, y - h, x + h, y + h)

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT[layer])).insert(pya.Text(text, x, y))

    def write(self, path):
        for name, region in self.regions.items():
            self.top.shapes(self.index[name]).insert(region.merged())
        self.layout.write(path)


# ---- One site: CS and cascode in line, the switches beside them ------------------------------------------------------
# Site coordinates; x of the devices' contact columns and gate pads.
NTAP_X = 200
CS_X = 1800               # CS, cascode sharing its drain column (CSD)
CASCODE_X = CS_X + 2380
SWITCH_P_X = 6000         # MSP and MSN share their middle column (TAIL)
SWITCH_N_X = SWITCH_P_X + 1360
VBP_AT = (3140, DEVICE_Y + 4380)
VBC_AT = (4770, DEVICE_Y + 4380)
VBP_TRACK_Y = DEVICE_Y + 4800  # Metal4 row lines, bottom up: IOP, ION, VDD shield, VBP, VBC
VBC_TRACK_Y = DEVICE_Y + 5450
# Metal4 VDD lines between ION and VBP, and between VBC and the next row's IOP
BIAS_SHIELD_Y = [(DEVICE_Y + 4050, DEVICE_Y + 4350), (DEVICE_Y + 5900, DEVICE_Y + 6200)]
IOP_AT = (6830, SWITCH_Y + 500)   # dummies' drain stacks
ION_AT = (8190, SWITCH_Y + 1500)
# Output lines: Metal5 over the Metal3 plane, 0.2 um wide, a low and a high line per row with a Metal5 VDD shield
# between. Even unit rows put IOP low and ION high, odd rows the reverse, so that each output's line faces its own
# net across a row boundary and both outputs carry the same stubs. A low line's stack stops on Metal4 and a Metal4
# stub takes it down to the line.
OUT_X = {"IOP": 6830, "ION": 8190}
OUT_STACK_Y = (SWITCH_Y + 200, SWITCH_Y + 900)   # low, high; 0.7 um higher, the line took 3.6 fF from VBP
OUT_LINE_Y = (SWITCH_Y - 2700, SWITCH_Y + 900)
OUT_SHIELD_Y = (OUT_LINE_Y[0] + OUT_LINE_Y[1]) // 2
OUT_WIDTH = 200
SWP_X, SWN_X = 6210, 8810  # Metal1 down-leads of the switch gates
CAP_Y = 1300              # tail capacitor MCT under the CS, in the track band under a VDD plate
CAP_CONTACT = (5210, DEVICE_Y - 660)  # its gate contact, below the cascode's drain column (TAIL)
VDD_AT = [(2800, DEVICE_Y + 3500), (4770, DEVICE_Y + 3500)]  # CS plate and cascode plate
TAIL_AT = (5700, DEVICE_Y + 4650)
HOLE = 300                # Metal3 strap cleared around a signal's landing pad
# Named TAIL nets for the benches' probes: the extraction keeps a label's name for an inner net
TAIL_LABELS = {"xb6_0_tail": (6, 4, 6), "xb0_tail": (0, 4, 7)}  # name: bit, unit row, unit column


def draw_site(d, x0, y0, leads_y, cell_kind, flip=False):
    """Devices and local wiring of one site; cell_kind is 'unit' (its switch gates led down to the tracks at
    leads_y, SWP and SWN; flip: ION on the low output line) or 'dummy' (every node on VDD)."""
    X = lambda x: x0 + x  # noqa: E731
    Y = lambda y: y0 + y  # noqa: E731
    d.pcell("ntap1", X(NTAP_X), Y(DEVICE_Y), w="1u", l="4u")
    d.pcell("pmos", X(CS_X), Y(DEVICE_Y), w="4u", l="2u", ng="1")
    d.pcell("pmos", X(CASCODE_X), Y(DEVICE_Y), w="4u", l="0.5u", ng="1")
    d.pcell("pmos", X(SWITCH_P_X), Y(SWITCH_Y), w="4u", l="0.3u", ng="2")
    d.pcell("pmos", X(SWITCH_N_X), Y(SWITCH_Y), w="4u", l="0.3u", ng="2")
    d.pcell("pmos", X(CS_X), Y(CAP_Y), w="3u", l="2u", ng="1")
    # One pSD over the row's devices, clear of the ntap (the PCells' own pSD edges come 0.28 um apart).
    d.box("pSD", X(CS_X - 180), Y(DEVICE_Y - 300), X(SWITCH_N_X + 1660 + 180), Y(DEVICE_Y + 4300))
    # VDD plates over the CS and cascode gates and their poly ends shield VBP and VBC from the switch-gate tracks
    # above. The CS plate, wider than 0.3 um, keeps 0.22 um from the drain column (M1.e); the cascode's is 0.3 um
    # wide, no wider, so that 0.19 um (M1.b) is enough: it covers more of the gate, and SWN4 to VBC fell from 0.50
    # to 0.46 fF.
    d.box("Metal1", X(CS_X + 70), Y(DEVICE_Y - 400), X(CS_X + 2230), Y(DEVICE_Y + 4000))
    d.box("Metal1", X(CASCODE_X + 420), Y(DEVICE_Y - 400), X(CASCODE_X + 720), Y(DEVICE_Y + 4000))
    d.box("Metal1", X(NTAP_X + 900), Y(DEVICE_Y + 1800), X(CS_X + 100), Y(DEVICE_Y + 2200))
    for x, y in VDD_AT:
        d.stack(X(x), Y(y), 1, 3)
    # CS gate pad (VBP), cascode gate pad (VBC)
    for gate_x, gate_x2, (px, py) in ((CS_X + 1100, CS_X + 1580, VBP_AT), (CASCODE_X + 340, CASCODE_X + 840, VBC_AT)):
        d.box("GatPoly", X(gate_x), Y(DEVICE_Y + 4100), X(gate_x2), Y(DEVICE_Y + 4550))
        d.box("Cont", X(px - 80), Y(py - 80), X(px + 80), Y(py + 80))
        d.box("Metal1", X(px - 150), Y(DEVICE_Y + 4200), X(px + 150), Y(DEVICE_Y + 4560))
    # MCT: a VDD plate joins its source and drain to the CS plate and shields its gate from the tracks above; a
    # poly bar over its top leads the gate to the cascode's drain column
    d.box("Metal1", X(CS_X + 70), Y(CAP_Y - 200), X(CS_X + 2610), Y(DEVICE_Y - 400))
    contact_x, contact_y = CAP_CONTACT
    d.box("GatPoly", X(CS_X + 340), Y(CAP_Y + 3100), X(contact_x + 160), Y(contact_y + 160))
    d.box("Cont", X(contact_x - 80), Y(contact_y - 80), X(contact_x + 80), Y(contact_y + 80))
    d.box("Metal1", X(contact_x - 80), Y(contact_y - 140), X(contact_x + 80), Y(DEVICE_Y + 100))
    # TAIL: cascode drain to the switches' outer and shared columns
    d.box("Metal1", X(CASCODE_X + 950), Y(DEVICE_Y + 4000), X(CASCODE_X + 1110), Y(DEVICE_Y + 4800))
    for cx in (SWITCH_P_X + 70, SWITCH_N_X + 70, SWITCH_N_X + 1430):
        d.box("Metal1", X(cx), Y(SWITCH_Y + 2000), X(cx + 160), Y(DEVICE_Y + 4800))
    d.box("Metal1", X(CASCODE_X + 950), Y(DEVICE_Y + 4500), X(SWITCH_N_X + 1590), Y(DEVICE_Y + 4800))
    # Switch gate bars below the switches; Metal1 pads that run down to the tracks
    for bar_x1, bar_x2, lead_x in ((SWITCH_P_X + 60, SWITCH_P_X + 1320, SWP_X),
                                   (SWITCH_N_X + 340, SWITCH_N_X + 1600, SWN_X)):
        d.box("GatPoly", X(bar_x1), Y(SWITCH_Y - 500), X(bar_x2), Y(SWITCH_Y - 180))
        d.box("Cont", X(lead_x - 80), Y(SWITCH_Y - 430), X(lead_x + 80), Y(SWITCH_Y - 270))
        d.box("Metal1", X(lead_x - 130), Y(SWITCH_Y - 620), X(lead_x + 130), Y(SWITCH_Y - 220))
    # Drain landing: Metal1 column widened for Via1
    level = {"IOP": 1 if flip else 0, "ION": 0 if flip else 1}
    outputs = [(OUT_X[n], OUT_STACK_Y[level[n]], OUT_LINE_Y[level[n]]) for n in ("IOP", "ION")]
    for px, py in ((IOP_AT, ION_AT) if cell_kind == "dummy" else [(x, y) for x, y, _ in outputs]):
        d.box("Metal1", X(px - 145), Y(py - 200), X(px + 145), Y(py + 200))
    if cell_kind == "dummy":
        # Every device of a dummy: drain, gate, source and body on VDD, so that LVS drops it as shorted
        for x, y in (VBP_AT, VBC_AT, IOP_AT, ION_AT, TAIL_AT):
            d.stack(X(x), Y(y), 1, 3)
        d.box("Metal1", X(CS_X + 2200), Y(DEVICE_Y + 1800), X(CS_X + 2500), Y(DEVICE_Y + 2200))  # CSD to the plate
        for lead_x in (SWP_X, SWN_X):  # switch gate pads to the TAIL columns beside them
            d.box("Metal1", X(lead_x - 130), Y(SWITCH_Y - 480), X(lead_x + 130), Y(SWITCH_Y + 100))
        return []
    # Unit: signal stacks up to Metal4 through holes in the Metal3 strap
    holes = []
    d.box("Via1", X(VBP_AT[0] - 95), Y(VBP_AT[1] - 95), X(VBP_AT[0] + 95), Y(VBP_AT[1] + 95))
    d.box("Metal2", X(VBP_AT[0] - 200), Y(VBP_AT[1] - 200), X(VBP_AT[0] + 200), Y(VBP_TRACK_Y + 200))
    d.stack(X(VBP_AT[0]), Y(VBP_TRACK_Y), 2, 4)
    d.box("Via1", X(VBC_AT[0] - 95), Y(VBC_AT[1] - 95), X(VBC_AT[0] + 95), Y(VBC_AT[1] + 95))
    d.box("Metal2", X(VBC_AT[0] - 200), Y(VBC_AT[1] - 200), X(VBC_AT[0] + 200), Y(VBC_TRACK_Y + 200))
    d.stack(X(VBC_AT[0]), Y(VBC_TRACK_Y), 2, 4)
    for x, stack_y, line_y in outputs:
        if stack_y == line_y:
            d.stack(X(x), Y(stack_y), 1, 5)
        else:
            d.stack(X(x), Y(stack_y), 1, 4)
            d.box("Metal4", X(x - 100), Y(line_y - 150), X(x + 100), Y(stack_y + 150))
            d.box("Via4", X(x - VIA // 2), Y(line_y - VIA // 2), X(x + VIA // 2), Y(line_y + VIA // 2))
    for x, y in ((VBP_AT[0], VBP_TRACK_Y), (VBC_AT[0], VBC_TRACK_Y)) + tuple((x, y) for x, y, _ in outputs):
        holes.append(pya.Box(X(x - PAD // 2 - HOLE), Y(y - PAD // 2 - HOLE), X(x + PAD // 2 + HOLE),
                             Y(y + PAD // 2 + HOLE)))
    # Switch gates down to their bit's tracks
    for lead_x, y in ((SWP_X, leads_y[0]), (SWN_X, leads_y[1])):
        d.box("Metal1", X(lead_x - 130), y - 145, X(lead_x + 130), max(y + 145, Y(SWITCH_Y - 220)))
        d.box("Via1", X(lead_x - 95), y - 95, X(lead_x + 95), y + 95)
    return holes


# ---- Switch-gate tracks: per row, bottom up, the row's bits from 6 down ----------------------------------------------
def row_tracks(grid):
    """{(row, signal): (y_low, y_high, space to the neighbours)} in site coordinates, signal ('P' or 'N', bit)."""
    tracks = {}
    for r in range(8):
        signals = [(side, bit) for bit in sorted({b for b in grid[r] if b is not None and b >= 0}, reverse=True)
                   for side in "PN"]
        widths = sum(TRACK_WIDTH[bit] for side, bit in signals)
        # The band's height shared out as space: sidewall coupling, not width, makes most of a track's capacitance
        space = (BAND_TOP - BAND_BOTTOM - widths) // (len(signals) - 1) // 10 * 10
        if space < TRACK_SPACE:
            raise SystemExit("row %d: switch-gate tracks need %d nm, the band has %d nm" %
                             (r, widths + TRACK_SPACE * (len(signals) - 1), BAND_TOP - BAND_BOTTOM))
        y = BAND_BOTTOM
        for signal in signals:
            w = TRACK_WIDTH[signal[1]]
            tracks[(r, signal)] = (y, y + w, space)
            y += w + space
    return tracks


# ---- Elmore delay of each switch-gate line ---------------------------------------------------------------------------
def elmore(nodes):
    """nodes: {name: (parent, R ohm, wire C fF, load C fF)}, a wire as a pi section between parent and node;
    returns {name: (delay ps, path R ohm)} for a tree rooted at None."""
    children = {}
    for name, (parent, _, _, _) in nodes.items():
        children.setdefault(parent, []).append(name)
    below = {}

    def load(n):
        subtree = nodes[n][2] + nodes[n][3] + sum(load(k) for k in children.get(n, []))
        below[n] = subtree - nodes[n][2] / 2
        return subtree

    for root in children[None]:
        load(root)
    result = {}

    def walk(n, delay, res):
        res += nodes[n][1]
        delay += nodes[n][1] * below[n] * 1e-3
        result[n] = (delay, res)
        for k in children.get(n, []):
            walk(k, delay, res)

    for root in children[None]:
        walk(root, 0.0, 0.0)
    return result


def wire(layer, length, width, space=None):
    """(R ohm, C fF) of a line; lengths in um.  A Metal2 track has neighbours `space` um away on both sides."""
    if layer == "Metal2":
        per_um = CAP_M2_AREA * width + 2 * (CAP_M2_FRINGE + CAP_M2_SIDE[0] / (space - CAP_M2_SIDE[1]))
    else:
        per_um = CAP_M3_AREA * width + CAP_M3_EDGE
    return SHEET[layer] * length / width, per_um * length


# ---- Build -----------------------------------------------------------------------------------------------------------
def build(out_path):
    d = Drawing()
    grid = placement()
    tracks = row_tracks(grid)
    width_x, height_y = COLUMNS * SITE_X, ROWS * SITE_Y
    units = {}
    holes = pya.Region()
    for row in range(ROWS):
        for col in range(COLUMNS):
            x0, y0 = col * SITE_X, row * SITE_Y
            r, c = row - 1, col - 1
            bit = grid[r][c] if 0 <= r < 8 and 0 <= c < 16 else None
            if bit is None or bit < 0:
                draw_site(d, x0, y0, None, "dummy")
                continue
            yp = y0 + sum(tracks[(r, ("P", bit))][:2]) // 2
            yn = y0 + sum(tracks[(r, ("N", bit))][:2]) // 2
            for hole in draw_site(d, x0, y0, (yp, yn), "unit", r % 2 == 1):
                holes.insert(hole)
            for name, (label_bit, label_r, label_c) in TAIL_LABELS.items():
                if (label_r, label_c) == (r, c):
                    if bit != label_bit:
                        raise SystemExit("%s: unit site %d, %d holds bit %d" % (name, r, c, bit))
                    d.label("Metal1", name, x0 + TAIL_AT[0], y0 + TAIL_AT[1])
            units.setdefault(bit, []).append((r, c, x0))

    # n-well along each row, tied in every site by its ntap
    for row in range(ROWS):
        d.box("NWell", -200, row * SITE_Y + CAP_Y - 400, width_x - 100, row * SITE_Y + DEVICE_Y + 4600)

    # Substrate ring of ptap1 just outside the dummies
    ring_in, ring_w = 1000, 1000
    x1, y1, x2, y2 = -ring_in - ring_w, -ring_in - ring_w, width_x + ring_in, height_y + ring_in
    d.pcell("ptap1", x1, y1, w="%gu" % ((x2 + ring_w - x1) / 1000), l="1u")
    d.pcell("ptap1", x1, y2, w="%gu" % ((x2 + ring_w - x1) / 1000), l="1u")
    # The sides stop 0.3 um short of the long pieces, whose contacts would otherwise come too near theirs
    side = "%gu" % ((y2 - y1 - ring_w - 600) / 1000)
    d.pcell("ptap1", x1, y1 + ring_w + 300, w="1u", l=side)
    d.pcell("ptap1", x2, y1 + ring_w + 300, w="1u", l=side)
    # Metal1 and pSD over the four pieces as one ring: the PCells' own stop short of their ends
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        d.box("pSD", bx1 - 30, by1 - 30, bx2 + ring_w + 30, by2 + ring_w + 30)
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        d.box("Metal1", bx1 + 80, by1 + 170, bx2 + ring_w - 80, by2 + ring_w - 170)

    # VDD: wide Metal3 over every row, fed by Metal3 spines at both ends. The rows' straps make one plane: a gap
    # between rows would bare the tracks to the VBC line of the row below. The left spine reaches 8 um past the
    # bias spines over it: the kit's Magic extraction rules count side coupling out to 8 um, and at 4 um SWP6's spine
    # took 0.34 fF from the VBC spine's edge.
    left_vdd, right_vdd = (-14500, -2500), (width_x + 2500, width_x + 8000)
    straps = pya.Region(pya.Box(left_vdd[0], 300, right_vdd[1], height_y - 300))
    spine_y = (-4000, height_y + 300)
    straps.insert(pya.Box(left_vdd[0], spine_y[0], left_vdd[1], spine_y[1]))
    straps.insert(pya.Box(right_vdd[0], spine_y[0], right_vdd[1], spine_y[1]))
    d.regions["Metal3"] += straps - holes
    d.label("Metal3", "VDD", (left_vdd[0] + left_vdd[1]) // 2, spine_y[0] + 500)
    # Metal2 VDD shield under each row's tracks, on the plane through Via2 in every site
    for row in range(1, ROWS - 1):
        y1, y2 = row * SITE_Y + SHIELD_Y[0], row * SITE_Y + SHIELD_Y[1]
        d.box("Metal2", left_vdd[0], y1, width_x, y2)
        d.vias("Via2", left_vdd[0], y1, left_vdd[1], y2)
        for col in range(COLUMNS):
            d.vias("Via2", col * SITE_X + 3000, y1, col * SITE_X + 3600, y2)

    # Bias: Metal4 row lines joined by Metal5 spines over the left VDD spine
    for name, (sx1, sx2), track_y in (("VBP", (-4500, -3000), VBP_TRACK_Y), ("VBC", (-6500, -5000), VBC_TRACK_Y)):
        for row in range(1, ROWS - 1):
            yc = row * SITE_Y + track_y
            d.box("Metal4", sx1, yc - 200, width_x - SITE_X, yc + 200)
            d.vias("Via4", sx1, yc - 200, sx2, yc + 200)
        d.box("Metal5", sx1, SITE_Y, sx2, (ROWS - 1) * SITE_Y)
        d.label("Metal5", name, (sx1 + sx2) // 2, height_y // 2)
    # Metal4 VDD lines either side of each row's VBP and VBC, past both ends of their run, on the plane through Via3
    # in every site and on both VDD spines. Without them VBP took 160 fF from ION; the kit's Magic rules count side
    # coupling out to 8 um, and VBC, 7.6 um below the next row's IOP, took 7 fF from it. They stop short of the
    # output spines.
    out_spines = {"IOP": width_x + 3300, "ION": width_x + 6000}  # left edges, Metal4 over the right VDD spine
    shield_end = out_spines["IOP"] - 500
    for row, (s1, s2) in ((row, y) for row in range(1, ROWS - 1) for y in BIAS_SHIELD_Y):
        y1, y2 = row * SITE_Y + s1, row * SITE_Y + s2
        d.box("Metal4", left_vdd[0], y1, shield_end, y2)
        for vx1, vx2 in (left_vdd, (right_vdd[0], shield_end)):
            d.vias("Via3", vx1, y1, vx2, y2)
        for col in range(COLUMNS):
            d.vias("Via3", col * SITE_X + 1000, y1, col * SITE_X + 2000, y2)

    # Outputs: Metal5 row lines, low and high by row parity, joined by Metal4 spines right of the array; a Metal5
    # VDD shield between each row's two lines, on the plane through Via3 and Via4 in every site
    spine_w, h = 300, OUT_WIDTH // 2
    line_y = {}
    for row in range(1, ROWS - 1):
        low, high = ("ION", "IOP") if (row - 1) % 2 else ("IOP", "ION")
        line_y[low], line_y[high] = OUT_LINE_Y
        for name in OUT_X:
            yc, sx = row * SITE_Y + line_y[name], out_spines[name]
            d.box("Metal5", SITE_X + OUT_X[name] - 250, yc - h, sx + spine_w, yc + h)
            d.box("Via4", sx + (spine_w - VIA) // 2, yc - VIA // 2, sx + (spine_w + VIA) // 2, yc + VIA // 2)
        ys = row * SITE_Y + OUT_SHIELD_Y
        d.box("Metal5", SITE_X, ys - h, out_spines["ION"] + spine_w + 2000, ys + h)
        for col in range(1, COLUMNS):
            d.stack(col * SITE_X + 1500, ys, 3, 5)
    spine_ends = (SITE_Y + min(OUT_LINE_Y) - h, (ROWS - 2) * SITE_Y + max(OUT_LINE_Y) + h)
    for name, sx in out_spines.items():
        d.box("Metal4", sx, spine_ends[0], sx + spine_w, spine_ends[1])
        d.label("Metal4", name, sx + spine_w // 2, height_y // 2)

    # Switch-gate lines: Metal2 tracks per row, Metal3 spines left of the VDD spine, ports at their lower ends
    order = [(side, bit) for bit in range(6, -1, -1) for side in "PN"]
    x = left_vdd[0] - SPINE_SPACE
    report = {}
    for side, bit in order:
        ws = SPINE_WIDTH[bit]
        sx1, sx2 = x - ws, x
        x = sx1 - SPINE_SPACE
        rows = sorted({r for (r, sig) in tracks if sig == (side, bit)})
        nodes = {"pin": (None, 0.0, 0.0, 0.0)}
        port_y = spine_y[0]
        below_y, below = port_y, "pin"
        for r in rows:
            ty1, ty2, space = tracks[(r, (side, bit))]
            ty1, ty2 = SITE_Y * (r + 1) + ty1, SITE_Y * (r + 1) + ty2
            gate_x = SWP_X if side == "P" else SWN_X
            last = max(x0 for (rr, c, x0) in units[bit] if rr == r) + gate_x + 300
            d.box("Metal2", sx1, ty1, last, ty2)
            d.vias("Via2", sx1, ty1, sx2, ty2)
            # Elmore tree: spine segment to this row, then the row track site by site
            rs, cs = wire("Metal3", (ty1 + ty2) / 2000 - below_y / 1000, ws / 1000)
            nodes["spine%d" % r] = (below, rs, cs, 0.0)
            below_y, below = (ty1 + ty2) / 2, "spine%d" % r
            xs = sorted(x0 + gate_x for (rr, c, x0) in units[bit] if rr == r)
            prev, prev_x = below, (sx1 + sx2) / 2
            for i, ux in enumerate(xs):
                rt, ct = wire("Metal2", (ux - prev_x) / 1000, TRACK_WIDTH[bit] / 1000, space / 1000)
                nodes["r%dg%d" % (r, i)] = (prev, rt, ct, SWITCH_GATE_FF)
                prev, prev_x = "r%dg%d" % (r, i), ux
        d.box("Metal3", sx1, port_y, sx2, below_y + TRACK_WIDTH[bit] / 2)
        name = "SW%s%d" % (side, bit)
        d.label("Metal3", name, (sx1 + sx2) // 2, port_y + 200)
        times = elmore(nodes)
        worst = max((v for k, v in times.items() if "g" in k), key=lambda v: v[0])
        report[name] = (worst[1], worst[0], sum(n[2] + n[3] for n in nodes.values()))

    d.write(out_path)
    return grid, units, report


def print_tables(grid, units, report):
    print("placement (bit per site, row 7 at the top; S the spare)")
    for r in range(7, -1, -1):
        print("  row %d  " % r + " ".join("S" if b == -1 else str(b) for b in grid[r]))
    print("centroid offset from the array's centre, in sites (row, column)")
    for bit in range(7):
        rs = [r for (r, c, x0) in units[bit]]
        cs = [c for (r, c, x0) in units[bit]]
        print("  bit %d  units %3d  offset %+.3f %+.3f" % (bit, len(rs), sum(rs) / len(rs) - 3.5,
                                                           sum(cs) / len(cs) - 7.5))
    print("switch-gate lines: drawn-width resistance to the farthest gate, Elmore delay there, total C")
    delays = []
    for name, (res, delay, cap) in sorted(report.items()):
        delays.append(delay)
        print("  %-5s  R %7.1f ohm  Elmore %6.3f ps  C %7.1f fF" % (name, res, delay, cap))
    print("elmore_spread_ps = %.3f" % (max(delays) - min(delays)))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: paidac_array.py OUT.gds")
    print_tables(*build(sys.argv[1]))

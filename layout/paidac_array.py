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
# Lengths in nm.  Sites: 18 x 10 with the ring of dummies, units in rows 1-8 and columns 1-16.  Each site, bottom up:
# the band of switch-gate tracks, the tail capacitor under its upper part, CS and cascode, the switches, the output
# lines over the switches, VBP and VBC over the gates.
COLUMNS, ROWS = 18, 10
SITE_X = 9600
BAND_BOTTOM = 500         # lowest edge of the band: the Metal3 VDD strip between two bands stays under 5 um (M3.f)
BAND_HEIGHT = 10900       # the band of row 4 (five bits) with its shields, set from the band table the script prints
BAND_TOP = BAND_BOTTOM + BAND_HEIGHT
SWITCH_Y = BAND_TOP + 700   # bottom of the switches' active: a Metal3 VDD strip between the band and the outputs
DEVICE_Y = SWITCH_Y - 2000  # bottom of CS and cascode active in a site: tops aligned with the switches
SITE_Y = DEVICE_Y + 5750    # the bias lines and their shields over the devices, as in the first drawn array
PLANE2_Y = (150, SWITCH_Y - 550)  # Metal2 VDD plane under the band: the row below's VBC stub ends 0.25 um away
VIA = 190
VIA_PITCH = 480           # Via1-4 arrays: 0.29 um space
PAD = 400                 # Metal2/3/4 landing pad: 0.16 um^2 passes the 0.144 um^2 minimum area
PAD_CLEAR = 250           # a landing pad's hole in a VDD plane: Metal2-4 space beside a line wider than 0.39 um

# ---- Switch-gate lines (Paidac architecture, Switch drive on drawn geometry) -----------------------------------------
# Three conductor levels, each shielded from the next by a VDD plane: the Metal1 drops from the switch gates run
# under a Metal2 VDD plane; the tracks run on Metal3, each between two Metal3 VDD shields, between that plane and a
# Metal4 VDD plane; the spines beside the array run on Metal5, each between two Metal5 VDD shields, over the Metal4
# plane.  No line of one bit crosses or faces a line of another bit, or its partner, without VDD metal between (with
# the tracks at minimum Metal2 space, lines of different bits coupled 30 to 190 fF).  SWP<k> and SWN<k> are mirror
# images: tracks of one length from one start to one end, spines of one length, the same shields either side, and the
# pair's upper and lower places in the band swapped from row to row.
TRACK_WIDTH = {0: 250, 1: 250, 2: 250, 3: 300, 4: 350, 5: 450, 6: 600}      # Metal3 row tracks
SPINE_WIDTH = {0: 600, 1: 800, 2: 800, 3: 1200, 4: 3000, 5: 4000, 6: 5000}  # Metal5 spines, left of the array
SHIELD = 250              # Metal3 VDD shield between two tracks: Via2 down to the plane fits with 30 nm in y
SPACE = 240               # Metal3 space beside a line wider than 0.195 um over a parallel run above 1 um (M3.e)
SPACE_WIDE = 600          # beside Metal3 wider than 5 um over a run above 10 um (M3.f): the plane below the lowest
                          # band and above the highest
SLOT4 = 240               # a slot in the Metal4 plane, over a shield (M4.e)
STRIP4_MAX = 4700         # the Metal4 plane's strips between slots, under 5 um (M4.f)
SPINE_SHIELD = 300        # Metal5 VDD shield between two spines, with Via4 down to the Metal4 plane
SPINE_SPACE = 240
SWITCH_GATE_FF = 5.1      # switch gate seen by a driver, off (paidac_unit schematic, at typical)

# Kit typical sheet resistances (ohm/sq) and capacitances from the Magic extraction rules: a line over the VDD plane
# one level below (fF/um^2), its edges' fringe down to that plane (fF/um, halved: the shields beside take part),
# sidewall a / (space + b) to the shields (fF/um, space in um).  The tracks have a VDD plane above as well.
SHEET = {"Metal1": 0.110, "Metal3": 0.088, "Metal5": 0.088}
CAP = {"Metal3": (2 * 0.067225, 0.049537 / 2, (0.037679, -0.045)),  # between the Metal2 and Metal4 planes
       "Metal5": (0.067225, 0.049517 / 2, (0.053129, 0.021)),
       "Metal1": (0.067225, 0.049543 / 2, (0.028735, -0.057))}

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

    def vias_inside(self, via, centres, region, margin):
        """Vias at the centres that lie, with (x, y) margins, inside the merged region; returns them."""
        mx, my = margin
        h = VIA // 2
        candidates = pya.Region()
        for x, y in centres:
            candidates.insert(pya.Box(x - h - mx, y - h - my, x + h + mx, y + h + my))
        placed = pya.Region()
        for polygon in candidates.inside(region.merged()).each():
            c = polygon.bbox().center()
            self.box(via, c.x - h, c.y - h, c.x + h, c.y + h)
            placed.insert(pya.Box(c.x - h, c.y - h, c.x + h, c.y + h))
        return placed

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
# Output lines: Metal5, 0.2 um wide, a low and a high line per row with a Metal5 VDD shield between. Even unit rows
# put IOP low and ION high, odd rows the reverse, so that both outputs carry the same lines and stubs. The high line
# lies on its drain stack over the Metal3 plane; the low line runs over the band, on a Metal4 VDD plane that covers
# the band, and its stack stops on Metal4: a Metal4 stub down to the plane's upper edge, a Metal5 stub on to the
# line through a gap in the shield.
OUT_X = {"IOP": 6830, "ION": 8190}
# low, high: the high line 0.7 um higher took 3.6 fF from VBP; the low stack 0.25 um lower, SWP6 took 0.06 fF more
# from IOP than from ION
OUT_STACK_Y = (SWITCH_Y + 450, SWITCH_Y + 900)
OUT_LINE_Y = (SWITCH_Y - 2700, SWITCH_Y + 900)
STUB_Y = SWITCH_Y - 400   # the low stub's Via4 from Metal4 to Metal5
PLANE4_TOP = STUB_Y - 450  # the Metal4 plane over the band: 0.25 um below the Metal4 stub's end
OUT_SHIELD_Y = PLANE4_TOP - 150  # over the Metal4 plane, as near the middle between the lines as it can be
OUT_SHIELD_W = 200
OUT_SHIELD_GAP = 600      # space between the shield and a low stub that passes it
OUT_WIDTH = 200
SWP_X, SWN_X = 6210, 8810  # Metal1 drops to the switch gates
DROP_TOP = SWITCH_Y - 220  # top of a drop's gate pad
CAP_Y = DEVICE_Y - 4000   # tail capacitor MCT under the CS, in the band's upper part under a VDD plate
CAP_CONTACT = (5210, DEVICE_Y - 660)  # its gate contact, below the cascode's drain column (TAIL)
VDD_AT = [(2800, DEVICE_Y + 3500), (4770, DEVICE_Y + 3500)]  # CS plate and cascode plate
TAIL_AT = (5700, DEVICE_Y + 4650)
TAIL_SHIELD_X = (5480, 5720)  # VDD Metal1 between the TAIL columns (to 5290) and the SWP drop (from 6080)
HOLE = 300                # Metal3 plane cleared around a signal's landing pad
# Named TAIL nets for the benches' probes: the extraction keeps a label's name for an inner net
TAIL_LABELS = {"xb6_0_tail": (6, 4, 6), "xb0_tail": (0, 4, 7)}  # name: bit, unit row, unit column


def draw_site(d, x0, y0, drops_y, cell_kind, flip=False):
    """Devices and local wiring of one site; cell_kind is 'unit' (its switch gates led down to the tracks at
    drops_y, SWP and SWN; flip: ION on the low output line) or 'dummy' (every node on VDD)."""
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
    # MCT: a VDD plate joins its source and drain to the CS plate and covers its gate under the Metal2 plane; a
    # poly bar over its top takes the gate to the cascode's drain column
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
    for bar_x1, bar_x2, drop_x in ((SWITCH_P_X + 60, SWITCH_P_X + 1320, SWP_X),
                                   (SWITCH_N_X + 340, SWITCH_N_X + 1600, SWN_X)):
        d.box("GatPoly", X(bar_x1), Y(SWITCH_Y - 500), X(bar_x2), Y(SWITCH_Y - 180))
        d.box("Cont", X(drop_x - 80), Y(SWITCH_Y - 430), X(drop_x + 80), Y(SWITCH_Y - 270))
        d.box("Metal1", X(drop_x - 130), Y(SWITCH_Y - 620), X(drop_x + 130), Y(SWITCH_Y - 220))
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
        for drop_x in (SWP_X, SWN_X):  # switch gate pads to the TAIL columns beside them
            d.box("Metal1", X(drop_x - 130), Y(SWITCH_Y - 480), X(drop_x + 130), Y(SWITCH_Y + 100))
        return [], []
    # VDD Metal1 shield between the TAIL columns left of the switches (the cascode's drain column and the tail
    # capacitor's gate stub) and the SWP drop, on the Metal2 plane through Via1; units only, since a dummy's drops
    # are on VDD. Without it SWP took 0.22 fF a unit from its own TAIL and SWN 0.11 fF, so that a unit's two gate
    # edges kicked its TAIL by the difference, one way whatever the direction, and every unit that switched left the
    # same charge in one output (about -0.05 pV*s a unit, -5.4 pV*s net at 63 to 64; step bench, extracted array,
    # typical). The SWN drop has VDD beside it already.
    d.box("Metal1", X(TAIL_SHIELD_X[0]), Y(DEVICE_Y - 1100), X(TAIL_SHIELD_X[1]), Y(SWITCH_Y - 300))
    d.vias("Via1", X(TAIL_SHIELD_X[0]), Y(DEVICE_Y - 1100), X(TAIL_SHIELD_X[1]), Y(DEVICE_Y - 600))
    # Unit: signal stacks up to Metal4 and Metal5 through holes in the Metal3 plane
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
            d.box("Metal4", X(x - 100), Y(STUB_Y - 150), X(x + 100), Y(stack_y + 150))
            d.box("Via4", X(x - VIA // 2), Y(STUB_Y - VIA // 2), X(x + VIA // 2), Y(STUB_Y + VIA // 2))
            d.box("Metal5", X(x - 100), Y(line_y), X(x + 100), Y(STUB_Y + 150))
    for x, y in ((VBP_AT[0], VBP_TRACK_Y), (VBC_AT[0], VBC_TRACK_Y)) + tuple((x, y) for x, y, _ in outputs):
        holes.append(pya.Box(X(x - PAD // 2 - HOLE), Y(y - PAD // 2 - HOLE), X(x + PAD // 2 + HOLE),
                             Y(y + PAD // 2 + HOLE)))
    # Switch gates down to their bit's tracks: Metal1 under the Metal2 plane, up through a pad in a hole of it
    plane_holes = []
    for drop_x, y in ((SWP_X, drops_y[0]), (SWN_X, drops_y[1])):
        d.box("Metal1", X(drop_x - 130), y - 145, X(drop_x + 130), Y(DROP_TOP))
        d.stack(X(drop_x), y, 1, 3)
        c = PAD // 2 + PAD_CLEAR
        plane_holes.append(pya.Box(X(drop_x - c), y - c, X(drop_x + c), y + c))
    return holes, plane_holes


# ---- Switch-gate tracks: per row, bottom up, the row's bits from 6 down ----------------------------------------------
def row_tracks(grid):
    """Per row, bottom up: tracks {(row, signal): (y_low, y_high, space below, space above)} in site coordinates,
    signal ('P' or 'N', bit); slots {row: (y_low, y_high)}; the band table [(row, bits, tracks, need, space added)].
    Between two tracks a Metal3 VDD shield; SWP<k> sits under SWN<k> in even rows and over it in odd rows.  The
    lowest band's lower edge and the highest band's upper edge face a plane wider than 5 um: there a shield more, and
    a slot of 0.6 um (M3.f) between it and the plane, so that every track has a shield on either side."""
    tracks, slots, table = {}, {}, []
    for r in range(8):
        bits = sorted({b for b in grid[r] if b is not None and b >= 0}, reverse=True)
        signals = [(side, bit) for bit in bits for side in ("PN" if r % 2 == 0 else "NP")]
        widths = [TRACK_WIDTH[bit] for _, bit in signals]
        edge = SPACE_WIDE + SHIELD
        need = sum(widths) + SHIELD * (len(widths) - 1) + 2 * SPACE * len(widths) + (edge if r in (0, 7) else 0)
        if need > BAND_HEIGHT:
            raise SystemExit("row %d: switch-gate tracks and shields need %d nm, the band has %d nm"
                             % (r, need, BAND_HEIGHT))
        # The band's spare height shared out as space: sidewall to the shields makes most of a track's capacitance
        extra = (BAND_HEIGHT - need) // (2 * len(widths)) // 10 * 10
        table.append((r, bits, len(widths), need, extra))
        y = BAND_BOTTOM
        if r == 0:
            slots[r] = (y, y + SPACE_WIDE)
            y += edge
        for signal, w in zip(signals, widths):
            y += SPACE + extra
            tracks[(r, signal)] = (y, y + w, SPACE + extra, SPACE + extra)
            y += w + SPACE + extra + SHIELD
        if r == 7:
            slots[r] = (y, y + SPACE_WIDE)
    return tracks, slots, table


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


def wire(layer, length, width, space):
    """(R ohm, C fF) of a line over the VDD plane one level below, between VDD shields `space` um away on both
    sides; lengths in um."""
    area, fringe, (side_a, side_b) = CAP[layer]
    per_um = area * width + 2 * (fringe + side_a / (space + side_b))
    return SHEET[layer] * length / width, per_um * length


# ---- Build -----------------------------------------------------------------------------------------------------------
def build(out_path):
    d = Drawing()
    grid = placement()
    tracks, slots, band_table = row_tracks(grid)
    width_x, height_y = COLUMNS * SITE_X, ROWS * SITE_Y
    units = {}
    holes, plane_holes = pya.Region(), pya.Region()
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
            site_holes, site_plane_holes = draw_site(d, x0, y0, (yp, yn), "unit", r % 2 == 1)
            for hole in site_holes:
                holes.insert(hole)
            for hole in site_plane_holes:
                plane_holes.insert(hole)
            for name, (label_bit, label_r, label_c) in TAIL_LABELS.items():
                if (label_r, label_c) == (r, c):
                    if bit != label_bit:
                        raise SystemExit("%s: unit site %d, %d holds bit %d" % (name, r, c, bit))
                    d.label("Metal1", name, x0 + TAIL_AT[0], y0 + TAIL_AT[1])
            units.setdefault(bit, []).append((r, c, x0))

    # n-well along each row, tied in every site by its ntap
    for row in range(ROWS):
        d.box("NWell", -200, row * SITE_Y + CAP_Y - 400, width_x - 100, row * SITE_Y + DEVICE_Y + 4600)

    # Substrate ring of ptap1 just outside the dummies: the VSS port (Paidac design review, R25)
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
    d.label("Metal1", "VSS", x1 + ring_w // 2, (y1 + y2) // 2)

    # Switch-gate spines: Metal5 left of the left VDD region, each between two Metal5 VDD shields, bit 6 nearest
    # the array. They stay 8 um from the bias spines: the kit's Magic extraction rules count side coupling out to 8 um.
    left_vdd, right_vdd = (-14500, -2500), (width_x + 2500, width_x + 8000)
    spine_y = (-4000, height_y + 300)
    order = [(side, bit) for bit in range(6, -1, -1) for side in "PN"]
    spines, spine_shields = {}, []
    x = left_vdd[0] - 600
    for side, bit in order:
        spine_shields.append((x - SPINE_SHIELD, x))
        x -= SPINE_SHIELD + SPINE_SPACE
        spines[(side, bit)] = (x - SPINE_WIDTH[bit], x)
        x -= SPINE_WIDTH[bit] + SPINE_SPACE
    spine_shields.append((x - SPINE_SHIELD, x))
    spine_left = x - SPINE_SHIELD - 1000

    # Tracks: Metal3, one start and one end for both lines of a pair (the start under the farther spine, the end past
    # the last SWN drop); each track's keep-out (its spaces) is cut from the Metal3 VDD plane, which leaves the shields
    keepout = pya.Region()
    track_boxes = {}
    for (r, (side, bit)), (ty1, ty2, below, above) in tracks.items():
        y0 = SITE_Y * (r + 1)
        start = min(spines[("P", bit)][0], spines[("N", bit)][0])
        end = max(x0 for (rr, c, x0) in units[bit] if rr == r) + SWN_X + 300
        box = pya.Box(start, y0 + ty1, end, y0 + ty2)
        track_boxes[(r, (side, bit))] = box
        d.regions["Metal3"].insert(box)
        # left of its start the keep-out runs on to the spines' region's edge: no Metal3 wider than 5 um beside a band
        keepout.insert(pya.Box(spine_left, y0 + ty1 - below, end + SPACE_WIDE, y0 + ty2 + above))
    for r, (sy1, sy2) in slots.items():
        y0 = SITE_Y * (r + 1)
        end = max(box.right for (rr, _), box in track_boxes.items() if rr == r) + SPACE_WIDE
        keepout.insert(pya.Box(spine_left, y0 + sy1, end, y0 + sy2))
    # centres of each row's shields: above every track but the top one (there the plane begins), and the edge shields
    shield_centres = {}
    for r in range(8):
        y0 = SITE_Y * (r + 1)
        tops = sorted(box.top + tracks[(rr, sig)][3] for (rr, sig), box in track_boxes.items() if rr == r)
        centres = [y + SHIELD // 2 for y in (tops if r == 7 else tops[:-1])]
        if r == 0:
            centres.append(y0 + slots[0][1] + SHIELD // 2)
        shield_centres[r] = sorted(centres)

    # VDD, Metal3: one plane over the rows, the left VDD region and the spines, fed by Metal3 regions at both ends;
    # the bands' shields are what the tracks' keep-outs leave of it
    plane3 = pya.Region(pya.Box(left_vdd[0], 300, right_vdd[1], height_y - 300))
    plane3.insert(pya.Box(spine_left, spine_y[0], left_vdd[1], spine_y[1]))
    plane3.insert(pya.Box(right_vdd[0], spine_y[0], right_vdd[1], spine_y[1]))
    plane3 = plane3 - holes - keepout
    d.regions["Metal3"] += plane3
    d.label("Metal3", "VDD", (left_vdd[0] + left_vdd[1]) // 2, spine_y[0] + 500)
    # Metal2 VDD plane under every row's band, from the spines to the right VDD region, holes around the drops' pads
    plane2 = pya.Region()
    for row in range(1, ROWS - 1):
        plane2.insert(pya.Box(spine_left, row * SITE_Y + PLANE2_Y[0], right_vdd[1], row * SITE_Y + PLANE2_Y[1]))
    plane2 -= plane_holes
    plane2 = plane2.sized(-110).sized(110)  # no sliver under 0.2 um (M2.a) between a hole and the plane's edge
    d.regions["Metal2"] += plane2
    # Via2 between the planes under the band's lower edge, and along every shield, wherever both hold it
    edge_vias, shield_vias = [], []
    for row in range(1, ROWS - 1):
        y0 = row * SITE_Y
        xs = range(spine_left + 600, right_vdd[1] - 600, 1200)
        edge_vias += [(xc, y0 + (PLANE2_Y[0] + BAND_BOTTOM) // 2) for xc in xs]
        shield_vias += [(xc, y) for y in shield_centres[row - 1] for xc in xs]
    d.vias_inside("Via2", edge_vias + shield_vias, plane3 & plane2, (50, 30))

    # Metal4 VDD: a plane under the spines, and one over each band from there to the right VDD region (under the bias
    # spines and the low output lines)
    junction_holes = pya.Region()
    for (r, (side, bit)), box in track_boxes.items():
        sx1, sx2 = spines[(side, bit)]
        yc = box.center().y
        pad_h = max(box.height(), PAD) // 2
        d.vias("Via3", sx1, box.bottom, sx2, box.top)
        d.vias("Via4", sx1, box.bottom, sx2, box.top)
        d.box("Metal4", sx1, yc - pad_h, sx2, yc + pad_h)
        junction_holes.insert(pya.Box(sx1 - PAD_CLEAR, yc - pad_h - PAD_CLEAR, sx2 + PAD_CLEAR, yc + pad_h + PAD_CLEAR))
    out_spines = {"IOP": width_x + 3300, "ION": width_x + 6000}  # left edges, Metal4 over the right VDD region
    # Over the bands the plane is cut into strips under 5 um (M4.f would want 0.6 um beside the next row's VBC line) by
    # two slots, each within a shield, as far below the low output line as the strips allow
    plane4 = pya.Region(pya.Box(spine_left, spine_y[0] - 500, left_vdd[0], spine_y[1]))
    for row in range(1, ROWS - 1):
        y1, y2 = row * SITE_Y + 150, row * SITE_Y + PLANE4_TOP
        strip = pya.Region(pya.Box(left_vdd[0], y1, out_spines["IOP"] - 500, y2))
        upper = min(y for y in shield_centres[row - 1] if y2 - y < STRIP4_MAX)
        lower = min(shield_centres[row - 1], key=lambda y: abs(y - (y1 + upper) // 2))
        for yc in (lower, upper):
            strip -= pya.Region(pya.Box(left_vdd[0], yc - SLOT4 // 2, out_spines["IOP"] - 500, yc + SLOT4 // 2))
        if max(lower - y1, upper - lower, y2 - upper) >= STRIP4_MAX:
            raise SystemExit("row %d: no slots in the Metal4 plane leave strips under %d nm" % (row, STRIP4_MAX))
        plane4 += strip
    plane4 -= junction_holes
    d.regions["Metal4"] += plane4
    # Via3 in the spines' region, and along the bands' shields (elsewhere the plane merges with the bias lines' VDD
    # shields and their Via3)
    candidates = [(xc, yc) for xc in range(spine_left + 600, left_vdd[0] - 400, 1200)
                  for yc in range(spine_y[0] - 300, spine_y[1], 1200)]
    d.vias_inside("Via3", candidates, plane3 & plane4, (50, 50))
    d.vias_inside("Via3", shield_vias, plane3 & plane4, (50, 30))
    # Metal5 VDD shields between the spines, on the Metal4 plane through Via4 along their length
    shield_top = max(box.top for box in track_boxes.values()) + 1000
    for sx1, sx2 in spine_shields:
        d.box("Metal5", sx1, spine_y[0], sx2, shield_top)
    candidates = [((sx1 + sx2) // 2, yc) for sx1, sx2 in spine_shields
                  for yc in range(spine_y[0] + 300, shield_top - 300, 1200)]
    d.vias_inside("Via4", candidates, plane4, (50, 50))

    # Bias: Metal4 row lines joined by Metal5 spines over the left VDD region
    for name, (sx1, sx2), track_y in (("VBP", (-4500, -3000), VBP_TRACK_Y), ("VBC", (-6500, -5000), VBC_TRACK_Y)):
        for row in range(1, ROWS - 1):
            yc = row * SITE_Y + track_y
            d.box("Metal4", sx1, yc - 200, width_x - SITE_X, yc + 200)
            d.vias("Via4", sx1, yc - 200, sx2, yc + 200)
        d.box("Metal5", sx1, SITE_Y, sx2, (ROWS - 1) * SITE_Y)
        d.label("Metal5", name, (sx1 + sx2) // 2, height_y // 2)
    # Metal4 VDD lines either side of each row's VBP and VBC, past both ends of their run, on the plane through Via3
    # in every site and on both VDD regions. Without them VBP took 160 fF from ION; the kit's Magic rules count side
    # coupling out to 8 um, and VBC took 7 fF from the next row's output line. They stop short of the output spines.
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
        # the shield: gaps for the low stubs, Via4 down to the Metal4 plane in every site
        ys = row * SITE_Y + OUT_SHIELD_Y
        hs = OUT_SHIELD_W // 2
        shield = pya.Region(pya.Box(SITE_X, ys - hs, out_spines["ION"] + spine_w + 2000, ys + hs))
        for col in range(1, COLUMNS - 1):
            gap_x = col * SITE_X + OUT_X[low]
            shield -= pya.Region(pya.Box(gap_x - 100 - OUT_SHIELD_GAP, ys - hs, gap_x + 100 + OUT_SHIELD_GAP, ys + hs))
        d.regions["Metal5"] += shield
        ties = d.vias_inside("Via4", [(col * SITE_X + 1500, ys) for col in range(1, COLUMNS)], shield & plane4,
                             (50, 5))
        if not shield.merged().not_interacting(ties).is_empty():
            raise SystemExit("row %d: a piece of the output lines' shield has no Via4 to the plane" % row)
    spine_ends = (SITE_Y + min(OUT_LINE_Y) - h, (ROWS - 2) * SITE_Y + max(OUT_LINE_Y) + h)
    for name, sx in out_spines.items():
        d.box("Metal4", sx, spine_ends[0], sx + spine_w, spine_ends[1])
        d.label("Metal4", name, sx + spine_w // 2, height_y // 2)

    # Switch-gate spines, ports at their lower ends, and each line's Elmore tree: spine to each row's junction, the
    # track from there site by site, each gate with its drop
    report = {}
    for side, bit in order:
        sx1, sx2 = spines[(side, bit)]
        ws = sx2 - sx1
        rows = sorted({r for (r, sig) in tracks if sig == (side, bit)})
        nodes = {"pin": (None, 0.0, 0.0, 0.0)}
        port_y = spine_y[0]
        below_y, below = port_y, "pin"
        for r in rows:
            box = track_boxes[(r, (side, bit))]
            space = (tracks[(r, (side, bit))][2] + tracks[(r, (side, bit))][3]) / 2000
            width = box.height() / 1000
            rs, cs = wire("Metal5", (box.center().y - below_y) / 1000, ws / 1000, SPINE_SPACE / 1000)
            # the track's stub past the junction, under the partner's spine, hangs on the junction
            _, stub = wire("Metal3", ((sx1 + sx2) / 2 - box.left) / 1000, width, space)
            nodes["spine%d" % r] = (below, rs, cs, stub)
            below_y, below = box.center().y, "spine%d" % r
            gate_x = SWP_X if side == "P" else SWN_X
            xs = sorted(x0 + gate_x for (rr, c, x0) in units[bit] if rr == r)
            prev, prev_x = below, (sx1 + sx2) / 2
            _, drop_c = wire("Metal1", (SITE_Y * (r + 1) + DROP_TOP - box.center().y) / 1000, 0.26, 2.0)
            for i, ux in enumerate(xs):
                rt, ct = wire("Metal3", (ux - prev_x) / 1000, width, space)
                nodes["r%dg%d" % (r, i)] = (prev, rt, ct, SWITCH_GATE_FF + drop_c)
                prev, prev_x = "r%dg%d" % (r, i), ux
            _, tail = wire("Metal3", (box.right - prev_x) / 1000, width, space)
            nodes["r%dend" % r] = (prev, 0.0, tail, 0.0)
        d.box("Metal5", sx1, port_y, sx2, below_y + TRACK_WIDTH[bit] / 2)
        name = "SW%s%d" % (side, bit)
        d.label("Metal5", name, (sx1 + sx2) // 2, port_y + 200)
        times = elmore(nodes)
        worst = max((v for k, v in times.items() if "g" in k), key=lambda v: v[0])
        report[name] = (worst[1], worst[0], sum(n[2] + n[3] for n in nodes.values()))

    d.write(out_path)
    box = d.top.dbbox()
    area = (box.width() * box.height() / 1e6, width_x * height_y / 1e12)
    return grid, units, report, band_table, area


def print_tables(grid, units, report, band_table, area):
    print("placement (bit per site, row 7 at the top; S the spare)")
    for r in range(7, -1, -1):
        print("  row %d  " % r + " ".join("S" if b == -1 else str(b) for b in grid[r]))
    print("centroid offset from the array's centre, in sites (row, column)")
    for bit in range(7):
        rs = [r for (r, c, x0) in units[bit]]
        cs = [c for (r, c, x0) in units[bit]]
        print("  bit %d  units %3d  offset %+.3f %+.3f" % (bit, len(rs), sum(rs) / len(rs) - 3.5,
                                                           sum(cs) / len(cs) - 7.5))
    print("switch-gate band per row: tracks, shields and the kit's spaces (0.24 um; 0.6 um and a shield more at the")
    print("outer edges of rows 0 and 7) against the band drawn")
    for r, bits, count, need, extra in band_table:
        shields = count - 1 + (1 if r in (0, 7) else 0)
        print("  row %d  bits %-10s  tracks %2d  shields %2d  need %6.2f um  drawn %6.2f um  space added %.2f um"
              % (r, " ".join(str(b) for b in bits), count, shields, need / 1000, BAND_HEIGHT / 1000, extra / 1000))
    print("site %.2f x %.2f um; band %.2f um of it" % (SITE_X / 1000, SITE_Y / 1000, BAND_HEIGHT / 1000))
    print("area_mm2 = %.4f" % area[0])
    print("sites_area_mm2 = %.4f" % area[1])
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

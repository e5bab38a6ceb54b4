"""Slice array of path 1, common-centroid by segment, written to build/gds/slice_array.gds."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GDS = ROOT / "build" / "gds" / "slice_array.gds"

# kit layers (layer, datatype)
NWELL, TAP = (64, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# device cells from the kit's Magic generators
DEVICES = {
    "sa_switch": "sky130_fd_pr__nfet_01v8_lvt w 3 l 0.15 nf 1 guard 0 topc 0 botc 1",
    "sa_nlnta": "sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 4 guard 0",
    "sa_plnta": "sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 6 guard 0 topc 1 botc 0",
    "sa_feedback": "sky130_fd_pr__res_high_po_1p41 w 1.41 l 11.8 guard 0",
    "sa_couple": "sky130_fd_pr__cap_mim_m3_1 w 22 l 22",
    "sa_cap30": "sky130_fd_pr__cap_mim_m3_1 w 30 l 30",
    "sa_bias_line": "sky130_fd_pr__res_high_po_1p41 w 1.41 l 1 guard 0",
    "sa_bias_gate": "sky130_fd_pr__res_high_po_0p35 w 0.35 l 1 guard 0",
}

# unit slice pitch and channel tracks, unit coordinates in um
UNIT_W, UNIT_H = 27.0, 29.55
SEGMENTS = ["s1", "s2", "s4", "s8"]
OUTPUT_Y = {f"{s}_b{k}": 1.0 + 0.6 * (4 * i + k) for i, s in enumerate(SEGMENTS) for k in range(4)}
# The LO tracks are of minimum width and spread 0.8 um apart between a vss shield and the vss
# rail, so each sees the same two neighbours at the same distance without a shield of its own; one
# more shield sits below the first output, so that every output has two neighbours.
LO_Y = {f"lo{k}": 11.72 + 0.94 * k for k in range(4)}
LO_HALF = 0.07
SHIELD_Y = [0.4, 10.75]
VSS_RAIL, IN_Y, PG_Y, VDD_RAIL = (15.45, 16.25), 17.25, 17.85, (18.25, 19.25)
VSS_Y, VDD_Y = 15.85, 18.75
STUB_Y = VSS_RAIL[0] + 0.2

# device band, all of it above the channel
BAND = VDD_RAIL[1] + 0.6
# 3 um switches, their drains level with the 5 um cells that the device band was laid out for
SWITCH_X, SWITCH_HALF = [1.6 + 2.2 * k for k in range(4)], 1.5
SWITCH_Y = BAND + 3.0 - (2.5 - SWITCH_HALF)
NMOS_X, NMOS_Y = 11.8, BAND + 1.65
PMOS_X, PMOS_Y = 16.6, BAND + 3.65
RES_X, RES_Y = 16.5, BAND + 8.25
CAP_X, CAP_Y = 12.9, BAND - 8.55
MIX_Y, OUT_Y, GATE_Y = BAND + 6.5, NMOS_Y + 0.5, PMOS_Y + 2.67
PG_X = 21.0
TAP_X = 13.6

# segment of each real unit, top row first
# The 1-unit segment sits in the centre and the others take point-symmetric pairs around it,
# so that all four share one centroid.
GRID = ["s8 s8 s4 s8 s8",
        "s4 s2 s1 s2 s4",
        "s8 s8 s4 s8 s8"]
COLUMNS, ROWS = 7, 5

# PMOS gate coupling capacitor, columns and rows of 30 x 30 um units
PG_COUPLING = (4, 2)


def generate_devices():
    BUILD.mkdir(parents=True, exist_ok=True)
    lines = ["load sa_devices"]
    for name, call in DEVICES.items():
        device, parameters = call.split(" ", 1)
        lines += ["box 0um 0um 0um 0um", f"magic::gencell sky130::{device} {name}_i {parameters}",
                  f"cellname rename [instance list celldef {name}_i] {name}"]
    lines += ["gds write devices.gds", "quit -noprompt"]
    (BUILD / "devices.tcl").write_text("\n".join(lines) + "\n")
    (BUILD / "devices.gds").unlink(missing_ok=True)
    rc = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=BUILD,
                         capture_output=True, text=True)
    (BUILD / "devices.log").write_text(run.stdout + run.stderr)
    if run.returncode or not (BUILD / "devices.gds").exists():
        sys.exit(f"magic failed to write the device cells, see {BUILD / 'devices.log'}")
    return BUILD / "devices.gds"


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def place(self, name, x, y, rotation=0, mirror=False):
        target = self.layout.cell(name)
        self.cell.insert(db.DCellInstArray(target.cell_index(), db.DCplxTrans(1, rotation, mirror, x, y)))

    # single cuts with their landing pads
    def via1(self, x, y):
        self.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def via3(self, x, y):
        self.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def pads(self, name, x, y, rotation=0):
        """Centres of a placed device cell's met1 pads, left to right."""
        transform = db.DCplxTrans(1, rotation, False, x, y)
        shapes = self.layout.cell(name).shapes(self.layout.layer(*MET1))
        snap = lambda value: round(value / 0.005) * 0.005
        centres = ((transform * shape.dbbox()).center() for shape in shapes.each())
        return sorted((db.DPoint(snap(point.x), snap(point.y)) for point in centres),
                      key=lambda point: (point.x, point.y))

    def via_row(self, via, x1, x2, y, pitch=0.8):
        count = int((x2 - x1) / pitch) + 1
        start = (x1 + x2 - (count - 1) * pitch) / 2
        for i in range(count):
            via(start + i * pitch, y)

    def tap(self, x1, y1, x2, y2, well):
        """A substrate (p) or well (n) tap strip from licon to met1."""
        self.box(TAP, x1, y1, x2, y2)
        self.box(PSDM if well == "p" else NSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box(LI, x1, y1, x2, y2)
        self.box(MET1, x1, y1, x2, y2)
        along = x2 - x1 > y2 - y1
        length = (x2 - x1) if along else (y2 - y1)
        for cut, size, pitch in ((LICON, 0.17, 0.34), (MCON, 0.17, 0.36)):
            count = int((length - 0.24 - size) / pitch) + 1
            start = ((x1 + x2) if along else (y1 + y2)) / 2 - (count - 1) * pitch / 2
            for i in range(count):
                centre = start + i * pitch
                if along:
                    self.box(cut, centre - size / 2, (y1 + y2 - size) / 2, centre + size / 2, (y1 + y2 + size) / 2)
                else:
                    self.box(cut, (x1 + x2 - size) / 2, centre - size / 2, (x1 + x2 + size) / 2, centre + size / 2)


def draw_unit(layout, name, segment):
    """One slice. segment None draws a dummy, whose every net is on vss."""
    d = Drawing(layout, layout.create_cell(name))
    dummy = segment is None

    # Dummies keep every shape of a unit but the three transistor cells. The nearest real
    # transistor lies a unit pitch away, and 280 shorted dummy transistors cost the simulator
    # as much time as the rest of the receiver.
    def place_device(cell, x, y):
        if not dummy:
            d.place(cell, x, y)

    # mixer switches and their stubs into the channel
    # Every stub crosses the whole channel and only its via picks the track, so each unit sees the same wiring.
    for k, x in enumerate(SWITCH_X):
        y = SWITCH_Y
        place_device("sa_switch", x, y)
        bottom = y - SWITCH_HALF
        d.box(MET1, x - 0.95, bottom + 0.155, x - 0.105, bottom + 0.455)
        d.box(MET1, x - 0.95, 0.75, x - 0.65, bottom + 0.455)
        d.via1(x - 0.8, VSS_Y if dummy else OUTPUT_Y[f"{segment}_b{k}"])
        d.box(MET1, x - 0.145, SHIELD_Y[1], x + 0.145, bottom - 0.005)
        d.via1(x, VSS_Y if dummy else LO_Y[f"lo{k}"])
        d.box(MET1, x + 0.105, y + SWITCH_HALF, x + 0.395, MIX_Y + 0.15)
        d.via1(x + 0.25, MIX_Y)
    d.box(MET2, 0.25, MIX_Y - 0.15, SWITCH_X[-1] + 0.4, MIX_Y + 0.15)
    if dummy:
        x = SWITCH_X[0]
        d.box(MET1, x - 0.95, SWITCH_Y - SWITCH_HALF + 0.155, x - 0.65, MIX_Y + 0.15)
        d.via1(x - 0.8, MIX_Y)

    # mixer node down onto the coupling capacitor's bottom plate
    d.box(MET3, 2.0, CAP_Y + 10.7, 3.0, MIX_Y + 0.45)
    d.via2(2.5, MIX_Y)

    # LNTA NMOS, gate bars joined on the left
    x, y = NMOS_X, NMOS_Y
    place_device("sa_nlnta", x, y)
    d.box(MET1, x - 1.7, y - 1.45, x + 0.385, y - 1.16)
    d.box(MET1, x - 1.7, y + 1.16, x + 0.865, y + 1.45)
    d.box(MET1, x - 1.7, STUB_Y if dummy else IN_Y - 0.3, x - 1.41, y + 1.45)
    d.via1(x - 1.555, VSS_Y if dummy else IN_Y)
    for i in (-2, 0, 2):
        d.via1(x + 0.48 * i, y - 0.5)
    for i in (-1, 1):
        d.via1(x + 0.48 * i, OUT_Y)
    d.box(MET2, x - 1.12, y - 0.65, TAP_X + 0.21, y - 0.35)

    # substrate tap beside the NMOS
    d.tap(TAP_X - 0.2, y - 1.0, TAP_X + 0.21, y + 1.0, "p")
    d.box(MET1, TAP_X - 0.15, STUB_Y, TAP_X + 0.15, y - 1.0)
    d.via1(TAP_X, y - 0.5)
    d.via1(TAP_X, VSS_Y)

    # LNTA PMOS, source and well on vdd
    x, y = PMOS_X, PMOS_Y
    place_device("sa_plnta", x, y)
    d.box(NWELL, x - 2.245, y - 4.0, x + 2.245, y + 2.82)
    d.tap(x - 2.0, y - 3.8, x + 2.0, y - 3.39, "n")
    for i in (-3, -1, 1, 3):
        d.box(MET1, x + 0.64 * i - 0.115, y - 3.5, x + 0.64 * i + 0.115, y - 2.6)
    for i in (-2, 0, 2):
        d.via1(x + 0.64 * i, OUT_Y)
    d.box(MET1, x - 0.15, STUB_Y, x + 0.15, y - 3.6)
    d.via1(x, VSS_Y if dummy else VDD_Y)

    # PMOS gate bar out to the right and down to its own track
    d.box(MET1, x - 1.755, y + 2.525, PG_X + 0.15, y + 2.815)
    d.box(MET1, PG_X - 0.15, STUB_Y, PG_X + 0.15, y + 2.815)
    d.via1(PG_X, VSS_Y if dummy else PG_Y)

    # LNTA output up to the coupling capacitor's top plate
    d.box(MET2, NMOS_X - 0.64, OUT_Y - 0.15, 26.7, OUT_Y + 0.15)
    if dummy:
        d.via1(TAP_X, OUT_Y)
    d.box(MET3, 26.03, OUT_Y - 1.0, 26.77, OUT_Y + 0.3)
    d.via2(26.4, OUT_Y)
    d.via3(26.4, OUT_Y - 0.6)
    d.box(MET4, 24.0, OUT_Y - 0.9, 26.77, OUT_Y - 0.3)

    # LNTA input net, NMOS gate and feedback resistor
    d.box(MET2, 9.4, GATE_Y - 0.15, NMOS_X + 0.35, GATE_Y + 0.15)
    d.box(MET2, NMOS_X + 0.05, NMOS_Y + 1.15, NMOS_X + 0.35, GATE_Y + 0.15)
    d.via1(NMOS_X + 0.2, NMOS_Y + 1.305)
    d.box(MET2, 9.4, GATE_Y - 0.15, 9.7, RES_Y + 0.16)

    # feedback resistor
    d.place("sa_feedback", RES_X, RES_Y, rotation=90)
    d.via1(9.55, RES_Y)
    d.via1(24.15, RES_Y)
    d.box(MET2, 24.0, OUT_Y - 0.15, 24.3, RES_Y + 0.16)

    # coupling capacitor over the channel and the devices
    # It covers all the tracks alike, and is mirrored to put its bottom-plate strip on the switches' side.
    d.place("sa_couple", CAP_X, CAP_Y, mirror=True, rotation=180)
    return d.cell


def cap_block(d, columns, rows, x0, y0):
    """An array of 30 x 30 um MIM units: bottom plates abut in met3, top plates join on a met4 bus above."""
    pitch_x, pitch_y = 31.86, 31.0
    top = y0 + rows * pitch_y - 0.6
    for i in range(columns):
        cx = x0 + 15.93 + i * pitch_x
        for j in range(rows):
            d.place("sa_cap30", cx, y0 + 15.2 + j * pitch_y)
        d.box(MET4, cx + 15.43, y0 + 0.06, cx + 15.91, y0 + rows * pitch_y - 0.06)
        d.box(MET4, cx - 1.0, y0 + 15.2, cx + 1.0, top + 3.0)
    d.box(MET3, x0, y0, x0 + columns * pitch_x, top)
    d.box(MET4, x0, top + 1.0, x0 + columns * pitch_x, top + 3.0)
    return x0 + columns * pitch_x, top


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(generate_devices()))
    if missing := [name for name in DEVICES if not layout.has_cell(name)]:
        sys.exit(f"magic wrote no cell {', '.join(missing)}, see {BUILD / 'devices.log'}")
    layout.delete_cell(layout.cell("sa_devices").cell_index())
    units = {segment: draw_unit(layout, f"unit_{segment}", segment) for segment in SEGMENTS}
    units[None] = draw_unit(layout, "unit_dummy", None)
    top = layout.create_cell("slice_array")
    d = Drawing(layout, top)

    # unit grid with its dummy ring
    x0, y0 = 0.0, 0.0
    width = COLUMNS * UNIT_W
    for row in range(ROWS):
        for column in range(COLUMNS):
            real = 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1
            segment = GRID[ROWS - 2 - row].split()[column - 1] if real else None
            d.place(units[segment].name, x0 + column * UNIT_W, y0 + row * UNIT_H)

    # trunk columns
    # The input trunk runs between the two supply trunks, away from the LO trunks, and the PMOS
    # gate trunk sits beside its coupling capacitor.
    vss_x, in_x, vdd_x = x0 - 2.0, x0 - 3.5, x0 - 5.0
    lo_x = {f"lo{k}": x0 - 6.8 - 1.0 * k for k in range(4)}
    pg_x = lo_x["lo3"] - 1.5
    out_x = {net: x0 + width + 1.0 + 1.0 * i for i, net in enumerate(OUTPUT_Y)}
    real_bottom, real_top = y0 + UNIT_H, y0 + (ROWS - 1) * UNIT_H
    # The LO and PMOS gate tracks stop just past their last via in the last real column.
    lo_end = x0 + (COLUMNS - 2) * UNIT_W + SWITCH_X[-1] + 0.35
    pg_end = x0 + (COLUMNS - 2) * UNIT_W + PG_X + 0.35

    # channel tracks past every unit
    # In the dummy rows every track is tied to vss at the trunk, because floating nets slow the
    # simulation of the extracted array.
    for row in range(ROWS):
        base = y0 + row * UNIT_H
        real = 0 < row < ROWS - 1
        tie = vss_x - 0.6
        d.box(MET2, tie, base + VSS_RAIL[0], x0 + width, base + VSS_RAIL[1])
        d.via_row(d.via2, vss_x - 0.4, vss_x + 0.4, base + VSS_Y, 0.5)
        for y in SHIELD_Y:
            d.box(MET2, tie, base + y - 0.15, x0 + width, base + y + 0.15)
            d.via2(vss_x, base + y)
        for net, y in LO_Y.items():
            d.box(MET2, lo_x[net] - 0.4 if real else tie, base + y - LO_HALF, lo_end, base + y + LO_HALF)
            d.via2(lo_x[net] if real else vss_x, base + y)
        for net, y in OUTPUT_Y.items():
            right = out_x[net] + 0.4 if real else x0 + width
            d.box(MET2, x0 if real else tie, base + y - 0.15, right, base + y + 0.15)
            d.via2(out_x[net] if real else vss_x, base + y)
        d.box(MET2, in_x - 0.4 if real else tie, base + IN_Y - 0.2, x0 + width, base + IN_Y + 0.2)
        d.via2(in_x if real else vss_x, base + IN_Y)
        d.box(MET2, pg_x - 0.4 if real else tie, base + PG_Y - LO_HALF, pg_end, base + PG_Y + LO_HALF)
        d.via2(pg_x if real else vss_x, base + PG_Y)
        d.box(MET2, vdd_x - 0.6 if real else tie, base + VDD_RAIL[0], x0 + width, base + VDD_RAIL[1])
        d.via_row(d.via2, (vdd_x if real else vss_x) - 0.4, (vdd_x if real else vss_x) + 0.4,
                  base + VDD_Y, 0.5)

    for net, x in lo_x.items():
        d.box(MET3, x - 0.25, real_bottom, x + 0.25, real_top)
        d.label(MET3, net, x, real_bottom + 1.0)
    for net, x in out_x.items():
        d.box(MET3, x - 0.25, real_bottom, x + 0.25, real_top)
        d.label(MET3, net, x, real_bottom + 1.0)

    # decoupling capacitor, bottom plates on vss, top plates on vdd
    cd_y = y0 + ROWS * UNIT_H + 2.5
    _, cd_top = cap_block(d, 3, 2, x0, cd_y)
    d.box(MET3, vss_x - 0.6, cd_y + 10.0, x0 + 0.5, cd_y + 12.0)
    d.box(MET4, vdd_x - 0.6, cd_top + 1.0, x0 + 1.0, cd_top + 3.0)
    d.via_row(d.via3, vdd_x - 0.3, vdd_x + 0.3, cd_top + 2.0, 0.6)
    d.label(MET3, "vdd", vdd_x, real_bottom + 1.0)

    # input capacitor, top plates on the LNTA input
    cin_x = lo_x["lo3"] - 6.0 - 4 * 31.86
    cin_y = y0 + (ROWS * UNIT_H - 4 * 31.0) / 2
    cin_right, cin_top = cap_block(d, 4, 4, cin_x, cin_y)
    d.box(MET4, cin_right - 1.0, cin_top + 1.0, in_x + 0.3, cin_top + 3.0)
    d.via3(in_x, cin_top + 2.0)
    d.label(MET3, "rf", cin_x + 15.93, cin_y + 15.2)

    # PMOS gate coupling capacitor above it, top plates on the LNTA input, bottom plates on pg
    cpg_y = cin_top + 5.0
    _, cpg_top = cap_block(d, PG_COUPLING[0], PG_COUPLING[1], cin_x, cpg_y)
    cpg_right = cin_x + PG_COUPLING[0] * 31.86
    d.box(MET4, cpg_right - 1.0, cpg_top + 1.0, in_x + 0.3, cpg_top + 3.0)
    d.via3(in_x, cpg_top + 2.0)
    d.box(MET3, cpg_right - 1.0, cpg_y, pg_x + 0.3, cpg_y + 2.0)

    # PMOS gate bias, vbp through two resistors with a capacitor to vdd between them
    bias_y = cpg_top + 6.0
    filter_right = pg_x - 12.0
    _, filter_top = cap_block(d, 1, 1, filter_right - 31.86, bias_y)
    d.box(MET4, filter_right - 1.0, filter_top + 1.0, vdd_x + 0.6, filter_top + 3.0)
    d.via3(vdd_x, filter_top + 2.0)
    bias_x = (filter_right + pg_x) / 2
    for cell, y, net in (("sa_bias_gate", bias_y + 4.0, "pg"), ("sa_bias_line", bias_y + 10.0, "vbp")):
        d.place(cell, bias_x, y, rotation=90)
        left, right = d.pads(cell, bias_x, y, rotation=90)
        d.via1(left.x, left.y)
        d.box(MET2, filter_right - 1.5, left.y - 0.16, left.x, left.y + 0.16)
        d.via2(filter_right - 1.2, left.y)
        d.via1(right.x, right.y)
        if net == "pg":
            d.box(MET2, right.x, right.y - 0.16, pg_x, right.y + 0.16)
            d.via2(pg_x, right.y)
        else:
            d.box(MET2, right.x, right.y - 0.16, right.x + 2.0, right.y + 0.16)
            d.label(MET2, "vbp", right.x + 1.0, right.y)

    # supply, input and PMOS gate trunks
    d.box(MET3, vss_x - 0.6, y0, vss_x + 0.6, cd_y + 12.0)
    d.box(MET3, vdd_x - 0.6, real_bottom, vdd_x + 0.6, filter_top + 3.0)
    d.box(MET3, in_x - 0.3, real_bottom, in_x + 0.3, cpg_top + 2.3)
    d.box(MET3, pg_x - 0.3, real_bottom, pg_x + 0.3, bias_y + 4.3)
    d.label(MET3, "vss", vss_x, y0 + 1.0)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))


if __name__ == "__main__":
    main()

# klayout -zz -r layout/div2.py   (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)
# writes build/layout/div2.gds, or the path in $DIV2_GDS
import os

import pya

OUT = os.environ.get("DIV2_GDS", "build/layout/div2.gds")
UM = 1000

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

ly = pya.Layout()
ly.dbu = 1.0 / UM
ly.technology_name = "sg13g2"
top = ly.create_cell("div2")


def layer(name, datatype=None):
    number, kind = LAYER[name]
    return ly.layer(number, kind if datatype is None else datatype)


def nm(value):
    return int(round(value * UM))


class Pen:
    """draws in um through a transformation, so one half can be mirrored"""

    def __init__(self, trans=pya.Trans()):
        self.trans = trans

    def box(self, name, x1, y1, x2, y2):
        b = pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        top.shapes(layer(name)).insert(b.transformed(self.trans))

    def hwire(self, name, x1, x2, y, width):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def place(self, cell, x, y, rotation=0):
        local = pya.Trans(rotation, False, nm(x), nm(y))
        top.insert(pya.CellInstArray(cell.cell_index(), self.trans * local))

    def via(self, lower, x, y):
        # via between METALS[lower] and METALS[lower + 1], with pads that meet the minimum areas
        name = VIAS[lower]
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in (lower, lower + 1):
            half = 0.15 if level == 0 else 0.2
            self.box(METALS[level], x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        for lower in range(low, high):
            self.via(lower, x, y)

    def label(self, name, metal, x1, y1, x2, y2):
        number = LAYER[metal][0]
        pin = ly.layer(number, 2)
        b = pya.Box(nm(x1), nm(y1), nm(x2), nm(y2)).transformed(self.trans)
        top.shapes(pin).insert(b)
        top.shapes(pin).insert(pya.Text(name, pya.Trans(b.center().x, b.center().y)))


def stripes_of(cell, name):
    spans = set()
    for it in cell.begin_shapes_rec(layer(name)):
        b = it.shape().bbox().transformed(it.trans())
        spans.add((b.left / UM, b.right / UM, b.bottom / UM, b.top / UM))
    return sorted(spans)


class Mos:
    """a kit PCell transistor whose active area starts at (x, y)"""

    def __init__(self, pen, kind, x, y, w, l, ng=1):
        self.pen = pen
        cell = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        pen.place(cell, x, y)
        self.wf = w / ng
        self.y0 = y
        self.y1 = y + self.wf
        metal = [s for s in stripes_of(cell, "Metal1") if abs((s[3] - s[2]) - self.wf) < 1e-6]
        self.sd = [x + (s[0] + s[1]) / 2 for s in metal]
        self.gates = [(x + s[0], x + s[1]) for s in stripes_of(cell, "GatPoly")]
        self.x0 = x + min(s[0] for s in metal) - 0.07
        self.x1 = x + max(s[1] for s in metal) + 0.07

    def gate_bar(self, side, reach=0.0):
        """poly bar over every gate end on one side, with contacts and a Metal1 bar; returns its centre y"""
        p = self.pen
        xa = self.gates[0][0] - 0.1
        xb = self.gates[-1][1] + 0.1 + reach
        if side == "top":
            y1, y2 = self.y1 + 0.18, self.y1 + 0.54
        else:
            y1, y2 = self.y0 - 0.54, self.y0 - 0.18
        yc = (y1 + y2) / 2
        p.box("GatPoly", xa, y1, xb, y2)
        for g in self.gates:
            xc = (g[0] + g[1]) / 2
            p.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        if reach:
            xc = xb - 0.18
            p.box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        p.box("Metal1", xa, yc - 0.13, xb, yc + 0.13)
        return yc

    def comb(self, index, side, y_far):
        """Metal1 teeth from the chosen stripes out to a bar at y_far (bar 0.3 high)"""
        p = self.pen
        if side == "top":
            ya, yb = self.y1, y_far + 0.3
            bar = (y_far, y_far + 0.3)
        else:
            ya, yb = y_far - 0.3, self.y0
            bar = (y_far - 0.3, y_far)
        for i in index:
            p.box("Metal1", self.sd[i] - 0.08, ya, self.sd[i] + 0.08, yb)
        p.box("Metal1", self.sd[index[0]] - 0.08, bar[0], self.sd[index[-1]] + 0.08, bar[1])

    def strap(self, index, ya, yb, x_from=None, x_to=None):
        """Metal2 strap across the device with Via1 columns on the chosen stripes"""
        p = self.pen
        xa = self.sd[index[0]] - 0.2 if x_from is None else x_from
        xb = self.sd[index[-1]] + 0.2 if x_to is None else x_to
        p.box("Metal2", xa, ya, xb, yb)
        count = max(1, int((yb - ya - 0.1 + 0.22) / 0.41))
        first = (ya + yb) / 2 - (count - 1) * 0.41 / 2
        last = first + (count - 1) * 0.41
        for i in index:
            p.box("Metal1", self.sd[i] - 0.105, first - 0.145, self.sd[i] + 0.105, last + 0.145)
            for k in range(count):
                y = first + k * 0.41
                p.box("Via1", self.sd[i] - 0.095, y - 0.095, self.sd[i] + 0.095, y + 0.095)

    def tap(self, i, y):
        """Via1 and Via2 on one stripe, for a Metal3 riser"""
        p = self.pen
        x = self.sd[i]
        p.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        p.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        p.box("Metal2", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        p.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        p.box("Metal3", x - 0.14, y - 0.36, x + 0.14, y + 0.36)


def resistor(pen, x, y, w, l):
    """kit rppd with its body from (x, y) upward; returns the centres of its lower and upper heads"""
    cell = ly.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": "0"})
    pen.place(cell, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def mim(pen, x, y, side):
    """kit cap_cmim of side um with its MIM area from (x, y); Metal5 is the lower plate"""
    cell = ly.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})
    pen.place(cell, x, y)


def top_plate_down(pen, x, y):
    """TopMetal1 landing at (x, y) taken down to Metal2"""
    pen.box("TopMetal1", x - 0.9, y - 0.9, x + 0.9, y + 0.9)
    pen.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    pen.box("Metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    pen.stack(x, y, 1, 4)


# rows of the latch half (um)
Y_TAIL = 0.0
Y_PLATE = (6.4, 8.6)
Y_CLOCK = 9.0
Y_CLOCK_RAIL = {"ckp": 12.25, "ckn": 13.15}
Y_LATCH = 14.0
Y_DRAIN = (14.15, 14.95)
Y_HOLD_SOURCE = (15.5, 16.3)
Y_TRACK_SOURCE = (16.85, 17.65)
Y_CROSS = {"mp": 20.6, "outn": 21.9, "mn": 23.2, "outp": 24.5}
Y_LOAD = 26.2
LOAD_L = 4.1
Y_VDD = (Y_LOAD + LOAD_L + 0.28 - 0.4, Y_LOAD + LOAD_L + 0.28 + 0.4)
Y_VSS = (-2.8, -1.8)
X_RAIL = 14.6
X_TIE = 14.5
DATA_WIDTH = 24
Y_TIE_TOP = Y_LATCH + DATA_WIDTH / 4
CROSS_SPAN = 13.0
TAIL_FINGERS = 10


def latch_half(pen, nets):
    """one latch with its clock pair and tail, drawn for x > 0"""
    track = Mos(pen, "nmos", 4.0, Y_CLOCK, 8, 0.15, ng=4)
    hold = Mos(pen, "nmos", 7.7, Y_CLOCK, 8, 0.15, ng=4)
    width = TAIL_FINGERS * 0.68 + 0.3
    tail = Mos(pen, "nmos", (track.x0 + hold.x1 - width) / 2, Y_TAIL, 6 * TAIL_FINGERS, 0.3, ng=TAIL_FINGERS)
    sources = list(range(0, TAIL_FINGERS + 1, 2))
    drains = list(range(1, TAIL_FINGERS + 1, 2))

    # tail: gate to the bias line below, source to vss, drain to the clock pair
    tail.gate_bar("bottom")
    tail.strap(sources, 0.4, 1.6, x_from=tail.x0 - 0.3, x_to=tail.x1 + 0.3)
    for x in (tail.x0, tail.x1):
        pen.vwire("Metal2", x, Y_VSS[0], 1.6, 0.6)
    pen.box("Metal1", min(track.x0, tail.x0), Y_PLATE[0], max(hold.x1, tail.x1), Y_PLATE[1])
    for i in drains:
        pen.box("Metal1", tail.sd[i] - 0.08, tail.y1, tail.sd[i] + 0.08, Y_PLATE[1])
    for dev in (track, hold):
        for i in (0, 2, 4):
            pen.box("Metal1", dev.sd[i] - 0.08, Y_PLATE[0], dev.sd[i] + 0.08, dev.y0)

    # clock pair: drains up to the latch sources, gates to the clock rails
    for dev in (track, hold):
        dev.strap([1, 3], 9.6, 10.4, x_to=dev.sd[3] + 0.6)
        yc = dev.gate_bar("top")
        x = dev.gates[0][0] + 0.2
        pen.stack(x, yc, 0, 2)
        rail = Y_CLOCK_RAIL[nets["ck_track" if dev is track else "ck_hold"]]
        pen.vwire("Metal3", x, yc, rail, 0.3)
        pen.via(2, x, rail)

    # latch row, centre outwards: data p, latch p, latch n, data n
    dp = Mos(pen, "nmos", 1.5, Y_LATCH, DATA_WIDTH, 0.13, ng=4)
    lp = Mos(pen, "nmos", 4.84, Y_LATCH, 16, 0.13, ng=4)
    ln = Mos(pen, "nmos", 8.18, Y_LATCH, 16, 0.13, ng=4)
    dn = Mos(pen, "nmos", 11.52, Y_LATCH, DATA_WIDTH, 0.13, ng=4)
    x_x, x_y = 7.0, 8.5
    dp.strap([0, 2, 4], *Y_TRACK_SOURCE, x_to=dn.sd[4] + 0.2)
    dn.strap([0, 2, 4], *Y_TRACK_SOURCE)
    lp.strap([0, 2, 4], *Y_HOLD_SOURCE, x_to=ln.sd[4] + 0.2)
    ln.strap([0, 2, 4], *Y_HOLD_SOURCE)
    dp.strap([1, 3], *Y_DRAIN, x_to=x_x + 0.2)
    lp.strap([1, 3], *Y_DRAIN)
    dn.strap([1, 3], *Y_DRAIN, x_from=x_y - 0.2)
    ln.strap([1, 3], *Y_DRAIN)

    # clock drains to the latch sources
    for x, band in ((5.6, Y_TRACK_SOURCE), (10.0, Y_HOLD_SOURCE)):
        pen.stack(x, 10.0, 1, 2)
        pen.vwire("Metal3", x, 10.0, sum(band) / 2, 0.4)
        pen.stack(x, sum(band) / 2, 1, 2)

    # cross-coupled gates: latch p on top reaches the Y riser, latch n below reaches the X riser
    y_lp = lp.gate_bar("top")
    pen.box("Metal1", lp.gates[-1][1], y_lp - 0.13, x_y + 0.15, y_lp + 0.13)
    y_ln = ln.gate_bar("bottom")
    pen.box("Metal1", x_x - 0.15, y_ln - 0.13, ln.gates[0][0], y_ln + 0.13)
    y_load = Y_LOAD - 0.28
    for x, y_gate, net in ((x_x, y_ln, nets["x"]), (x_y, y_lp, nets["y"])):
        pen.stack(x, sum(Y_DRAIN) / 2, 1, 2)
        pen.stack(x, y_gate, 0, 2)
        pen.vwire("Metal3", x, min(y_gate, sum(Y_DRAIN) / 2), y_load, 0.4)
        pen.via(2, x, Y_CROSS[net])
        pen.via(1, x, y_load)

    # data gates from the other latch
    for dev, net in ((dp, nets["a"]), (dn, nets["b"])):
        y_gate = dev.gate_bar("top")
        x = (dev.gates[1][1] + dev.gates[2][0]) / 2
        pen.stack(x, y_gate, 0, 2)
        pen.vwire("Metal3", x, y_gate, Y_CROSS[net], 0.3)
        pen.via(2, x, Y_CROSS[net])

    # loads, 760 Ohm each, one either side of the risers
    for x_riser, x in ((x_x, x_x - 1.75), (x_y, x_y + 1.75)):
        low, high = resistor(pen, x - 0.75, Y_LOAD, 1.5, LOAD_L)
        pen.via(0, x, low[1])
        pen.hwire("Metal2", min(x, x_riser) - 0.2, max(x, x_riser) + 0.2, y_load, 0.4)
        pen.box("Metal1", x - 0.73, high[1] - 0.15, x + 0.73, high[1] + 0.15)
        for dx in (-0.45, 0.0, 0.45):
            pen.box("Via1", x + dx - 0.095, high[1] - 0.095, x + dx + 0.095, high[1] + 0.095)


# latch halves: the slave as drawn, the master mirrored about x = 0
slave = Pen()
master = Pen(pya.Trans(pya.Trans.M90, 0, 0))
latch_half(master, {"ck_track": "ckp", "ck_hold": "ckn", "x": "mn", "y": "mp", "a": "outn", "b": "outp"})
latch_half(slave, {"ck_track": "ckn", "ck_hold": "ckp", "x": "outn", "y": "outp", "a": "mp", "b": "mn"})

pen = Pen()

# cross rails, all four the same length, with vdd shields outside so that each has two neighbours
for net, y in Y_CROSS.items():
    pen.hwire("Metal4", -CROSS_SPAN, CROSS_SPAN, y, 0.3)
for y in (min(Y_CROSS.values()) - 1.3, max(Y_CROSS.values()) + 1.3):
    pen.hwire("Metal4", -X_RAIL - 0.2, X_RAIL + 0.2, y, 0.4)
    for sign in (-1, 1):
        pen.via(2, sign * X_RAIL, y)
pen.label("outp", "Metal4", CROSS_SPAN - 0.6, Y_CROSS["outp"] - 0.15, CROSS_SPAN, Y_CROSS["outp"] + 0.15)
pen.label("outn", "Metal4", CROSS_SPAN - 0.6, Y_CROSS["outn"] - 0.15, CROSS_SPAN, Y_CROSS["outn"] + 0.15)

# supplies
pen.box("Metal2", -X_RAIL - 0.4, Y_VDD[0], X_RAIL + 0.4, Y_VDD[1])
pen.box("Metal2", -X_RAIL - 0.4, Y_VSS[0], X_RAIL + 0.4, Y_VSS[1])
pen.label("vdd", "Metal2", -1.0, Y_VDD[0], 1.0, Y_VDD[1])
pen.label("vss", "Metal2", -1.0, Y_VSS[0], 1.0, Y_VSS[1])
ptap = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
for x in (-13.0, -9.5, -3.5, 2.5, 9.0, 12.5):
    pen.place(ptap, x - 0.5, sum(Y_VSS) / 2 - 0.5)
    pen.box("Via1", x - 0.095, sum(Y_VSS) / 2 - 0.095, x + 0.095, sum(Y_VSS) / 2 + 0.095)

# tie columns from the vss rail to the top of the data pairs, on the centre line and outside each latch,
# so that every part of the latch rows lies within 20 um of a substrate tie (LU.b)
column = ly.create_cell("ptap1", "SG13_dev", {"w": "0.5u", "l": f"{Y_TIE_TOP - Y_VSS[0]:.2f}u"})
for x in (-X_TIE, 0.0, X_TIE):
    pen.place(column, x - 0.25, Y_VSS[0])
    pen.via(0, x, sum(Y_VSS) / 2)

# clock coupling: each capacitor feeds a rail across both latches, and its gate resistor ties the rail to vb
CAP_X = 17.6
CAP_Y = 7.0
RG_X = 15.6
Y_TRACK = {"vdd": -3.6, "bias_gate": -4.3, "vb": -5.0, "en": -5.7, "enb": -6.4, "vbias": -7.1,
           "ref_p": -7.8, "rep_s": -8.5}
for sign, net in ((-1, "ckp"), (1, "ckn")):
    y = Y_CLOCK_RAIL[net]
    pen.hwire("Metal4", sign * (CAP_X - 1.0), -sign * 8.6, y, 0.5)
    mim(pen, CAP_X if sign > 0 else -CAP_X - 9.0, CAP_Y, 9.0)
    edge = sign * (CAP_X - 0.6)
    pen.box("Metal5", edge, y - 0.35, sign * (CAP_X - 1.3), y + 0.35)
    pen.via(3, sign * (CAP_X - 1.0), y)
    x_plate = sign * (CAP_X + 4.5)
    pen.label("clkp" if net == "ckp" else "clkn", "TopMetal1", x_plate - 1.0, CAP_Y + 3.5, x_plate + 1.0, CAP_Y + 5.5)

    low, high = resistor(pen, sign * RG_X - 0.25, Y_CLOCK_RAIL["ckp"] - 0.28 - 19.0, 0.5, 19.0)
    pen.stack(sign * RG_X, high[1], 0, 2)
    pen.vwire("Metal3", sign * RG_X, high[1], y, 0.3)
    pen.via(2, sign * RG_X, y)
    pen.stack(sign * RG_X, low[1], 0, 2)
    pen.vwire("Metal3", sign * RG_X, low[1], Y_TRACK["vb"], 0.3)
    pen.via(1, sign * RG_X, Y_TRACK["vb"])

# vdd from the top rail down to the bias row
for sign in (-1, 1):
    pen.vwire("Metal3", sign * X_RAIL, Y_TRACK["vdd"], sum(Y_VDD) / 2, 0.4)
    pen.via(1, sign * X_RAIL, sum(Y_VDD) / 2)
    pen.via(1, sign * X_RAIL, Y_TRACK["vdd"])

# tail gates from the bias_gate line
for sign in (-1, 1):
    x = sign * 5.0
    y_bar = Y_TAIL - 0.36
    pen.stack(x, y_bar, 0, 2)
    pen.vwire("Metal3", x, Y_TRACK["bias_gate"], y_bar, 0.3)
    pen.via(1, x, Y_TRACK["bias_gate"])

# bias row: tracks, then the devices below them, each terminal rising on Metal3 to its track
for net, y in Y_TRACK.items():
    span = RG_X + 0.3 if net == "vb" else 15.0
    pen.hwire("Metal2", -span, span if net != "vbias" else 14.0, y, 0.4)
pen.label("en", "Metal2", -15.0, Y_TRACK["en"] - 0.2, -14.4, Y_TRACK["en"] + 0.2)
pen.label("vbias", "Metal2", -15.0, Y_TRACK["vbias"] - 0.2, -14.4, Y_TRACK["vbias"] + 0.2)

Y_ROW = -14.0
BIAS_ROW = [
    # kind, x, w, l, left stripe, right stripe, gate
    ("nmos", -14.0, 1.0, 0.3, "vbias", "vss", "vbias"),     # bias diode
    ("nmos", -11.5, 1.0, 0.13, "vbias", "bias_gate", "en"),  # bias pass
    ("nmos", -9.0, 0.5, 0.13, "bias_gate", "vss", "enb"),    # tails off
    ("nmos", -6.5, 0.5, 0.13, "enb", "vss", "en"),           # enable inverter
    ("nmos", -3.5, 2.0, 0.3, "vss", "ref_p", "bias_gate"),   # replica reference
    ("nmos", -1.2, 0.64, 0.15, "vb", "rep_s", "vb"),         # clock replica
    ("pmos", 3.0, 1.0, 0.13, "vdd", "enb", "en"),            # enable inverter
    ("pmos", 6.0, 4.0, 0.3, "vdd", "ref_p", "ref_p"),        # replica mirror diode
    ("pmos", 8.8, 4.0, 0.3, "vdd", "vb", "ref_p"),           # replica mirror
]


def rise(x, y, net):
    target = sum(Y_VSS) / 2 if net == "vss" else Y_TRACK[net]
    pen.vwire("Metal3", x, y, target + 0.15, 0.28)
    pen.box("Via2", x - 0.095, target - 0.095, x + 0.095, target + 0.095)


for kind, x, w, l, left, right, gate in BIAS_ROW:
    dev = Mos(pen, kind, x, Y_ROW, w, l)
    y_tap = Y_ROW + min(w, 1.0) / 2
    for i, net in ((0, left), (1, right)):
        dev.tap(i, y_tap)
        rise(dev.sd[i], y_tap, net)
    yc = dev.gate_bar("top", reach=1.0)
    xg = dev.gates[-1][1] + 0.1 + 1.0 - 0.18
    pen.stack(xg, yc, 0, 2)
    rise(xg, yc, gate)

pen.box("NWell", 2.4, Y_ROW - 0.6, 12.6, Y_ROW + 4.8)
ntap = ly.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"})
pen.place(ntap, 11.0, Y_ROW)
pen.stack(11.5, Y_ROW + 0.5, 0, 2)
rise(11.5, Y_ROW + 0.5, "vdd")

# decoupling: vb 216 fF and bias_gate 96 fF, lower plates on vss
Y_DECAP = -17.6
Y_VSS_LOW = -16.2
mim(pen, -14.0, Y_DECAP - 12.0, 12.0)
mim(pen, 1.5, Y_DECAP - 8.0, 8.0)
pen.box("TopMetal1", -12.82, Y_DECAP - 1.0, -11.18, Y_TRACK["vb"])
top_plate_down(pen, -12.0, Y_TRACK["vb"])
pen.box("TopMetal1", 4.18, Y_DECAP - 1.0, 5.82, Y_TRACK["bias_gate"])
top_plate_down(pen, 5.0, Y_TRACK["bias_gate"])
pen.hwire("Metal4", -6.4, 13.9, Y_VSS_LOW, 0.5)
for x in (-6.0, 7.5):
    pen.box("Metal5", x - 0.5, Y_DECAP + 0.5, x + 0.5, Y_VSS_LOW + 0.35)
    pen.via(3, x, Y_VSS_LOW)
pen.vwire("Metal3", 1.5, Y_VSS_LOW, sum(Y_VSS) / 2, 0.4)
pen.via(2, 1.5, Y_VSS_LOW)
pen.via(1, 1.5, sum(Y_VSS) / 2)

# replica resistor, 4.2 kOhm from rep_s to vss
low, high = resistor(pen, 13.35, Y_VSS_LOW - 0.28 - 8.0, 0.5, 8.0)
pen.stack(13.6, high[1], 0, 3)
pen.via(0, 13.6, low[1])
pen.hwire("Metal2", 12.5, 13.8, low[1], 0.4)
pen.via(1, 12.7, low[1])
rise(12.7, low[1], "rep_s")

ly.write(OUT)

import os
import subprocess
import sys

# DEVICE SIZES (um)
W_NUNIT, L_NUNIT = 2.8, 6        # nfet_01v8 unit on vbn
W_BIASP, L_BIASP = 0.7, 6        # quarter unit
W_PUNIT, L_PUNIT = 6, 6          # pfet_01v8_lvt unit on vbp and vbpd
W_RES, L_RES = 6, 0.5            # pseudo-resistor
W_CF, L_CF = 12, 15              # MOS filter capacitors, NMOS on vbn and PMOS on vbp
L_CF_VBN = 10                    # the trim's shares make up part of the rest on vbn
W_BYPASS, L_BYPASS = 0.84, 0.15
W_DUMMY, L_DUMMY = 0.42, 0.15
W_BYPASS_VBP, W_DUMMY_VBP = 2, 1 # lvt, for the diode's small gate drive
W_BYPASSP_VBP, W_DUMMYP_VBP = 0.84, 0.42  # PMOS half of the vbp bypass
W_SINKC, L_SINKC = 2, 0.5
W_DIODEC, L_DIODEC = 4, 0.5
W_CASP, L_CASP = 0.84, 6
W_BIASN, L_BIASN = 1.68, 6
W_CASN, L_CASN = 0.84, 10
W_PCASC, L_PCASC = 2, 0.5
W_NCASC, L_NCASC = 4, 0.5
W_NSWITCH, L_NSWITCH = 1.26, 0.45
W_MIN, L_MIN = 0.42, 0.15        # logic and switches
W_NOR_P, L_NOR_P = 0.84, 0.15    # series pull-ups of the NOR
W_CLOAD, L_CLOAD = 2.45, 2.45      # ring load MIM
W_TIE = 0.46                     # deep n-well tie diode, square
W_SINK = 2.26                    # sink devices, narrower than the unit by the trim's shares
W_SHARE, L_SHARE = 0.42, 18      # trim share on vbn, longest bin at this width
W_LEG, L_LEG = 1, 5              # M-2M ladder unit, lvt
W_DUMPC, L_DUMPC = 2, 0.5        # dump cascode, lvt

# WIRING RULES (um)
PITCH = 0.5          # m2 track pitch
COLUMN = 0.8         # m3 column pitch
STRAP = 0.26         # m1 strap and via1 size
GAP = 0.6            # between devices in a row
MARGIN = 0.7         # device core to the nearest track
HOLE_MARGIN = 0.5    # devices to the n-well ring of the deep n-well
RING_NWELL = 1.03    # n-well ring inside the deep n-well edge, 0.4 outside it
GUARD = 1.3          # guard ring centre outside the deep n-well edge
TIE_RING = 1.2       # extra n-well ring width on the left, for the tie diode
RING_DEVICE_MARGIN = 0.6  # devices in the n-well ring to the p-well and to the ring's taps
MIM_CLEAR = 1.5      # MIM plate to unrelated m3 (capm.11 asks 1.34)
HALF_STEP = 0.665    # half the pitch of minimum devices
GUARD_MARGIN = HOLE_MARGIN + RING_NWELL + GUARD + 0.3   # filter devices to the row's edge
CAP_TAP = 1.5        # n-well edge to the vbp capacitor, past its tap column
DNWELL_CLEAR = 4.6   # n-well to an unrelated deep n-well (nwell.7 asks 4.5)

NFET, NLVT = "nfet_01v8", "nfet_01v8_lvt"
PFET, PLVT = "pfet_01v8", "pfet_01v8_lvt"


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Fet:
    """A kit transistor from Magic's generator, nf = 1, gate contact on one side. A standing
    device is turned a quarter turn clockwise: d at its top end, s at its bottom end, and the
    gate contact along its right side, left at the top end if up and at the bottom if not."""

    def __init__(self, name, model, w, l, d, g, s, up=True, standing=False):
        self.name, self.model, self.w, self.l = name, model, w, l
        self.d, self.g, self.s, self.up, self.standing = d, g, s, up, standing
        # Offsets of the generator's drawing from its origin, taken from its output.
        p = model.startswith("pfet")
        self.dy = -0.18 if p else -0.155
        self.gate0 = w / 2 + (0.025 if p else 0.005)
        self.top = w / 2 + (0.305 if p else 0.285)
        self.bottom = self.dy - w / 2 - 0.13
        self.half = max(self.top, -self.bottom) if standing else l / 2 + 0.29
        self.sdx = l / 2 + 0.145
        self.x = self.y = 0.0

    @property
    def height(self):
        return self.l + 0.58 if self.standing else self.top - self.bottom

    def place(self, left, base, ceiling):
        self.x = snap(left + self.half)
        if self.standing:
            self.y = snap((base + ceiling) / 2)
        else:
            self.y = snap(base - self.bottom) if self.up else snap(ceiling + self.bottom)

    def flip(self, y):
        return self.y + y if self.up else self.y - y

    def terminals(self):
        """(net, x, y where the strap starts, direction) for drain, gate and source."""
        if self.standing:
            # The gate strap keeps 0.16 um from the end contact that it passes.
            gate_end = self.l / 2 - 0.1
            return [(self.d, self.x + self.dy, self.y + self.sdx, 1),
                    (self.g, self.x + self.gate0 + 0.13, self.y + (gate_end if self.up else -gate_end),
                     1 if self.up else -1),
                    (self.s, self.x + self.dy, self.y - self.sdx, -1)]
        sd_end = self.flip(self.dy - self.w / 2 + 0.2)
        gate = self.flip(self.gate0 + 0.1)
        away = -1 if self.up else 1
        return [(self.d, self.x - self.sdx, sd_end, away),
                (self.g, self.x, gate, -away),
                (self.s, self.x + self.sdx, sd_end, away)]


# DEVICES BY ROW
# Rows run bottom to top. A device with up=True has its gate contact on top, so its
# source and drain reach the channel below it and its gate the channel above.
def unit(name, d, g, s, up=False):
    return Fet(name, NFET, W_NUNIT, L_NUNIT, d, g, s, up)


def punit(name, d, g, s):
    return Fet(name, PLVT, W_PUNIT, L_PUNIT, d, g, s)


def sink(name, d, s):
    return Fet(name, NFET, W_SINK, L_NUNIT, d, "vbn", s, False)


def logic(name, model, d, g, s, up, w=W_MIN):
    return Fet(name, model, w, L_MIN, d, g, s, up)


ROW_INMIRROR_P = [
    logic("Menp_i", PFET, "en_b_i", "en", "vdd", True),
    logic("Mnorp1", PFET, "nor_mid", "byp", "vdd", True, W_NOR_P),
    logic("Mnorp2", PFET, "bypass_off", "en_b_i", "nor_mid", True, W_NOR_P),
    logic("Monp", PFET, "bypass_on", "bypass_off", "vdd", True),
    logic("Mdgp", PFET, "dummy_gate", "bypass_on", "vdd", True),
]

ROW_INMIRROR_N = [
    logic("Mpd", NFET, "iref", "en_b_i", "vss", False),
    logic("Menn_i", NFET, "en_b_i", "en", "vss", False),
    logic("Mnorn1", NFET, "bypass_off", "byp", "vss", False),
    logic("Mnorn2", NFET, "bypass_off", "en_b_i", "vss", False),
    logic("Monn", NFET, "bypass_on", "bypass_off", "vss", False),
    logic("Mdgn", NFET, "dummy_gate", "bypass_on", "vss", False),
]

def filter_devices(suffix, source, node, switch, w_bypass, w_dummy):
    return [Fet("Mres" + suffix, NLVT, W_RES, L_RES, source, source, node, False),
            Fet("Mbypass" + suffix, switch, w_bypass, L_BYPASS, source, "bypass_on", node, False),
            Fet("Mdummy" + suffix, switch, w_dummy, L_DUMMY, node, "dummy_gate", node, False)]


FILTER = filter_devices("", "iref", "vbn", NFET, W_BYPASS, W_DUMMY)
FILTER_VBP = filter_devices("_vbp", "vbpd", "vbp", NLVT, W_BYPASS_VBP, W_DUMMY_VBP)
# The PMOS half of the vbp bypass sits in the n-well ring, whose well is vbpd.
RING_VBP = [Fet("Mbypassp_vbp", PFET, W_BYPASSP_VBP, L_BYPASS, "vbpd", "bypass_off", "vbp", False),
            Fet("Mdummyp_vbp", PFET, W_DUMMYP_VBP, L_DUMMY, "vbp", "bypass_on", "vbp", False)]

CAPACITOR = Fet("Mcf", NLVT, W_CF, L_CF_VBN, "vss", "vbn", "vss", True)
CAPACITORS_VBP = [Fet(f"Mcf{k}_vbp", PLVT, W_CF, L_CF, "vdd", "vbp", "vdd", True) for k in (1, 2)]

# Common centroid about the input diode, with the quarter unit at the end.
ROW_NARRAY = [
    unit("Mndummy1", "vss", "vss", "vss"),
    unit("Mnstarve1a", "nstarve1", "vbn", "vssr"),
    unit("Mnstarve2a", "nstarve2", "vbn", "vssr"),
    sink("Msink1a", "sink1", "vss"),
    unit("Mnstarve3a", "nstarve3", "vbn", "vssr"),
    sink("Msink2a", "sink2", "vss"),
    unit("Mdiode", "iref", "iref", "vss"),
    sink("Msink2b", "sink", "sink2"),
    unit("Mnstarve3b", "nstarve3", "vbn", "vssr"),
    sink("Msink1b", "sink", "sink1"),
    unit("Mnstarve2b", "nstarve2", "vbn", "vssr"),
    unit("Mnstarve1b", "nstarve1", "vbn", "vssr"),
    Fet("Mbiasp", NFET, W_BIASP, L_BIASP, "vcp", "vbn", "vss", False),
    unit("Mndummy2", "vss", "vss", "vss"),
]

STAGE_INPUT = {1: "out", 2: "n1", 3: "n2"}
STAGE_OUTPUT = {1: "n1", 2: "n2", 3: "out"}


# Every stage has a stop slot in each row. Stage 1 stops on a PMOS in the upper row,
# stages 2 and 3 on an NMOS in the lower row, and the other slot stays empty.
STOP_SLOT = {
    1: (None, logic("Mstop1", PFET, "n1", "en", "vddr", False)),
    2: (logic("Mstop2", NFET, "n2", "en_b_r", "vssr", True), None),
    3: (logic("Mstop3", NFET, "out", "en_b_r", "vssr", True), None),
}


def stage_n(i):
    return [Fet(f"Mncasc{i}", NLVT, W_NCASC, L_NCASC, f"nstarve{i}", "vcn", f"nswitch{i}"),
            Fet(f"Mnswitch{i}", NLVT, W_NSWITCH, L_NSWITCH, f"nswitch{i}", STAGE_INPUT[i], STAGE_OUTPUT[i])]


def stage_p(i):
    return [Fet(f"Mpcasc{i}", PLVT, W_PCASC, L_PCASC, STAGE_OUTPUT[i], "vcp", f"pstarve{i}", False)]


STOP_N = [logic("Menn_r", NFET, "en_b_r", "en", "vssr", True)]
STOP_P = [logic("Menp_r", PFET, "en_b_r", "en", "vddr", False)]
STAGES_N = [d for i in (1, 2, 3) for d in stage_n(i)]
STAGES_P = [d for i in (1, 2, 3) for d in stage_p(i)]
SLOTS_N = [STOP_SLOT[i][0] for i in (1, 2, 3) if STOP_SLOT[i][0]]
SLOTS_P = [STOP_SLOT[i][1] for i in (1, 2, 3) if STOP_SLOT[i][1]]

STARVE_N = [
    Fet("Msinkc", NLVT, W_SINKC, L_SINKC, "sink", "vcn", "vbpd"),
    Fet("Mcasn", NFET, W_CASN, L_CASN, "vcn", "vcn", "vss"),
    logic("Moffcn", NFET, "vcn", "en_b_s", "vss", True),
    logic("Menn_s", NFET, "en_b_s", "en", "vss", True),
]

STARVE_P = [
    Fet("Mdiodec", PLVT, W_DIODEC, L_DIODEC, "diode", "vcp", "vbpd", False),
    Fet("Mcasp", PLVT, W_CASP, L_CASP, "vcp", "vcp", "vdd", False),
    Fet("Mbiasn", PLVT, W_BIASN, L_BIASN, "vdd", "vcp", "vcn", False),
    logic("Moffbp", PFET, "vbpd", "en", "vdd", False),
    logic("Moffcp", PFET, "vcp", "en", "vdd", False),
    logic("Menp_s", PFET, "en_b_s", "en", "vdd", False),
]

ROW_PARRAY = [
    punit("Mpdummy1", "vdd", "vdd", "vdd"),
    punit("Mpstarve1", "pstarve1", "vbp", "vddr"),
    punit("Mdiode1a", "diode1", "vbpd", "vdd"),
    punit("Mdiode2a", "diode2", "vbpd", "vdd"),
    punit("Mpstarve2", "pstarve2", "vbp", "vddr"),
    punit("Mdiode1b", "diode", "vbpd", "diode1"),
    punit("Mdiode2b", "diode", "vbpd", "diode2"),
    punit("Mpstarve3", "pstarve3", "vbp", "vddr"),
    punit("Mpdummy2", "vdd", "vdd", "vdd"),
]

# TRIM
# The trim's rows lie under the core's own, so that its code pins reach the bottom edge
# beside iref and byp. Its shares of vbn are 18 um long and stand on end: lying down, the
# row of ten would be 191 um wide.
BITS = range(6, -1, -1)


def share(name, drain):
    return Fet(name, NFET, W_SHARE, L_SHARE, "vss", "vss" if drain == "vss" else "vbn", drain, True, True)


# Bit 6 takes both ends and the third place from each end and bit 5 the second, so both are
# centred on the row. Bit 4 and the ladder's share take the two middle places.
SHARES = [
    share("Mtdummy1", "vss"),
    share("Mseg6a", "seg6"),
    share("Mseg5a", "seg5"),
    share("Mseg6b", "seg6"),
    share("Mseg4", "seg4"),
    share("Msegl", "lad"),
    share("Mseg6c", "seg6"),
    share("Mseg5b", "seg5"),
    share("Mseg6d", "seg6"),
    share("Mtdummy2", "vss"),
]


def leg(name, top, bottom):
    return Fet(name, NLVT, W_LEG, L_LEG, top, "vss" if top == "vss" else "vcn", bottom, False, True)


# Each of the ladder's nets lies at the top ends of its devices or at the bottom ends, never
# at both, so no net needs a column between trim1 and trim2.
LADDER = [
    leg("Mldummy1", "vss", "vss"),
    leg("Mtermb", "vdd", "term"),
    leg("Mterma", "lad0", "term"),
    leg("Mleg0b", "top0", "leg0"),
    leg("Mleg0a", "lad0", "leg0"),
    leg("Mser0", "lad0", "lad1"),
    leg("Mleg1a", "leg1", "lad1"),
    leg("Mleg1b", "leg1", "top1"),
    leg("Mser1", "lad2", "lad1"),
    leg("Mleg2a", "lad2", "leg2"),
    leg("Mleg2b", "top2", "leg2"),
    leg("Mser2", "lad2", "lad"),
    leg("Mleg3a", "leg3", "lad"),
    leg("Mleg3b", "leg3", "top3"),
    leg("Mldummy2", "vss", "vss"),
]

# The inverters face trim0 with their gates, where the code pins arrive, and the switches
# face trim1, where the inverters' outputs are. Bits 6 to 4 steer a segment to sink or dump,
# bits 3 to 0 a ladder leg to vbpd or vdd.
INVERTERS_P = [logic(f"Minvp{k}", PFET, f"trim_b[{k}]", f"trim[{k}]", "vdd", False) for k in BITS]
INVERTERS_N = [logic(f"Minvn{k}", NFET, f"trim_b[{k}]", f"trim[{k}]", "vss", False) for k in BITS]
SEGMENT_SWITCHES, LEG_SWITCHES = [], []
for k in BITS:
    line, node, spill = ("sink", f"seg{k}", "dump") if k > 3 else ("vbpd", f"top{k}", "vdd")
    (SEGMENT_SWITCHES if k > 3 else LEG_SWITCHES).extend([
        logic(f"Muse{k}", NFET, line, f"trim[{k}]", node, True),
        logic(f"Mdump{k}", NFET, node, f"trim_b[{k}]", spill, True)])
DUMP_CASCODE = Fet("Mdumpc", NLVT, W_DUMPC, L_DUMPC, "dump", "vcn", "vdd", True)
TRIM_LOGIC = INVERTERS_P + INVERTERS_N + SEGMENT_SWITCHES + [DUMP_CASCODE] + LEG_SWITCHES

# CHANNELS
# Tracks bottom to top. Nets on one track must not overlap in x. "vss*" and "vdd*"
# put a substrate or well tap under that track. The ring's gate tracks have an empty
# track on each side, which takes a third off their coupling.
CHANNELS = [
    ["vdd*", "en_b_i", "nor_mid", "bypass_off", "bypass_on", "dummy_gate"],
    ["vss", "en", "byp", "en_b_i", "bypass_off", "bypass_on", "dummy_gate", "iref", "vbpd", "vdd"],
    ["vss*", "en_b_i shield", "bypass_off vbp", "bypass_on shield", "dummy_gate vbpd", "iref", "vss", "vbn"],
    ["vss*", "vssr", "sink1", "sink2", "vcp", "sink", "nstarve1", "nstarve2", "nstarve3",
     "vbpd", "vcn", "en_b_s", "en_b_r", "vssr", "vss", "nswitch1 nswitch2 nswitch3", "n1 n2 out"],
    ["vss*", "en", "", "n1", "", "en_b_r", "", "n2", "", "en_b_s", "", "out", "", "vcn", "vcp"],
    ["n1 n2 out", "vdd", "vddr", "en_b_s", "en_b_r", "vcn", "vcp", "vbpd",
     "pstarve3", "pstarve2", "pstarve1", "diode", "diode1", "diode2", "vddr", "vdd*"],
    ["vdd*", "vbp", "vbpd"],
]

# Trim channels bottom to top: trim0 under the logic and the shares, trim1 over the logic
# and under the ladder, trim2 over the ladder and the shares. In trim1 the gate tracks of
# the switches under the ladder lie below every track that the ladder reaches down to.
# dump keeps a track to itself up to the shares, which tests/faults/trim_msb_half.patch
# draws on.
TRIM_NAMES = ["trim0", "trim1", "trim2"]
TRIM_CHANNELS = [
    ["vss*", "trim[0] vbpd", "vdd", "trim[6] sink", "trim[1] vcn", "trim[4] top0 top1 top2 top3", "lad", "dump",
     "trim[5] seg6", "trim[3] seg5", "trim[2] seg4"],
    ["vdd*", "trim_b[3]", "trim_b[2]", "trim_b[1]", "trim_b[0]", "trim[3]", "trim[2]", "trim[1]", "trim[0]",
     "trim_b[6] vcn", "trim_b[5] top1", "trim_b[4] term leg0 lad1 leg2 lad top3", "trim[6]", "trim[5]", "trim[4]",
     "vss"],
    ["vss", "vbn", "vss*", "vdd lad0 leg1 lad2 leg3", "top0 top2"],
]

LEFT_COLUMNS = ["vss", "vdd", "en", "byp", "en_b_i", "bypass_off", "bypass_on", "dummy_gate", "iref",
                "en_b_r", "vddr"]
RIGHT_COLUMNS = ["vcn", "vcp", "en_b_s", "vbpd", "vbp"]
# The right edge takes the trim's bias from the core's channels down to trim0 and trim2,
# vbn between two vss columns. Next to the core, vbn's column put 0.15 fF on vbpd through
# the vbp filter's deep n-well. In channel 2 only the vss track beside vbn joins: the tap
# track, drawn on across the macro, ran under vbp's shield and added 1.4 fF from vbp to vss.
EDGE_COLUMNS = ["vss", "vbn", "vss", "sink", "vcn", "vbpd"]
EDGE_TRACKS = [(2, "vbn"), (2, "vss", "vbn"), (3, "sink"), (3, "vcn"), (3, "vbpd"),
               ("trim2", "vbn"), ("trim2", "vss"), ("trim0", "sink"), ("trim0", "vcn"), ("trim0", "vbpd")]

# SHIELDS
# A filter node coupled to a net that does not follow its own reference takes a share of
# every supply step and gives it back only over its filter's time constant, seconds at 27 C.
# vbp therefore runs between "shield" tracks on vdd over an m1 plate and beside a vdd
# column, vbn runs between vss and iref, and vbpd's main column stays clear of the vbn
# capacitor by a short jumper of its own beside the vbp filter.
SHIELD_CHANNEL = 2
SHIELD_NODE, SHIELD_NET = "vbp", "vdd"
JUMPER_NET, JUMPER_CHANNELS = "vbpd", (1, 2)

# Each distinct device is generated once and then placed by its origin.
PLACE = """
proc device {name generator parameters orient x y} {
    global generated
    set key "$generator $parameters"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell $generator $name {*}$parameters
        select cell $name
        set generated($key) [instance list celldef]
        delete
        writeall force $generated($key)
    }
    box ${x}um ${y}um ${x}um ${y}um
    set instance [getcell $generated($key) {*}$orient child 0 0]
    select cell $instance
    identify $name
    select clear
}
"""

PORTS = ["iref", "en", "byp"] + [f"trim[{k}]" for k in BITS] + "out n1 n2 vbn vbp vddr vssr vdd vss".split()


class Layout:
    def __init__(self):
        self.tcl = []
        self.m1 = []        # (net, x0, y0, x1, y1) of straps, to catch shorts in channels

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.tcl.append(f"box {x0}um {y0}um {x1}um {y1}um; paint {layer}")

    def via1(self, x, y):
        h = STRAP / 2
        self.rect("m1", x - h, y - 0.16, x + h, y + 0.16)
        self.rect("m2", x - 0.16, y - h, x + 0.16, y + h)
        self.rect("via1", x - h, y - h, x + h, y + h)

    def via2(self, x, y):
        self.rect("m2", x - 0.19, y - 0.14, x + 0.19, y + 0.14)
        self.rect("m3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.rect("via2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)

    def via3(self, x, y):
        self.rect("m3", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect("via3", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def mcon(self, x, y):
        self.rect("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.rect("m1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def strap(self, net, x, y0, y1):
        h = STRAP / 2
        top = max(y0, y1) + (0.16 if y1 > y0 else 0)
        bottom = min(y0, y1) - (0.16 if y1 < y0 else 0)
        self.rect("m1", x - h, bottom, x + h, top)
        self.m1.append((net, x - h, bottom, x + h, top))

    def tap(self, kind, x0, x1, y):
        contact, diffusion = ("psc", "psd") if kind == "p" else ("nsc", "nsd")
        self.rect(contact, x0, y - 0.085, x1, y + 0.085)
        self.rect("li", x0 - 0.08, y - 0.085, x1 + 0.08, y + 0.085)
        self.rect(diffusion, x0 - 0.12, y - 0.145, x1 + 0.12, y + 0.145)

    def ring(self, kind, x0, y0, x1, y1):
        for xa, ya, xb, yb in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
            if ya == yb:
                self.tap(kind, xa, xb, ya)
            else:
                contact, diffusion = ("psc", "psd") if kind == "p" else ("nsc", "nsd")
                self.rect(contact, xa - 0.085, ya, xa + 0.085, yb)
                self.rect("li", xa - 0.085, ya - 0.08, xa + 0.085, yb + 0.08)
                self.rect(diffusion, xa - 0.145, ya - 0.12, xa + 0.145, yb + 0.12)

    def fet(self, device):
        orient = "90" if device.standing else "" if device.up else "v"
        self.tcl.append(f"device {device.name} sky130::sky130_fd_pr__{device.model} "
                        f"{{w {device.w} l {device.l} nf 1 guard 0 topc 1 botc 0 full_metal 1}} "
                        f"{{{orient}}} {device.x} {device.y}")

    def mim(self, name, x, y):
        self.tcl.append(f"device {name} sky130::sky130_fd_pr__cap_mim_m3_1 "
                        f"{{w {W_CLOAD} l {L_CLOAD}}} {{}} {snap(x)} {snap(y)}")

    def label(self, net, layer, x, y):
        # Braces keep Tcl off the brackets of a bus bit such as trim[3].
        self.tcl.append(f"box {snap(x)}um {snap(y)}um {snap(x)}um {snap(y)}um; label {{{net}}} c {layer}")

    def check_straps(self):
        shorts = []
        for i, (net, x0, y0, x1, y1) in enumerate(self.m1):
            for other, a0, b0, a1, b1 in self.m1[i + 1:]:
                if net != other and x0 < a1 + 0.14 and a0 < x1 + 0.14 and y0 < b1 + 0.14 and b0 < y1 + 0.14:
                    shorts.append(f"m1 straps of {net} and {other} collide at x = {x0:.2f}, "
                                  f"y = {max(y0, b0):.2f} to {min(y1, b1):.2f}")
        if shorts:
            sys.exit("\n".join(shorts))


class Channels:
    """Track positions by channel and net, and the m1 straps that reach them. Each entry
    of spans lists the x of everything joined to one track, and taps holds (channel, net,
    y) of each track marked "*" for a tap."""

    def __init__(self, lay, channels, channel_base, names=None):
        self.lay, self.y, self.spans, self.taps = lay, {}, {}, []
        for k, base, tracks in zip(names or range(len(channels)), channel_base, channels):
            for t, entry in enumerate(tracks):
                ty = base + MARGIN + PITCH * t
                if "*" in entry:
                    self.taps.append((k, entry.replace("*", ""), ty))
                for net in entry.replace("*", "").split():
                    self.y.setdefault((k, net), []).append(ty)

    def track(self, k, net, near=None):
        spots = self.y.get((k, net))
        if not spots:
            sys.exit(f"net {net} has no track in channel {k}")
        return spots[0] if near is None else min(spots, key=lambda y: abs(y - near))

    def connect(self, k, net, x, y0):
        ty = self.track(k, net, y0)
        self.lay.strap(net, x, y0, ty)
        self.lay.via1(x, ty)
        self.spans.setdefault((k, net, ty), []).append(x)


def row_place(devices, left, base, height, gap=GAP):
    x = left
    for device in devices:
        device.place(x, base, base + height)
        x += 2 * device.half + gap
    return x - gap


def place_filter(devices, left, base, height, ring_devices=()):
    """Places a filter's devices in the hole of an isolated p-well starting at left, and any
    ring devices in the n-well ring to the right of the hole. Returns the hole, the p-well
    tap's x and the right edge of the deep n-well."""
    hole = [left + GUARD_MARGIN - HOLE_MARGIN + TIE_RING, base + GUARD_MARGIN - HOLE_MARGIN, 0,
            base + height - GUARD_MARGIN + HOLE_MARGIN]
    inside = hole[3] - hole[1] - 2 * HOLE_MARGIN
    x = row_place(devices, hole[0] + HOLE_MARGIN, hole[1] + HOLE_MARGIN, inside)
    tap_x = x + 0.6
    hole[2] = tap_x + 0.2 + HOLE_MARGIN
    dnwell_right = hole[2] + RING_NWELL
    if ring_devices:
        x = row_place(ring_devices, hole[2] + RING_DEVICE_MARGIN, hole[1] + HOLE_MARGIN, inside)
        dnwell_right = max(dnwell_right, x + RING_DEVICE_MARGIN + 0.3)
    return hole, tap_x, dnwell_right


def draw_filter(lay, connect, hole, tap_x, well_net, dnwell_right, ring_net="vdd"):
    """Deep n-well, its n-well ring tied to ring_net, the p-well tap and the guard ring."""
    dnwell = (hole[0] - RING_NWELL - TIE_RING, hole[1] - RING_NWELL, dnwell_right, hole[3] + RING_NWELL)
    lay.rect("dnwell", *dnwell)
    for x0, y0, x1, y1 in (
            (dnwell[0] - 0.4, dnwell[1] - 0.4, dnwell[2] + 0.4, hole[1]),
            (dnwell[0] - 0.4, hole[3], dnwell[2] + 0.4, dnwell[3] + 0.4),
            (dnwell[0] - 0.4, hole[1], hole[0], hole[3]),
            (hole[2], hole[1], dnwell[2] + 0.4, hole[3])):
        lay.rect("nwell", x0, y0, x1, y1)
    ntie = (dnwell[0] - 0.03, dnwell[1] - 0.03, dnwell[2] + 0.03, dnwell[3] + 0.03)
    lay.ring("n", *ntie)
    guard = (dnwell[0] - GUARD, dnwell[1] - GUARD, dnwell[2] + GUARD, dnwell[3] + GUARD)
    lay.ring("p", *guard)
    lay.rect("psc", tap_x - 0.085, hole[1] + 1.0, tap_x + 0.085, hole[3] - 1.0)
    lay.rect("li", tap_x - 0.085, hole[1] + 0.92, tap_x + 0.085, hole[3] - 0.92)
    lay.rect("psd", tap_x - 0.145, hole[1] + 0.88, tap_x + 0.145, hole[3] - 0.88)
    # A p+ diode from vss in the n-well ring gives LVS a device on that ring, so a
    # missing tie of the deep n-well shows up as a mismatch.
    tie_x, tie_y = hole[0] - 0.5 - W_TIE / 2, (hole[1] + hole[3]) / 2
    lay.rect("pdiode", tie_x - W_TIE / 2, tie_y - W_TIE / 2, tie_x + W_TIE / 2, tie_y + W_TIE / 2)
    lay.rect("pdiodec", tie_x - 0.085, tie_y - 0.085, tie_x + 0.085, tie_y + 0.085)
    lay.rect("li", tie_x - 0.085, tie_y - 0.165, tie_x + 0.085, tie_y + 0.165)
    ties = [(well_net, tap_x, hole[3] - 1.1, 2),
            ("vss", tie_x, tie_y, 1),
            (ring_net, dnwell[0] + 0.3, ntie[1], 1),
            ("vss", guard[0] + 0.6, guard[1], 1)]
    for net, x, y0, k in ties:
        lay.mcon(x, y0)
        connect(k, net, x, y0)


def build(out_dir):
    lay = Layout()
    spine_left = 0.6
    left_x = {net: spine_left + COLUMN * k for k, net in enumerate(LEFT_COLUMNS)}
    x_start = spine_left + COLUMN * len(LEFT_COLUMNS) + 0.8

    # FLOORPLAN
    channel_height = [MARGIN * 2 + PITCH * (len(tracks) - 1) for tracks in CHANNELS]
    rows = [ROW_INMIRROR_P, ROW_INMIRROR_N + FILTER + [CAPACITOR] + CAPACITORS_VBP + FILTER_VBP + RING_VBP,
            ROW_NARRAY,
            STOP_N + STAGES_N + SLOTS_N + STARVE_N, STOP_P + STAGES_P + SLOTS_P + STARVE_P, ROW_PARRAY]
    row_height = [max(d.height for d in row) for row in rows]
    row_height[1] = max(row_height[1], max(d.height for d in FILTER) + 2 * GUARD_MARGIN)

    # The shares stand as high as the logic, trim1 and the ladder together, or higher.
    trim_height = [MARGIN * 2 + PITCH * (len(tracks) - 1) for tracks in TRIM_CHANNELS]
    logic_height = max(d.height for d in TRIM_LOGIC)
    ladder_height = max(d.height for d in LADDER)
    zone = max(SHARES[0].height, logic_height + trim_height[1] + ladder_height)
    trim_base = [0.0, trim_height[0] + logic_height, trim_height[0] + zone]
    lift = trim_base[2] + trim_height[2]

    y = lift
    channel_base, row_base = [], []
    for k in range(len(CHANNELS)):
        channel_base.append(y)
        y += channel_height[k]
        if k < len(rows):
            row_base.append(y)
            y += row_height[k]
    top = y

    # ROW PLACEMENT
    row_place(ROW_INMIRROR_P, x_start, row_base[0], row_height[0])
    # Half a pitch off the p-row, so gate straps from both rows pass each other.
    x = row_place(ROW_INMIRROR_N, x_start + HALF_STEP, row_base[1], row_height[1]) + 6.0
    hole, tap_iref_x, dnwell_iref_right = place_filter(FILTER, x, row_base[1], row_height[1])
    CAPACITOR.place(hole[2] + GUARD_MARGIN + 3.0, row_base[1], row_base[1] + row_height[1])
    # The vbp capacitors share an n-well on vdd with a tap column at each side of each, so
    # no p+ is far from a tap (LU.3), and the vbp filter keeps the deep n-well spacing.
    cap_well = CAPACITOR.x + CAPACITOR.half + 1.5
    cap_taps = [cap_well + 0.6]
    for device in CAPACITORS_VBP:
        device.place(cap_taps[-1] + CAP_TAP - 0.6, row_base[1], row_base[1] + row_height[1])
        cap_taps.append(device.x + device.half + CAP_TAP - 0.6)
    cap_well_right = cap_taps[-1] + 0.6
    vbp_left = cap_well_right + DNWELL_CLEAR - GUARD - 0.3
    hole_vbp, tap_vbpd_x, dnwell_vbp_right = place_filter(FILTER_VBP, vbp_left, row_base[1], row_height[1],
                                                          RING_VBP)
    array_right = row_place(ROW_NARRAY, x_start, row_base[2], row_height[2])

    # Each stage has its own m3 column on its output, next to the switch drain, and
    # the pull-up cascode is placed so that its drain strap lines up with that drain.
    x = row_place(STOP_N, x_start, row_base[3], row_height[3]) + GAP
    row_place(STOP_P, x_start + HALF_STEP, row_base[4], row_height[4])
    # Stages are spaced so that each load sits above its own column.
    plate_half = W_CLOAD / 2 + 0.93
    ring_x = {}
    for i in (1, 2, 3):
        stage_left = x
        x = row_place(STAGES_N[2 * i - 2:2 * i], x, row_base[3], row_height[3]) + GAP
        nswitch = STAGES_N[2 * i - 1]
        drain = nswitch.x + nswitch.sdx
        slot_n, slot_p = STOP_SLOT[i]
        if slot_n:
            slot_n.place(x, row_base[3], row_base[3] + row_height[3])
        pcasc = STAGES_P[i - 1]
        pcasc.place(drain + pcasc.sdx - pcasc.half, row_base[4], row_base[4] + row_height[4])
        if slot_p:
            slot_p.place(pcasc.x + pcasc.half + GAP, row_base[4], row_base[4] + row_height[4])
        ring_x[STAGE_OUTPUT[i]] = drain + 0.45
        x = max(x + 2 * (L_MIN / 2 + 0.29) + GAP, stage_left + 2 * plate_half + 1.2)
    bar = ring_x["out"] + 0.195 + plate_half - 0.3
    starve_left = max(x, bar + 1.3)
    row_place(STARVE_N, starve_left, row_base[3], row_height[3])
    row_place(STARVE_P, starve_left + HALF_STEP, row_base[4], row_height[4])
    row_place(ROW_PARRAY, x_start, row_base[5], row_height[5])

    right_edge = max(array_right, max(d.x + d.half for row in rows for d in row)) + 1.0
    starve_right = max(d.x + d.half for d in STARVE_N + STARVE_P) + 1.0
    right_x = {net: starve_right + COLUMN * k for k, net in enumerate(RIGHT_COLUMNS)}
    edge_x = {f"{net} edge {k}": right_edge + 0.2 + COLUMN * k for k, net in enumerate(EDGE_COLUMNS)}

    # TRIM PLACEMENT
    logic_ceiling = trim_height[0] + logic_height
    x = row_place(INVERTERS_P, x_start, trim_height[0], logic_height)
    well_right = x + 1.0
    x = row_place(INVERTERS_N + SEGMENT_SWITCHES + [DUMP_CASCODE], well_right + 1.0, trim_height[0],
                  logic_height) + GAP
    ladder_base = trim_base[2] - ladder_height
    x = row_place(LADDER, x + 1.0, ladder_base, ladder_height)
    share_width = sum(2 * d.half for d in SHARES) + GAP * (len(SHARES) - 1)
    row_place(SHARES, right_edge - 0.8 - share_width, trim_height[0], zone)
    trim_rows = [(TRIM_LOGIC, "trim0", "trim1"), (LADDER, "trim1", "trim2"), (SHARES, "trim0", "trim2")]

    # Each code pin's column stands between its own inverter and the next, and each ladder
    # column in the gap right of its device. A leg's two switches stand under the ladder,
    # just left of the leg's column.
    trim_device = {d.name: d for row, _, _ in trim_rows for d in row}

    def gap_right(name):
        return trim_device[name].x + trim_device[name].half + GAP / 2

    trim_x = {f"trim[{k}]": trim_device[f"Minvn{k}"].x + HALF_STEP for k in BITS}
    trim_x.update({"lad": gap_right("Mser2"), "top3": gap_right("Mleg3b"), "top1": gap_right("Mleg1b"),
                   "top2": gap_right("Mleg2b"), "top0": gap_right("Mleg0b"),
                   "vcn trim": (DUMP_CASCODE.x + DUMP_CASCODE.half + LADDER[0].x - LADDER[0].half) / 2})
    for k in range(4):
        pair = [trim_device[f"Muse{k}"], trim_device[f"Mdump{k}"]]
        row_place(pair, trim_x[f"top{k}"] - 4 * pair[0].half - 1.5 * GAP, trim_height[0], logic_height)

    # DEVICES
    for row in rows + [row for row, _, _ in trim_rows]:
        for device in row:
            lay.fet(device)

    # TRACKS AND STRAPS
    channels = Channels(lay, CHANNELS + TRIM_CHANNELS, channel_base + trim_base,
                        list(range(len(CHANNELS))) + TRIM_NAMES)
    track_y, track, spans, connect = channels.y, channels.track, channels.spans, channels.connect

    for r, row in enumerate(rows):
        for device in row:
            for net, x, y0, direction in device.terminals():
                if device.name == "Mdiode" and net == "iref" and direction > 0:
                    continue
                connect(r if direction < 0 else r + 1, net, x, y0)
    for row, below, above in trim_rows:
        for device in row:
            for net, x, y0, direction in device.terminals():
                connect(below if direction < 0 else above, net, x, y0)
    # vcn crosses trim0 from the right edge to its own column up to trim1.
    spans.setdefault(("trim0", "vcn", track("trim0", "vcn")), [])

    # The input diode's drain joins its gate on m1 instead of a strap, which keeps iref
    # out of the channel shared with the ring.
    diode = next(d for d in ROW_NARRAY if d.name == "Mdiode")
    gate_edge = diode.flip(diode.gate0 + 0.23)
    strip = diode.x - diode.sdx
    lay.rect("m1", strip - 0.115, gate_edge, strip + 0.115, diode.flip(diode.dy + diode.w / 2 - 0.3))
    lay.rect("m1", strip - 0.115, gate_edge, diode.x, diode.flip(diode.gate0))

    # FILTER BLOCKS
    draw_filter(lay, connect, hole, tap_iref_x, "iref", dnwell_iref_right)
    # The vbp filter's ring holds the PMOS half of its bypass, so it is tied to vbpd.
    draw_filter(lay, connect, hole_vbp, tap_vbpd_x, "vbpd", dnwell_vbp_right, "vbpd")

    # VBP CAPACITOR WELL
    cap_bottom, cap_top = row_base[1] + 0.4, row_base[1] + row_height[1] - 0.4
    # The well reaches down past the channel below and up under vbp's tracks. Magic puts the
    # fringe of the capacitors' poly and of the tracks on whatever lies several microns
    # around them, so a well only as large as the devices left about 4 fF from vbp to vss.
    well_top = max(track_y[(SHIELD_CHANNEL, "shield")]) + PITCH / 2
    lay.rect("nwell", cap_well, channel_base[0] + 0.2, cap_well_right, well_top)
    for x in cap_taps:
        lay.rect("nsc", x - 0.085, cap_bottom + 0.1, x + 0.085, cap_top - 0.1)
        lay.rect("li", x - 0.085, cap_bottom + 0.02, x + 0.085, cap_top - 0.02)
        lay.rect("nsd", x - 0.145, cap_bottom - 0.02, x + 0.145, cap_top + 0.02)
        lay.mcon(x, cap_bottom + 0.2)
        connect(1, "vdd", x, cap_bottom + 0.2)

    # WELLS
    lay.rect("nwell", x_start - 1.0, channel_base[0] + 0.2,
             max(d.x + d.half for d in ROW_INMIRROR_P) + 1.0, row_base[0] + row_height[0] + 0.5)
    pmos_right = max(d.x + d.half for d in rows[4] + rows[5]) + 1.0
    lay.rect("nwell", x_start - 1.0, row_base[4] - 0.6, pmos_right, top - 0.2)
    lay.rect("nwell", x_start - 1.0, logic_ceiling - INVERTERS_P[0].height - 0.3, well_right,
             track("trim1", "vdd") + 0.5)

    # TAPS
    tap_right = {0: max(d.x + d.half for d in ROW_INMIRROR_P) + 0.5, 5: pmos_right - 0.5,
                 6: pmos_right - 0.5, "trim1": well_right - 0.5}
    for k, net, ty in channels.taps:
        x1 = tap_right.get(k, right_edge - 1.5)
        if k == SHIELD_CHANNEL:  # the vbp capacitors' well crosses this tap
            lay.tap("p", cap_well_right + 0.6, x1, ty)
            x1 = cap_well - 0.6
        lay.tap("p" if net == "vss" else "n", x_start - 0.4, x1, ty)
        lay.mcon(x_start - 0.4, ty)
        lay.via1(x_start - 0.4, ty)
        spans.setdefault((k, net, ty), []).append(x_start - 0.4)

    # RING LOADS
    # Each load sits above the top of its own column, which it reaches by a short m4
    # stub, and the bottom plates are joined along their top edge to the vssr bar.
    ring_nets = ("n1", "n2", "out")
    for i, net in enumerate(ring_nets):
        xc, via = ring_x[net], track(5, net) + 0.5
        yc = via + 0.21 + MIM_CLEAR + L_CLOAD / 2 + 0.2
        lay.mim(f"Cload{i + 1}", xc + 0.195, yc)
        lay.rect("m3", xc - 0.21, via - 0.5, xc + 0.21, via + 0.21)
        lay.via3(xc, via)
        lay.rect("m4", xc - 0.2, via - 0.2, xc + 0.2, yc - L_CLOAD / 2 + 0.5)
    plate_top = yc + L_CLOAD / 2 + 0.2
    lay.rect("m3", ring_x["n1"] + 0.195 - plate_half, plate_top - 0.6, bar + 0.3, plate_top)
    lay.rect("m3", bar - 0.3, track(3, "vssr") - 0.19, bar + 0.3, plate_top)

    # SHIELDS
    # The shield tracks reach vdd only through their own column, so they end with vbp's track.
    node_key = next(key for key in spans if key[:2] == (SHIELD_CHANNEL, SHIELD_NODE))
    shield_column = right_x[SHIELD_NODE] + COLUMN
    ends = (min(spans[node_key] + [right_x[SHIELD_NODE]]), max(spans[node_key] + [shield_column]))
    shield_y = track_y[(SHIELD_CHANNEL, "shield")]
    for ty in shield_y:
        spans[(SHIELD_CHANNEL, "shield", ty)] = list(ends)
    supply_y = track(len(CHANNELS) - 1, SHIELD_NET)
    spans[(len(CHANNELS) - 1, SHIELD_NET, supply_y)].append(shield_column)
    lay.rect("m3", shield_column - 0.21, min(shield_y) - 0.21, shield_column + 0.21, supply_y + 0.21)
    for ty in shield_y + [supply_y]:
        lay.via2(shield_column, ty)

    # The m1 plate under vbp stops 0.14 um short of every strap that crosses it, and each
    # piece is tied to the lower shield track.
    plate = (min(shield_y) - STRAP / 2, max(shield_y) + STRAP / 2)
    blocked = sorted((x0 - 0.14, x1 + 0.14) for _, x0, y0, x1, y1 in lay.m1
                     if y0 < plate[1] + 0.14 and plate[0] < y1 + 0.14)
    x = ends[0] - 0.2
    for x0, x1 in blocked + [(ends[1] + 0.2, ends[1] + 0.2)]:
        if x0 - x >= 1.0:
            lay.rect("m1", x, plate[0], x0, plate[1])
            lay.m1.append(("shield", x, plate[0], x0, plate[1]))
            lay.via1((x + x0) / 2, min(shield_y))
        x = max(x, x1)

    # vbpd jumper, midway between the capacitors' well and the vbp filter's guard ring
    jumper_x = snap((cap_well_right + hole_vbp[0] - HOLE_MARGIN - RING_NWELL - TIE_RING - GUARD) / 2)
    jumper_y = [track(k, JUMPER_NET) for k in JUMPER_CHANNELS]
    for k, ty in zip(JUMPER_CHANNELS, jumper_y):
        spans[(k, JUMPER_NET, ty)].append(jumper_x)
        lay.via2(jumper_x, ty)
    lay.rect("m3", jumper_x - 0.21, min(jumper_y) - 0.21, jumper_x + 0.21, max(jumper_y) + 0.21)

    # COLUMNS AND TRACKS
    # On each channel the tracks of n1, n2 and out are drawn to the longest of the three,
    # grown equally at both ends.
    core_x = dict(left_x, **right_x, **ring_x, vssr=bar)
    ring_span = {}
    for (k, net, ty), xs in spans.items():
        if net in ring_x:
            length = max(xs + [ring_x[net]]) - min(xs + [ring_x[net]])
            ring_span[k] = max(ring_span.get(k, 0), length)

    # Trim columns by name and the channels that each joins
    trim_columns = {f"trim[{k}]": (f"trim[{k}]", ("trim0", "trim1")) for k in BITS}
    trim_columns.update({"lad": ("lad", ("trim0", "trim1")), "top3": ("top3", ("trim0", "trim1")),
                         "top1": ("top1", ("trim0", "trim1")), "top2": ("top2", ("trim0", "trim2")),
                         "top0": ("top0", ("trim0", "trim2")), "vcn trim": ("vcn", ("trim0", "trim1"))})
    trim_x.update(edge_x)

    def joins(k, net, ty):
        found = [name for name, (other, keys) in trim_columns.items() if other == net and k in keys]
        for key, other, *beside in EDGE_TRACKS:
            if (key, other) == (k, net) and (not beside or ty == track(k, net, track(k, beside[0]))):
                found += [name for name in edge_x if name.startswith(f"{net} edge")]
        if k in TRIM_NAMES:
            return found + ([net] if net in ("vss", "vdd") else [])
        if net in core_x and (net, k) != (JUMPER_NET, JUMPER_CHANNELS[0]):
            found.append(net)
        return found

    column_x = dict(core_x, **trim_x)
    column_y = {}
    drawn, lines = {}, {}
    for (k, net, ty), xs in spans.items():
        for name in joins(k, net, ty):
            xs.append(column_x[name])
            column_y.setdefault(name, []).append(ty)
        x0, x1 = min(xs), max(xs)
        if net in ring_nets:
            middle = (x0 + x1) / 2
            x0, x1 = middle - ring_span[k] / 2, middle + ring_span[k] / 2
        # Nets that share a track must keep clear of each other.
        for other, a0, a1 in lines.get((k, ty), []):
            if x0 < a1 + 0.7 and a0 < x1 + 0.7:
                sys.exit(f"tracks of {net} and {other} overlap in channel {k}")
        lines.setdefault((k, ty), []).append((net, x0, x1))
        lay.rect("m2", x0 - 0.2, ty - STRAP / 2, x1 + 0.2, ty + STRAP / 2)
        drawn.setdefault((k, net), []).append((ty, snap(x0 - 0.2), snap(x1 + 0.2)))
    columns = {}
    for name, ys in column_y.items():
        x = column_x[name]
        lay.rect("m3", x - 0.21, min(ys) - 0.21, x + 0.21, max(max(ys) + 0.21, min(ys) + 0.8))
        columns[name] = (x, snap(min(ys) - 0.21), snap(max(max(ys) + 0.21, min(ys) + 0.8)))
        for ty in ys:
            lay.via2(x, ty)
    for name, (x, y0, y1) in columns.items():
        for other, (a, b0, b1) in columns.items():
            if other < name and abs(a - x) < 0.72 and y0 < b1 + 0.3 and b0 < y1 + 0.3:
                sys.exit(f"m3 columns of {name} and {other} collide at x = {x:.2f}")

    # PORTS
    for net in PORTS:
        if net in column_x:
            lay.label(net, "m3", column_x[net], min(column_y[net]) - 0.17)
        else:
            k, _, ty = next(key for key in spans if key[1] == net)
            lay.label(net, "m2", min(spans[(k, net, ty)]) - 0.18, ty)

    lay.check_straps()

    # Magic would load the cells of an earlier run, so the folder is cleared first.
    os.makedirs(out_dir, exist_ok=True)
    for name in os.listdir(out_dir):
        if name.endswith((".mag", ".gds")):
            os.remove(os.path.join(out_dir, name))
    write_cell(lay, "subring_core", out_dir, "magic.log")

    # Where the top cell joins the core: m2 tracks as (y, x0, x1) by channel and net, m3
    # columns as (x, y0, y1), and the right edge of the PMOS rows' n-well.
    return {"tracks": drawn, "columns": columns, "nwell_right": pmos_right, "top": top, "lift": lift}


def write_cell(lay, cell, out_dir, log):
    """Runs the drawing through Magic into CELL.mag and CELL.gds in out_dir."""
    script = ["drc off", "units internal", "snap internal", f"load {cell} -silent", PLACE] + lay.tcl + [
        "select top cell", f"save {cell}", f"gds write {cell}.gds", "quit -noprompt"]
    run_magic(script, cell, out_dir, log, [f"{cell}.gds"])


def run_magic(script, name, out_dir, log, outputs):
    """Runs a Tcl script in Magic in out_dir, and stops on any complaint or missing output."""
    os.makedirs(out_dir, exist_ok=True)
    with open(os.path.join(out_dir, f"{name}.tcl"), "w") as handle:
        handle.write("\n".join(script) + "\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, f"{name}.tcl"],
                            cwd=out_dir, check=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    with open(os.path.join(out_dir, log), "w") as handle:
        handle.write(result.stdout)
    problems = [line for line in result.stdout.splitlines()
                if any(word in line for word in ("couldn't", "Can't", "isn't", "not changed", "rror"))]
    if problems:
        sys.exit("Magic: " + "\n".join(sorted(set(problems))))
    for output in outputs:
        if not os.path.exists(os.path.join(out_dir, output)):
            sys.exit(f"Magic wrote no {output}")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout")

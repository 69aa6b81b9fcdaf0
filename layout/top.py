import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import buf  # noqa: E402
import core  # noqa: E402
from core import Layout, snap  # noqa: E402

# PLACEMENT (um)
# Heights are taken from the foot of the core's own rows, over the trim's.
NWELL_GAP = 1.3      # core's PMOS n-well to the buffer's cell edge (nwell.2a asks 1.27)
BUFFER_FLOOR = 48.0  # lowest edge of the buffer, above the core's channel 4 tap

# STRAPS (um)
# The macro's supplies are m4 straps. vdd runs over the PMOS array, whose gates follow vdd,
# and vss over the right part of the macro only: a vss strap across the bias columns would
# couple vbp to vss, which a supply step then shifts for seconds.
VDD_STRAP = (75.1, 76.9)
VSS_STRAP = (46.2, 47.8)
VSS_STRAP_LEFT = 55.0
STRAP_VIAS = 10.0    # pitch of the via stacks along a strap

CODE = [f"trim[{k}]" for k in core.BITS]
PINS = dict({"iref": "input", "en": "input", "byp": "input", "clk": "output", "vdd": "inout", "vss": "inout"},
            **{net: "input" for net in CODE})
USES = {"vdd": "power", "vss": "ground"}


def stack(lay, x, y):
    """m2 up to m4, on an m3 pad of the least area (m3.6)."""
    lay.via2(x, y)
    lay.rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    lay.via3(x, y)


def build(out_dir):
    core_pins = core.build(out_dir)
    buffer_pins = buf.build(out_dir)
    tracks, columns, lift = core_pins["tracks"], core_pins["columns"], core_pins["lift"]
    vdd_strap = (VDD_STRAP[0] + lift, VDD_STRAP[1] + lift)
    vss_strap = (VSS_STRAP[0] + lift, VSS_STRAP[1] + lift)
    lay = Layout()

    def track(channel, net):
        return tracks[(channel, net)][0]

    # BUFFER PLACEMENT
    # The buffer sits right of the PMOS array, with its input level with the ring's out track.
    box = buffer_pins["bbox"]
    bx = snap(core_pins["nwell_right"] + NWELL_GAP - box[0])
    out_y, _, out_end = track(4, "out")
    _, _, y0, _, y1 = buffer_pins["in"]
    by = snap(max(BUFFER_FLOOR + lift - box[1], out_y - (y0 + y1) / 2))

    def pin(net):
        layer, x0, y0, x1, y1 = buffer_pins[net]
        return layer, bx + x0, by + y0, bx + x1, by + y1

    right = max([bx + box[2]] + [x1 for spans in tracks.values() for _, _, x1 in spans]
                + [x + 0.21 for x, _, _ in columns.values()])

    def enter_left(net, y, x_from, xj):
        """An m2 from x_from at y into the buffer's left-edge pin, with an m3 jog at xj if
        the pin is not level with y."""
        _, x0, y0, x1, y1 = pin(net)
        py = (y0 + y1) / 2
        if abs(py - y) < 0.01:
            lay.rect("m2", x_from, y - 0.14, x0 + 0.3, y + 0.14)
            return
        lay.rect("m2", x_from, y - 0.14, xj + 0.19, y + 0.14)
        lay.via2(xj, y)
        lay.rect("m3", xj - 0.21, min(y, py) - 0.21, xj + 0.21, max(y, py) + 0.21)
        lay.via2(xj, py)
        lay.rect("m2", xj - 0.19, py - 0.14, x0 + 0.3, py + 0.14)

    # RING OUTPUT
    # out passes under the bias columns on m1, beneath an m2 plate on the vdd shield column,
    # so vbp and vbpd do not see its swing.
    columns_left = min(columns[net][0] for net in core.RIGHT_COLUMNS) - 0.5
    columns_right = columns["vbp"][0] + 2 * core.COLUMN - 0.1
    lay.rect("m2", out_end - 0.1, out_y - 0.14, columns_left + 0.16, out_y + 0.14)
    for x in (columns_left, columns_right):
        lay.via1(x, out_y)
    lay.rect("m1", columns_left, out_y - 0.13, columns_right, out_y + 0.13)
    lay.rect("m2", columns_left + 0.3, out_y - 0.675, columns_right - 0.3, out_y + 0.675)
    lay.via2(columns["vbp"][0] + core.COLUMN, out_y)
    enter_left("in", out_y, columns_right - 0.1, bx - 0.8)

    # FILTERED PMOS BIAS
    # vbp continues along the core's top track, between the vdd tap track and the strap, and
    # drops to the buffer's pin over the core's n-well, which keeps it off the substrate.
    vbp_y, _, vbp_end = track(6, "vbp")
    enter_left("vbp", vbp_y, vbp_end - 0.1, core_pins["nwell_right"] - 0.3)

    def rise_to(net, channel, core_net):
        """The core's track carried on in m2 where it ends short of the buffer's m3 column
        pin, and an m3 column from the track up into that pin. Returns the column's x."""
        ty, _, end = track(channel, core_net)
        _, x0, y0, x1, _ = pin(net)
        x = snap((x0 + x1) / 2)
        if x + 0.2 > end:
            lay.rect("m2", end - 0.1, ty - 0.14, x + 0.2, ty + 0.14)
        lay.via2(x, ty)
        lay.rect("m3", x - 0.21, ty - 0.21, x + 0.21, y0 + 0.3)
        return x

    # NMOS BIAS
    xv = rise_to("vbn", 2, "vbn")

    # GATED ENABLE
    # The buffer's enq drives the core's en net, whose channel 4 track ends just left of here.
    rise_to("enq", 4, "en")

    # RING SUPPLIES
    # vddr and vssr join vdd and vss where their tracks run beside each other.
    for near, other, x in ((5, "vdd", 30.0), (5, "vdd", 60.0), (3, "vss", 60.0), (3, "vss", 90.0)):
        mine = "vddr" if other == "vdd" else "vssr"
        ys = []
        for net in (mine, other):
            y = min((ty for ty, a, b in tracks[(near, net)] if a + 0.3 < x < b - 0.3),
                    key=lambda ty: abs(ty - tracks[(near, mine)][0][0]))
            ys.append(y)
            lay.via2(x, y)
        lay.rect("m3", x - 0.21, min(ys) - 0.21, x + 0.21, max(ys) + 0.21)

    # SUPPLY STRAPS
    lay.rect("m4", 0.4, vdd_strap[0], right, vdd_strap[1])
    strap_y = (vdd_strap[0] + vdd_strap[1]) / 2
    x_vdd, _, vdd_top = columns["vdd"]
    lay.via3(x_vdd, vdd_top - 0.25)
    x_vddr, _, vddr_top = columns["vddr"]
    lay.rect("m3", x_vddr - 0.21, vddr_top - 0.3, x_vddr + 0.21, strap_y + 0.21)
    lay.via3(x_vddr, strap_y)
    tap_y, _, tap_end = track(6, "vdd")
    x = 20.0
    while x < tap_end - 1.0:
        stack(lay, x, tap_y)
        x += STRAP_VIAS

    lay.rect("m4", VSS_STRAP_LEFT, vss_strap[0], right, vss_strap[1])
    vss_y = max(tracks[(3, "vss")], key=lambda t: t[2])[0]
    vss_mid = (vss_strap[0] + vss_strap[1]) / 2
    for x in (VSS_STRAP_LEFT + 2.0, xv + 2.5):
        lay.via2(x, vss_y)
        lay.rect("m3", x - 0.21, vss_y - 0.21, x + 0.21, vss_mid + 0.21)
        lay.via3(x, vss_mid)

    # BUFFER SUPPLIES
    # A pin drawn as a column gets one stub at its end, a rail one at each end.
    for net, target in (("vdd", strap_y), ("vss", vss_mid)):
        layer, x0, y0, x1, y1 = pin(net)
        if y1 - y0 > x1 - x0:
            spots = [((x0 + x1) / 2, y1 if target > y1 else y0)]
        else:
            spots = [(x0 + 1.3, (y0 + y1) / 2), (x1 - 0.6, (y0 + y1) / 2)]
        for x, y in spots:
            if layer == "m2":
                lay.via2(x, y)
            lay.rect("m3", x - 0.21, min(y, target) - 0.21, x + 0.21, max(y, target) + 0.21)
            lay.via3(x, target)

    # PINS
    # iref, byp and the code reach the bottom edge on their own columns.
    labels = []
    for net in ["iref", "byp"] + CODE:
        x, y0, _ = columns[net]
        lay.rect("m3", x - 0.21, 0.2, x + 0.21, y0 + 0.3)
        labels.append((net, "m3", x - 0.21, 0.2, x + 0.21, 1.0))
    # en and clk run out to the right edge on their own metal.
    for net in ("en", "clk"):
        layer, x0, y0, x1, y1 = pin(net)
        lay.rect(layer, x0, y0, right, y1)
        labels.append((net, layer, x0, y0, right, y1))
    labels.append(("vdd", "m4", 0.4, vdd_strap[0], right, vdd_strap[1]))
    labels.append(("vss", "m4", VSS_STRAP_LEFT, vss_strap[0], right, vss_strap[1]))

    tcl = ["drc off", "units internal", "snap internal", "load subring -silent",
           "box 0um 0um 0um 0um", "getcell subring_core child 0 0", "identify Xcore", "select clear",
           f"box {bx}um {by}um {bx}um {by}um", "getcell subring_buf child 0 0", "identify Xbuf",
           "select clear"] + lay.tcl
    for index, (net, layer, x0, y0, x1, y1) in enumerate(labels, 1):
        tcl.append(f"box {snap(x0)}um {snap(y0)}um {snap(x1)}um {snap(y1)}um; label {{{net}}} c {layer}")
        tcl.append(f"port make {index}; port class {PINS[net]}; port use {USES.get(net, 'signal')}")
    tcl += ["select top cell", "save subring", "gds write subring.gds", "lef write subring.lef -hide",
            "quit -noprompt"]
    core.run_magic(tcl, "subring", out_dir, "magic_top.log", ["subring.gds", "subring.lef"])


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout")

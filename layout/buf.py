import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import (MARGIN, NFET, NLVT, PFET, PITCH, PLVT, STRAP, L_NSWITCH, W_NSWITCH, Fet, Layout,
                  row_place, snap, write_cell)

# DEVICE SIZES (um)
W_STARVEP, L_STARVEP = 2, 6      # a third of a vbp unit
W_STARVEN, L_STARVEN = 2.8, 6    # one vbn unit
W_MIN, L_MIN = 0.42, 0.15
L_PIN = 0.5
L_SQUARE = 0.3                   # s inverter
L_PLIMIT, L_NLIMIT = 20, 2
L_GATE = 0.5                     # clock gate on s

# WIRING RULES (um)
LEFT = 0.8           # first device from the cell's left edge
LOGIC_GAP = 0.35     # between minimum devices in the logic and the lower PMOS row
BOTTOM = 0.3         # cell edge to the substrate tap track
WELL_EDGE = 0.8      # devices to the n-well edge
PAD = 0.8            # length of an m3 pin pad at the right edge


def logic(name, model, d, g, s, up, l=L_MIN):
    return Fet(name, model, W_MIN, l, d, g, s, up)


# DEVICES BY ROW
# Rows run bottom to top as in the core. The NMOS row faces up (gates above), the lower
# PMOS row down and the upper PMOS row up, so both PMOS rows share one channel for
# their sources and drains. The input device is the ring's switch, placed the same way.
STARVE_N = Fet("XNSTARVE", NFET, W_STARVEN, L_STARVEN, "tail_n", "vbn", "vss", True)
ROW_N = [
    Fet("XNIN", NLVT, W_NSWITCH, L_NSWITCH, "front", "in", "tail_n", True),
    STARVE_N,
    logic("XNS", NLVT, "s", "front", "s_n", True, L_SQUARE),
    logic("XNSLIMIT", NFET, "s_n", "vdd", "vss", True, L_NLIMIT),
    logic("XNBYPASS", NFET, "tail_n", "s", "bypass_n", True),
    logic("XNBYPASSEN", NFET, "bypass_n", "enq", "vss", True),
]

# The logic NMOS sit under their PMOS partners, which share their gates.
LOGIC_N = [
    logic("XNLATCHQ", NFET, "vss", "enq", "hold_n", True),
    logic("XNLATCHEN", NFET, "vss", "en", "enq_b", True),
    logic("XNLATCHS", NFET, "enq_b", "s", "hold_n", True),
    logic("XNENQ", NFET, "enq", "enq_b", "vss", True),
    logic("XNGATES", NFET, "clk_b", "s", "gate_n", True, L_GATE),
    logic("XNGATEQ", NFET, "gate_n", "enq", "vss", True),
    logic("XNOUT", NFET, "clk", "clk_b", "vss", True),
]

ROW_P_LOW = [
    logic("XPIN", PFET, "tail_p", "in", "front", False, L_PIN),
    logic("XPHOLD", PFET, "front", "enq", "vdd", False),
    logic("XPS", PFET, "s_p", "front", "s", False, L_SQUARE),
    logic("XPSLIMIT2", PFET, "vdd", "vss", "s_p2", False, L_PLIMIT),
]

LOGIC_P = [
    logic("XPLATCHQ", PFET, "vdd", "enq", "hold_p", False),
    logic("XPLATCHEN", PFET, "hold_p", "en", "enq_b", False),
    logic("XPLATCHS", PFET, "hold_p", "s", "vdd", False),
    logic("XPENQ", PFET, "enq", "enq_b", "vdd", False),
    logic("XPGATES", PFET, "vdd", "s", "clk_b", False, L_GATE),
    logic("XPGATEQ", PFET, "clk_b", "enq", "vdd", False),
    logic("XPOUT", PFET, "clk", "clk_b", "vdd", False),
]

# vbp's starving device sits at the top left, so vbp arrives on the top channel.
ROW_P_HIGH = [
    Fet("XPSTARVE", PLVT, W_STARVEP, L_STARVEP, "tail_p", "vbp", "vdd", True),
    logic("XPSLIMIT", PFET, "s_p", "vss", "s_p2", True, L_PLIMIT),
]

# CHANNELS
# Tracks bottom to top, "*" puts a tap under the track as in the core. vbn runs between
# two substrate taps and vbp between two well taps, so that neither filter node couples
# to a switching net of the buffer.
CHANNELS = [
    ["vss*", "in tail_n hold_n gate_n", "front s_n bypass_n enq_b clk", "s clk_b enq"],
    ["vss*", "in vbn", "vss*", "enq", "", "s", "", "front vdd en", "vss enq_b clk_b"],
    ["vdd*", "front hold_p", "s enq_b", "enq clk_b", "tail_p clk", "s_p s_p2", "vdd*"],
    ["vss", "vdd*", "vbp", "vdd*"],
]

PORTS = "in vbn vbp en clk enq vdd vss".split()


def place_row(devices, left, base, height, gap):
    x = left
    for device in devices:
        device.place(x, base, base + height)
        x += 2 * device.half + gap
    return x - gap


def build(out_dir):
    lay = Layout()

    # FLOORPLAN
    rows = [ROW_N + LOGIC_N, ROW_P_LOW + LOGIC_P, ROW_P_HIGH]
    row_height = [max(d.height for d in row if d is not STARVE_N) for row in rows]
    channel_height = [MARGIN * 2 + PITCH * (len(tracks) - 1) for tracks in CHANNELS]
    channel_height[0] += BOTTOM - MARGIN
    channel_height[-1] += 0.45 - MARGIN
    y = 0.0
    channel_base, row_base = [], []
    for k in range(len(CHANNELS)):
        channel_base.append(y - (MARGIN - BOTTOM if k == 0 else 0))
        y += channel_height[k]
        if k < len(rows):
            row_base.append(y)
            y += row_height[k]
    top = snap(y)

    # ROW PLACEMENT
    row_place(ROW_N, LEFT, row_base[0], row_height[0])
    # The starving device is placed against the gate channel and reaches down into the
    # lowest one, where no track but its own crosses it. The row then keeps the input
    # device's height, which shortens every gate strap of the logic.
    STARVE_N.place(STARVE_N.x - STARVE_N.half, row_base[0] + row_height[0] - STARVE_N.height, 0)
    right = place_row(ROW_P_LOW + LOGIC_P, LEFT, row_base[1], row_height[1], LOGIC_GAP)
    for nmos, pmos in zip(LOGIC_N, LOGIC_P):
        nmos.place(pmos.x - pmos.half, row_base[0], row_base[0] + row_height[0])
    row_place(ROW_P_HIGH, LEFT, row_base[2], row_height[2])
    edge = snap(right + WELL_EDGE - 0.1)
    if ROW_N[-1].x + ROW_N[-1].half + 0.6 > LOGIC_N[0].x - LOGIC_N[0].half:
        sys.exit("the NMOS logic overlaps the input stage")

    for row in rows:
        for device in row:
            lay.fet(device)

    # TRACK POSITIONS
    track_y = {}
    for k, tracks in enumerate(CHANNELS):
        for t, entry in enumerate(tracks):
            for net in entry.replace("*", "").split():
                track_y.setdefault((k, net), []).append(channel_base[k] + MARGIN + PITCH * t)

    def track(k, net, near=None):
        spots = track_y.get((k, net))
        if not spots:
            sys.exit(f"net {net} has no track in channel {k}")
        return spots[0] if near is None else min(spots, key=lambda y: abs(y - near))

    # STRAPS
    spans = {}

    def connect(k, net, x, y0):
        ty = track(k, net, y0)
        lay.strap(net, x, y0, ty)
        lay.via1(x, ty)
        spans.setdefault((k, net, ty), []).append(x)

    for r, row in enumerate(rows):
        for device in row:
            for net, x, y0, direction in device.terminals():
                connect(r if direction < 0 else r + 1, net, x, y0)

    # TAPS
    tap_left, tap_right = LEFT - 0.4, right + 0.1
    for k, tracks in enumerate(CHANNELS):
        for t, entry in enumerate(tracks):
            if "*" in entry:
                net = entry.replace("*", "")
                ty = channel_base[k] + MARGIN + PITCH * t
                lay.tap("p" if net == "vss" else "n", tap_left, tap_right, ty)
                lay.mcon(tap_left, ty)
                lay.via1(tap_left, ty)
                spans.setdefault((k, net, ty), []).extend([tap_left, tap_right])

    # WELL
    lay.rect("nwell", 0, row_base[1] - 0.6, edge, top)

    # COLUMNS
    # (net, x, channels, reaches the bottom or top edge). The logic's columns sit between
    # the straps of its devices.
    device = {d.name: d for row in rows for d in row}
    edge_x = lambda name, side: device[name].x + side * device[name].sdx
    columns = [
        ("in", 0.45, (0, 1), None),
        ("front", 2.0, (0, 1, 2), None),
        ("s", snap(edge_x("XNS", -1) - 0.45), (0, 1, 2), None),
        ("enq", 7.6, (1,), "bottom"),
        ("vdd", snap(device["XNSLIMIT"].x + 0.6), (1, 2, 3), "top"),
        ("vbn", snap(edge / 2 + 0.6), (1,), "bottom"),
        ("vss", snap(edge / 2 + 1.8), (0, 1, 3), None),
        ("enq_b", snap(edge_x("XPLATCHEN", 1) + 0.32), (0, 1, 2), None),
        ("enq", snap(edge_x("XPENQ", -1) - 0.45), (0, 1, 2), None),
        ("clk_b", snap(edge_x("XNGATES", -1) + 0.4), (0, 1, 2), None),
        ("clk", snap(edge_x("XPOUT", -1) - 0.5), (0, 2), None),
    ]
    pins = {}
    for net, x, channels, reach in columns:
        ys = [ty for k in channels for ty in track_y[(k, net)]]
        for k in channels:
            for ty in track_y[(k, net)]:
                spans.setdefault((k, net, ty), []).append(x)
                lay.via2(x, ty)
        y0, y1 = min(ys) - 0.21, max(max(ys) + 0.21, min(ys) + 0.8)
        if reach == "bottom":
            y0 = 0.0
            pins[net] = ("m3", x - 0.21, y0, x + 0.21, y1)
        elif reach == "top":
            y1 = top
            pins[net] = ("m3", x - 0.21, y0, x + 0.21, y1)
        lay.rect("m3", x - 0.21, y0, x + 0.21, y1)
    for i, (net, x, channels, _) in enumerate(columns):
        ys = [ty for k in channels for ty in track_y[(k, net)]]
        for other, a, others, _ in columns[i + 1:]:
            bs = [ty for k in others for ty in track_y[(k, other)]]
            if abs(a - x) < 0.72 and min(ys) < max(bs) + 1.0 and min(bs) < max(ys) + 1.0:
                sys.exit(f"m3 columns of {net} and {other} collide at x = {x:.2f}")

    # PINS
    # in comes in on the lowest channel and vbp on the top one, both from the left edge.
    # en and clk end in m3 pads on the right edge.
    spans[(0, "in", track(0, "in"))].append(0.2)
    spans[(3, "vbp", track(3, "vbp"))].append(0.2)
    for net in ("in", "vbp"):
        k = 0 if net == "in" else 3
        ty = track(k, net)
        pins[net] = ("m2", 0.0, ty - STRAP / 2, 0.4, ty + STRAP / 2)
    for net, k in (("en", 1), ("clk", 2)):
        ty = track(k, net)
        spans[(k, net, ty)].append(edge - 0.4)
        lay.via2(edge - 0.3, ty)
        pins[net] = ("m3", edge - PAD, ty - 0.21, edge, ty + 0.21)
        lay.rect("m3", *pins[net][1:])
    vss_y = track(0, "vss")
    pins["vss"] = ("m2", tap_left - 0.2, 0.0, tap_right + 0.2, vss_y + STRAP / 2)
    lay.rect("m2", *pins["vss"][1:])

    # TRACKS
    # Nets that share a track must keep clear of each other.
    drawn = {}
    for (k, net, ty), xs in spans.items():
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        if net in ("in", "vbp") and (k, net) in ((0, "in"), (3, "vbp")):
            x0 = 0.0
        for other, a0, a1 in drawn.get((k, ty), []):
            if x0 < a1 + 0.3 and a0 < x1 + 0.3:
                sys.exit(f"tracks of {net} and {other} overlap in channel {k}")
        drawn.setdefault((k, ty), []).append((net, x0, x1))
        lay.rect("m2", x0, ty - STRAP / 2, x1, ty + STRAP / 2)

    for net in PORTS:
        layer, x0, y0, x1, y1 = pins[net]
        lay.label(net, layer, (x0 + x1) / 2, (y0 + y1) / 2)

    lay.check_straps()

    # Only the cell's own files are replaced, so the core's stay in the folder.
    os.makedirs(out_dir, exist_ok=True)
    for name in ("subring_buf.mag", "subring_buf.gds"):
        if os.path.exists(os.path.join(out_dir, name)):
            os.remove(os.path.join(out_dir, name))
    write_cell(lay, "subring_buf", out_dir, "subring_buf.log")
    pins = {net: (layer,) + tuple(snap(v) for v in shape) for net, (layer, *shape) in pins.items()}
    pins["bbox"] = (0.0, 0.0, edge, top)
    return pins


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout")

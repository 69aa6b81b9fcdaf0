import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core import (MARGIN, NFET, NLVT, PFET, PITCH, PLVT, STRAP, L_NSWITCH, W_NSWITCH, Channels, Fet,
                  Layout, row_place, snap, write_cell)

# DEVICE SIZES (um)
W_STARVEP, L_STARVEP = 2.6, 6    # 0.43 of a vbp unit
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
STRAP_SHIFT = 0.125  # straight strap beside a gate contact, off the device's terminal


def logic(name, model, d, g, s, up, l=L_MIN):
    return Fet(name, model, W_MIN, l, d, g, s, up)


# DEVICES BY ROW
# Rows run bottom to top as in the core: the NMOS row facing up (gates above), the PMOS
# row of the input stage and the logic facing down, then the two long limits facing up.
# The input device is the ring's switch, placed the same way, with its starving device
# on its left, so that front and s stay within a few microns of the s inverter. XNS and
# XPS face the other way round, which puts s straight onto the logic's gate channel.
# Every logic NMOS sits under the PMOS that shares its gate.
STARVE_N = Fet("XNSTARVE", NFET, W_STARVEN, L_STARVEN, "vss", "vbn", "tail_n", True)
ROW_N = [
    STARVE_N,
    Fet("XNIN", NLVT, W_NSWITCH, L_NSWITCH, "tail_n", "in", "front", True),
    logic("XNS", NLVT, "s_n", "front", "s", False, L_SQUARE),
    logic("XNBYPASS", NFET, "tail_n", "s", "bypass_n", True),
    logic("XNBYPASSEN", NFET, "bypass_n", "enq", "vss", True),
]
LIMIT_N = logic("XNSLIMIT", NFET, "s_n", "vdd", "vss", False, L_NLIMIT)

LOGIC_N = [
    logic("XNLATCHQ", NFET, "vss", "enq", "hold_n", True),
    logic("XNLATCHS", NFET, "hold_n", "s", "enq_b", True),
    logic("XNGATES", NFET, "clk_b", "s", "gate_n", True, L_GATE),
    logic("XNGATEQ", NFET, "gate_n", "enq", "vss", True),
    logic("XNOUT", NFET, "vss", "clk_b", "clk", True),
    logic("XNLATCHEN", NFET, "vss", "en", "enq_b", True),
    logic("XNENQ", NFET, "vss", "enq_b", "enq", True),
]

INPUT_P = logic("XPIN", PFET, "tail_p", "in", "front", False, L_PIN)
HOLD_P = logic("XPHOLD", PFET, "vdd", "enq", "front", False)
SQUARE_P = logic("XPS", PFET, "s_p", "front", "s", True, L_SQUARE)

LOGIC_P = [
    logic("XPLATCHQ", PFET, "vdd", "enq", "hold_p", False),
    logic("XPLATCHS", PFET, "hold_p", "s", "vdd", False),
    logic("XPGATES", PFET, "vdd", "s", "clk_b", False, L_GATE),
    logic("XPGATEQ", PFET, "clk_b", "enq", "vdd", False),
    logic("XPOUT", PFET, "vdd", "clk_b", "clk", False),
    logic("XPLATCHEN", PFET, "hold_p", "en", "enq_b", False),
    logic("XPENQ", PFET, "vdd", "enq_b", "enq", False),
]

LIMIT = logic("XPSLIMIT", PFET, "s_p", "vss", "vdd", True, L_PLIMIT)
# vbp's starving device sits at the top left, so vbp arrives on the top channel.
STARVE_P = Fet("XPSTARVE", PLVT, W_STARVEP, L_STARVEP, "vdd", "vbp", "tail_p", True)

# Nets joined by one m1 strap straight across the rows between them, lower device first
DIRECT = {"tail_p": ("XPIN", "XPSTARVE"), "s_p": ("XPS", "XPSLIMIT")}

# CHANNELS
# Tracks bottom to top, "*" puts a tap under the track as in the core. Only the two
# tracks above the tap pass under the NMOS starving device. vbn runs between two
# substrate taps and vbp between two well taps, so that neither filter node couples to
# a switching net.
CHANNELS = [
    ["vss*", "in bypass_n hold_n gate_n enq", "tail_n enq_b", "front", "clk_b clk vdd"],
    ["vss*", "vbn", "vss*", "in s", "en", "enq", "s_n", "enq_b clk_b"],
    ["vdd*", "front hold_p", "enq_b", "enq clk_b", "clk"],
    ["vss", "vdd*", "vbp", "vdd*"],
]

PORTS = "in vbn vbp en clk enq vdd vss".split()


def build(out_dir):
    lay = Layout()

    # FLOORPLAN
    rows = [ROW_N + LOGIC_N + [LIMIT_N], [HOLD_P, INPUT_P, SQUARE_P] + LOGIC_P, [STARVE_P, LIMIT]]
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
    x = row_place(ROW_N, LEFT, row_base[0], row_height[0]) + 0.6
    # The starving device is placed against the gate channel and reaches down into the
    # lowest one. The row then keeps the input device's height, which shortens every
    # gate strap of the logic.
    STARVE_N.place(STARVE_N.x - STARVE_N.half, row_base[0] + row_height[0] - STARVE_N.height, 0)
    x = row_place(LOGIC_N, x, row_base[0], row_height[0], LOGIC_GAP) + 0.6
    LIMIT_N.place(x, row_base[0], row_base[0] + row_height[0])
    row_place([STARVE_P], LEFT, row_base[2], row_height[2])
    device = {d.name: d for row in rows for d in row}
    # XPIN's drain lines up with XPSTARVE's, XPS and the logic PMOS stand over their NMOS
    # partners, and each limit's end lines up with the strap from the device below it.
    for pmos, nmos in [(SQUARE_P, device["XNS"])] + list(zip(LOGIC_P, LOGIC_N)):
        pmos.place(nmos.x - pmos.half, row_base[1], row_base[1] + row_height[1])
    LIMIT.place(SQUARE_P.x - SQUARE_P.sdx - STRAP_SHIFT + LIMIT.sdx - LIMIT.half, row_base[2],
                row_base[2] + row_height[2])
    starve_p = device["XPSTARVE"]
    INPUT_P.place(starve_p.x + starve_p.sdx + INPUT_P.sdx - INPUT_P.half, row_base[1],
                  row_base[1] + row_height[1])
    HOLD_P.place(INPUT_P.x - INPUT_P.half - LOGIC_GAP - 2 * HOLD_P.half, row_base[1],
                 row_base[1] + row_height[1])
    right = max(d.x + d.half for row in rows for d in row)
    edge = snap(right + WELL_EDGE - 0.1)

    for row in rows:
        for item in row:
            lay.fet(item)

    # TRACKS AND STRAPS
    channels = Channels(lay, CHANNELS, channel_base)
    track_y, track, spans, connect = channels.y, channels.track, channels.spans, channels.connect

    ends = {}
    for r, row in enumerate(rows):
        for item in row:
            for net, x, y0, direction in item.terminals():
                if item.name in DIRECT.get(net, ()):
                    ends.setdefault(net, []).append((x, y0))
                else:
                    connect(r if direction < 0 else r + 1, net, x, y0)
    # A strap that leaves the lower device past its gate contact is moved out, clear of
    # the contact's m1, which runs the whole length of the gate.
    for net, ((xa, ya), (xb, yb)) in ends.items():
        lower = device[DIRECT[net][0]]
        if lower.up:
            xa += STRAP_SHIFT if xa > lower.x else -STRAP_SHIFT
        if abs(xa - xb) > STRAP_SHIFT + 0.001:
            sys.exit(f"the straight strap of {net} misses at x = {xa:.3f} and {xb:.3f}")
        lay.strap(net, xa, ya, yb)

    # TAPS
    tap_left, tap_right = LEFT - 0.4, edge - WELL_EDGE + 0.2
    for k, net, ty in channels.taps:
        lay.tap("p" if net == "vss" else "n", tap_left, tap_right, ty)
        lay.mcon(tap_left, ty)
        lay.via1(tap_left, ty)
        spans.setdefault((k, net, ty), []).extend([tap_left, tap_right])

    # WELL
    lay.rect("nwell", 0, row_base[1] - 0.6, edge, top)

    # COLUMNS
    # (net, x, channels, edge reached). The logic's columns sit between the straps of
    # its devices.
    def between(left_name, right_name):
        a, b = device[left_name], device[right_name]
        return snap((a.x + a.sdx + b.x - b.sdx) / 2)

    columns = [
        ("in", between("XNSTARVE", "XNIN"), (0, 1), None),
        ("front", between("XNIN", "XNS"), (0, 2), None),
        ("enq", 5.5, (1,), "bottom"),
        ("vbn", snap(edge / 2 + 0.3), (1,), "bottom"),
        ("clk_b", between("XPGATES", "XPGATEQ"), (0, 1, 2), None),
        ("clk", between("XPOUT", "XPLATCHEN"), (0, 2), None),
        ("enq_b", between("XPLATCHEN", "XPENQ"), (0, 1, 2), None),
        ("enq", snap(device["XPENQ"].x + device["XPENQ"].sdx + 0.45), (0, 1, 2), None),
        ("vdd", snap(LIMIT_N.x + 0.6), (0, 2, 3), "top"),
        ("vss", snap(LIMIT_N.x + LIMIT_N.half + 0.6), (0, 1, 3), None),
    ]
    pins, extents = {}, []
    for net, x, channels, reach in columns:
        ys = [ty for k in channels for ty in track_y[(k, net)]]
        for k in channels:
            for ty in track_y[(k, net)]:
                spans.setdefault((k, net, ty), []).append(x)
                lay.via2(x, ty)
        y0, y1 = min(ys) - 0.21, max(ys) + 0.21
        if not reach:
            y1 = max(y1, y0 + 1.0)
        elif reach == "bottom":
            y0 = 0.0
        elif reach == "top":
            y1 = top
        if reach:
            pins[net] = ("m3", x - 0.21, y0, x + 0.21, y1)
        lay.rect("m3", x - 0.21, y0, x + 0.21, y1)
        for other, a, b0, b1 in extents:
            if abs(a - x) < 0.72 and y0 < b1 + 0.3 and b0 < y1 + 0.3:
                sys.exit(f"m3 columns of {net} and {other} collide at x = {x:.2f}")
        extents.append((net, x, y0, y1))

    # PINS
    # in comes in on the lowest channel and vbp on the top one, both from the left edge.
    # en and clk end in m3 pads on the right edge.
    top_channel = len(CHANNELS) - 1
    for net, k in (("in", 0), ("vbp", top_channel)):
        ty = track(k, net)
        spans[(k, net, ty)].append(0.2)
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
        if (k, net) in ((0, "in"), (top_channel, "vbp")):
            x0 = 0.0
        if k == 0 and ty + STRAP / 2 > STARVE_N.y + STARVE_N.bottom and x0 < STARVE_N.x + STARVE_N.half \
                and STARVE_N.x - STARVE_N.half < x1:
            sys.exit(f"the track of {net} runs under the NMOS starving device")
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

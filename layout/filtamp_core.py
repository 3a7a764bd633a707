# ---------------------------------------------------------------------------
# filtamp_core.py    Drawn Filtamp core, KLayout script
# ---------------------------------------------------------------------------
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#      klayout -zz -r layout/filtamp_core.py -rd out=build/gds/filtamp_core.gds
import os
import klayout.db as db

# ---------------------------------------------------------------------------
# Device tables
# ---------------------------------------------------------------------------
# MOS rows list (name, left, gate, right, w, l) in drawn order, left and right
# being the source and drain strips. MIM rows list (name, top, bottom, w, l).
# Dummies carry every terminal on the row's body net, which LVS drops as a
# shorted device.
# A "tap" entry puts a well tap inside a row that would otherwise run past
# the 20 um latch-up distance from its end taps.

# The chain is drawn stage by stage, each inverter a PMOS pair over an NMOS
# pair on shared gates. Dummies close both rows.
CHAIN = dict(
    pmos=(0.15, 0.35),     # XPk1, XPk2 and the end dummies
    nmos=(0.3, 0.13),      # XNk1, XNk2 and the end dummies
)

# The launch drivers sit in the middle, the gated launches, headers and
# clamps of the double-range pair outside them, sense side on the left.
LAUNCH = dict(
    body="avdd",
    pmos=[("XMhs1", "vs", "dbl_b", "hs_mid", 0.15, 2.0),
          ("XMhs2", "hs_mid", "dbl_b", "vs_dbl", 0.15, 2.0),
          ("XMgsp2", "launch_sd", "dbl_b", "gate_s", 0.30, 0.13),
          ("XMgsp1", "gate_s", "launch_b", "avdd", 0.30, 0.13),
          ("XMlsp", "avdd", "launch_b", "launch_s", 0.60, 0.13),
          ("XMlnp1", "launch_b", "clk", "avdd", 0.30, 0.13),
          ("XMlnp2", "avdd", "run", "launch_b", 0.30, 0.13),
          ("XMdbp", "dbl_b", "dbl", "avdd", 0.30, 0.13),
          ("XMlrp", "launch_r", "launch_b", "avdd", 0.60, 0.13),
          ("XMgrp1", "avdd", "launch_b", "gate_r", 0.30, 0.13),
          ("XMgrp2", "gate_r", "dbl_b", "launch_rd", 0.30, 0.13),
          ("XMhr2", "vr_dbl", "dbl_b", "hr_mid", 0.15, 2.0),
          ("XMhr1", "hr_mid", "dbl_b", "vr", 0.15, 2.0)],
    nmos=[("XMcs", "vs_dbl", "dbl_b", "vss", 0.30, 0.13),
          ("XMgsn2", "vss", "dbl_b", "launch_sd", 0.15, 0.13),
          ("XMgsn1", "launch_sd", "launch_b", "vss", 0.15, 0.13),
          ("XMlsn", "vss", "launch_b", "launch_s", 0.30, 0.13),
          ("XMlnn1", "launch_b", "clk", "nand_mid", 0.30, 0.13),
          ("XMlnn2", "nand_mid", "run", "vss", 0.30, 0.13),
          ("XMdbn", "dbl_b", "dbl", "vss", 0.30, 0.13),
          ("XMlrn", "launch_r", "launch_b", "vss", 0.30, 0.13),
          ("XMgrn1", "vss", "launch_b", "launch_rd", 0.15, 0.13),
          ("XMgrn2", "launch_rd", "dbl_b", "vss", 0.15, 0.13),
          ("XMcr", "vss", "dbl_b", "vr_dbl", 0.30, 0.13)],
    mims=[],
    left=["vs_dbl", "launch_sd", "vs", "launch_s", "vss", "clk"],
    right=["run", "avdd", "launch_r", "vr", "launch_rd", "vr_dbl"],
    inner=["launch_b", "dbl"],
)

REFGATE = dict(
    body="avdd",
    pmos=[("XMrgp2", "vlow", "vss", "ref_mid", 3.2, 0.25),
          ("XMrgp1", "ref_mid", "vss", "vr", 2.0, 0.25),
          ("XMrgm", "ref_mid", "avdd", "ref_park", 0.15, 2.0),
          ("XMrgq", "ref_park", "vss", "avdd", 0.15, 0.5)],
    nmos=[("XMrgn", "vlow", "avdd", "vr", 0.3, 0.13)],
    mims=[("XCrc", "vr", "vss", 3.8, 3.8)],
    left=["vr", "vlow", "avdd", "vss"],
    right=[],
)

# The mutex sits at the left end in mirror order, s on the left and r on the
# right, so both inputs see the same wiring. The filter, the enable, the
# strobe and the capture flip-flop follow in signal order to keep the clocked
# nets short, since the wiring of every net that switches each cycle is
# drawn from vlow. The enable comes before the strobe and its long NMOS to
# keep launch_b, which swings to avdd, close to the launch drivers.
ARBITER = dict(
    body="vlow",
    pmos=[("XPS2", "vlow", "qr", "qs", 0.3, 0.13),
          ("XPS1", "qs", "s", "vlow", 0.15, 0.13),
          ("XPC1", "vlow", "s", "ckb", 0.3, 0.13),
          ("XPC2", "ckb", "r", "vlow", 0.3, 0.13),
          ("XPR1", "vlow", "r", "qr", 0.15, 0.13),
          ("XPR2", "qr", "qs", "vlow", 0.3, 0.13),
          ("XPF2", "qs", "qr", "wr", 0.3, 0.13),
          ("XPF1", "ws", "qs", "qr", 0.3, 0.13),
          ("XPC3", "vlow", "wr", "pw", 0.15, 0.13),
          ("XPC4", "pw", "ws", "ckb", 0.15, 0.13),
          ("XPE1", "enp", "launch_b", "vlow", 0.3, 0.13),
          ("XPE2", "en", "ck", "enp", 0.3, 0.13),
          ("XPC6", "ckb", "ck", "pk", 0.15, 0.13),
          ("XPC5", "pk", "en", "vlow", 0.15, 0.13),
          ("XPK1", "vlow", "ckb", "ck", 0.3, 0.13),
          ("XPE3", "vlow", "en", "enb", 0.3, 0.13),
          ("XPT1", "wr", "enb", "a", 0.3, 0.13),
          ("XPM1", "b", "a", "vlow", 0.3, 0.13),
          ("XPM2", "vlow", "clrb", "b", 0.3, 0.13),
          ("XPL1", "clrb", "clr", "vlow", 0.3, 0.13),
          ("XPM3", "bf", "b", "vlow", 0.3, 0.13),
          ("XPT2", "bf", "en", "a", 0.3, 0.13),
          ("XPT3", "b", "ckb", "c", 0.3, 0.13),
          ("XPT4", "f", "ck", "c", 0.3, 0.13),
          ("XPS3", "e", "c", "pe", 0.3, 0.13),
          ("XPS4", "pe", "clr", "vlow", 0.3, 0.13),
          ("XPS5", "f", "e", "vlow", 0.3, 0.13),
          ("XPQ1", "lost", "f", "vlow", 0.3, 0.13)],
    nmos=[("XNS2", "vss", "qr", "ms", 0.3, 0.13),
          ("XNS1", "ms", "s", "qs", 0.15, 0.13),
          ("XNC1", "nt", "s", "n1", 0.15, 0.13),
          ("XNC2", "n1", "r", "nm", 0.15, 0.13),
          ("XNC4", "nm", "s", "n2", 0.15, 0.13),
          ("XNC3", "n2", "r", "nt", 0.15, 0.13),
          ("XNR1", "qr", "r", "mr", 0.15, 0.13),
          ("XNR2", "mr", "qs", "vss", 0.3, 0.13),
          ("XNF2", "vss", "qr", "wr", 0.3, 0.13),
          ("XNF1", "ws", "qs", "vss", 0.3, 0.13),
          ("XNC5", "nm", "ws", "nd", 0.15, 0.13),
          ("XNC6", "nd", "wr", "nm", 0.15, 0.13),
          ("XNE1", "en", "launch_b", "vss", 0.3, 0.13),
          ("XNE2", "vss", "ck", "en", 0.3, 0.13),
          ("XNC8", "nd", "ck", "vss", 0.15, 0.13),
          ("XNC7", "vss", "en", "nd", 0.15, 0.13),
          ("XNC9", "ckb", "clrb", "nt", 0.15, 3.0),
          ("XNK1", "vss", "ckb", "ck", 0.3, 0.13),
          ("XNE3", "enb", "en", "vss", 0.3, 0.13),
          ("XNT1", "wr", "en", "a", 0.3, 0.13),
          ("XNM1", "b", "a", "mm", 0.3, 0.13),
          ("XNM2", "mm", "clrb", "vss", 0.3, 0.13),
          ("XNL1", "clrb", "clr", "vss", 0.3, 0.13),
          ("XNM3", "bf", "b", "vss", 0.3, 0.13),
          ("XNT2", "bf", "enb", "a", 0.3, 0.13),
          ("XNT3", "b", "ck", "c", 0.3, 0.13),
          ("XNT4", "f", "ckb", "c", 0.3, 0.13),
          ("XNS3", "e", "c", "vss", 0.3, 0.13),
          ("XNS4", "vss", "clr", "e", 0.3, 0.13),
          ("XNS5", "f", "e", "vss", 0.3, 0.13),
          ("XNQ1", "lost", "f", "vss", 0.3, 0.13)],
    mims=[],
    left=["clr", "vss"],
    right=["lost", "vlow"],
    inner=["s", "r", "launch_b"],
)

PIN_GATES = dict(
    body="avdd",
    pmos=[("XMPT0", "dp", "avdd", "vlow", 0.15, 2.0),
          ("XMPT1", "vlow", "avdd", "dp", 0.15, 2.0),
          ("XMPPEG", "dp", "park_ext_b", "vlow", 0.15, 4.0),
          ("XMPPE", "park_ext_b", "park_ext", "avdd", 0.15, 0.13),
          ("XMPE", "avdd", "sel_ext", "sel_ext_b", 0.15, 0.13),
          ("XMPEP", "avdd", "pd", "ext_park", 0.15, 0.5),
          ("XMPEM", "ext_park", "sel_ext", "ext_mid", 0.15, 2.0),
          ("XMPEG2", "dp", "sel_ext_b", "ext_mid", 3.2, 0.25),
          ("XMPEG1", "ext_mid", "sel_ext_b", "vs", 2.0, 0.25),
          ("XMPC", "chg_b", "chg", "avdd", 0.15, 0.13),
          "tap",
          ("XMPCG", "avdd", "chg_b", "vs", 0.5, 1.0),
          ("XMPIG1", "vs", "sel_int_b", "int_mid", 2.0, 0.25),
          ("XMPIG2", "int_mid", "sel_int_b", "ci", 3.2, 0.25),
          ("XMPIM", "int_mid", "sel_int", "int_park", 0.15, 2.0),
          ("XMPIP", "int_park", "pd", "avdd", 0.15, 0.5),
          ("XMPI", "sel_int_b", "sel_int", "avdd", 0.15, 0.13),
          ("XMPPI", "avdd", "park_int", "park_int_b", 0.15, 0.13),
          ("XMPPIG", "vlow", "park_int_b", "ci", 0.15, 4.0),
          ("XMPT2", "dp", "avdd", "vlow", 0.15, 2.0),
          ("XMPT3", "vlow", "avdd", "dp", 0.15, 2.0)],
    nmos=[("XMNT0", "dp", "vss", "vlow", 0.15, 0.13),
          ("XMNT1", "vlow", "vss", "dp", 0.15, 0.13),
          ("XMNPEG", "dp", "park_ext", "vlow", 0.15, 0.13),
          ("XMNPE", "park_ext_b", "park_ext", "vss", 0.15, 0.13),
          ("XMNE", "vss", "sel_ext", "sel_ext_b", 0.15, 0.13),
          ("XMNEG", "dp", "sel_ext", "vs", 0.3, 0.13),
          ("XMNC", "chg_b", "chg", "vss", 0.15, 0.13),
          ("XMNCG", "avdd", "chg", "vs", 0.15, 0.13),
          ("XMNCL1", "vs", "pd", "vs_cl1", 0.15, 0.13),
          ("XMNCL2", "vs_cl1", "pd", "vs_cl2", 0.15, 0.13),
          ("XMNCL3", "vs_cl2", "pd", "vs_cl3", 0.15, 0.13),
          ("XMNCL4", "vs_cl3", "pd", "vss", 0.15, 0.13),
          ("XMNIG", "vs", "sel_int", "ci", 0.3, 0.13),
          ("XMNI", "sel_int_b", "sel_int", "vss", 0.15, 0.13),
          ("XMNPI", "park_int_b", "park_int", "vss", 0.15, 0.13),
          ("XMNPIG", "vlow", "park_int", "ci", 0.15, 0.13),
          ("XMNT2", "dp", "vss", "vlow", 0.15, 0.13),
          ("XMNT3", "vlow", "vss", "dp", 0.15, 0.13)],
    mims=[],
    left=["dp", "chg", "sel_ext", "park_ext", "pd", "vss"],
    right=["ci", "vs", "sel_int", "park_int", "vlow", "avdd"],
)

# ---------------------------------------------------------------------------
# Rules and layers
# ---------------------------------------------------------------------------

PITCH = 0.45        # track and riser pitch, metal 3 and 4
WIRE = 0.20         # metal 2 to 4 wire width
VIA = 0.19          # via 1 to 4
DEVICE_GAP = 0.25   # active to active within a row
TAP_GAP = 0.70      # tap to device
ROW_MARGIN = 0.90   # device pad to nearest track
CELL_GAP = 2.5      # between blocks

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), metal1=(8, 0), via1=(19, 0),
              metal2=(10, 0), via2=(29, 0), metal3=(30, 0), via3=(49, 0),
              metal4=(50, 0), via4=(66, 0), metal5=(67, 0), topvia1=(125, 0),
              topmetal1=(126, 0), nwell=(31, 0), psd=(14, 0),
              metal3_pin=(30, 2), metal3_text=(30, 25))

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
layer_index = {key: layout.layer(*value) for key, value in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layer_index[layer]).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                         snap(max(x0, x1)), snap(max(y0, y1))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ---------------------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------------------
# PCells are made one at a time and cached per size.

pcells = {}


def kit_cell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        text = {name: f"{value:g}u" for name, value in params.items()}
        pcells[key] = layout.create_cell(kind, "SG13_dev", text)
    return pcells[key]


def boxes(cell, layer):
    found = set()
    for shape in cell.begin_shapes_rec(layer_index[layer]):
        found.add(shape.shape().dbbox().transformed(shape.dtrans()))
    return sorted(found, key=lambda b: (b.left, b.bottom))


def union(items):
    result = db.DBox()
    for item in items:
        result += item
    return result


def mos_geometry(kind, w, l):
    cell = kit_cell(kind, w=w, l=l)
    strips = boxes(cell, "metal1")
    return dict(cell=cell, active=union(boxes(cell, "activ")),
                poly=union(boxes(cell, "poly")),
                left=strips[0].center().x, right=strips[-1].center().x)


# ---------------------------------------------------------------------------
# Block builder
# ---------------------------------------------------------------------------
# A block has four channels of metal 3 tracks: A (NMOS source and drain),
# B (NMOS gates), C (PMOS gates) and D (PMOS source and drain, MIM plates).
# Metal 2 stubs drop from each terminal to its net's track. A net in more
# than one channel is joined by a metal 4 riser; a port by a riser at the
# block's edge that runs out of its top or bottom.

class Terminal:
    def __init__(self, net, x, channel, kind, anchor):
        self.net, self.x, self.channel, self.kind, self.anchor = net, x, channel, kind, anchor


def place_row(entries, kind, width, spread):
    """Place a MOS row with taps at both ends, spread or centred in the width."""
    items = []
    tap = ("ptap1", 0.78) if kind == "nmos" else ("ntap1", 1.0)
    items.append(("tap", None))
    for entry in entries:
        items.append(("tap", None) if entry == "tap" else ("mos", entry))
    items.append(("tap", None))
    sizes = []
    for item_kind, entry in items:
        if item_kind == "tap":
            sizes.append(tap[1])
        else:
            geometry = mos_geometry(kind, entry[4], entry[5])
            sizes.append(geometry["active"].width())
    gaps = [TAP_GAP if "tap" in (items[index][0], items[index + 1][0]) else DEVICE_GAP
            for index in range(len(items) - 1)]
    natural = sum(sizes) + sum(gaps)
    extra = max(0.0, width - natural) / len(gaps) if spread else 0.0
    placed, x = [], 0.0 if spread else max(0.0, width - natural) / 2
    for index, (item_kind, entry) in enumerate(items):
        placed.append((item_kind, entry, snap(x)))
        x += sizes[index] + (gaps[index] + extra if index < len(gaps) else 0)
    return placed, natural


def mim_drawn(w):
    # MIM.f asks for 1.30 um2, which a square under 1.145 um misses
    return max(w, 1.145)


def mim_size(w):
    # metal 5 plate reaches 0.6 past the MIM; top metal 1 straps are 1.64 wide
    return w + 1.2


def mim_pitch(left, right):
    # metal 5 plates 0.3 apart, top metal 1 plates and straps 1.64 apart
    left, right = mim_drawn(left), mim_drawn(right)
    top_right = max(left + 0.06, left / 2 + 0.82)
    top_left = min(-0.06, right / 2 - 0.82)
    return snap(max(mim_size(left) + 0.3, top_right - top_left + 1.7))


def place_mims(entries, width, spread):
    sizes = [w for _, _, _, w, _ in entries]
    pitches = [mim_pitch(a, b) for a, b in zip(sizes, sizes[1:])] + [mim_size(sizes[-1])]
    natural = sum(pitches)
    extra = max(0.0, width - natural) / max(1, len(entries)) if spread else 0.0
    placed, x = [], 0.6 + (0.0 if spread else max(0.0, width - natural) / 2)
    for index, entry in enumerate(entries):
        placed.append((entry, snap(x)))
        x += pitches[index] + extra
    return placed, natural


def pack(intervals):
    """Left-edge track assignment; returns {net: track index}."""
    tracks, assignment = [], {}
    for net, (x0, x1) in sorted(intervals.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(tracks):
            if end + 0.3 <= x0:
                tracks[index] = x1
                assignment[net] = index
                break
        else:
            tracks.append(x1)
            assignment[net] = len(tracks) - 1
    return assignment, len(tracks)


def build_block(name, spec, port_side):
    cell = layout.create_cell(name)
    spread = spec.get("spread", True)
    nmos_natural = place_row(spec["nmos"], "nmos", 0, spread)[1]
    pmos_natural = place_row(spec["pmos"], "pmos", 0, spread)[1]
    mim_natural = place_mims(spec["mims"], 0, spread)[1] if spec["mims"] else 0
    width = max(nmos_natural, pmos_natural, mim_natural)
    nmos_row = place_row(spec["nmos"], "nmos", width, spread)[0]
    pmos_row = place_row(spec["pmos"], "pmos", width, spread)[0]
    mim_row = place_mims(spec["mims"], width, spread)[0] if spec["mims"] else []
    if spec.get("mims_near_nets"):
        # each MIM over the devices of its top net
        moved = []
        for entry, x in mim_row:
            xs = [x0 + 0.5 for kind, e, x0 in nmos_row + pmos_row if kind == "mos" and entry[1] in (e[1], e[3])]
            moved.append((entry, snap(sorted(xs)[len(xs) // 2] - mim_drawn(entry[3]) / 2)))
        mim_row = moved

    # terminals in x
    terminals = []
    for kind, row, sd_channel, gate_channel in (("nmos", nmos_row, "A", "B"),
                                                ("pmos", pmos_row, "D", "C")):
        tap_net = "vss" if kind == "nmos" else spec["body"]
        for item_kind, entry, x in row:
            if item_kind == "tap":
                size = 0.78 if kind == "nmos" else 1.0
                terminals.append(Terminal(tap_net, x + size / 2, sd_channel, "tap", (kind, x)))
                continue
            geometry = mos_geometry(kind, entry[4], entry[5])
            offset = x - geometry["active"].left
            gate_x = geometry["poly"].center().x + offset
            terminals.append(Terminal(entry[1], geometry["left"] + offset, sd_channel, "sd", (kind, entry, x)))
            terminals.append(Terminal(entry[3], geometry["right"] + offset, sd_channel, "sd", (kind, entry, x)))
            terminals.append(Terminal(entry[2], gate_x, gate_channel, "gate", (kind, entry, x)))
    for entry, x in mim_row:
        size = mim_drawn(entry[3])
        terminals.append(Terminal(entry[2], x - 0.45, "D", "bottom", (entry, x)))
        terminals.append(Terminal(entry[1], snap(x + size / 2), "D", "top", (entry, x)))

    # risers: ports at the edges, other nets near their terminals
    left_edge = -0.5 - PITCH / 2
    right_edge = width + 0.5 + PITCH / 2
    riser_x = {}
    for index, net in enumerate(spec["left"]):
        riser_x[net] = snap(left_edge - (len(spec["left"]) - 1 - index) * PITCH)
    for index, net in enumerate(spec["right"]):
        riser_x[net] = snap(right_edge + (len(spec["right"]) - 1 - index) * PITCH)
    ports = set(spec["left"]) | set(spec["right"]) | set(spec.get("inner", []))
    channels_of = {}
    for terminal in terminals:
        channels_of.setdefault(terminal.net, set()).add(terminal.channel)
    blocked = [t.x for t in terminals if t.kind in ("bottom", "top")] + list(riser_x.values())
    blocked = [snap(x) for x in blocked]
    inner = spec.get("inner", [])
    between = spec.get("between", ("", "", []))
    for net in inner + between[2] + sorted(channels_of):
        if net in riser_x or (net not in inner and len(channels_of[net]) < 2):
            continue
        if net in between[2]:
            share = (between[2].index(net) + 1) / (len(between[2]) + 1)
            target = snap(riser_x[between[0]] + share * (riser_x[between[1]] - riser_x[between[0]]))
            if all(abs(target - other) >= PITCH for other in blocked):
                riser_x[net] = target
                blocked.append(target)
                continue
        xs = sorted(t.x for t in terminals if t.net == net)
        target = snap(xs[len(xs) // 2])
        for step in range(400):
            candidate = snap(target + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            if all(abs(candidate - other) >= PITCH for other in blocked):
                break
        riser_x[net] = candidate
        blocked.append(candidate)

    # tracks
    tracks = {}
    track_count = {}
    for channel in "ABCD":
        intervals = {}
        for terminal in terminals:
            if terminal.channel != channel:
                continue
            x0, x1 = intervals.get(terminal.net, (terminal.x, terminal.x))
            intervals[terminal.net] = (min(x0, terminal.x), max(x1, terminal.x))
        for net, (x0, x1) in list(intervals.items()):
            if net in riser_x:
                x0, x1 = min(x0, riser_x[net]), max(x1, riser_x[net])
            x0, x1 = x0 - 0.145, x1 + 0.145
            if x1 - x0 < 0.8:
                middle = (x0 + x1) / 2
                x0, x1 = middle - 0.4, middle + 0.4
            intervals[net] = (x0, x1)
        assignment, count = pack(intervals)
        track_count[channel] = count
        for net, index in assignment.items():
            tracks[(channel, net)] = (index, intervals[net])

    # rows and channels in y
    def row_height(row, kind):
        return max(mos_geometry(kind, e[4], e[5])["active"].height() for k, e, x in row if k == "mos")

    base = {}
    base["A"] = 0.6
    nmos_y = base["A"] + (track_count["A"] - 1) * PITCH + ROW_MARGIN + 0.45
    base["B"] = nmos_y + row_height(nmos_row, "nmos") + 0.62 + ROW_MARGIN
    base["C"] = base["B"] + track_count["B"] * PITCH + 0.3
    pmos_y = base["C"] + (track_count["C"] - 1) * PITCH + ROW_MARGIN + 0.62
    base["D"] = pmos_y + row_height(pmos_row, "pmos") + 0.45 + ROW_MARGIN
    mim_y = base["D"] + (track_count["D"] - 1) * PITCH + 0.3 + 1.94
    top = mim_y + max([e[3] for e, x in mim_row] + [0]) + 0.6 + 0.6

    def track_y(channel, net):
        return base[channel] + tracks[(channel, net)][0] * PITCH

    for (channel, net), (index, (x0, x1)) in tracks.items():
        y = track_y(channel, net)
        box(cell, "metal3", x0, y - WIRE / 2, x1, y + WIRE / 2)

    # devices
    for kind, row, row_y in (("nmos", nmos_row, nmos_y), ("pmos", pmos_row, pmos_y)):
        for item_kind, entry, x in row:
            if item_kind == "tap":
                size = 0.78 if kind == "nmos" else 1.0
                tap = kit_cell("ptap1" if kind == "nmos" else "ntap1", w=size, l=size)
                cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(x, row_y)))
                continue
            geometry = mos_geometry(kind, entry[4], entry[5])
            dx = x - geometry["active"].left
            dy = row_y - geometry["active"].bottom
            cell.insert(db.DCellInstArray(geometry["cell"].cell_index(), db.DTrans(dx, dy)))
            active = geometry["active"].moved(dx, dy)
            gate = geometry["poly"].moved(dx, dy)
            sd_up = kind == "pmos"

            # source and drain pads
            for strip_x in (geometry["left"] + dx, geometry["right"] + dx):
                if sd_up:
                    box(cell, "metal1", strip_x - 0.13, active.top - 0.05, strip_x + 0.13, active.top + 0.45)
                    square(cell, "via1", strip_x, active.top + 0.305, VIA)
                else:
                    box(cell, "metal1", strip_x - 0.13, active.bottom - 0.45, strip_x + 0.13, active.bottom + 0.05)
                    square(cell, "via1", strip_x, active.bottom - 0.305, VIA)

            # gate contact
            half = max(0.15, gate.width() / 2)
            gx = gate.center().x
            edge, sign = (active.top, 1) if not sd_up else (active.bottom, -1)
            box(cell, "poly", gate.left, edge, gate.right, edge + sign * 0.48)
            box(cell, "poly", gx - half, edge + sign * 0.18, gx + half, edge + sign * 0.48)
            square(cell, "cont", gx, edge + sign * 0.33, 0.16)
            box(cell, "metal1", gx - 0.13, edge + sign * 0.20, gx + 0.13, edge + sign * 0.62)
            square(cell, "via1", gx, edge + sign * 0.465, VIA)

        if kind == "pmos":
            height = row_height(row, "pmos")
            box(cell, "nwell", -0.31 - 0.24, row_y - 0.31 - 0.62, width + 0.55, row_y + height + 0.31)
            # one select box for each run of devices between taps
            runs, run = [], []
            for item_kind, entry, x in row:
                if item_kind == "tap":
                    if run:
                        runs.append(run)
                    run = []
                else:
                    run.append((x, x + mos_geometry(kind, entry[4], entry[5])["active"].width()))
            for run in runs:
                box(cell, "psd", run[0][0] - 0.3, row_y - 0.3, run[-1][1] + 0.3, row_y + height + 0.3)

    # stubs from terminals to tracks
    for terminal in terminals:
        y = track_y(terminal.channel, terminal.net)
        x = terminal.x
        if terminal.kind == "tap":
            kind, tap_x = terminal.anchor
            row_y = nmos_y if kind == "nmos" else pmos_y
            size = 0.78 if kind == "nmos" else 1.0
            via_y = row_y + size / 2
            square(cell, "via1", x, via_y, VIA)
        elif terminal.kind in ("sd", "gate"):
            kind, entry, dev_x = terminal.anchor
            geometry = mos_geometry(kind, entry[4], entry[5])
            row_y = nmos_y if kind == "nmos" else pmos_y
            active_top = row_y + geometry["active"].height()
            if terminal.kind == "sd":
                via_y = active_top + 0.305 if kind == "pmos" else row_y - 0.305
            else:
                via_y = row_y - 0.465 if kind == "pmos" else active_top + 0.465
        else:
            entry, mim_x = terminal.anchor
            size = mim_drawn(entry[3])
            if terminal.kind == "bottom":
                box(cell, "metal5", x - 0.15, y - 0.145, x + 0.15, mim_y - 0.3)
            else:
                box(cell, "topmetal1", x - 0.82, mim_y - 1.94, x + 0.82, mim_y + size + 0.06)
                box(cell, "metal5", x - 0.31, mim_y - 1.52, x + 0.31, mim_y - 0.90)
                square(cell, "topvia1", x, mim_y - 1.21, 0.42)
                box(cell, "metal5", x - 0.15, y - 0.145, x + 0.15, mim_y - 1.2)
            square(cell, "via4", x, y, VIA)
            box(cell, "metal4", x - WIRE / 2, y - 0.375, x + WIRE / 2, y + 0.375)
            square(cell, "via3", x, y, VIA)
            continue
        box(cell, "metal2", x - WIRE / 2, min(y, via_y) - 0.145, x + WIRE / 2, max(y, via_y) + 0.145)
        square(cell, "via2", x, y, VIA)

    # MIMs
    for entry, x in mim_row:
        mim = kit_cell("cmim", w=mim_drawn(entry[3]), l=mim_drawn(entry[4]))
        cell.insert(db.DCellInstArray(mim.cell_index(), db.DTrans(x, mim_y)))

    # risers and ports
    port_ends = {}
    for net, x in riser_x.items():
        ys = [track_y(channel, net) for channel in "ABCD" if (channel, net) in tracks]
        if not ys:
            raise SystemExit(f"{name}: net {net} has no terminal")
        y0, y1 = min(ys), max(ys)
        if net in ports:
            if port_side == "top":
                y1 = top
            else:
                y0 = 0.0
            port_ends[net] = (x, top if port_side == "top" else 0.0)
        box(cell, "metal4", x - WIRE / 2, y0 - (0.145 if y0 != 0.0 else 0),
            x + WIRE / 2, y1 + (0.145 if y1 != top else 0))
        for y in ys:
            square(cell, "via3", x, y, VIA)

    bounds = (min(riser_x.values(), default=0) - 0.5, 0.0,
              max(list(riser_x.values()) + [width]) + 0.5, top)
    return cell, port_ends, bounds


# ---------------------------------------------------------------------------
# Delay chain
# ---------------------------------------------------------------------------
# Rows from the bottom: vss rail, NMOS, gate bars, PMOS, vsup rail. Stage
# outputs run on metal 2 to the next stage's gate bar, and every port leaves
# on metal 4 at the top.

STACK_PAD = 0.75    # intermediate via pads, 0.2 wide, for the minimum area


def stack(cell, x, y, low, high, horizontal=False):
    """Vias from metal `low` to metal `high` at one point, with pads between."""
    for level in range(low, high):
        square(cell, f"via{level}", x, y, VIA)
        if level > low:
            if horizontal:
                box(cell, f"metal{level}", x - STACK_PAD / 2, y - WIRE / 2, x + STACK_PAD / 2, y + WIRE / 2)
            else:
                box(cell, f"metal{level}", x - WIRE / 2, y - STACK_PAD / 2, x + WIRE / 2, y + STACK_PAD / 2)


def place_mos(cell, kind, size, x, y):
    geometry = mos_geometry(kind, *size)
    dx, dy = x - geometry["active"].left, y - geometry["active"].bottom
    cell.insert(db.DCellInstArray(geometry["cell"].cell_index(), db.DTrans(dx, dy)))
    return dict(left=geometry["left"] + dx, right=geometry["right"] + dx,
                gate=geometry["poly"].center().x + dx, width=geometry["active"].width(),
                height=geometry["active"].height(), length=geometry["poly"].width())


def build_chain(name):
    cell = layout.create_cell(name)
    pmos, nmos = mos_geometry("pmos", *CHAIN["pmos"]), mos_geometry("nmos", *CHAIN["nmos"])
    p_width, p_height = pmos["active"].width(), pmos["active"].height()
    n_height = nmos["active"].height()
    p_gate = pmos["poly"].center().x - pmos["active"].left
    n_gate = nmos["poly"].center().x - nmos["active"].left

    # rows in y
    n_y = 0.0
    bar_y = n_y + n_height + 0.33
    p_y = max(bar_y + 0.15 + 0.19, n_y + n_height + 0.62)
    vsup_y = p_y + p_height + 0.18 + 0.15 + 0.05
    vss_y = n_y - 0.6
    top = vsup_y + 1.2
    bottom = vss_y - 0.9

    stage_pitch = 2 * (p_width + 0.25)
    origin = 2.6
    stages = [origin + k * stage_pitch for k in range(4)]
    dummy_right = stages[3] + stage_pitch
    nodes = ["in", "n1", "n2", "n3", "out"]
    port_x = {}

    # rails
    left_end = origin - 3.0
    right_end = dummy_right + p_width + 4 * PITCH + 1.6
    box(cell, "metal1", left_end, vss_y - 0.15, right_end, vss_y + 0.15)
    box(cell, "metal1", left_end, vsup_y - 0.15, right_end, vsup_y + 0.15)
    for tap_x in (left_end, right_end - 1.0):
        tap = kit_cell("ptap1", w=0.78, l=0.78)
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(tap_x + 0.11, vss_y - 0.39)))
        box(cell, "metal1", tap_x + 0.25, vss_y - 0.25, tap_x + 0.75, vss_y + 0.25)
        tap = kit_cell("ntap1", w=1.0, l=1.0)
        cell.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(tap_x, vsup_y - 0.5)))
    box(cell, "nwell", left_end - 0.31, p_y - 0.31, right_end + 0.31, vsup_y + 0.5 + 0.31)

    # end dummies, gates and both strips on their own rail
    for x in (stages[0] - 1.34, dummy_right):
        for kind, size, row_y, rail_y, height in (("pmos", CHAIN["pmos"], p_y, vsup_y, p_height),
                                                  ("nmos", CHAIN["nmos"], n_y, vss_y, n_height)):
            offset = 0.0 if kind == "pmos" else p_gate - n_gate
            device = place_mos(cell, kind, size, x + offset, row_y)
            for strip in (device["left"], device["right"]):
                box(cell, "metal1", strip - 0.08, row_y + height / 2, strip + 0.08, rail_y)
            half = max(0.15, device["length"] / 2)
            edge = row_y + height if kind == "pmos" else row_y
            box(cell, "poly", device["gate"] - device["length"] / 2, edge, device["gate"] + device["length"] / 2, rail_y)
            box(cell, "poly", device["gate"] - half, rail_y - 0.15, device["gate"] + half, rail_y + 0.15)
            square(cell, "cont", device["gate"], rail_y, 0.16)

    for k, x in enumerate(stages):

        # inverter: outer pair on the rails, inner pair on the output
        p2 = place_mos(cell, "pmos", CHAIN["pmos"], x, p_y)
        p1 = place_mos(cell, "pmos", CHAIN["pmos"], x + p_width + 0.25, p_y)
        n2 = place_mos(cell, "nmos", CHAIN["nmos"], x + p_gate - n_gate, n_y)
        n1 = place_mos(cell, "nmos", CHAIN["nmos"], x + p_width + 0.25 + p_gate - n_gate, n_y)
        box(cell, "metal1", p2["left"] - 0.08, p_y + p_height / 2, p2["left"] + 0.08, vsup_y)
        box(cell, "metal1", n2["left"] - 0.08, vss_y, n2["left"] + 0.08, n_y + n_height / 2)
        box(cell, "metal1", p2["right"] - 0.08, p_y + 0.02, p1["left"] + 0.08, p_y + p_height - 0.02)
        box(cell, "metal1", n2["right"] - 0.08, n_y, n1["left"] + 0.08, n_y + n_height)

        # shared gates and the input bar
        for p_dev, n_dev in ((p2, n2), (p1, n1)):
            gate = p_dev["gate"]
            box(cell, "poly", gate - n_dev["length"] / 2, n_y + n_height, gate + n_dev["length"] / 2, bar_y)
            box(cell, "poly", gate - p_dev["length"] / 2, bar_y, gate + p_dev["length"] / 2, p_y)
            box(cell, "poly", gate - 0.15, bar_y - 0.15, gate + 0.15, bar_y + 0.15)
            square(cell, "cont", gate, bar_y, 0.16)
        bar_left = p2["gate"] - 0.13 if k else x - 0.55
        box(cell, "metal1", bar_left, bar_y - 0.15, p1["gate"] + 0.13, bar_y + 0.15)
        if k == 0:
            stack(cell, x - 0.4, bar_y, 1, 4)
            port_x["in"] = (x - 0.4, bar_y)

        # output on metal 2, across to the next gate bar
        for strip, row_y, height in ((n1["right"], n_y, n_height), (p1["right"], p_y, p_height)):
            box(cell, "metal1", strip - 0.16, row_y, strip + 0.16, row_y + height)
            square(cell, "via1", strip, row_y + height / 2, VIA)
        box(cell, "metal2", n1["right"] - 0.1, n_y + n_height / 2 - 0.145, p1["right"] + 0.1, p_y + p_height / 2 + 0.145)
        if k < 3:
            next_gate = stages[k + 1] + p_gate
            box(cell, "metal2", n1["right"] - 0.1, bar_y - 0.1, next_gate + 0.145, bar_y + 0.1)
            square(cell, "via1", next_gate, bar_y, VIA)
        else:
            stack(cell, p1["right"], p_y + p_height / 2, 2, 4)
            port_x["out"] = (p1["right"], p_y + p_height / 2)

    # ports on metal 4 out of the top
    right = dummy_right + p_width + 2 * PITCH
    for index, (net, rail_y) in enumerate((("vsup", vsup_y), ("vss", vss_y))):
        port_x[net] = (right + index * PITCH, rail_y)
        stack(cell, port_x[net][0], rail_y, 1, 4)
    port_ends = {}
    for net, (x, y) in port_x.items():
        box(cell, "metal4", x - WIRE / 2, y - 0.145, x + WIRE / 2, top)
        port_ends[net] = (snap(x), top)
    return cell, port_ends, (left_end - 0.5, bottom, right_end + 0.5, top)


# ---------------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------------
# Row 1 holds the double-range sense chain, the sense chain, the launch
# drivers, and both reference chains mirrored about them. Row 2 holds the pin gates, the arbiter over the
# launch drivers and the reference gate. The top channel between them
# carries one metal 3 track per net. Row 2 ports cross it on metal 2, so they
# never meet the metal 4 risers of row 1.

PORTS = "avdd vlow vss dp ci clk run chg sel_ext sel_int park_ext park_int pd dbl clr lost".split()
PAIRS = [("out_s", "out_r"), ("launch_s", "launch_r"), ("vs", "vr")]

top = layout.create_cell("filtamp_core")
chain, chain_ports, chain_box = build_chain("delay_chain")
arbiter, arbiter_ports, arbiter_box = build_block("arbiter", ARBITER, "bottom")
launch, launch_ports, launch_box = build_block("launch", LAUNCH, "top")
pins, pin_ports, pin_box = build_block("pin_gates", PIN_GATES, "bottom")
refgate, refgate_ports, refgate_box = build_block("ref_gate", REFGATE, "bottom")

sense_nets = {"in": "launch_s", "out": "out_s", "vsup": "vs", "vss": "vss"}
reference_nets = {"in": "launch_r", "out": "out_r", "vsup": "vr", "vss": "vss"}
sense_dbl_nets = {"in": "launch_sd", "out": "out_sd", "vsup": "vs_dbl", "vss": "vss"}
reference_dbl_nets = {"in": "launch_rd", "out": "out_rd", "vsup": "vr_dbl", "vss": "vss"}
arbiter_nets = {"s": "out_s", "r": "out_r"}

row1_ends, row2_ends = [], []


def place(cell_obj, ports, bounds, x, y, mirror, rename, ends):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell_obj.cell_index(), trans))
    for net, (px, py) in ports.items():
        point = trans * db.DPoint(px, py)
        ends.append((rename.get(net, net), snap(point.x), snap(point.y)))
    left = (trans * db.DPoint(bounds[0], 0)).x
    right = (trans * db.DPoint(bounds[2], 0)).x
    return min(left, right), max(left, right)


# row 1 tops are aligned, so every port riser ends at the channel
row1_top = max(chain_box[3], launch_box[3])
chain_y = row1_top - chain_box[3]
sense_dbl_x = -chain_box[0]
sense_dbl_span = place(chain, chain_ports, chain_box, sense_dbl_x, chain_y, False, sense_dbl_nets, row1_ends)
sense_x = sense_dbl_span[1] + CELL_GAP - chain_box[0]
sense_span = place(chain, chain_ports, chain_box, sense_x, chain_y, False, sense_nets, row1_ends)
launch_x = sense_span[1] + CELL_GAP - launch_box[0]
launch_span = place(launch, launch_ports, launch_box, launch_x, row1_top - launch_box[3], False, {}, row1_ends)
middle = (launch_span[0] + launch_span[1]) / 2
ref_x = launch_span[1] + CELL_GAP + chain_box[2]
ref_span = place(chain, chain_ports, chain_box, ref_x, chain_y, True, reference_nets, row1_ends)
ref_dbl_x = ref_span[1] + CELL_GAP + chain_box[2]
place(chain, chain_ports, chain_box, ref_dbl_x, chain_y, True, reference_dbl_nets, row1_ends)

# top channel
channel_base = row1_top + 0.8
all_ends = {}
for net, x, y in row1_ends:
    all_ends.setdefault(net, []).append(x)

# row 2 x placement must be known before packing
arbiter_x = middle - (arbiter_ports["s"][0] + arbiter_ports["r"][0]) / 2
pin_x = arbiter_x + arbiter_box[0] - CELL_GAP - pin_box[2]
refgate_x = arbiter_x + arbiter_box[2] + CELL_GAP - refgate_box[0]
row2_plan = [(arbiter, arbiter_ports, arbiter_box, arbiter_x), (pins, pin_ports, pin_box, pin_x),
             (refgate, refgate_ports, refgate_box, refgate_x)]
for cell_obj, ports, bounds, x in row2_plan:
    rename = arbiter_nets if cell_obj is arbiter else {}
    for net, (px, py) in ports.items():
        all_ends.setdefault(rename.get(net, net), []).append(snap(px + snap(x)))

# The double-range chains' outputs go nowhere
singles = {net for net, xs in all_ends.items() if len(xs) == 1 and net not in PORTS}
intervals = {}
for net, xs in all_ends.items():
    if net in singles:
        continue
    x0, x1 = min(xs) - 0.145, max(xs) + 0.145
    if net in PORTS and x1 - x0 < 4.0:
        x1 = x0 + 4.0
    intervals[net] = (x0, x1)
# Each pair shares one track, with an empty track between pairs to keep the
# launch and the chain outputs apart.
track_of = {}
for index, (first, second) in enumerate(PAIRS):
    track_of[first] = track_of[second] = 2 * index
rest = {net: span for net, span in intervals.items() if net not in track_of}
assignment, count = pack(rest)
for net, index in assignment.items():
    track_of[net] = 2 * len(PAIRS) + index
track_total = 2 * len(PAIRS) + count
conversion_y = channel_base + track_total * PITCH + 0.5
row2_y = conversion_y + 0.8

for net, (x0, x1) in intervals.items():
    y = channel_base + track_of[net] * PITCH
    box(top, "metal3", x0, y - WIRE / 2, x1, y + WIRE / 2)
    if net in PORTS:
        box(top, "metal3_pin", x1 - 1.0, y - WIRE / 2, x1, y + WIRE / 2)
        for layer in ("metal3_pin", "metal3_text"):
            top.shapes(layer_index[layer]).insert(db.DText(net, db.DTrans(db.DVector(snap(x1 - 0.5), snap(y)))))

for net, x, y_end in row1_ends:
    if net in singles:
        continue
    y = channel_base + track_of[net] * PITCH
    box(top, "metal4", x - WIRE / 2, y_end, x + WIRE / 2, y + 0.145)
    square(top, "via3", x, y, VIA)

for cell_obj, ports, bounds, x in row2_plan:
    place(cell_obj, ports, bounds, x, row2_y, False, arbiter_nets if cell_obj is arbiter else {}, row2_ends)
for net, x, y_end in row2_ends:
    y = channel_base + track_of[net] * PITCH
    box(top, "metal4", x - WIRE / 2, conversion_y - 0.145, x + WIRE / 2, y_end)
    square(top, "via3", x, conversion_y, VIA)
    box(top, "metal3", x - WIRE / 2, conversion_y - 0.375, x + WIRE / 2, conversion_y + 0.375)
    square(top, "via2", x, conversion_y, VIA)
    box(top, "metal2", x - WIRE / 2, y - 0.145, x + WIRE / 2, conversion_y + 0.145)
    square(top, "via2", x, y, VIA)

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

target = globals().get("out", "build/gds/filtamp_core.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
top.flatten(True)
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(target, options)
bbox = top.dbbox()
print(f"filtamp_core {bbox.width():.2f} x {bbox.height():.2f} um = {bbox.width() * bbox.height():.0f} um2")

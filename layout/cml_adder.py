"""Weighted adder layout."""

import os
import pathlib
import sys

import klayout.db as db

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "src"))

import draw  # noqa: E402
from draw import centre_y, hwire, rect, snap, via, vwire  # noqa: E402
from fujphasesizer.equations import SizingError, read_sizing  # noqa: E402

BITS = 3
WIRE = 0.3
TRACK_PITCH = 0.6
RING_GAP = 0.5
ISOLATION_MARGIN = 0.6
ISOLBOX_RING = 1.05
LOAD_PITCH = 3.0

# Gap between the VDD and vcas well rings, NW.b1 plus both well margins
WELL_SPACE = 2.3

# Metal5 bottom plate beyond the MIM on every side
MIM_PLATE_MARGIN = 0.6

# Common-centroid column order, a bit number or None for a dummy column
COLUMNS = [None, 2, 1, 2, 0, 2, 1, 2, None]
PAIR_GAP = 0.8
PAIR_INNER_GAP = 0.6
COLUMN_MARGIN = 0.4

# Clock and output tracks over the pairs, each pair of nets between VSS shields
SIGNAL_TRACKS = ["shield0", "clk1_p", "clk1_n", "shield1", "clk2_p", "clk2_n", "shield2", "out_n", "out_p", "shield3"]
STEER_TRACKS = [f"steer{side}_{bit}" for bit in range(BITS) for side in (1, 2)]


def device_width(record):
    """Active width of a kit MOS PCell."""
    return snap(record["ng"] * (record["l_um"] + 0.38) + 0.3)


def finger(record):
    """Finger width of a MOS record."""
    return snap(record["w_um"] / record["ng"])


def strap_height():
    """Gate extension and poly strap beyond the active."""
    return draw.GATE_EXTENSION + draw.STRAP_POLY


def column_geometry(adder):
    """Horizontal positions inside one unit column."""
    pair_width = device_width(adder["pair"])
    cascode_width = device_width(adder["cascode"])
    tail_width = device_width(adder["tail"])

    # Clock pairs in the order m1p m2p m2n m1n
    pairs = []
    x = COLUMN_MARGIN
    for gap in (PAIR_GAP, PAIR_INNER_GAP, PAIR_GAP, 0.0):
        pairs.append(snap(x))
        x += pair_width + gap
    pitch = snap(x + COLUMN_MARGIN)
    centre = snap(pitch / 2)
    return {
        "pitch": pitch,
        "centre": centre,
        "pairs": pairs,
        "out_n": snap(pairs[0] + pair_width + PAIR_GAP / 2),
        "out_p": snap(pairs[2] + pair_width + PAIR_GAP / 2),
        "cascodes": [snap(centre - 1.0 - cascode_width), snap(centre + 1.0)],
        "cascode_width": cascode_width,
        "source1": snap(centre - 0.4),
        "source2": snap(centre + 0.4),
        "tail": snap(centre - tail_width / 2),
    }


def core_rows(adder):
    """Row and track heights of the adder core above its ring."""
    ring = draw.TAP_WIDTH
    strap = strap_height()
    rows = {"tail": snap(ring + 0.56)}
    tail_top = rows["tail"] + finger(adder["tail"])
    tracks = {"vtail": snap(tail_top + draw.GATE_EXTENSION + draw.STRAP_POLY / 2)}
    rows["cascode"] = snap(tail_top + strap + 1.26)

    # Steer tracks between the cascodes and the pairs
    first = rows["cascode"] + finger(adder["cascode"]) + strap + 0.5
    for index, name in enumerate(STEER_TRACKS):
        tracks[name] = snap(first + index * TRACK_PITCH)
    rows["pair"] = snap(first + (len(STEER_TRACKS) - 1) * TRACK_PITCH + 1.57)

    # Clock and output tracks above the pairs, inside the ring
    first = rows["pair"] + finger(adder["pair"]) + strap + 0.5
    for index, name in enumerate(SIGNAL_TRACKS):
        tracks[name] = snap(first + index * TRACK_PITCH)
    rows["height"] = snap(first + len(SIGNAL_TRACKS) * TRACK_PITCH + ring)
    return rows, tracks


def to_track(cell, bottom, x, y, track):
    """Run a Metal2 riser from a strap at y up to a Metal3 track."""
    if bottom == "Metal1":
        via(cell, "Metal1", "Metal2", x, y, bottom_pad=False)
    vwire(cell, "Metal2", x, y - 0.145, track + 0.15, WIRE)
    via(cell, "Metal2", "Metal3", x, track, bottom_pad=False, top_pad=False)


def draw_column(cell, x0, rows, adder, geometry, bit, tracks, mirrored=False):
    """Draw one unit slice, or a dummy column when bit is None."""
    tail, cascode, pair = adder["tail"], adder["cascode"], adder["pair"]
    dummy = bit is None

    # Place the tail, the steering cascodes and the clock pairs
    mtail = draw.mos(cell, "nmos", x0 + geometry["tail"], rows["tail"], tail["w_um"], tail["l_um"], tail["ng"], dummy=dummy)
    cascodes = [
        draw.mos(cell, "nmos", x0 + x, rows["cascode"], cascode["w_um"], cascode["l_um"], cascode["ng"], dummy=dummy)
        for x in geometry["cascodes"]
    ]
    drops = [0.0] * 4 if dummy else [0.46, 0.0, 0.0, 0.46]
    pairs = [
        draw.mos(cell, "nmos", x0 + x, rows["pair"], pair["w_um"], pair["l_um"], pair["ng"], dummy=dummy, source_drop=drop)
        for x, drop in zip(geometry["pairs"], drops)
    ]
    if dummy:
        return [mtail] + cascodes + pairs

    # Tail drain up to the cascode sources
    source_y = centre_y(cascodes[0].source)
    taps = [x0 + geometry["cascodes"][0] - 0.4, x0 + geometry["cascodes"][1] + geometry["cascode_width"] + 0.4]
    hwire(cell, "Metal1", taps[0] - 0.145, taps[1] + 0.145, source_y, draw.STRAP_METAL)
    for x in taps:
        vwire(cell, "Metal2", x, centre_y(mtail.drain) - 0.145, source_y + 0.15, WIRE)
        via(cell, "Metal1", "Metal2", x, source_y, bottom_pad=False, top_pad=False)

    # Tail gate up to the vtail track
    via(cell, "Metal1", "Metal3", x0 + geometry["centre"], centre_y(mtail.gate), bottom_pad=False)
    hwire(cell, "Metal3", x0 - 0.01, x0 + geometry["pitch"] + 0.01, tracks["vtail"], WIRE)

    # Cascode drains up to the pair sources, source1 below source2
    source1_y, source2_y = centre_y(pairs[0].source), centre_y(pairs[1].source)
    hwire(cell, "Metal1", pairs[0].source[0], pairs[3].source[2], source1_y, draw.STRAP_METAL)
    hwire(cell, "Metal1", pairs[1].source[0], pairs[2].source[2], source2_y, draw.STRAP_METAL)
    for device, x, y in ((cascodes[0], x0 + geometry["source1"], source1_y), (cascodes[1], x0 + geometry["source2"], source2_y)):
        rect(cell, "Metal2", min(device.drain[0], x - WIRE / 2), device.drain[1], max(device.drain[2], x + WIRE / 2), device.drain[3])
        vwire(cell, "Metal2", x, centre_y(device.drain), y + 0.15, WIRE)
        via(cell, "Metal1", "Metal2", x, y, bottom_pad=False, top_pad=False)

    # Cascode gates to the steer tracks, steer2 first in a mirrored column
    sides = (2, 1) if mirrored else (1, 2)
    for device, side in zip(cascodes, sides):
        to_track(cell, "Metal1", device.centre, centre_y(device.gate), tracks[f"steer{side}_{bit}"])

    # Pair drains to the output tracks, mirrored about the column centre
    for left, right, name in ((pairs[0], pairs[1], "out_n"), (pairs[2], pairs[3], "out_p")):
        rect(cell, "Metal2", left.drain[0], left.drain[1], right.drain[2], left.drain[3])
        to_track(cell, "Metal2", x0 + geometry[name], centre_y(left.drain) + 0.145, tracks[name])

    # Pair gates to the clock tracks
    outer, inner = sides
    for device, name in zip(pairs, (f"clk{outer}_p", f"clk{inner}_p", f"clk{inner}_n", f"clk{outer}_n")):
        to_track(cell, "Metal1", device.centre, centre_y(device.gate), tracks[name])

        # Run each clk1 riser on to the clk2 track height, so that both clocks carry the same riser length
        if name.startswith("clk1"):
            partner = name.replace("clk1", "clk2")
            vwire(cell, "Metal2", device.centre, tracks[name], tracks[partner] + 0.15, WIRE)
    return [mtail] + cascodes + pairs


def draw_core(cell, x0, y0, adder):
    """Draw the seven unit slices and two dummy columns in one p+ ring."""
    geometry = column_geometry(adder)
    rows, tracks = core_rows(adder)
    rows = {key: snap(y0 + value) for key, value in rows.items()}
    tracks = {key: snap(y0 + value) for key, value in tracks.items()}
    ring = draw.TAP_WIDTH
    left = snap(x0 + ring + RING_GAP)
    right = snap(left + len(COLUMNS) * geometry["pitch"] + RING_GAP)
    outline = (x0, y0, right + ring, rows["height"])

    # Guard ring and columns
    # Mirror the clk1 and clk2 roles right of the centre, so that bits 1 and 2 put the long outer
    # source bar on each clock in half of their slices.
    draw.p_ring(cell, *outline)
    columns = [
        draw_column(cell, left + index * geometry["pitch"], rows, adder, geometry, bit, tracks,
                    mirrored=index > len(COLUMNS) // 2)
        for index, bit in enumerate(COLUMNS)
    ]

    # Shield tracks tied to the ring at both ends
    for name in SIGNAL_TRACKS:
        if name.startswith("shield"):
            hwire(cell, "Metal3", x0, right + ring, tracks[name], WIRE)
            for x in (x0 + ring / 2, right + ring / 2):
                via(cell, "Metal1", "Metal3", x, tracks[name], bottom_pad=False, top_pad=False)

    # Tail sources to the ring
    # Stack Metal1 to Metal4 over the tail source sheet and the ring, because the seven tails
    # return about 1 mA and their sources must stay within 1.5 mV of the VSS port.
    bus = (x0, y0, right + ring, columns[0][0].source[3])
    rect(cell, "Metal1", x0 + ring, y0 + ring, right, bus[3])
    draw.via_array(cell, "Metal1", "Metal4", *bus)

    # Dummy cascodes and pairs to the ring
    for devices, side in ((columns[0], x0 + ring), (columns[-1], right)):
        for group in (devices[1:3], devices[3:]):
            low = min([side] + [device.source[0] for device in group])
            high = max([side] + [device.source[2] for device in group])
            rect(cell, "Metal1", low, group[0].source[1], high, group[0].source[3])
    return {"ring": outline, "tracks": tracks, "first_column": left + geometry["pitch"], "bus": bus}


def steer_columns():
    """Switch columns from the left, the VDD inverters first, then the vcas switches."""
    return [("inverter", bit) for bit in range(BITS)] + [
        (role, bit) for bit in range(BITS) for role in ("steer1", "steer2")
    ]


def draw_steer(cell, x0, y0, adder):
    """Draw the cascode gate switches of every bit, PMOS row above NMOS row."""
    sizes = {
        "inverter": (adder["inverter_pmos"], adder["inverter_nmos"]),
        "steer": (adder["switch_pmos"], adder["switch_nmos"]),
    }
    pmos = max((pair[0] for pair in sizes.values()), key=finger)
    nmos = max((pair[1] for pair in sizes.values()), key=finger)
    ring = draw.TAP_WIDTH
    strap = strap_height()
    width = max(device_width(device) for pair in sizes.values() for device in pair)
    pitch = snap(width + 1.2)
    columns = steer_columns()

    # Column centres, with the well break after the inverters
    first = snap(x0 + ring + 1.0 + width / 2)
    centres = [snap(first + index * pitch) for index in range(BITS)]
    vdd_right = snap(centres[-1] + width / 2 + 1.4 + ring)
    vcas_left = snap(vdd_right + WELL_SPACE)
    first = snap(vcas_left + ring + 1.0 + width / 2)
    centres += [snap(first + index * pitch) for index in range(len(columns) - BITS)]
    right = snap(centres[-1] + width / 2 + 1.4)

    # Rows from the bottom: NMOS, select tracks, PMOS, well ring top
    nmos_y = snap(y0 + ring + 0.56)
    ring_top = snap(nmos_y + finger(nmos) + strap + RING_GAP)
    track_y = snap(nmos_y + finger(nmos) + strap + 0.1)
    select_y = {f"{name}{bit}": snap(track_y + (2 * bit + side) * TRACK_PITCH)
                for bit in range(BITS) for side, name in enumerate(("sel", "selb"))}
    out_y = snap(track_y + 2 * BITS * TRACK_PITCH)
    lowest_well = snap(ring_top + ring + draw.PSD_MARGIN + 0.31 + draw.WELL_MARGIN)
    pmos_y = snap(max(lowest_well + ring + RING_GAP + strap, out_y + strap + 0.2))
    well_ring = snap(pmos_y - strap - RING_GAP - ring)
    well_top = snap(pmos_y + finger(pmos) + draw.SOURCE_GAP + draw.STRAP_METAL + RING_GAP + ring)
    vcas_y = snap(well_top - ring / 2)

    # Guard rings, one n-well on VDD and one on vcas
    draw.p_ring(cell, x0, y0, right + ring, ring_top + ring)
    draw.n_ring(cell, x0, well_ring, vdd_right, well_top)
    draw.n_ring(cell, vcas_left, well_ring, right + ring, well_top)
    rect(cell, "Metal1", x0 + ring, y0 + ring, right, nmos_y - draw.SOURCE_GAP)

    # Place the NMOS and PMOS of every column on a common centre
    pins = {}
    for (role, bit), centre in zip(columns, centres):
        upper, lower = sizes["inverter" if role == "inverter" else "steer"]
        low = draw.mos(cell, "nmos", snap(centre - device_width(lower) / 2), nmos_y,
                       lower["w_um"], lower["l_um"], lower["ng"], gate_side="top")
        high = draw.mos(cell, "pmos", snap(centre - device_width(upper) / 2), pmos_y,
                        upper["w_um"], upper["l_um"], upper["ng"], gate_side="bottom")
        drain_x = snap(max(low.box[2], high.box[2]) + 0.4)

        # Join the gates and the drains across the rings
        for device in (low, high):
            via(cell, "Metal1", "Metal2", centre, centre_y(device.gate), bottom_pad=False)
            rect(cell, "Metal2", device.drain[0], device.drain[1], drain_x + WIRE / 2, device.drain[3])
        vwire(cell, "Metal2", centre, centre_y(low.gate) - 0.145, centre_y(high.gate) + 0.145, WIRE)
        vwire(cell, "Metal2", drain_x, low.drain[1], high.drain[3], WIRE)

        # Tie the PMOS source to the top of its well ring
        source_x = snap((high.source[0] + high.source[2]) / 2)
        rect(cell, "Metal1", source_x - 0.13, high.source[1], source_x + 0.13, well_top - ring)
        if role != "inverter":
            via(cell, "Metal1", "Metal2", source_x, vcas_y, bottom_pad=False, top_pad=False)
        pins[(role, bit)] = (centre, drain_x)

    # Wire sel and selb of every bit on their own tracks
    outputs, selects = {}, {}
    for bit in range(BITS):
        (gate0, drain0), (gate1, drain1), (gate2, drain2) = (pins[(role, bit)] for role in ("inverter", "steer1", "steer2"))
        sel_y, selb_y = select_y[f"sel{bit}"], select_y[f"selb{bit}"]
        hwire(cell, "Metal3", gate0 - 0.145, gate2 + 0.145, sel_y, WIRE)
        hwire(cell, "Metal3", drain0 - 0.145, gate1 + 0.145, selb_y, WIRE)
        for x, y in ((gate0, sel_y), (gate2, sel_y), (drain0, selb_y), (gate1, selb_y)):
            via(cell, "Metal2", "Metal3", x, y, bottom_pad=False, top_pad=False)
        for x, name in ((drain1, f"steer1_{bit}"), (drain2, f"steer2_{bit}")):
            via(cell, "Metal2", "Metal4", x, out_y, bottom_pad=False)
            outputs[name] = (x, out_y)
        selects[f"sel{bit}"] = (gate0 - 0.145, sel_y - WIRE / 2, gate2 + 0.145, sel_y + WIRE / 2)

    # vcas line over the top of both wells
    hwire(cell, "Metal2", x0 - 0.2, right + ring, vcas_y, WIRE)
    return {
        "p_ring": (x0, y0, right + ring, ring_top + ring),
        "vdd_ring": (x0, well_ring, vdd_right, well_top),
        "vcas_ring": (vcas_left, well_ring, right + ring, well_top),
        "outputs": outputs,
        "selects": selects,
        "vcas_y": vcas_y,
        "vcas_x": snap((vdd_right + vcas_left) / 2),
    }


def load_order():
    """Load segments from left to right, p side mirrored on the n side."""
    order = [("dummy", 0)]
    for bit in range(BITS):
        order += [(f"{bit}p", index) for index in range(2 ** (BITS - 1 - bit))]
    for bit in reversed(range(BITS)):
        order += [(f"{bit}n", index) for index in reversed(range(2 ** (BITS - 1 - bit)))]
    return order + [("dummy", 1)]


def draw_loads(cell, x0, y0, adder):
    """Draw the R0 segments in one row with a dummy at each end."""
    load = adder["load"]
    ring = draw.TAP_WIDTH
    gap = 0.6
    segment = draw.pcell(cell.layout(), "rppd", w=f"{snap(load['w_um'])}u", l=f"{snap(load['l_um'])}u", b="0")
    metal = draw.shapes_of(segment, "Metal1")
    pad_bottom = min(metal, key=lambda box: box[1])
    pad_top = max(metal, key=lambda box: box[1])
    bbox = segment.dbbox()
    order = load_order()
    first_x = snap(x0 + ring + gap - bbox.left)
    base_y = snap(y0 + ring + gap - bbox.bottom)
    right = snap(first_x + (len(order) - 1) * LOAD_PITCH + bbox.right + gap)
    top = snap(base_y + bbox.top + gap)
    draw.p_ring(cell, x0, y0, right + ring, top + ring)

    # Place the segments
    pads = {}
    for position, key in enumerate(order):
        x = snap(first_x + position * LOAD_PITCH)
        draw.place(cell, segment, x, base_y)
        pads[key] = tuple((x + pad[0], base_y + pad[1], x + pad[2], base_y + pad[3]) for pad in (pad_bottom, pad_top))

    # Tie the dummies to the ring
    for index, side in ((0, x0 + ring), (1, right)):
        for pad in pads[("dummy", index)]:
            rect(cell, "Metal1", min(side, pad[0]), pad[1], max(side, pad[2]), pad[3])

    # Link each bit in series, with its first segment on VDD at the top
    terminals = {"VDD": [], "out_p": [], "out_n": []}
    for bit in range(BITS):
        count = 2 ** (BITS - 1 - bit)
        for side in "pn":
            group = f"{bit}{side}"
            for index in range(count - 1):
                end = index % 2
                a, b = pads[(group, index)][end], pads[(group, index + 1)][end]
                rect(cell, "Metal1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
            terminals["VDD"].append(pads[(group, 0)][1])
            terminals[f"out_{side}"].append(pads[(group, count - 1)][1 - count % 2])
    return {"ring": (x0, y0, right + ring, top + ring), "terminals": terminals}


def draw_decap(cell, x0, y0, decap):
    """Place one cap_cmim with its MIM corner at x0, y0."""
    cap = draw.pcell(cell.layout(), "cmim", w=f"{snap(decap['w_um'])}u", l=f"{snap(decap['l_um'])}u")
    draw.place(cell, cap, x0, y0)
    return (x0, y0, x0 + decap["w_um"], y0 + decap["l_um"])


def cml_adder(sizing, layout):
    """Draw the cml_adder cell of a sizing record into a layout."""
    adder = sizing["adder"]
    cell = layout.create_cell("cml_adder")
    ring = draw.TAP_WIDTH
    base = snap(ISOLATION_MARGIN + ISOLBOX_RING)

    # Cascode gate switches on the left
    steer = draw_steer(cell, 2.0, base, adder)
    steer_right = steer["vcas_ring"][2]

    # Adder core in the isolbox
    core = draw_core(cell, snap(steer_right + 1.5 + base), base, adder)
    cx1, cy1, cx2, cy2 = core["ring"]
    tracks = core["tracks"]
    inner = (snap(cx1 - ISOLATION_MARGIN), snap(cy1 - ISOLATION_MARGIN), snap(cx2 + ISOLATION_MARGIN), snap(cy2 + ISOLATION_MARGIN))
    isolbox = draw.pcell(layout, "isolbox", l=f"{snap(inner[2] - inner[0] + 2.1)}u", w=f"{snap(inner[3] - inner[1] + 2.1)}u")
    draw.place(cell, isolbox, inner[0], inner[1])

    # Contact the isolbox n+ ring, which the PCell draws without Cont or Metal1
    edge = 0.81
    isolbox_ring = draw.tap_ring(cell, inner[0] - edge, inner[1] - edge, inner[2] + edge, inner[3] + edge, width=0.57, active=False)
    isolbox_x = snap((isolbox_ring[3][0] + isolbox_ring[3][2]) / 2)
    isolbox_right = snap(inner[2] + ISOLBOX_RING)

    # Clock and output tracks across the core
    for name in ("clk1_p", "clk1_n", "clk2_p", "clk2_n", "out_n", "out_p"):
        hwire(cell, "Metal3", cx1, cx2, tracks[name], WIRE)

    # Switch outputs up to the steer tracks
    for name, (x, y) in steer["outputs"].items():
        hwire(cell, "Metal3", x - 0.145, cx2, tracks[name], WIRE)
        vwire(cell, "Metal4", x, y, tracks[name] + 0.145, WIRE)
        via(cell, "Metal3", "Metal4", x, tracks[name], bottom_pad=False)

    # vtail track out to the right
    vtail_x = snap(isolbox_right + 1.0)
    hwire(cell, "Metal3", core["first_column"], vtail_x + 0.145, tracks["vtail"], WIRE)
    via(cell, "Metal3", "Metal4", vtail_x, tracks["vtail"], bottom_pad=False)

    # Load array above the core, its outputs down to the output tracks
    load_width = (len(load_order()) - 1) * LOAD_PITCH + 2.4 + 2 * (ring + 0.6)
    loads = draw_loads(cell, snap((cx1 + cx2) / 2 - load_width / 2), snap(inner[3] + ISOLBOX_RING + 0.8), adder)
    lx1, ly1, lx2, ly2 = loads["ring"]
    for name in ("out_p", "out_n"):
        for pad in loads["terminals"][name]:
            x, y = snap((pad[0] + pad[2]) / 2), centre_y(pad)
            via(cell, "Metal1", "Metal4", x, y, bottom_pad=False)
            vwire(cell, "Metal4", x, tracks[name] - 0.145, y + 0.145, WIRE)
            via(cell, "Metal3", "Metal4", x, tracks[name], bottom_pad=False, top_pad=False)

    # VDD track over the load array
    vdd_y = snap(ly2 + 0.8)
    vdd_x = snap(steer["vdd_ring"][0] + ring / 2)
    hwire(cell, "Metal3", vdd_x - 0.145, isolbox_x + 0.145, vdd_y, WIRE)
    for pad in loads["terminals"]["VDD"]:
        to_track(cell, "Metal1", snap((pad[0] + pad[2]) / 2), centre_y(pad), vdd_y)

    # VDD down to the inverter n-well ring and the isolbox ring
    well_y = snap((steer["vdd_ring"][1] + steer["vdd_ring"][3]) / 2)
    isolbox_y = snap((tracks["vtail"] + tracks["steer1_0"]) / 2)
    for x, y in ((vdd_x, well_y), (isolbox_x, isolbox_y)):
        via(cell, "Metal1", "Metal4", x, y, bottom_pad=False)
        vwire(cell, "Metal4", x, y - 0.145, vdd_y + 0.145, WIRE)
        via(cell, "Metal3", "Metal4", x, vdd_y, bottom_pad=False, top_pad=False)

    # VSS from the core bus to the switch p+ ring
    bus = core["bus"]
    vss_y = snap(base + ring / 2)
    sx1, sx2 = steer["p_ring"][0], steer["p_ring"][2]
    hwire(cell, "Metal3", sx1, bus[0] + 1.0, vss_y, WIRE)
    for x in (sx1 + 0.3, sx2 - 0.3):
        via(cell, "Metal1", "Metal3", snap(x), vss_y, bottom_pad=False, top_pad=False)

    # VSS up to the load ring
    vss_x = snap(lx1 + ring / 2)
    vwire(cell, "Metal4", vss_x, bus[1], ly1 + 1.0, WIRE)
    via(cell, "Metal1", "Metal4", vss_x, ly1 + 1.0, bottom_pad=False)

    # Decoupling caps over the core, vtail flush with the isolbox, vcas over the switches too
    # Keep the two bottom plates 0.6 um apart, the Metal5 space of wide plates (Mn.f).
    vtail_size, vcas_size = adder["decap_vtail"], adder["decap_vcas"]
    plate = MIM_PLATE_MARGIN
    cap_y = snap(cy1 + plate)
    vtail_x0 = snap(isolbox_right - plate - vtail_size["w_um"])
    vcas_x0 = snap(vtail_x0 - 3 * plate - vcas_size["w_um"])
    vtail_cap = draw_decap(cell, vtail_x0, cap_y, vtail_size)
    vcas_cap = draw_decap(cell, vcas_x0, cap_y, vcas_size)

    # Top plates out on TopMetal1 and down to Metal4, vcas in the switch well break
    half = draw.TOP_VIA_PAD_TM1 / 2
    vcas_x, vcas_y = steer["vcas_x"], steer["vcas_y"]
    vcas_strap = snap((vcas_cap[1] + vcas_cap[3]) / 2)
    vtail_strap = snap((vtail_cap[1] + vtail_cap[3]) / 2)
    rect(cell, "TopMetal1", vcas_x - half, vcas_strap - half, vcas_cap[0] + 1.0, vcas_strap + half)
    rect(cell, "TopMetal1", vtail_cap[2] - 1.0, vtail_strap - half, vtail_x + half, vtail_strap + half)
    via(cell, "Metal4", "TopMetal1", vcas_x, vcas_strap)
    via(cell, "Metal4", "TopMetal1", vtail_x, vtail_strap)
    vwire(cell, "Metal4", vtail_x, tracks["vtail"] - 0.145, vtail_strap, WIRE)
    vwire(cell, "Metal4", vcas_x, vcas_y - 0.145, vcas_strap, WIRE)
    via(cell, "Metal2", "Metal4", vcas_x, vcas_y, bottom_pad=False)

    # Bottom plates down to the VSS bus below the MIM
    for cap in (vcas_cap, vtail_cap):
        x1, x2 = max(cap[0] - plate, bus[0]) + 0.2, min(cap[2] + plate, bus[2]) - 0.2
        draw.via_array(cell, "Metal4", "Metal5", snap(x1), bus[1], snap(x2), snap(cap[1] - 0.1))

    # Port labels
    for name in ("clk1_p", "clk1_n", "clk2_p", "clk2_n", "out_p", "out_n"):
        draw.label(cell, "Metal3", name, cx1, tracks[name] - WIRE / 2, cx1 + 0.6, tracks[name] + WIRE / 2)
    for name, box in steer["selects"].items():
        draw.label(cell, "Metal3", name, *box)
    draw.label(cell, "Metal3", "vtail", vtail_x - 0.9, tracks["vtail"] - WIRE / 2, vtail_x - 0.3, tracks["vtail"] + WIRE / 2)
    draw.label(cell, "Metal2", "vcas", sx1 - 0.2, steer["vcas_y"] - WIRE / 2, sx1 + 0.4, steer["vcas_y"] + WIRE / 2)
    draw.label(cell, "Metal3", "VDD", lx1, vdd_y - WIRE / 2, lx1 + 0.6, vdd_y + WIRE / 2)

    # Label VSS in the middle of the bus, where the tail current returns
    middle = snap((bus[0] + bus[2]) / 2)
    draw.label(cell, "Metal4", "VSS", middle - 0.3, bus[1] + 0.1, middle + 0.3, bus[3] - 0.1)
    return cell


def main(arguments):
    """Read the sizing file and write the GDS through a temporary file."""
    missing = [name for name in ("sizing", "output") if name not in arguments]
    if missing:
        print(f"cml_adder: error: give {' and '.join(missing)} with -rd NAME=VALUE", file=sys.stderr)
        return 1
    output = pathlib.Path(arguments["output"])
    temporary = output.with_name(output.stem + ".tmp.gds")
    print(f"cml_adder: reading {arguments['sizing']}")
    try:
        sizing = read_sizing(arguments["sizing"])
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = cml_adder(sizing, layout)
        output.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(temporary))
        os.replace(temporary, output)
    except (SizingError, OSError, RuntimeError) as error:
        temporary.unlink(missing_ok=True)
        print(f"cml_adder: error: {error}", file=sys.stderr)
        return 1
    box = cell.dbbox()
    print(f"cml_adder: wrote {output}, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    status = main({name: globals()[name] for name in ("sizing", "output") if name in globals()})
    if status:
        sys.exit(status)

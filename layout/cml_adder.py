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

# Steer tracks one um apart, because neighbouring steer nets swing rail to rail in opposite
# directions
STEER_PITCH = 1.3
RING_GAP = 0.5
ISOLATION_MARGIN = 0.6
ISOLBOX_RING = 1.05
LOAD_PITCH = 3.0
LOAD_RING_GAP = 1.0

# Space from a switch active to the hold row's n-well, above the nmosi.c 0.39 um
HOLD_WELL_SPACE = 0.4

# Hold device to its source riser, and the least space between the two hold devices of a column
HOLD_OFFSET = 0.2
HOLD_SPACE = 0.24

# Least Metal3 space (M3.b)
METAL3_SPACE = 0.21

# Metal5 bottom plate beyond the MIM on every side
MIM_PLATE_MARGIN = 0.6

# MIM to MIM gap that keeps the TopMetal1 plates 1.64 um apart (TM1.b)
MIM_GAP = 1.4

# Clear space between clock and output tracks and their shields
SIGNAL_SPACE = 1.0

# Load risers and their via arrays, with at least four cuts at every level
RISER = 0.6
RISER_PAD = 0.8
PAD_EXTENSION = 0.6
LEAST_CUTS = 4

# Common-centroid column order, a bit number or None for a dummy column
COLUMNS = [None, 2, 1, 2, 0, 2, 1, 2, None]
PAIR_GAP = 0.4
COLUMN_MARGIN = 0.6
GATE_RISER_OFFSET = 0.3
RISER_CLEARANCE = 0.6

# Drain bus heights in the pair active, far apart to keep out_p and out_n from coupling
DRAIN_LOW = 0.2
DRAIN_HIGH = 0.8

# Output tracks under the pairs and clock tracks over them, each pair of nets between VSS shields
# Keep the outputs apart from the clocks, so that no gate riser crosses an output track.
OUTPUT_TRACKS = ["shield0", "out_n", "out_p", "shield1"]
CLOCK_TRACKS = ["shield2", "clk1_p", "clk1_n", "shield3", "clk2_p", "clk2_n", "shield4"]
STEER_TRACKS = [f"steer{side}_{bit}" for bit in range(BITS) for side in (1, 2)]

# Stacks from Metal2 or Metal4 up to the capacitor top plates, left of the switches and beside the core
STACK_X = 1.0
TOP_STACK_CLEARANCE = 1.0


class LayoutError(RuntimeError):
    """A sizing that this floorplan cannot draw."""


def device_width(record):
    """Active width of a kit MOS PCell."""
    return snap(record["ng"] * (record["l_um"] + 0.38) + 0.3)


def finger(record):
    """Finger width of a MOS record."""
    return snap(record["w_um"] / record["ng"])


def strap_height():
    """Gate extension and poly strap beyond the active."""
    return draw.GATE_EXTENSION + draw.STRAP_POLY


def pair_order(fingers):
    """Clock pair fingers from the left as (block, polarity, flipped), one block for each pair."""
    if fingers % 2:
        raise LayoutError(f"adder.pair.ng = {fingers} is odd, so the two devices of a pair cannot share a centroid")

    # Mirror every other finger, so that each drain faces a drain of its own output across a gap
    # and each source a source of its own pair. A drain then sees only its own source strip.
    order = []
    for block in ("first", "second"):
        for index in range(2 * fingers):
            polarity = "p" if index % 4 in (0, 3) else "n"
            order.append((block, polarity, len(order) % 2 == 0))
    return order


def column_geometry(adder):
    """Horizontal positions inside one unit column."""
    pair = adder["pair"]
    order = pair_order(int(pair["ng"]))
    pair_width = snap(pair["l_um"] + 0.38 + 0.3)
    cascode_width = device_width(adder["cascode"])
    switch_width = device_width(adder["switch"])
    hold_width = device_width(adder["hold"])
    tail_width = device_width(adder["tail"])

    # Single-finger clock pair devices, each block of one pair around its own centre
    pairs = [snap(COLUMN_MARGIN + index * (pair_width + PAIR_GAP)) for index in range(len(order))]
    pitch = snap(pairs[-1] + pair_width + COLUMN_MARGIN)
    centre = snap(pitch / 2)
    half = len(order) // 2

    # Drop each output between two of its own drains, out_n also at the column edges beside the
    # outermost fingers. Lift the sources in the gap between two source strips nearest each switch
    # that keeps clear of the switch gate riser.
    def gap(index):
        return snap(pairs[index] + pair_width + PAIR_GAP / 2)

    drops = {"out_n": [0.0, pitch], "out_p": []}
    for index in range(len(order) - 1):
        if order[index][1] == order[index + 1][1]:
            drops["out_n" if order[index][1] == "p" else "out_p"].append(gap(index))
    switches = [snap(centre - 1.0 - switch_width), snap(centre + 1.0)]
    sources = []
    for block, switch in zip((range(0, half - 1, 2), range(half, 2 * half - 1, 2)), switches):
        middle = switch + switch_width / 2
        clear = [gap(index) for index in block if abs(gap(index) - middle) >= RISER_CLEARANCE]
        if not clear:
            raise LayoutError("no source strip gap clears the switch gate riser")
        sources.append(min(clear, key=lambda x: abs(x - middle)))

    # Put each hold device on the inner side of its source riser, clear of the other hold and of the
    # switch gate risers, which its drain bar would otherwise touch
    holds = [snap(sources[0] + WIRE / 2 + HOLD_OFFSET), snap(sources[1] - WIRE / 2 - HOLD_OFFSET - hold_width)]
    clearance = HOLD_SPACE + WIRE / 2 + 0.1
    spans = [(x, x + hold_width) for x in holds]
    risers = [x + switch_width / 2 for x in switches]
    crowded = spans[0][1] + HOLD_SPACE > spans[1][0] + 1e-6 or any(
        left - clearance < riser < right + clearance - 1e-6 for left, right in spans for riser in risers
    )
    if crowded:
        raise LayoutError("the hold devices do not fit between the source and switch gate risers")

    return {
        "pitch": pitch,
        "centre": centre,
        "order": order,
        "pairs": pairs,
        "drops": drops,
        "cascode": snap(centre - cascode_width / 2),
        "cascode_width": cascode_width,
        "switches": switches,
        "switch_width": switch_width,
        "holds": holds,
        "source_first": sources[0],
        "source_second": sources[1],
        "tail": snap(centre - tail_width / 2),
    }


def output_width(adder):
    """Width of the output and VDD tracks, which carry the whole adder current at full steer."""
    return draw.line_width("Metal3", 7 * unit_ma(adder), WIRE)


def track_current_ma(feeds, taps):
    """Largest current in any piece of a track fed at feeds and drawn off at taps, each (x, mA)."""
    points = sorted([(x, current) for x, current in feeds] + [(x, -current) for x, current in taps])
    largest, running = 0.0, 0.0
    for _, current in points:
        running += current
        largest = max(largest, abs(running))
    return largest


def unit_ma(adder):
    """Unit current in mA."""
    return adder["unit_current_ua"] / 1000.0


def core_rows(adder):
    """Row and track heights of the adder core above its ring."""
    ring = draw.TAP_WIDTH
    strap = strap_height()
    rows = {"tail": snap(ring + 0.56)}
    tail_top = rows["tail"] + finger(adder["tail"])
    tracks = {"vtail": snap(tail_top + draw.GATE_EXTENSION + draw.STRAP_POLY / 2)}
    rows["cascode"] = snap(tail_top + strap + 1.26)
    cascode_top = rows["cascode"] + finger(adder["cascode"])
    tracks["vcas"] = snap(cascode_top + draw.GATE_EXTENSION + draw.STRAP_POLY / 2)
    rows["switch"] = snap(cascode_top + strap + 1.26)

    # Hold row in its own n-well ring above the switches, gates at the bottom
    switch_top = rows["switch"] + finger(adder["switch"])
    rows["hold_ring"] = snap(max(switch_top + strap + 0.4, switch_top + HOLD_WELL_SPACE + draw.WELL_MARGIN))
    rows["hold"] = snap(rows["hold_ring"] + ring + RING_GAP + strap)
    rows["hold_ring_top"] = snap(rows["hold"] + finger(adder["hold"]) + draw.SOURCE_GAP + draw.STRAP_METAL + RING_GAP + ring)

    # Steer tracks between the hold row and the output tracks
    first = rows["hold_ring_top"] + 0.5
    for index, name in enumerate(STEER_TRACKS):
        tracks[name] = snap(first + index * STEER_PITCH)

    # Stack spaced tracks from an edge, each output slot wide enough for the whole adder current
    widths = {name: output_width(adder) if name.startswith("out") else WIRE for name in OUTPUT_TRACKS + CLOCK_TRACKS}

    def stack(names, edge):
        for name in names:
            tracks[name] = snap(edge + widths[name] / 2)
            edge += widths[name] + SIGNAL_SPACE
        return edge - SIGNAL_SPACE

    # Output tracks under the pairs, with room for the source bars above them
    top = stack(OUTPUT_TRACKS, tracks[STEER_TRACKS[-1]] + WIRE / 2 + 0.5)
    rows["pair"] = snap(top + 0.5 + draw.SOURCE_GAP + draw.STRAP_METAL)

    # Clock tracks above the pairs, inside the ring
    top = stack(CLOCK_TRACKS, rows["pair"] + finger(adder["pair"]) + strap + 0.5)
    rows["height"] = snap(top + 0.5 + ring)
    return rows, tracks, widths


def to_track(cell, bottom, x, y, track, net=None, current_ma=None):
    """Run a Metal2 riser from a strap at y up to a Metal3 track."""
    if bottom == "Metal1":
        via(cell, "Metal1", "Metal2", x, y, bottom_pad=False, net=net, current_ma=current_ma)
    vwire(cell, "Metal2", x, y - 0.145, track + 0.15, WIRE, net=net, current_ma=current_ma)
    via(cell, "Metal2", "Metal3", x, track, bottom_pad=False, top_pad=False, net=net, current_ma=current_ma)


def slice_names():
    """Schematic instance name of each column from the left, None for a dummy.

    Units of a bit count from the left, so xslice2_0 is the leftmost column of bit 2.
    """
    names, counts = [], {}
    for bit in COLUMNS:
        if bit is None:
            names.append(None)
            continue
        unit = counts.get(bit, 0)
        counts[bit] = unit + 1
        names.append(f"xslice{bit}_{unit}")
    return names


def draw_column(cell, x0, rows, adder, geometry, bit, tracks, mirrored=False, instance=None):
    """Draw one unit slice, or a dummy column when bit is None, and return its devices, clock pair
    centroids and output drops. Label the inner nets of a slice with the name of its schematic instance."""
    tail, cascode, switch, hold, pair = (adder[name] for name in ("tail", "cascode", "switch", "hold", "pair"))
    dummy = bit is None
    unit = unit_ma(adder)
    order = geometry["order"]

    # Place the tail, the cascode, the switches, the hold devices and the clock pair fingers
    # Put out_n drains low and out_p drains high in the active, so that each has its own Metal2 bus.
    mtail = draw.mos(cell, "nmos", x0 + geometry["tail"], rows["tail"], tail["w_um"], tail["l_um"], tail["ng"], dummy=dummy)
    mcascode = draw.mos(cell, "nmos", x0 + geometry["cascode"], rows["cascode"], cascode["w_um"], cascode["l_um"],
                        cascode["ng"], dummy=dummy)
    switches = [
        draw.mos(cell, "nmos", x0 + x, rows["switch"], switch["w_um"], switch["l_um"], switch["ng"], dummy=dummy)
        for x in geometry["switches"]
    ]
    fingers = [
        draw.mos(cell, "nmos", x0 + x, rows["pair"], finger(pair), pair["l_um"], 1, dummy=dummy,
                 drain_level=DRAIN_LOW if polarity == "p" else DRAIN_HIGH, flip=flipped)
        for x, (_, polarity, flipped) in zip(geometry["pairs"], order)
    ]
    devices = [mtail, mcascode] + switches + fingers
    if dummy:
        return devices, {}, {}

    # Tail drain up to the cascode source
    # Keep both risers on the tail's drain bar, which is narrower than the cascode when the tail
    # has few wide fingers.
    source_y = centre_y(mcascode.source)
    left = max(x0 + geometry["cascode"] - 0.4, snap(mtail.drain[0] + WIRE / 2))
    right = min(x0 + geometry["cascode"] + geometry["cascode_width"] + 0.4, snap(mtail.drain[2] - WIRE / 2))
    hwire(cell, "Metal1", left - 0.145, right + 0.145, source_y, draw.STRAP_METAL, net="tail", current_ma=unit)
    for x in (left, right):
        vwire(cell, "Metal2", x, centre_y(mtail.drain) - 0.145, source_y + 0.15, WIRE, net="tail", current_ma=unit / 2)
        via(cell, "Metal1", "Metal2", x, source_y, bottom_pad=False, top_pad=False, net="tail", current_ma=unit / 2)

    # Tail gate to the vtail track and cascode gate to the vcas track
    via(cell, "Metal1", "Metal3", x0 + geometry["centre"], centre_y(mtail.gate), bottom_pad=False)
    hwire(cell, "Metal3", x0 - 0.01, x0 + geometry["pitch"] + 0.01, tracks["vtail"], WIRE)
    via(cell, "Metal1", "Metal3", x0 + geometry["centre"], centre_y(mcascode.gate), bottom_pad=False)
    hwire(cell, "Metal3", x0 - 0.01, x0 + geometry["pitch"] + 0.01, tracks["vcas"], WIRE)

    # Cascode drain up to the source bar of each switch
    # Keep each riser on its switch's source bar, which a wide cascode would otherwise overreach.
    drain_y = centre_y(mcascode.drain)
    rect(cell, "Metal2", left - WIRE / 2, mcascode.drain[1], right + WIRE / 2, mcascode.drain[3])
    cascode_risers = []
    for x, device in zip((left, right), switches):
        x = min(max(x, snap(device.source[0] + WIRE / 2)), snap(device.source[2] - WIRE / 2))
        cascode_risers.append(x)
        y = centre_y(device.source)
        vwire(cell, "Metal2", x, drain_y, y + 0.15, WIRE, net="cascode", current_ma=unit)
        via(cell, "Metal1", "Metal2", x, y, bottom_pad=False, top_pad=False, net="cascode", current_ma=unit)

    # Switch drains up to the source bar of each block
    half = len(order) // 2
    risers = []
    for device, block, x in ((switches[0], fingers[:half], geometry["source_first"]),
                             (switches[1], fingers[half:], geometry["source_second"])):
        x, y = x0 + x, centre_y(block[0].source)
        hwire(cell, "Metal1", block[0].source[0], block[-1].source[2], y, draw.STRAP_METAL, net="source", current_ma=unit)
        rect(cell, "Metal2", min(device.drain[0], x - WIRE / 2), device.drain[1], max(device.drain[2], x + WIRE / 2), device.drain[3])
        vwire(cell, "Metal2", x, centre_y(device.drain), y + 0.15, WIRE, net="source", current_ma=unit)
        via(cell, "Metal1", "Metal2", x, y, bottom_pad=False, top_pad=False, net="source", current_ma=unit)
        risers.append(x)

    # Switch gates to the steer tracks, steer2 first in a mirrored column
    sides = (2, 1) if mirrored else (1, 2)
    for device, side in zip(switches, sides):
        to_track(cell, "Metal1", device.centre, centre_y(device.gate), tracks[f"steer{side}_{bit}"])

    # Hold devices on the source risers, each gated from its own switch riser
    # Mirror the first, so that each drain faces its source riser.
    for index, (device, source_x, x) in enumerate(zip(switches, risers, geometry["holds"])):
        mhold = draw.mos(cell, "pmos", x0 + x, rows["hold"], hold["w_um"], hold["l_um"], hold["ng"],
                         gate_side="bottom", flip=index == 0)
        rect(cell, "Metal2", min(mhold.drain[0], source_x), mhold.drain[1], max(mhold.drain[2], source_x), mhold.drain[3])
        gate_y = centre_y(mhold.gate)
        rect(cell, "Metal1", min(mhold.gate[0], device.centre - 0.145), mhold.gate[1],
             max(mhold.gate[2], device.centre + 0.145), mhold.gate[3])
        via(cell, "Metal1", "Metal2", device.centre, gate_y, bottom_pad=False, top_pad=False)

        # Tie the hold source to the top of the n-well ring
        middle = snap((mhold.source[0] + mhold.source[2]) / 2)
        rect(cell, "Metal1", middle - 0.13, mhold.source[1], middle + 0.13, rows["hold_ring_top"] - draw.TAP_WIDTH)

    # Label the tail, cascode and pair source nets with the flat names of the schematic instance
    # The six slices of bits 1 and 2 are parallel, so the extraction names their nets by position
    # unless they carry labels. Put each label on a via where Magic's resistor network of the
    # unlabelled net already has a node, so that the network keeps its size.
    centre = x0 + geometry["centre"]
    draw.label(cell, "Metal2", f"{instance}_tail", centre - WIRE / 2, mtail.drain[1], centre + WIRE / 2, mtail.drain[3])
    y = centre_y(switches[0].source)
    x = cascode_risers[0]
    draw.label(cell, "Metal2", f"{instance}_cascode", x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    for side, x in zip(sides, risers):
        y = centre_y(fingers[0].source)
        draw.label(cell, "Metal1", f"{instance}_source{side}", x - WIRE / 2, y - draw.STRAP_METAL / 2, x + WIRE / 2,
                   y + draw.STRAP_METAL / 2)

    # Join the out_p drains on one high bus and each run of out_n drains on a low one
    # Draw the drops at the column edges from both sides, so that neighbouring columns share them.
    nets = ["out_n" if polarity == "p" else "out_p" for _, polarity, _ in order]
    spans = {"out_p": [], "out_n": []}
    for index, net in enumerate(nets):
        if spans[net] and (net == "out_p" or spans[net][-1][1] == index - 1):
            spans[net][-1][1] = index
        else:
            spans[net].append([index, index])
    for net, runs in spans.items():
        for first, last in runs:
            left = x0 - WIRE / 2 if first == 0 else fingers[first].drain[0]
            right = x0 + geometry["pitch"] + WIRE / 2 if last == len(order) - 1 else fingers[last].drain[2]
            rect(cell, "Metal2", left, fingers[first].drain[1], right, fingers[first].drain[3])
    drops = {net: [snap(x0 + x) for x in positions] for net, positions in geometry["drops"].items()}
    for net, positions in drops.items():
        top = fingers[nets.index(net)].drain[3]
        for x in positions:
            vwire(cell, "Metal2", x, tracks[net] - 0.15, top, WIRE, net=net, current_ma=unit)
            via(cell, "Metal2", "Metal3", x, tracks[net], bottom_pad=False, top_pad=False, net=net, current_ma=unit)

    # Pair gates to the clock tracks, the first block on clk1 unless the column is mirrored
    # Lift each gate over the source side of its finger, away from the drains and output drops.
    centroids = {}
    for device, (block, polarity, flipped) in zip(fingers, order):
        clock = f"clk{sides[0] if block == 'first' else sides[1]}_{polarity}"
        x = snap(device.centre + (GATE_RISER_OFFSET if flipped else -GATE_RISER_OFFSET))
        gate_y = centre_y(device.gate)
        rect(cell, "Metal1", min(device.gate[0], x - 0.145), device.gate[1], max(device.gate[2], x + 0.145), device.gate[3])
        to_track(cell, "Metal1", x, gate_y, tracks[clock])
        centroids.setdefault(clock, []).append(device.centre)

        # Run each clk1 riser on to the clk2 track height, so that both clocks carry the same riser length
        if clock.startswith("clk1"):
            partner = clock.replace("clk1", "clk2")
            vwire(cell, "Metal2", x, tracks[clock], tracks[partner] + 0.15, WIRE)
    centroids = {clock: sum(values) / len(values) for clock, values in centroids.items()}
    return devices, centroids, drops


def draw_core(cell, x0, y0, adder):
    """Draw the seven unit slices and two dummy columns in one p+ ring."""
    geometry = column_geometry(adder)
    rows, tracks, widths = core_rows(adder)
    rows = {key: snap(y0 + value) for key, value in rows.items()}
    tracks = {key: snap(y0 + value) for key, value in tracks.items()}
    ring = draw.TAP_WIDTH
    left = snap(x0 + ring + RING_GAP)
    right = snap(left + len(COLUMNS) * geometry["pitch"] + RING_GAP)
    outline = (x0, y0, right + ring, rows["height"])

    # Guard ring and columns
    # Mirror the clk1 and clk2 roles right of the centre, so that bits 1 and 2 put each clock
    # in the left block in half of their slices.
    # Count each slice as one tap of its unit current at the mean of its output drops.
    draw.p_ring(cell, *outline)
    columns, offsets, taps = [], [], {"out_p": [], "out_n": []}
    for index, (bit, instance) in enumerate(zip(COLUMNS, slice_names())):
        devices, centroids, drops = draw_column(cell, left + index * geometry["pitch"], rows, adder, geometry, bit,
                                                tracks, mirrored=index > len(COLUMNS) // 2, instance=instance)
        columns.append(devices)
        if centroids:
            offsets += [abs(centroids[f"clk{side}_p"] - centroids[f"clk{side}_n"]) for side in (1, 2)]
            for net, positions in drops.items():
                taps[net].append(sum(positions) / len(positions))

    # Shield tracks tied to the ring at both ends
    for name in OUTPUT_TRACKS + CLOCK_TRACKS:
        if name.startswith("shield"):
            hwire(cell, "Metal3", x0, right + ring, tracks[name], WIRE)
            for x in (x0 + ring / 2, right + ring / 2):
                via(cell, "Metal1", "Metal3", x, tracks[name], bottom_pad=False, top_pad=False)

    # Tail sources to the ring
    # Stack Metal1 to Metal4 over the tail source sheet and the ring, because the seven tails
    # return about 1 mA and their sources must stay within 1.5 mV of the VSS port.
    bus = (x0, y0, right + ring, columns[0][0].source[3])
    rect(cell, "Metal1", x0 + ring, y0 + ring, right, bus[3])
    draw.via_array(cell, "Metal1", "Metal4", *bus, net="VSS", current_ma=7 * unit_ma(adder))

    # Hold row n-well ring over the seven slices
    hold_ring = (snap(left + geometry["pitch"] + 0.3), rows["hold_ring"],
                 snap(left + (len(COLUMNS) - 1) * geometry["pitch"] - 0.3), rows["hold_ring_top"])
    draw.n_ring(cell, *hold_ring)

    # Dummy cascodes, switches and pairs to the ring
    for devices, side in ((columns[0], x0 + ring), (columns[-1], right)):
        for group in (devices[1:2], devices[2:4], devices[4:]):
            low = min([side] + [device.source[0] for device in group])
            high = max([side] + [device.source[2] for device in group])
            rect(cell, "Metal1", low, group[0].source[1], high, group[0].source[3])
    return {
        "ring": outline,
        "hold_ring": hold_ring,
        "tracks": tracks,
        "widths": widths,
        "first_column": left + geometry["pitch"],
        "last_column": left + (len(COLUMNS) - 1) * geometry["pitch"],
        "bus": bus,
        "output_bottom": snap(tracks["out_n"] - widths["out_n"] / 2),
        "centroid_offset": max(offsets),
        "taps": taps,
    }


def steer_columns():
    """Driver columns from the left, the select inverters first, then the switch gate drivers."""
    return [("inverter", bit) for bit in range(BITS)] + [
        (role, bit) for bit in range(BITS) for role in ("steer1", "steer2")
    ]


def draw_steer(cell, x0, y0, adder):
    """Draw the switch gate drivers of every bit, PMOS row above NMOS row."""
    sizes = {
        "inverter": (adder["inverter_pmos"], adder["inverter_nmos"]),
        "steer": (adder["driver_pmos"], adder["driver_nmos"]),
    }
    pmos = max((pair[0] for pair in sizes.values()), key=finger)
    nmos = max((pair[1] for pair in sizes.values()), key=finger)
    ring = draw.TAP_WIDTH
    strap = strap_height()
    width = max(device_width(device) for pair in sizes.values() for device in pair)
    pitch = snap(width + 1.2)
    columns = steer_columns()

    # Column centres
    first = snap(x0 + ring + 1.0 + width / 2)
    centres = [snap(first + index * pitch) for index in range(len(columns))]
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

    # Guard rings, the n-well on VDD
    draw.p_ring(cell, x0, y0, right + ring, ring_top + ring)
    draw.n_ring(cell, x0, well_ring, right + ring, well_top)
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

    # vcas line over the top of the well, on to the core
    hwire(cell, "Metal2", x0 - 0.2, right + ring, vcas_y, WIRE)
    return {
        "p_ring": (x0, y0, right + ring, ring_top + ring),
        "vdd_ring": (x0, well_ring, right + ring, well_top),
        "outputs": outputs,
        "selects": selects,
        "vcas_y": vcas_y,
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
    """Draw the R0 segments in one row with a dummy at each end, and their terminal via arrays."""
    load = adder["load"]
    ring = draw.TAP_WIDTH
    gap = LOAD_RING_GAP
    unit = unit_ma(adder)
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

    # Extend a pad away from the body and fill the extension with a via array
    def terminal(pad, upper, net, metal, current):
        x = snap((pad[0] + pad[2]) / 2)
        if upper:
            rect(cell, "Metal1", pad[0], pad[1], pad[2], snap(pad[3] + PAD_EXTENSION))
            box = (x - RISER_PAD / 2, snap(pad[3] + PAD_EXTENSION - RISER_PAD), x + RISER_PAD / 2, snap(pad[3] + PAD_EXTENSION))
        else:
            rect(cell, "Metal1", pad[0], snap(pad[1] - PAD_EXTENSION), pad[2], pad[3])
            box = (x - RISER_PAD / 2, snap(pad[1] - PAD_EXTENSION), x + RISER_PAD / 2, snap(pad[1] - PAD_EXTENSION + RISER_PAD))
        draw.via_array(cell, "Metal1", metal, *box, net=net, current_ma=current, least=LEAST_CUTS)
        return (x, centre_y(box), current)

    # Link each bit in series, with its first segment on VDD at the top
    # Widen each link away from the body until it carries the bit current.
    terminals = {"VDD": [], "out_p": [], "out_n": []}
    for bit in range(BITS):
        count = 2 ** (BITS - 1 - bit)
        current = 2**bit * unit
        for side in "pn":
            group = f"{bit}{side}"
            for index in range(count - 1):
                end = index % 2
                a, b = pads[(group, index)][end], pads[(group, index + 1)][end]
                height = draw.line_width("Metal1", current, snap(a[3] - a[1]))
                low, high = (a[1], snap(a[1] + height)) if end else (snap(a[3] - height), a[3])
                rect(cell, "Metal1", min(a[0], b[0]), low, max(a[2], b[2]), high)
            terminals["VDD"].append(terminal(pads[(group, 0)][1], True, "VDD", "Metal2", current))
            last = 1 - count % 2
            terminals[f"out_{side}"].append(terminal(pads[(group, count - 1)][last], last == 1, f"out_{side}", "Metal4", current))
    return {"ring": (x0, y0, right + ring, top + ring), "terminals": terminals}


def draw_decap(cell, x0, y0, decap):
    """Place one cap_cmim with its MIM corner at x0, y0."""
    cap = draw.pcell(cell.layout(), "cmim", w=f"{snap(decap['w_um'])}u", l=f"{snap(decap['l_um'])}u")
    draw.place(cell, cap, x0, y0)
    return (x0, y0, snap(x0 + decap["w_um"]), snap(y0 + decap["l_um"]))


def cml_adder(sizing, layout):
    """Draw the cml_adder cell of a sizing record into a layout, and return it with its figures."""
    adder = sizing["adder"]
    cell = layout.create_cell("cml_adder")
    ring = draw.TAP_WIDTH
    base = snap(ISOLATION_MARGIN + ISOLBOX_RING)
    full = 7 * unit_ma(adder)
    plate = MIM_PLATE_MARGIN

    # Switch gate drivers on the left
    steer = draw_steer(cell, 2.0, base, adder)
    steer_right = steer["vdd_ring"][2]

    # Capacitor outlines, vcas along the bottom and vtail above the drivers with the plates joined
    # Keep the Metal5 plates clear of the stack pads at STACK_X, by the Metal5 space of wide plates.
    vcas_size, vtail_size = adder["decap_vcas"], adder["decap_vtail"]
    mim_left = snap(STACK_X + draw.TOP_VIA_PAD_M5 / 2 + 0.6 + plate)
    vcas_box = (mim_left, plate, snap(mim_left + vcas_size["w_um"]), snap(plate + vcas_size["l_um"]))
    vtail_bottom = snap(vcas_box[3] + MIM_GAP)
    vtail_box = (mim_left, vtail_bottom, snap(mim_left + vtail_size["w_um"]), snap(vtail_bottom + vtail_size["l_um"]))

    # Adder core in the isolbox, right of the vtail stack
    vtail_x = snap(max(steer_right + 1.0, vtail_box[2] + plate + 0.6 + draw.TOP_VIA_PAD_M5 / 2))
    core = draw_core(cell, snap(vtail_x + TOP_STACK_CLEARANCE + base), base, adder)
    cx1, cy1, cx2, cy2 = core["ring"]
    tracks, widths = core["tracks"], core["widths"]
    inner = (snap(cx1 - ISOLATION_MARGIN), snap(cy1 - ISOLATION_MARGIN), snap(cx2 + ISOLATION_MARGIN), snap(cy2 + ISOLATION_MARGIN))
    isolbox = draw.pcell(layout, "isolbox", l=f"{snap(inner[2] - inner[0] + 2.1)}u", w=f"{snap(inner[3] - inner[1] + 2.1)}u")
    draw.place(cell, isolbox, inner[0], inner[1])

    # Contact the isolbox n+ ring, which the PCell draws without Cont or Metal1
    edge = 0.81
    isolbox_ring = draw.tap_ring(cell, inner[0] - edge, inner[1] - edge, inner[2] + edge, inner[3] + edge, width=0.57, active=False)
    isolbox_x = snap((isolbox_ring[3][0] + isolbox_ring[3][2]) / 2)
    isolbox_right = snap(inner[2] + ISOLBOX_RING)

    # Clock tracks over the unit slices
    track_left, track_right = core["first_column"], core["last_column"]
    for name in ("clk1_p", "clk1_n", "clk2_p", "clk2_n"):
        hwire(cell, "Metal3", track_left, track_right, tracks[name], WIRE)

    # Switch outputs up to the steer tracks
    for name, (x, y) in steer["outputs"].items():
        hwire(cell, "Metal3", x - 0.145, cx2, tracks[name], WIRE)
        vwire(cell, "Metal4", x, y, tracks[name] + 0.145, WIRE)
        via(cell, "Metal3", "Metal4", x, tracks[name], bottom_pad=False)

    # Load array above the core, its outputs down to the output tracks
    load_width = (len(load_order()) - 1) * LOAD_PITCH + 2.4 + 2 * (ring + LOAD_RING_GAP)
    loads = draw_loads(cell, snap((cx1 + cx2) / 2 - load_width / 2), snap(inner[3] + ISOLBOX_RING + 0.8), adder)
    lx1, ly1, lx2, ly2 = loads["ring"]

    # Output tracks as wide as the most loaded piece of either needs at full steer
    # Keep the slot of the full-current width, so that a narrower track only gains space.
    track_current = max(
        track_current_ma([(x, load) for x, _, load in loads["terminals"][name]],
                         [(x, unit_ma(adder)) for x in core["taps"][name]])
        for name in ("out_p", "out_n")
    )
    width = draw.line_width("Metal3", track_current, WIRE)
    for name in ("out_p", "out_n"):
        hwire(cell, "Metal3", track_left - WIRE, track_right + WIRE, tracks[name], width, net=name, current_ma=track_current)
    for name in ("out_p", "out_n"):
        for x, y, current in loads["terminals"][name]:
            vwire(cell, "Metal4", x, tracks[name], y, RISER, net=name, current_ma=current)
            draw.via_array(cell, "Metal3", "Metal4", x - RISER_PAD / 2, tracks[name] - RISER_PAD / 2,
                           x + RISER_PAD / 2, tracks[name] + RISER_PAD / 2, net=name, current_ma=current, least=LEAST_CUTS)

    # VDD track over the load array, sized for the whole adder current
    vdd_width = output_width(adder)
    vdd_y = snap(ly2 + 0.8 + vdd_width / 2)
    vdd_x = snap(steer["vdd_ring"][0] + ring / 2)
    hwire(cell, "Metal3", vdd_x - 0.145, isolbox_x + 0.145, vdd_y, vdd_width, net="VDD", current_ma=full)
    for x, y, current in loads["terminals"]["VDD"]:
        vwire(cell, "Metal2", x, y, vdd_y, RISER, net="VDD", current_ma=current)
        draw.via_array(cell, "Metal2", "Metal3", x - RISER_PAD / 2, vdd_y - RISER_PAD / 2, x + RISER_PAD / 2,
                       vdd_y + RISER_PAD / 2, net="VDD", current_ma=current, least=LEAST_CUTS)

    # VDD down to the driver n-well ring and the isolbox ring
    well_y = snap((steer["vdd_ring"][1] + steer["vdd_ring"][3]) / 2)
    hold_ring = core["hold_ring"]
    isolbox_y = snap((hold_ring[1] + hold_ring[3]) / 2)
    for x, y in ((vdd_x, well_y), (isolbox_x, isolbox_y)):
        via(cell, "Metal1", "Metal4", x, y, bottom_pad=False)
        vwire(cell, "Metal4", x, y - 0.145, vdd_y + 0.145, WIRE)
        via(cell, "Metal3", "Metal4", x, vdd_y, bottom_pad=False, top_pad=False)

    # VDD on to the hold row ring
    hold_x = snap(hold_ring[2] - ring / 2)
    hwire(cell, "Metal3", hold_x - 0.145, isolbox_x, isolbox_y, WIRE)
    via(cell, "Metal1", "Metal3", hold_x, isolbox_y, bottom_pad=False, top_pad=False)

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

    # Decoupling caps clear of every clock and output track
    if vcas_box[3] + plate > core["output_bottom"] - 0.5:
        raise LayoutError(f"decap_vcas of {vcas_size['l_um']} um reaches the output tracks at {core['output_bottom']:.2f} um")
    if vcas_box[2] + plate > isolbox_right:
        raise LayoutError(f"decap_vcas of {vcas_size['w_um']} um is wider than the block")
    if vtail_box[3] + plate > vdd_y:
        raise LayoutError(f"decap_vtail of {vtail_size['l_um']} um is taller than the space above the switches")
    vcas_cap = draw_decap(cell, vcas_box[0], vcas_box[1], vcas_size)
    vtail_cap = draw_decap(cell, vtail_box[0], vtail_box[1], vtail_size)

    # Top plates out on TopMetal1 and down, vcas left of the drivers and vtail beside the core
    # Drop the vcas stack below the top edge of its plate, so that the strap leaves no narrow notch.
    half = draw.TOP_VIA_PAD_TM1 / 2
    vcas_y = steer["vcas_y"]
    vtail_strap = snap(vtail_cap[1] + 2.0)
    stack_y = snap(min(vcas_y, vcas_cap[3] - 0.41 - half - 0.2))
    hwire(cell, "Metal2", STACK_X - 0.15, sx1, vcas_y, WIRE)
    vwire(cell, "Metal2", STACK_X, stack_y - 0.15, vcas_y + 0.15, WIRE)
    via(cell, "Metal2", "TopMetal1", STACK_X, stack_y)
    rect(cell, "TopMetal1", STACK_X - half, stack_y - half, vcas_cap[0] + 1.0, stack_y + half)
    hwire(cell, "Metal3", vtail_x - 0.145, core["first_column"] + 0.01, tracks["vtail"], WIRE)
    via(cell, "Metal3", "Metal4", vtail_x, tracks["vtail"], bottom_pad=False)
    vwire(cell, "Metal4", vtail_x, tracks["vtail"] - 0.145, vtail_strap, WIRE)
    via(cell, "Metal4", "TopMetal1", vtail_x, vtail_strap)
    rect(cell, "TopMetal1", vtail_cap[2] - 1.0, vtail_strap - half, vtail_x + half, vtail_strap + half)

    # vcas line from the drivers up to the vcas track of the core, left of the vtail stack
    vcas_x = snap(vtail_x - 0.8)
    hwire(cell, "Metal2", sx2 - 0.2, vcas_x + 0.145, vcas_y, WIRE)
    via(cell, "Metal2", "Metal4", vcas_x, vcas_y, bottom_pad=False)
    vwire(cell, "Metal4", vcas_x, min(vcas_y, tracks["vcas"]) - 0.145, max(vcas_y, tracks["vcas"]) + 0.145, WIRE)
    via(cell, "Metal3", "Metal4", vcas_x, tracks["vcas"], bottom_pad=False)
    hwire(cell, "Metal3", vcas_x - 0.145, core["first_column"] + 0.01, tracks["vcas"], WIRE)

    # Fill the Metal3 between the track and the inner pad at vcas_y when they lie closer than the
    # Metal3 space, which a tall tail row brings about
    pad = draw.INNER_PAD / 2
    if abs(vcas_y - tracks["vcas"]) < pad + WIRE / 2 + METAL3_SPACE:
        rect(cell, "Metal3", snap(vcas_x - pad), min(vcas_y, tracks["vcas"]), snap(vcas_x + pad), max(vcas_y, tracks["vcas"]))

    # vcas bottom plate down to the VSS bus, and the vtail plate joined to it across the gap
    x1, x2 = max(vcas_cap[0] - plate, bus[0]) + 0.2, min(vcas_cap[2] + plate, bus[2]) - 0.2
    draw.via_array(cell, "Metal4", "Metal5", snap(x1), bus[1], snap(x2), bus[3])
    rect(cell, "Metal5", vtail_cap[0] - plate, vcas_cap[3], vtail_cap[2] + plate, vtail_cap[1])

    # Port labels
    for name in ("clk1_p", "clk1_n", "clk2_p", "clk2_n", "out_p", "out_n"):
        draw.label(cell, "Metal3", name, track_left, tracks[name] - WIRE / 2, track_left + 0.6, tracks[name] + WIRE / 2)
    for name, box in steer["selects"].items():
        draw.label(cell, "Metal3", name, *box)
    draw.label(cell, "Metal3", "vtail", vtail_x + 0.3, tracks["vtail"] - WIRE / 2, vtail_x + 0.9, tracks["vtail"] + WIRE / 2)
    draw.label(cell, "Metal2", "vcas", sx1 - 0.2, vcas_y - WIRE / 2, sx1 + 0.4, vcas_y + WIRE / 2)
    draw.label(cell, "Metal3", "VDD", lx1, vdd_y - WIRE / 2, lx1 + 0.6, vdd_y + WIRE / 2)

    # Label VSS in the middle of the bus, where the tail current returns
    middle = snap((bus[0] + bus[2]) / 2)
    draw.label(cell, "Metal4", "VSS", middle - 0.3, bus[1] + 0.1, middle + 0.3, bus[3] - 0.1)
    return cell, {"pair_centroid_offset_um": core["centroid_offset"], "output_track_um": width}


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
        cell, figures = cml_adder(sizing, layout)
        output.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(temporary))
        os.replace(temporary, output)
    except (SizingError, OSError, RuntimeError) as error:
        temporary.unlink(missing_ok=True)
        print(f"cml_adder: error: {error}", file=sys.stderr)
        return 1
    box = cell.dbbox()
    print(f"cml_adder: wrote {output}, {box.width():.2f} x {box.height():.2f} um")
    print(f"cml_adder: clock pair centroids {figures['pair_centroid_offset_um']:.3f} um apart at most")
    print(f"cml_adder: output tracks {figures['output_track_um']:.2f} um wide")
    return 0


if __name__ == "__main__":
    status = main({name: globals()[name] for name in ("sizing", "output") if name in globals()})
    if status:
        sys.exit(status)

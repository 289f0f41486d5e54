"""First sizing from the design equations."""

import math
import pathlib
import tomllib
from dataclasses import dataclass


class SizingError(ValueError):
    """A sizing file or value that cannot be used."""


# Kit facts, IHP SG13G2 typical models
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_UM = 35.0
RPPD_WIDTH_BIAS_UM = 0.006
CMIM_FF_PER_UM2 = 1.5
CMIM_LOW_FACTOR = 0.9
MISMATCH_AVT_MV_UM = 3.9

# Kit ranges, in um
MOS_MIN_W_UM = 0.15
MOS_MIN_L_UM = 0.13
MOS_MAX_UM = 100.0
RPPD_MIN_W_UM = 0.5
RPPD_MIN_L_UM = 0.5
CMIM_MIN_UM = 7.0
CMIM_MAX_PF = 8.0


@dataclass(frozen=True)
class Targets:
    """Design targets of the weighted adder."""

    # Keep the unit current, because the adder settles a code step more slowly at less current
    # (0.025 LSB at 125 uA and 0.060 LSB at 100 uA at ss_cold, extracted, against 0.0094 LSB)
    unit_current_ua: float = 140.0
    load_ohm: float = 375.0
    load_width_um: float = 2.0
    pair_length_um: float = 0.26
    mismatch_dnl_budget_lsb: float = 0.1
    # Behavioural estimate: 7.6 mV of pair offset spread adds 0.2 LSB of DNL
    reference_offset_mv: float = 7.6
    reference_offset_dnl_lsb: float = 0.2
    # Square-law target for the cascode, kept low so that the cascode holds its margin above the
    # steering switch drop. It gives 36 um, and more width barely lowers the cascode's vdss at
    # ss_hot, where it stays near 170 mV.
    cascode_vdsat_v: float = 0.0585
    cascode_fingers: int = 8
    # Tail in fingers of 5 um, which the replica and the mirror nearly match. The PSP model gives
    # a wider finger more current per um, so the finger count of each scales with its current.
    # Twelve fingers and the 36 um cascode open a vcas window of 21 mV at ss_hot in which both
    # keep 60 mV above vdss, where six fingers and 24 um left none (-19 mV).
    tail_fingers: int = 12
    tail_finger_w_um: float = 5.0
    tail_length_um: float = 0.5
    cascode_length_um: float = 0.13
    # Square-law transconductance factor, a round estimate for sg13_lv_nmos at ss_cold
    kprime_ua_per_v2: float = 300.0
    finger_width_um: float = 5.0
    tail_decap_pf: float = 1.0
    # Decouple vcas on a plate low enough to stay under the output tracks
    cascode_decap_pf: float = 2.7
    cascode_decap_height_um: float = 17.0
    # Steering switches between the cascode and the pair sources, kept narrow, because their
    # capacitance on the pair sources slows the settling of a code step
    switch_w_um: float = 8.0
    switch_fingers: int = 2
    # Switch gate drivers from VDD
    driver_pmos_w_um: float = 8.0
    driver_nmos_w_um: float = 4.0
    inverter_pmos_w_um: float = 2.0
    inverter_nmos_w_um: float = 1.0
    # Hold PMOS that keeps an off pair's source near VDD
    hold_w_um: float = 2.0

    # Quadrant selectors
    # The input common mode of 1.05 V leaves the NMOS of each gate nearly off, so the PMOS
    # carries the clock and the NMOS stays small
    selector_pmos_w_um: float = 16.0
    selector_nmos_w_um: float = 1.0
    selector_resistor_ohm: float = 200.0
    selector_resistor_width_um: float = 1.0
    # Break-before-make select drivers
    # Keep the interlock small, because every edge of a gate net couples into the clock lines
    # through the selector devices. The PMOS gate drivers carry the 16 um gates of two devices.
    # The clock lines float between the break and the make, so size the chain to start the make
    # within about 370 ps of a select edge at ss_cold. With 2/1 um gate drivers and a 1/0.5 um
    # interlock it started 60 ps later, and index 16 of the phase bench lost an output cycle there
    # behind 750 ohm.
    select_inverter_pmos_w_um: float = 1.0
    select_inverter_nmos_w_um: float = 0.5
    select_nor_pmos_w_um: float = 1.5
    select_nor_nmos_w_um: float = 0.75
    select_pgate_driver_pmos_w_um: float = 3.0
    select_pgate_driver_nmos_w_um: float = 1.5
    select_ngate_driver_pmos_w_um: float = 2.0
    select_ngate_driver_nmos_w_um: float = 1.0

    # Output buffer
    buffer_stage1_current_ua: float = 420.0
    buffer_stage1_load_ohm: float = 1200.0
    buffer_stage2_current_ua: float = 560.0
    buffer_stage2_load_ohm: float = 950.0
    buffer_pair_w_um: float = 24.0
    buffer_pair_fingers: int = 4
    buffer_load_width_um: float = 1.0
    buffer_tail_length_um: float = 0.5
    # Buffer tails at a current density of their own, which keeps stage 2 under the width limit
    buffer_tail_density_ua_per_um: float = 7.0

    # Bias generator
    reference_current_ua: float = 50.0
    mirror_current_ua: float = 25.0
    cascode_bias_current_ua: float = 25.0
    buffer_bias_current_ua: float = 35.0
    # Width of the vcas diode at the unit current, scaled to its branch current. It sets vcas
    # inside the window where the tail and the cascode keep their margins, nearest its middle at
    # ss_hot, where the window is narrowest.
    cascode_diode_w_um: float = 2.8
    # Widen the replica cascode, which works in triode with its drain on vtail, so that the replica
    # tail sits at the slice tail's V_DS
    replica_cascode_width_ratio: float = 1.3
    # Mirror cascode at a current density of its own. Scaled from the 36 um slice cascode it
    # raised the mirror's V_DS, and the mirror current with the buffer current 2.6 % at ff_hot.
    mirror_cascode_ua_per_um: float = 5.833
    startup_w_um: float = 0.5
    pmos_mirror_length_um: float = 0.5
    pmos_mirror_vdsat_v: float = 0.2
    kprime_pmos_ua_per_v2: float = 80.0
    buffer_decap_pf: float = 1.0
    supply_decap_pf: float = 2.0


@dataclass(frozen=True)
class DividerTargets:
    """Design targets of the CML divide-by-two."""

    # Latches at a light load and a high current density, so that they toggle at 4 GHz with gain
    # to spare in the latching pair. Their static swing exceeds the swing that they reach at speed.
    swing_mv: float = 500.0
    load_ohm: float = 1000.0
    load_width_um: float = 1.0
    # Pairs at L = 0.13 um, the latching pair wider than the tracking pair, so that a held latch
    # keeps its state on a static clock and resolves faster after a release on a running clock
    pair_density_ua_per_um: float = 62.5
    hold_density_ua_per_um: float = 41.67
    pair_finger_w_um: float = 4.0
    # Clock pairs wide enough to switch nearly fully on the static clock, because the tracking
    # pair's share of the tail pushes against a held state. With 10 um clock pairs and latching
    # pairs as narrow as the tracking pairs, 18 of 30 mismatch samples at ff_hot lost it.
    clock_density_ua_per_um: float = 16.67
    clock_finger_w_um: float = 5.0
    # Output buffers, which drive the interpolator's input network of about 250 fF a pin with a
    # time constant near 70 ps, and keep its code-dependent load off the latches
    buffer_swing_mv: float = 375.0
    buffer_load_ohm: float = 250.0
    buffer_load_width_um: float = 2.0
    buffer_pair_density_ua_per_um: float = 62.5
    # Mirror unit of the tails, one finger at L = 0.26 um
    unit_current_ua: float = 25.0
    unit_finger_w_um: float = 2.5
    unit_length_um: float = 0.26
    reference_current_ua: float = 50.0
    # DC level shift of the master clock from its common mode of 1.05 V to about 0.85 V at the
    # clock pairs, a resistor divider whose upper resistor is bypassed by cap_cmim. Size the
    # bypass for a flat response, and keep the divider's time constant near 0.4 ns, so that a
    # clock that starts after a static spell meets no lasting duty-cycle error at the clock
    # pairs. At 25 uA a line the quadrature error still drifted by up to 2 degrees over the two
    # nanoseconds after a start.
    clock_common_mode_v: float = 1.05
    shift_v: float = 0.2
    shift_current_ua: float = 100.0
    shift_resistor_width_um: float = 0.5
    # Capacitance of each shifted line that the bypass is sized for. The two clock gates on a line
    # take about 17 fF, but a bypass sized for 50 fF left less quadrature error after a clock
    # start than one sized for 20 or 30 fF.
    shifted_node_ff: float = 50.0
    # Initialisation device on the master latch, and its dummies on the other three outputs
    init_w_um: float = 2.0
    tail_decap_pf: float = 1.0
    supply_decap_pf: float = 2.0


def round_up(value, step):
    """Round up to a multiple of step."""
    return math.ceil(value / step - 1e-9) * step


def rppd_length_um(resistance_ohm, width_um):
    """Drawn length of an rppd body for a resistance."""
    body_ohm = resistance_ohm - 2.0 * RPPD_END_OHM_UM / width_um
    if body_ohm <= 0:
        raise SizingError(f"rppd of {resistance_ohm:.0f} ohm is below the end resistance at w = {width_um} um")
    length = body_ohm * (width_um + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET_OHM
    return round(length, 2)


def rppd_resistance_ohm(length_um, width_um, sheet_ohm=RPPD_SHEET_OHM):
    """Resistance of a straight rppd."""
    return sheet_ohm * length_um / (width_um + RPPD_WIDTH_BIAS_UM) + 2.0 * RPPD_END_OHM_UM / width_um


def pair_offset_mv(width_um, length_um):
    """Offset spread of a differential pair, one sigma."""
    return math.sqrt(2.0) * MISMATCH_AVT_MV_UM / math.sqrt(width_um * length_um)


def pair_width_um(targets):
    """Pair width that keeps the mismatch share of DNL in budget."""
    allowed_mv = targets.reference_offset_mv * targets.mismatch_dnl_budget_lsb / targets.reference_offset_dnl_lsb
    area = 2.0 * (MISMATCH_AVT_MV_UM / allowed_mv) ** 2
    return round_up(area / targets.pair_length_um, 0.1)


def saturation_width_um(current_ua, length_um, vdsat_v, kprime_ua_per_v2):
    """Square-law width for a saturation voltage."""
    return 2.0 * current_ua * length_um / (kprime_ua_per_v2 * vdsat_v**2)


def saturation_voltage_v(current_ua, length_um, width_um, kprime_ua_per_v2):
    """Square-law saturation voltage of a width."""
    return math.sqrt(2.0 * current_ua * length_um / (kprime_ua_per_v2 * width_um))


def tail_fingers_at(targets, current_ua):
    """Fingers of a tail copy for a branch current, the nearest whole count at the tail's finger current."""
    return max(1, round(targets.tail_fingers * current_ua / targets.unit_current_ua))


def decap_side_um(capacitance_pf):
    """Side of a square cap_cmim that holds its value at the low corner."""
    density = CMIM_FF_PER_UM2 * CMIM_LOW_FACTOR
    return float(round_up(math.sqrt(capacitance_pf * 1000.0 / density), 1.0))


def decap_width_um(capacitance_pf, height_um):
    """Width of a cap_cmim of given height that holds its value at the low corner."""
    density = CMIM_FF_PER_UM2 * CMIM_LOW_FACTOR
    return float(round_up(capacitance_pf * 1000.0 / density / height_um, 1.0))


def cmim_side_um(capacitance_pf):
    """Side of a square cap_cmim of a nominal value, for a ratio to another capacitance."""
    return float(max(CMIM_MIN_UM, round(math.sqrt(capacitance_pf * 1000.0 / CMIM_FF_PER_UM2), 1)))


def fingers(width_um, finger_um):
    """Finger count for a total width."""
    return max(1, math.ceil(width_um / finger_um - 1e-9))


def first_sizing(targets=Targets()):
    """Sizes of the weighted adder from the targets."""
    r0 = targets.load_ohm * 7.0 / 4.0

    # Size the pairs for mismatch
    pair_w = pair_width_um(targets)

    # Size the tail in fingers
    tail_w = targets.tail_fingers * targets.tail_finger_w_um
    tail_vdsat = saturation_voltage_v(targets.unit_current_ua, targets.tail_length_um, tail_w, targets.kprime_ua_per_v2)

    # Size the steering cascodes
    cascode_w = round_up(
        saturation_width_um(
            targets.unit_current_ua, targets.cascode_length_um, targets.cascode_vdsat_v, targets.kprime_ua_per_v2
        ),
        1.0,
    )

    tail_decap = decap_side_um(targets.tail_decap_pf)
    cascode_decap = decap_width_um(targets.cascode_decap_pf, targets.cascode_decap_height_um)
    return {
        "adder": {
            "unit_current_ua": targets.unit_current_ua,
            "load_ohm": round(targets.load_ohm, 1),
            "full_steer_swing_mv": round(7 * targets.unit_current_ua * targets.load_ohm / 1000.0, 1),
            "pair_offset_mv": round(pair_offset_mv(pair_w, targets.pair_length_um), 2),
            "tail_vdsat_mv": round(1000 * tail_vdsat, 1),
        },
        "adder.tail": device(tail_w, targets.tail_length_um, targets.tail_fingers),
        "adder.cascode": device(cascode_w, targets.cascode_length_um, targets.cascode_fingers),
        "adder.pair": device(pair_w, targets.pair_length_um, fingers(pair_w, targets.finger_width_um)),
        "adder.load": {
            "r0_ohm": round(r0, 1),
            "w_um": targets.load_width_um,
            "l_um": rppd_length_um(r0, targets.load_width_um),
        },
        "adder.switch": device(targets.switch_w_um, MOS_MIN_L_UM, targets.switch_fingers),
        "adder.hold": device(targets.hold_w_um, MOS_MIN_L_UM, 1),
        "adder.driver_pmos": device(
            targets.driver_pmos_w_um, MOS_MIN_L_UM, fingers(targets.driver_pmos_w_um, targets.finger_width_um)
        ),
        "adder.driver_nmos": device(
            targets.driver_nmos_w_um, MOS_MIN_L_UM, fingers(targets.driver_nmos_w_um, targets.finger_width_um)
        ),
        "adder.inverter_pmos": device(targets.inverter_pmos_w_um, MOS_MIN_L_UM, 1),
        "adder.inverter_nmos": device(targets.inverter_nmos_w_um, MOS_MIN_L_UM, 1),
        "adder.decap_vtail": {"w_um": tail_decap, "l_um": tail_decap},
        "adder.decap_vcas": {"w_um": cascode_decap, "l_um": targets.cascode_decap_height_um},
        # Cancel the overlap capacitance of the off clock pairs, which couples the unused clock into
        # the outputs and splits the two codes of a corner pair
        "neutraliser": device(7 * pair_w, targets.pair_length_um, 7 * fingers(pair_w, targets.finger_width_um)),
        **selector_sizing(targets),
        **buffer_sizing(targets),
        **bias_sizing(targets, cascode_w),
    }


def scaled(width_um, from_ua, to_ua):
    """Width of a device carrying to_ua at the current density of one carrying from_ua."""
    return width_um * to_ua / from_ua


def selector_sizing(targets):
    """Sizes of the quadrant selectors and their drivers."""
    resistor_w = targets.selector_resistor_width_um
    return {
        "selector": {"resistor_ohm": targets.selector_resistor_ohm},
        "selector.pmos": device(targets.selector_pmos_w_um, MOS_MIN_L_UM, fingers(targets.selector_pmos_w_um, 2.0)),
        "selector.nmos": device(targets.selector_nmos_w_um, MOS_MIN_L_UM, 1),
        "selector.resistor": {
            "w_um": resistor_w,
            "l_um": max(RPPD_MIN_L_UM, rppd_length_um(targets.selector_resistor_ohm, resistor_w)),
        },
        "selector.inverter_pmos": device(targets.select_inverter_pmos_w_um, MOS_MIN_L_UM, 1),
        "selector.inverter_nmos": device(targets.select_inverter_nmos_w_um, MOS_MIN_L_UM, 1),
        "selector.nor_pmos": device(targets.select_nor_pmos_w_um, MOS_MIN_L_UM, 1),
        "selector.nor_nmos": device(targets.select_nor_nmos_w_um, MOS_MIN_L_UM, 1),
        "selector.pgate_driver_pmos": device(targets.select_pgate_driver_pmos_w_um, MOS_MIN_L_UM, 1),
        "selector.pgate_driver_nmos": device(targets.select_pgate_driver_nmos_w_um, MOS_MIN_L_UM, 1),
        "selector.ngate_driver_pmos": device(targets.select_ngate_driver_pmos_w_um, MOS_MIN_L_UM, 1),
        "selector.ngate_driver_nmos": device(targets.select_ngate_driver_nmos_w_um, MOS_MIN_L_UM, 1),
    }


def buffer_unit_width_um(targets):
    """Width of the buffer bias diode, the unit of the buffer tails."""
    return targets.buffer_bias_current_ua / targets.buffer_tail_density_ua_per_um


def buffer_sizing(targets):
    """Sizes of the two output buffer stages."""
    # Scale the buffer tails from the bias diode's current density
    unit_w = buffer_unit_width_um(targets)
    sizing = {}
    stages = (
        ("stage1", targets.buffer_stage1_current_ua, targets.buffer_stage1_load_ohm),
        ("stage2", targets.buffer_stage2_current_ua, targets.buffer_stage2_load_ohm),
    )
    for name, current, load in stages:
        tail_w = scaled(unit_w, targets.buffer_bias_current_ua, current)
        sizing[f"buffer.{name}"] = {
            "current_ua": current,
            "load_ohm": load,
            "full_steer_swing_mv": round(current * load / 1000.0, 1),
        }
        sizing[f"buffer.{name}.pair"] = device(targets.buffer_pair_w_um, MOS_MIN_L_UM, targets.buffer_pair_fingers)
        sizing[f"buffer.{name}.tail"] = device(tail_w, targets.buffer_tail_length_um, fingers(tail_w, targets.finger_width_um))
        sizing[f"buffer.{name}.load"] = {
            "w_um": targets.buffer_load_width_um,
            "l_um": rppd_length_um(load, targets.buffer_load_width_um),
        }
    return sizing


def bias_sizing(targets, adder_cascode_w):
    """Sizes of the bias generator."""
    unit = targets.unit_current_ua
    reference = targets.reference_current_ua
    mirror = targets.mirror_current_ua
    cascode_bias = targets.cascode_bias_current_ua
    buffer_bias = targets.buffer_bias_current_ua

    # Size the PMOS mirror for its saturation voltage
    pmos_w = round_up(
        saturation_width_um(mirror, targets.pmos_mirror_length_um, targets.pmos_mirror_vdsat_v, targets.kprime_pmos_ua_per_v2),
        0.5,
    )
    pmos_l = targets.pmos_mirror_length_um
    tail_l, cascode_l = targets.tail_length_um, targets.cascode_length_um
    tail_w = targets.tail_fingers * targets.tail_finger_w_um
    replica_fingers, mirror_fingers = tail_fingers_at(targets, reference), tail_fingers_at(targets, mirror)
    buffer_unit_w = buffer_unit_width_um(targets)
    decap = decap_side_um(targets.buffer_decap_pf)
    supply_decap = decap_side_um(targets.supply_decap_pf)
    return {
        "bias": {
            "reference_current_ua": reference,
            "mirror_current_ua": mirror,
            "cascode_bias_current_ua": cascode_bias,
            "buffer_bias_current_ua": buffer_bias,
            "total_current_ua": reference + mirror + cascode_bias + buffer_bias,
        },
        "bias.tail_replica": device(scaled(tail_w, unit, reference), tail_l, replica_fingers),
        "bias.cascode_replica": device(
            scaled(adder_cascode_w, unit, reference) * targets.replica_cascode_width_ratio, cascode_l, 2
        ),
        "bias.mirror": device(scaled(tail_w, unit, mirror), tail_l, mirror_fingers),
        "bias.mirror_cascode": device(mirror / targets.mirror_cascode_ua_per_um, cascode_l, 1),
        "bias.startup": device(targets.startup_w_um, cascode_l, 1),
        "bias.pmos_diode": device(pmos_w, pmos_l, 1),
        "bias.pmos_vcas": device(scaled(pmos_w, mirror, cascode_bias), pmos_l, 1),
        "bias.pmos_vbuf": device(scaled(pmos_w, mirror, buffer_bias), pmos_l, 1),
        "bias.vcas_diode": device(scaled(targets.cascode_diode_w_um, unit, cascode_bias), cascode_l, 1),
        "bias.vbuf_diode": device(buffer_unit_w, tail_l, 1),
        "bias.decap_vbuf": {"w_um": decap, "l_um": decap},
        "decap_supply": {"w_um": supply_decap, "l_um": supply_decap},
    }


def divider_sizing(targets=DividerTargets()):
    """Sizes of the CML divide-by-two from its targets."""
    tail_current = targets.swing_mv / targets.load_ohm * 1000.0
    buffer_current = targets.buffer_swing_mv / targets.buffer_load_ohm * 1000.0
    unit = targets.unit_current_ua

    # Size the pairs and the clock pairs for their current densities at full steer
    pair_w = round_up(tail_current / targets.pair_density_ua_per_um, targets.pair_finger_w_um)
    hold_w = round_up(tail_current / targets.hold_density_ua_per_um, targets.pair_finger_w_um)
    clock_w = round_up(tail_current / targets.clock_density_ua_per_um, targets.clock_finger_w_um)
    buffer_pair_w = round_up(buffer_current / targets.buffer_pair_density_ua_per_um, targets.pair_finger_w_um)

    # Mirror the tail from the reference in whole units
    tail_units = round(tail_current / unit)
    buffer_units = 2 * round(buffer_current / unit / 2)
    reference_units = round(targets.reference_current_ua / unit)
    finger_w, length = targets.unit_finger_w_um, targets.unit_length_um

    # Size the level-shift divider and compensate it with the bypass
    shift_ohm = targets.shift_v / (targets.shift_current_ua * 1e-6)
    down_ohm = (targets.clock_common_mode_v - targets.shift_v) / (targets.shift_current_ua * 1e-6)
    bypass = cmim_side_um(targets.shifted_node_ff * down_ohm / shift_ohm / 1000.0)
    tail_decap = decap_side_um(targets.tail_decap_pf)
    supply_decap = decap_side_um(targets.supply_decap_pf)
    return {
        "divider": {
            "tail_current_ua": round(tail_current, 1),
            "load_ohm": targets.load_ohm,
            "swing_mv": targets.swing_mv,
            "buffer_current_ua": round(buffer_current, 1),
            "buffer_load_ohm": targets.buffer_load_ohm,
            "buffer_swing_mv": targets.buffer_swing_mv,
            "shift_current_ua": targets.shift_current_ua,
            "shift_ohm": round(shift_ohm, 1),
            "shift_down_ohm": round(down_ohm, 1),
            "total_current_ua": round(
                2.0 * (tail_current + buffer_current + targets.shift_current_ua) + targets.reference_current_ua, 1
            ),
        },
        "divider.pair": device(pair_w, MOS_MIN_L_UM, fingers(pair_w, targets.pair_finger_w_um)),
        "divider.hold_pair": device(hold_w, MOS_MIN_L_UM, fingers(hold_w, targets.pair_finger_w_um)),
        "divider.clock": device(clock_w, MOS_MIN_L_UM, fingers(clock_w, targets.clock_finger_w_um)),
        "divider.tail": device(tail_units * finger_w, length, tail_units),
        "divider.buffer_pair": device(
            buffer_pair_w, MOS_MIN_L_UM, fingers(buffer_pair_w, targets.pair_finger_w_um)
        ),
        # Split the buffer tail into two devices, which keeps each within the kit's width
        "divider.buffer_tail": device(buffer_units / 2 * finger_w, length, buffer_units // 2),
        "divider.reference": device(reference_units * finger_w, length, reference_units),
        "divider.init": device(targets.init_w_um, MOS_MIN_L_UM, 1),
        "divider.load": {
            "w_um": targets.load_width_um,
            "l_um": rppd_length_um(targets.load_ohm, targets.load_width_um),
        },
        "divider.buffer_load": {
            "w_um": targets.buffer_load_width_um,
            "l_um": rppd_length_um(targets.buffer_load_ohm, targets.buffer_load_width_um),
        },
        "divider.shift": {
            "w_um": targets.shift_resistor_width_um,
            "l_um": rppd_length_um(shift_ohm, targets.shift_resistor_width_um),
        },
        "divider.shift_down": {
            "w_um": targets.shift_resistor_width_um,
            "l_um": rppd_length_um(down_ohm, targets.shift_resistor_width_um),
        },
        "divider.bypass": {"w_um": bypass, "l_um": bypass},
        "divider.decap_vtail": {"w_um": tail_decap, "l_um": tail_decap},
        "divider.decap_supply": {"w_um": supply_decap, "l_um": supply_decap},
    }


def device(width_um, length_um, finger_count):
    """A MOS size record."""
    return {"w_um": round(float(width_um), 3), "l_um": round(float(length_um), 3), "ng": int(finger_count)}


HEADER = """\
# Sizing of the {title}
# Generated by `fujphasesizer size` (src/fujphasesizer/equations.py); do not edit by hand.
"""


def format_sizing(sizing, title="CML phase interpolator"):
    """TOML text of a sizing record."""
    lines = [HEADER.format(title=title)]
    for table, values in sizing.items():
        lines.append(f"[{table}]")
        for key, value in values.items():
            lines.append(f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"')
        lines.append("")
    return "\n".join(lines)


def write_sizing(sizing, path, block="interpolator"):
    """Write a sizing file, keeping the old one if the text cannot be read back."""
    path = pathlib.Path(path)
    text = format_sizing(sizing, BLOCKS[block].title)
    check_sizing(tomllib.loads(text), str(path), block)
    temporary = path.with_suffix(".tmp")
    temporary.parent.mkdir(parents=True, exist_ok=True)
    temporary.write_text(text)
    temporary.replace(path)


@dataclass(frozen=True)
class Block:
    """The tables of a block's sizing file that the generators and layouts read."""

    title: str
    mos: tuple
    resistors: tuple
    decaps: tuple


# Required keys of each block
BLOCKS = {
    "interpolator": Block(
        title="CML phase interpolator",
        mos=(
            "adder.tail", "adder.cascode", "adder.pair",
            "adder.switch", "adder.hold", "adder.driver_pmos", "adder.driver_nmos", "adder.inverter_pmos",
            "adder.inverter_nmos", "neutraliser", "selector.pmos", "selector.nmos", "selector.inverter_pmos",
            "selector.inverter_nmos", "selector.nor_pmos", "selector.nor_nmos", "selector.pgate_driver_pmos",
            "selector.pgate_driver_nmos", "selector.ngate_driver_pmos", "selector.ngate_driver_nmos",
            "buffer.stage1.pair", "buffer.stage1.tail", "buffer.stage2.pair", "buffer.stage2.tail",
            "bias.tail_replica", "bias.cascode_replica", "bias.mirror", "bias.mirror_cascode", "bias.startup",
            "bias.pmos_diode", "bias.pmos_vcas", "bias.pmos_vbuf", "bias.vcas_diode", "bias.vbuf_diode",
        ),
        resistors=("adder.load", "selector.resistor", "buffer.stage1.load", "buffer.stage2.load"),
        decaps=("adder.decap_vtail", "adder.decap_vcas", "bias.decap_vbuf", "decap_supply"),
    ),
    "divider": Block(
        title="CML divide-by-two",
        mos=(
            "divider.pair", "divider.hold_pair", "divider.clock", "divider.tail", "divider.buffer_pair", "divider.buffer_tail",
            "divider.reference", "divider.init",
        ),
        resistors=("divider.load", "divider.buffer_load", "divider.shift", "divider.shift_down"),
        decaps=("divider.bypass", "divider.decap_vtail", "divider.decap_supply"),
    ),
}


def lookup(sizing, dotted, source):
    """Nested table of a sizing record."""
    node = sizing
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizingError(f"{source}: missing table [{dotted}]")
        node = node[part]
    return node


def number(table, key, dotted, source, low, high):
    """A numeric value within a range."""
    if key not in table:
        raise SizingError(f"{source}: missing key {dotted}.{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{source}: {dotted}.{key} = {value!r} is not a number")
    if not low <= value <= high:
        raise SizingError(f"{source}: {dotted}.{key} = {value} is outside the kit range {low} to {high}")
    return value


def check_sizing(sizing, source, block="interpolator"):
    """Check every key that the generators and layouts read."""
    if block not in BLOCKS:
        raise SizingError(f"{source}: unknown block {block}; the blocks are {', '.join(BLOCKS)}")
    tables = BLOCKS[block]
    for dotted in tables.mos:
        table = lookup(sizing, dotted, source)
        width = number(table, "w_um", dotted, source, MOS_MIN_W_UM, MOS_MAX_UM)
        number(table, "l_um", dotted, source, MOS_MIN_L_UM, 10.0)
        count = number(table, "ng", dotted, source, 1, 64)
        if int(count) != count:
            raise SizingError(f"{source}: {dotted}.ng = {count} is not a whole number")
        if width / count < MOS_MIN_W_UM:
            raise SizingError(f"{source}: {dotted} fingers of {width / count:.3f} um are below {MOS_MIN_W_UM} um")
    for dotted in tables.resistors:
        load = lookup(sizing, dotted, source)
        number(load, "w_um", dotted, source, RPPD_MIN_W_UM, 20.0)
        number(load, "l_um", dotted, source, RPPD_MIN_L_UM, 200.0)
    for dotted in tables.decaps:
        decap = lookup(sizing, dotted, source)
        width = number(decap, "w_um", dotted, source, CMIM_MIN_UM, math.inf)
        length = number(decap, "l_um", dotted, source, CMIM_MIN_UM, math.inf)

        # Hold each capacitor to the largest value that the kit's cmim PCell accepts
        largest_um2 = CMIM_MAX_PF * 1000.0 / CMIM_FF_PER_UM2
        if width * length > largest_um2:
            raise SizingError(
                f"{source}: {dotted} is {width * length:.1f} um2, above the {largest_um2:.1f} um2 "
                f"of a {CMIM_MAX_PF:g} pF cap_cmim"
            )
    return sizing


def read_sizing(path, block="interpolator"):
    """Read and check a sizing file of a block."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    try:
        sizing = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not readable as TOML ({error})") from error
    return check_sizing(sizing, str(path), block)

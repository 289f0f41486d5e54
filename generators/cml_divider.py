"""CML divide-by-two netlist."""

import io
import pathlib
import sys

import hdl21 as h
from ihp_hdl21.primitives.primitives import CAP_CMIM, LV_NMOS, RPPD

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "generators"))
from cml_adder import mos  # noqa: E402
from cml_interpolator import capacitor, resistor  # noqa: E402
from fujphasesizer import generate  # noqa: E402

PORTS = "clk_p clk_n init iref i_p i_n q_p q_n VDD VSS".split()


def latch_module(sizing):
    """One CML D-latch, transparent while ck_track is high."""
    divider = sizing["divider"]
    pair_size, hold_size = mos(divider["pair"]), mos(divider["hold_pair"])
    clock_size, tail_size = mos(divider["clock"]), mos(divider["tail"])
    init_size, load_size = mos(divider["init"]), resistor(divider["load"])

    # Latch with an init device on each output
    # Only the master's init_n gate is driven. The other three devices are held off, so that all
    # four latch outputs carry the same drain load.
    @h.module
    class cml_latch:
        d_p, d_n, q_p, q_n, ck_track, ck_hold, init_p, init_n, vtail, VDD, VSS = h.Ports(11)
        track, hold, tail = h.Signals(3)

        # Loads
        rp = RPPD(load_size)(p=VDD, n=q_p, b=VSS)
        rn = RPPD(load_size)(p=VDD, n=q_n, b=VSS)

        # Tracking pair
        mtp = LV_NMOS(pair_size)(d=q_n, g=d_p, s=track, b=VSS)
        mtn = LV_NMOS(pair_size)(d=q_p, g=d_n, s=track, b=VSS)

        # Latching pair
        mhp = LV_NMOS(hold_size)(d=q_n, g=q_p, s=hold, b=VSS)
        mhn = LV_NMOS(hold_size)(d=q_p, g=q_n, s=hold, b=VSS)

        # Clock pair and tail
        mct = LV_NMOS(clock_size)(d=track, g=ck_track, s=tail, b=VSS)
        mch = LV_NMOS(clock_size)(d=hold, g=ck_hold, s=tail, b=VSS)
        mtail = LV_NMOS(tail_size)(d=tail, g=vtail, s=VSS, b=VSS)

        # Initialisation
        minp = LV_NMOS(init_size)(d=q_p, g=init_p, s=VSS, b=VSS)
        minn = LV_NMOS(init_size)(d=q_n, g=init_n, s=VSS, b=VSS)

    return cml_latch


def buffer_module(sizing):
    """Output buffer, one CML stage, non-inverting from in to out."""
    divider = sizing["divider"]
    pair_size, tail_size = mos(divider["buffer_pair"]), mos(divider["buffer_tail"])
    load_size = resistor(divider["buffer_load"])

    @h.module
    class cml_divider_buffer:
        in_p, in_n, out_p, out_n, vtail, VDD, VSS = h.Ports(7)
        source = h.Signal()
        rp = RPPD(load_size)(p=VDD, n=out_p, b=VSS)
        rn = RPPD(load_size)(p=VDD, n=out_n, b=VSS)
        mp = LV_NMOS(pair_size)(d=out_n, g=in_p, s=source, b=VSS)
        mn = LV_NMOS(pair_size)(d=out_p, g=in_n, s=source, b=VSS)
        mtail_a = LV_NMOS(tail_size)(d=source, g=vtail, s=VSS, b=VSS)
        mtail_b = LV_NMOS(tail_size)(d=source, g=vtail, s=VSS, b=VSS)

    return cml_divider_buffer


def shift_module(sizing):
    """DC level shift of one clock line, a resistor divider with its upper resistor bypassed."""
    divider = sizing["divider"]
    shift_size, down_size = resistor(divider["shift"]), resistor(divider["shift_down"])
    bypass_size = capacitor(divider["bypass"])

    @h.module
    class cml_level_shift:
        clk, shifted, VDD, VSS = h.Ports(4)
        rshift = RPPD(shift_size)(p=clk, n=shifted, b=VSS)
        rdown = RPPD(down_size)(p=shifted, n=VSS, b=VSS)
        cbypass = CAP_CMIM(bypass_size)(p=clk, n=shifted)

    return cml_level_shift


def build(sizing):
    """The divider module for a sizing record."""
    divider = sizing["divider"]
    cml_latch = latch_module(sizing)
    cml_level_shift = shift_module(sizing)
    reference_size = mos(divider["reference"])

    cml_divider_buffer = buffer_module(sizing)

    top = h.Module(name="cml_divider")
    for name in PORTS:
        setattr(top, name, h.Port(name=name))
    for name in ("ck_p", "ck_n", "master_p", "master_n", "slave_p", "slave_n"):
        top.add(h.Signal(name=name))

    # Level shift of the master clock
    for line in ("p", "n"):
        top.add(
            cml_level_shift()(clk=top.get(f"clk_{line}"), shifted=top.get(f"ck_{line}"), VDD=top.VDD, VSS=top.VSS),
            name=f"shift_{line}",
        )

    # Master latch, transparent for clk_p high, taking the complement of the slave
    # Hold the master while clk_p is low, so that a static clock keeps the state that init set.
    top.add(
        cml_latch()(d_p=top.slave_n, d_n=top.slave_p, q_p=top.master_p, q_n=top.master_n, ck_track=top.ck_p,
                    ck_hold=top.ck_n, init_p=top.VSS, init_n=top.init, vtail=top.iref, VDD=top.VDD, VSS=top.VSS),
        name="master",
    )

    # Slave latch, transparent for clk_p low
    top.add(
        cml_latch()(d_p=top.master_p, d_n=top.master_n, q_p=top.slave_p, q_n=top.slave_n, ck_track=top.ck_n,
                    ck_hold=top.ck_p, init_p=top.VSS, init_n=top.VSS, vtail=top.iref, VDD=top.VDD, VSS=top.VSS),
        name="slave",
    )

    # Output buffers, I from the master and Q from the slave
    for name, inputs, outputs in (("buffer_i", ("master_p", "master_n"), ("i_p", "i_n")),
                                  ("buffer_q", ("slave_p", "slave_n"), ("q_p", "q_n"))):
        top.add(
            cml_divider_buffer()(in_p=top.get(inputs[0]), in_n=top.get(inputs[1]), out_p=top.get(outputs[0]),
                                 out_n=top.get(outputs[1]), vtail=top.iref, VDD=top.VDD, VSS=top.VSS),
            name=name,
        )

    # Reference diode and decoupling
    # The iref pin is the tail bias net itself, as in the interpolator.
    top.add(LV_NMOS(reference_size)(d=top.iref, g=top.iref, s=top.VSS, b=top.VSS), name="mreference")
    top.add(CAP_CMIM(capacitor(divider["decap_vtail"]))(p=top.iref, n=top.VSS), name="cdec_vtail")
    top.add(CAP_CMIM(capacitor(divider["decap_supply"]))(p=top.VDD, n=top.VSS), name="cdec_supply")
    return top


def netlist_text(sizing):
    """The netlist of the divider as text."""
    stream = io.StringIO()
    stream.write("* cml_divider, generated by generators/cml_divider.py from the divider sizing file; do not edit\n")
    h.netlist(build(sizing), stream, fmt="spice")
    return stream.getvalue()


if __name__ == "__main__":
    sys.exit(generate.run(
        "cml_divider", "Write the CML divide-by-two netlist.", "build/netlist/cml_divider.spice", netlist_text,
        block="divider",
    ))

"""Phase interpolator netlist."""

import io
import pathlib
import sys

import hdl21 as h
from ihp_hdl21.pdk_logic import IhpCapParams, IhpResParams
from ihp_hdl21.primitives.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RPPD

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "generators"))
from cml_adder import UM, mos  # noqa: E402
from cml_adder import build as build_adder  # noqa: E402
from fujphasesizer import generate  # noqa: E402

PORTS = "i_p i_n q_p q_n sel0 sel1 sel2 sel3 sel4 iref out_p out_n VDD VSS".split()


def resistor(record):
    """Kit rppd parameters in metres."""
    return IhpResParams(w=record["w_um"] * UM, l=record["l_um"] * UM)


def capacitor(record):
    """Kit cap_cmim parameters in metres."""
    return IhpCapParams(w=record["w_um"] * UM, l=record["l_um"] * UM)


def selector_modules(sizing):
    """The break-before-make select driver and the passive quadrant selector."""
    selector = sizing["selector"]
    pmos_size, nmos_size = mos(selector["pmos"]), mos(selector["nmos"])
    inverter_pmos, inverter_nmos = mos(selector["inverter_pmos"]), mos(selector["inverter_nmos"])
    nor_pmos, nor_nmos = mos(selector["nor_pmos"]), mos(selector["nor_nmos"])
    pgate_pmos, pgate_nmos = mos(selector["pgate_driver_pmos"]), mos(selector["pgate_driver_nmos"])
    ngate_pmos, ngate_nmos = mos(selector["ngate_driver_pmos"]), mos(selector["ngate_driver_nmos"])
    resistor_size = resistor(selector["resistor"])

    # Select driver, the straight path on for sel low and the cross path for sel high
    # Each path's enable is a NOR of its select level and the other path's NMOS gate. That gate is
    # the last of its path to turn off, so a path turns on only once the other is fully off.
    @h.module
    class cml_select_driver:
        sel, straight_pgate, straight_ngate, cross_pgate, cross_ngate, VDD, VSS = h.Ports(7)
        sel_bar, straight_enable, cross_enable, straight_pull, cross_pull = h.Signals(5)

        # Select complement
        mpinv = LV_PMOS(inverter_pmos)(d=sel_bar, g=sel, s=VDD, b=VDD)
        mninv = LV_NMOS(inverter_nmos)(d=sel_bar, g=sel, s=VSS, b=VSS)

        # Interlock, straight enable high for sel low once the cross path is off
        mpsa = LV_PMOS(nor_pmos)(d=straight_pull, g=sel, s=VDD, b=VDD)
        mpsb = LV_PMOS(nor_pmos)(d=straight_enable, g=cross_ngate, s=straight_pull, b=VDD)
        mnsa = LV_NMOS(nor_nmos)(d=straight_enable, g=sel, s=VSS, b=VSS)
        mnsb = LV_NMOS(nor_nmos)(d=straight_enable, g=cross_ngate, s=VSS, b=VSS)

        # Interlock, cross enable high for sel high once the straight path is off
        mpca = LV_PMOS(nor_pmos)(d=cross_pull, g=sel_bar, s=VDD, b=VDD)
        mpcb = LV_PMOS(nor_pmos)(d=cross_enable, g=straight_ngate, s=cross_pull, b=VDD)
        mnca = LV_NMOS(nor_nmos)(d=cross_enable, g=sel_bar, s=VSS, b=VSS)
        mncb = LV_NMOS(nor_nmos)(d=cross_enable, g=straight_ngate, s=VSS, b=VSS)

        # Gate drivers, the PMOS gate from the enable and the NMOS gate after it
        mpsp = LV_PMOS(pgate_pmos)(d=straight_pgate, g=straight_enable, s=VDD, b=VDD)
        mnsp = LV_NMOS(pgate_nmos)(d=straight_pgate, g=straight_enable, s=VSS, b=VSS)
        mpsn = LV_PMOS(ngate_pmos)(d=straight_ngate, g=straight_pgate, s=VDD, b=VDD)
        mnsn = LV_NMOS(ngate_nmos)(d=straight_ngate, g=straight_pgate, s=VSS, b=VSS)
        mpcp = LV_PMOS(pgate_pmos)(d=cross_pgate, g=cross_enable, s=VDD, b=VDD)
        mncp = LV_NMOS(pgate_nmos)(d=cross_pgate, g=cross_enable, s=VSS, b=VSS)
        mpcn = LV_PMOS(ngate_pmos)(d=cross_ngate, g=cross_pgate, s=VDD, b=VDD)
        mncn = LV_NMOS(ngate_nmos)(d=cross_ngate, g=cross_pgate, s=VSS, b=VSS)

    # Crossbar of transmission gates with a shaping resistor in each output line
    # Each path has a PMOS gate net (low for on) and an NMOS gate net (high for on) of its own
    @h.module
    class cml_selector:
        in_p, in_n, out_p, out_n, straight_pgate, straight_ngate, cross_pgate, cross_ngate, VDD, VSS = h.Ports(10)
        mid_p, mid_n = h.Signals(2)
        mpsp = LV_PMOS(pmos_size)(d=mid_p, g=straight_pgate, s=in_p, b=VDD)
        mnsp = LV_NMOS(nmos_size)(d=mid_p, g=straight_ngate, s=in_p, b=VSS)
        mpsn = LV_PMOS(pmos_size)(d=mid_n, g=straight_pgate, s=in_n, b=VDD)
        mnsn = LV_NMOS(nmos_size)(d=mid_n, g=straight_ngate, s=in_n, b=VSS)
        mpcp = LV_PMOS(pmos_size)(d=mid_p, g=cross_pgate, s=in_n, b=VDD)
        mncp = LV_NMOS(nmos_size)(d=mid_p, g=cross_ngate, s=in_n, b=VSS)
        mpcn = LV_PMOS(pmos_size)(d=mid_n, g=cross_pgate, s=in_p, b=VDD)
        mncn = LV_NMOS(nmos_size)(d=mid_n, g=cross_ngate, s=in_p, b=VSS)
        rp = RPPD(resistor_size)(p=mid_p, n=out_p, b=VSS)
        rn = RPPD(resistor_size)(p=mid_n, n=out_n, b=VSS)

    return cml_select_driver, cml_selector


def neutraliser_module(sizing):
    """Cross-coupled off devices that cancel the clock feedthrough of the off pairs."""
    size = mos(sizing["neutraliser"])

    # Hold each device off with its source on VDD, as an off pair is held, so that its overlap
    # capacitance matches theirs
    @h.module
    class cml_neutraliser:
        clk1_p, clk1_n, clk2_p, clk2_n, out_p, out_n, VDD, VSS = h.Ports(8)
        m1p = LV_NMOS(size)(d=out_p, g=clk1_p, s=VDD, b=VSS)
        m1n = LV_NMOS(size)(d=out_n, g=clk1_n, s=VDD, b=VSS)
        m2p = LV_NMOS(size)(d=out_p, g=clk2_p, s=VDD, b=VSS)
        m2n = LV_NMOS(size)(d=out_n, g=clk2_n, s=VDD, b=VSS)

    return cml_neutraliser


def buffer_stage_module(name, stage):
    """One limiting CML stage, non-inverting from in to out."""
    pair_size, tail_size, load_size = mos(stage["pair"]), mos(stage["tail"]), resistor(stage["load"])
    module = h.Module(name=name)
    for port in ("in_p", "in_n", "out_p", "out_n", "vbuf", "VDD", "VSS"):
        setattr(module, port, h.Port(name=port))
    module.source = h.Signal(name="source")
    module.mp = LV_NMOS(pair_size)(d=module.out_n, g=module.in_p, s=module.source, b=module.VSS)
    module.mn = LV_NMOS(pair_size)(d=module.out_p, g=module.in_n, s=module.source, b=module.VSS)
    module.mtail = LV_NMOS(tail_size)(d=module.source, g=module.vbuf, s=module.VSS, b=module.VSS)
    module.rp = RPPD(load_size)(p=module.VDD, n=module.out_p, b=module.VSS)
    module.rn = RPPD(load_size)(p=module.VDD, n=module.out_n, b=module.VSS)
    return module


def bias_module(sizing):
    """Bias generator fed by iref."""
    bias = sizing["bias"]
    names = (
        "tail_replica", "cascode_replica", "mirror", "mirror_cascode", "startup",
        "pmos_diode", "pmos_vcas", "pmos_vbuf", "vcas_diode", "vbuf_diode",
    )
    size = {name: mos(bias[name]) for name in names}
    vbuf_decap = capacitor(bias["decap_vbuf"])

    @h.module
    class cml_bias:
        iref, vcas, vbuf, VDD, VSS = h.Ports(5)
        replica, mirror, vbp = h.Signals(3)

        # Tail replica
        # Feed iref through a cascode at vcas, so that the replica tail sits near the slice tail's
        # V_DS. The iref pin is the tail bias net itself.
        mcas = LV_NMOS(size["cascode_replica"])(d=iref, g=vcas, s=replica, b=VSS)
        mtail = LV_NMOS(size["tail_replica"])(d=replica, g=iref, s=VSS, b=VSS)

        # PMOS reference branch
        mmirror = LV_NMOS(size["mirror"])(d=mirror, g=iref, s=VSS, b=VSS)
        mmirrorcas = LV_NMOS(size["mirror_cascode"])(d=vbp, g=vcas, s=mirror, b=VSS)
        mpdiode = LV_PMOS(size["pmos_diode"])(d=vbp, g=vbp, s=VDD, b=VDD)

        # Start-up
        # Pull vbp down while vcas sits below vtail, because the cascoded mirror could otherwise
        # rest with no current. The device is off in operation.
        mstartup = LV_NMOS(size["startup"])(d=vbp, g=iref, s=vcas, b=VSS)

        # Cascode bias
        mpvcas = LV_PMOS(size["pmos_vcas"])(d=vcas, g=vbp, s=VDD, b=VDD)
        mvcas = LV_NMOS(size["vcas_diode"])(d=vcas, g=vcas, s=VSS, b=VSS)

        # Buffer bias, a branch of its own
        mpvbuf = LV_PMOS(size["pmos_vbuf"])(d=vbuf, g=vbp, s=VDD, b=VDD)
        mvbuf = LV_NMOS(size["vbuf_diode"])(d=vbuf, g=vbuf, s=VSS, b=VSS)
        cvbuf = CAP_CMIM(vbuf_decap)(p=vbuf, n=VSS)

    return cml_bias


def build(sizing):
    """The phase interpolator module for a sizing record."""
    cml_select_driver, cml_selector = selector_modules(sizing)
    cml_buffer_stage1 = buffer_stage_module("cml_buffer_stage1", sizing["buffer"]["stage1"])
    cml_buffer_stage2 = buffer_stage_module("cml_buffer_stage2", sizing["buffer"]["stage2"])
    cml_bias = bias_module(sizing)
    cml_neutraliser = neutraliser_module(sizing)
    cml_adder = build_adder(sizing)

    top = h.Module(name="cml_interpolator")
    for name in PORTS:
        setattr(top, name, h.Port(name=name))
    for name in ("clk1_p", "clk1_n", "clk2_p", "clk2_n", "vcas", "vbuf", "adder_p", "adder_n", "stage1_p", "stage1_n"):
        top.add(h.Signal(name=name))

    # Quadrant selectors
    # Selector A passes I to clk1 for sel3 low and Ibar for sel3 high, selector B Q or Qbar by sel4.
    # Name the four gate nets of each selector at the top level, path first, then select bit and gate.
    for bit, name, inputs, outputs in ((3, "sela", ("i_p", "i_n"), ("clk1_p", "clk1_n")),
                                       (4, "selb", ("q_p", "q_n"), ("clk2_p", "clk2_n"))):
        gates = {f"{path}_{gate}": top.add(h.Signal(name=f"{path}{bit}_{gate}"))
                 for path in ("straight", "cross") for gate in ("pgate", "ngate")}
        top.add(cml_select_driver()(sel=top.get(f"sel{bit}"), **gates, VDD=top.VDD, VSS=top.VSS), name=f"drive{bit}")
        top.add(
            cml_selector()(in_p=top.get(inputs[0]), in_n=top.get(inputs[1]), out_p=top.get(outputs[0]),
                           out_n=top.get(outputs[1]), **gates, VDD=top.VDD, VSS=top.VSS),
            name=name,
        )

    # Weighted adder
    top.add(
        cml_adder(clk1_p=top.clk1_p, clk1_n=top.clk1_n, clk2_p=top.clk2_p, clk2_n=top.clk2_n,
                  sel0=top.sel0, sel1=top.sel1, sel2=top.sel2, vtail=top.iref, vcas=top.vcas,
                  out_p=top.adder_p, out_n=top.adder_n, VDD=top.VDD, VSS=top.VSS),
        name="adder",
    )

    # Feedthrough cancellation on the adder outputs
    top.add(
        cml_neutraliser()(clk1_p=top.clk1_p, clk1_n=top.clk1_n, clk2_p=top.clk2_p, clk2_n=top.clk2_n,
                          out_p=top.adder_p, out_n=top.adder_n, VDD=top.VDD, VSS=top.VSS),
        name="neutraliser",
    )

    # Output buffer
    top.add(
        cml_buffer_stage1()(in_p=top.adder_p, in_n=top.adder_n, out_p=top.stage1_p, out_n=top.stage1_n,
                            vbuf=top.vbuf, VDD=top.VDD, VSS=top.VSS),
        name="buffer1",
    )
    top.add(
        cml_buffer_stage2()(in_p=top.stage1_p, in_n=top.stage1_n, out_p=top.out_p, out_n=top.out_n,
                            vbuf=top.vbuf, VDD=top.VDD, VSS=top.VSS),
        name="buffer2",
    )

    # Bias generator and supply decoupling
    top.add(cml_bias()(iref=top.iref, vcas=top.vcas, vbuf=top.vbuf, VDD=top.VDD, VSS=top.VSS), name="bias")
    top.add(CAP_CMIM(capacitor(sizing["decap_supply"]))(p=top.VDD, n=top.VSS), name="cdec_supply")
    return top


def netlist_text(sizing):
    """The netlist of the interpolator as text."""
    stream = io.StringIO()
    stream.write("* cml_interpolator, generated by generators/cml_interpolator.py from the sizing file; do not edit\n")
    h.netlist(build(sizing), stream, fmt="spice")
    return stream.getvalue()


if __name__ == "__main__":
    sys.exit(generate.run(
        "cml_interpolator", "Write the phase interpolator netlist.", "build/netlist/cml_interpolator.spice", netlist_text,
    ))

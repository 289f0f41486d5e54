"""Weighted adder netlist."""

import argparse
import pathlib
import sys

import hdl21 as h
from ihp_hdl21.pdk_logic import IhpCapParams, IhpMosParams, IhpResParams
from ihp_hdl21.primitives.primitives import CAP_CMIM, LV_NMOS, LV_PMOS, RPPD

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))
from fujphasesizer.equations import SizingError, read_sizing  # noqa: E402

PORTS = "clk1_p clk1_n clk2_p clk2_n sel0 sel1 sel2 vtail vcas out_p out_n VDD VSS".split()
BITS = 3
UM = 1e-6


def mos(record):
    """Kit MOS parameters in metres."""
    return IhpMosParams(w=record["w_um"] * UM, l=record["l_um"] * UM, ng=int(record["ng"]))


def build(sizing):
    """The weighted adder module for a sizing record."""
    adder = sizing["adder"]
    tail_size, cascode_size, pair_size = mos(adder["tail"]), mos(adder["cascode"]), mos(adder["pair"])
    pmos_size, nmos_size = mos(adder["switch_pmos"]), mos(adder["switch_nmos"])
    inverter_pmos, inverter_nmos = mos(adder["inverter_pmos"]), mos(adder["inverter_nmos"])
    load_size = IhpResParams(w=adder["load"]["w_um"] * UM, l=adder["load"]["l_um"] * UM)
    tail_decap = IhpCapParams(w=adder["decap_vtail"]["w_um"] * UM, l=adder["decap_vtail"]["l_um"] * UM)
    cascode_decap = IhpCapParams(w=adder["decap_vcas"]["w_um"] * UM, l=adder["decap_vcas"]["l_um"] * UM)

    # Unit slice
    @h.module
    class cml_adder_slice:
        clk1_p, clk1_n, clk2_p, clk2_n = h.Ports(4)
        steer1, steer2, vtail, out_p, out_n, VSS = h.Ports(6)
        tail, source1, source2 = h.Signals(3)
        mtail = LV_NMOS(tail_size)(d=tail, g=vtail, s=VSS, b=VSS)
        mcas1 = LV_NMOS(cascode_size)(d=source1, g=steer1, s=tail, b=VSS)
        mcas2 = LV_NMOS(cascode_size)(d=source2, g=steer2, s=tail, b=VSS)
        m1p = LV_NMOS(pair_size)(d=out_n, g=clk1_p, s=source1, b=VSS)
        m1n = LV_NMOS(pair_size)(d=out_p, g=clk1_n, s=source1, b=VSS)
        m2p = LV_NMOS(pair_size)(d=out_n, g=clk2_p, s=source2, b=VSS)
        m2n = LV_NMOS(pair_size)(d=out_p, g=clk2_n, s=source2, b=VSS)

    # Cascode gate switches of one bit
    # Tie the body of the vcas-side PMOS to vcas, since with its body at VDD it barely turns on
    @h.module
    class cml_adder_steer:
        sel, vcas, steer1, steer2, VDD, VSS = h.Ports(6)
        selb = h.Signal()
        mpinv = LV_PMOS(inverter_pmos)(d=selb, g=sel, s=VDD, b=VDD)
        mninv = LV_NMOS(inverter_nmos)(d=selb, g=sel, s=VSS, b=VSS)
        mp1 = LV_PMOS(pmos_size)(d=steer1, g=selb, s=vcas, b=vcas)
        mn1 = LV_NMOS(nmos_size)(d=steer1, g=selb, s=VSS, b=VSS)
        mp2 = LV_PMOS(pmos_size)(d=steer2, g=sel, s=vcas, b=vcas)
        mn2 = LV_NMOS(nmos_size)(d=steer2, g=sel, s=VSS, b=VSS)

    # Top level
    top = h.Module(name="cml_adder")
    for name in PORTS:
        setattr(top, name, h.Port(name=name))
    for bit in range(BITS):
        steer1 = top.add(h.Signal(name=f"steer1_{bit}"))
        steer2 = top.add(h.Signal(name=f"steer2_{bit}"))
        top.add(
            cml_adder_steer()(sel=top.get(f"sel{bit}"), vcas=top.vcas, steer1=steer1, steer2=steer2, VDD=top.VDD, VSS=top.VSS),
            name=f"steer{bit}",
        )

        # Repeat the slice 2^bit times
        for unit in range(2**bit):
            top.add(
                cml_adder_slice()(
                    clk1_p=top.clk1_p, clk1_n=top.clk1_n, clk2_p=top.clk2_p, clk2_n=top.clk2_n,
                    steer1=steer1, steer2=steer2, vtail=top.vtail,
                    out_p=top.out_p, out_n=top.out_n, VSS=top.VSS,
                ),
                name=f"slice{bit}_{unit}",
            )

        # Draw the bit load as 2^(2-bit) R0 segments in series on each output
        segments = 2 ** (BITS - 1 - bit)
        for side in ("p", "n"):
            previous = top.VDD
            for index in range(segments):
                last = index == segments - 1
                node = top.get(f"out_{side}") if last else top.add(h.Signal(name=f"load{bit}_{side}_{index}"))
                top.add(RPPD(load_size)(p=previous, n=node, b=top.VSS), name=f"rload{bit}_{side}_{index}")
                previous = node

    # Decouple the bias nets
    top.add(CAP_CMIM(tail_decap)(p=top.vtail, n=top.VSS), name="cdec_vtail")
    top.add(CAP_CMIM(cascode_decap)(p=top.vcas, n=top.VSS), name="cdec_vcas")
    return top


def main():
    parser = argparse.ArgumentParser(description="Write the weighted adder netlist.")
    parser.add_argument("--sizing", default=str(ROOT / "designs/cml_interpolator.toml"))
    parser.add_argument("--output", default=str(ROOT / "build/netlist/cml_adder.spice"))
    arguments = parser.parse_args()

    try:
        sizing = read_sizing(arguments.sizing)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so a failed run keeps the old netlist
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    temporary = output.with_suffix(".tmp")
    with open(temporary, "w") as stream:
        stream.write("* cml_adder, generated by generators/cml_adder.py from the sizing file; do not edit\n")
        h.netlist(build(sizing), stream, fmt="spice")
    temporary.replace(output)
    print(f"cml_adder: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

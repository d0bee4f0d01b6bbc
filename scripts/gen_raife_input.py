#!/usr/bin/env python3
"""Write spice/raife_input.spice, the capacitor arrays, pseudo-resistors and switches of the input network."""

import argparse
from pathlib import Path

PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# unit capacitor
UNIT_SIDE = 9.85
INPUT_UNITS = 100

# pseudo-resistor element
ELEMENT_W = 0.42
ELEMENT_L = 1.0
ELEMENT_PAIRS = 5

# reset path
RESET_W = 0.84
RESET_L = 0.15
PARK_W = 0.42
PARK_L = 0.15

# cms bridge
BRIDGE_W = 0.42
BRIDGE_L = 16.0
BRIDGE_SEGMENTS = 6

# power-down clamp
CLAMP_W = 1.0
CLAMP_L = 0.15

# drivers, long channel to keep power-down leakage low
DRIVER_NW = 0.42
DRIVER_PW = 0.84
DRIVER_L = 0.5

# end diffusion length of a contacted source or drain
DIFFUSION = 0.29

# estimated parasitics in farads
WIRE_LOAD = {"xp": 40e-15, "xn": 40e-15, "cms": 15e-15, "outp": 30e-15, "outn": 30e-15}
BOTTOM_PLATE_UNIT = 3e-15
DEEP_NWELL_AREA = 36.0
DEEP_NWELL_PERIMETER = 24.0
PWELL_AREA = 16.0
PWELL_PERIMETER = 16.0


def junctions(width):
    area = width * DIFFUSION
    perimeter = 2 * (width + DIFFUSION)
    return f"ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"


def mos(name, model, drain, gate, source, body, width, length, reason):
    return (f"X{name} {drain} {gate} {source} {body} {model} "
            f"w={width} l={length} {junctions(width)} $ {reason}")


def capacitor(name, top, bottom, reason):
    return f"X{name} {top} {bottom} {MIM} w={UNIT_SIDE} l={UNIT_SIDE} $ {reason}"


def pseudo_resistor(name, top, bottom):
    """Back-to-back pfet pairs, each pair in its own n-well tied to its gates.

    The well sits at the pair's middle node, so that every drain junction sees
    a few tens of mV at most and never leaks from a supply into the stack.
    """
    nodes = [top] + [f"{name}_n{i}" for i in range(1, ELEMENT_PAIRS)] + [bottom]
    lines = []
    for pair in range(ELEMENT_PAIRS):
        well = f"{name}_w{pair}"
        reason = "min width for least junction leakage, 10 elements for 4e12 ohm at ff"
        lines.append(mos(f"{name}_{pair}a", PFET, nodes[pair], well, well, well,
                         ELEMENT_W, ELEMENT_L, reason))
        lines.append(mos(f"{name}_{pair}b", PFET, nodes[pair + 1], well, well, well,
                         ELEMENT_W, ELEMENT_L, reason))
    return lines


def transmission_gate(name, a, b, on_high, on_low, width, length, reason):
    return [mos(f"{name}_n", NFET, a, on_high, b, "vss", width, length, reason),
            mos(f"{name}_p", PFET, a, on_low, b, "vdda", width, length, reason)]


def isolated_well(name, well):
    return [f"X{name}_pw {well} vdda sky130_fd_pr__model__parasitic__diode_pw2dn "
            f"area={PWELL_AREA} perim={PWELL_PERIMETER} $ estimate, p-well to deep n-well",
            f"X{name}_dnw vss vdda sky130_fd_pr__model__parasitic__diode_ps2dn "
            f"area={DEEP_NWELL_AREA} perim={DEEP_NWELL_PERIMETER} $ estimate, deep n-well to substrate"]


def reset_switch(name, top, output):
    """Tee switch from a high-impedance top plate to an output.

    The top-plate device is an nfet in its own p-well, tied to the tee node,
    which is parked at vcm while the switch is open. Its top-plate junction then
    sits near 0 V and its gate at vss draws no gate current, since a pfet gate
    at vdda or a junction reverse biased to a rail would leak more into the top
    plate than the 1e16 ohm pseudo-resistor can return at ss, 0 C.
    """
    tee = f"{name}_t"
    lines = [mos(f"{name}_top", NFET, top, "rst", tee, tee, RESET_W, RESET_L,
                 "isolated nfet, small for little charge injection")]
    lines += isolated_well(name, tee)
    lines += transmission_gate(f"{name}_out", tee, output, "rst", "rst_b",
                               RESET_W, RESET_L, "tee to output, leakage goes to vcm")
    lines += transmission_gate(f"{name}_park", tee, "vcm", "rst_b", "rst",
                               PARK_W, PARK_L, "parks the tee at vcm in run mode")
    return lines


def bridge(name, output):
    """Weak tee switch from cms to one output, about 10 Mohm in reset."""
    tee = f"{name}_t"
    nodes = ["cms"] + [f"{name}_n{i}" for i in range(1, BRIDGE_SEGMENTS)] + [tee]
    lines = [mos(f"{name}_{segment}", NFET, nodes[segment], "rst", nodes[segment + 1], tee,
                 BRIDGE_W, BRIDGE_L, "long segments for about 10 Mohm")
             for segment in range(BRIDGE_SEGMENTS)]
    lines += isolated_well(name, tee)
    lines += transmission_gate(f"{name}_out", tee, output, "rst", "rst_b",
                               PARK_W, PARK_L, "min size, in series with the bridge")
    lines += transmission_gate(f"{name}_park", tee, "vcm", "rst_b", "rst",
                               PARK_W, PARK_L, "parks the tee at vcm in run mode")
    return lines


def inverter(name, input_node, output_node):
    reason = "long channel for low power-down leakage"
    return [mos(f"{name}_n", NFET, output_node, input_node, "vss", "vss", DRIVER_NW, DRIVER_L, reason),
            mos(f"{name}_p", PFET, output_node, input_node, "vdda", "vdda", DRIVER_PW, DRIVER_L, reason)]


def netlist():
    out = ["* raife_input, generated by scripts/gen_raife_input.py, do not edit",
           "",
           ".subckt raife_input elp eln xp xn outp outn cms amp_rst bias_en vcm vdda vss",
           ""]

    out.append("* input capacitors, 100 units a side")
    for side, top, bottom in (("p", "xp", "elp"), ("n", "xn", "eln")):
        for unit in range(INPUT_UNITS):
            out.append(capacitor(f"cin{side}_{unit}", top, bottom, "unit for matching, 20 pF a side"))
    out.append("")

    out.append("* feedback capacitors")
    out.append(capacitor("cfp", "xp", "outn", "one unit, gain of 100"))
    out.append(capacitor("cfn", "xn", "outp", "one unit, gain of 100"))
    out.append("")

    out.append("* common-mode sense")
    out.append(capacitor("csp", "cms", "outp", "one unit, matches cfp"))
    out.append(capacitor("csn", "cms", "outn", "one unit, matches cfn"))
    out.append("")

    out.append("* pseudo-resistors")
    for name, top, bottom in (("rfp", "xp", "outn"), ("rfn", "xn", "outp"),
                              ("rsp", "cms", "outp"), ("rsn", "cms", "outn")):
        out += pseudo_resistor(name, top, bottom)
        out.append("")

    out.append("* reset switches across the feedback capacitors")
    out += reset_switch("swp", "xp", "outn")
    out += reset_switch("swn", "xn", "outp")
    out.append("")

    out.append("* cms bridges, closed in reset")
    out += bridge("brp", "outp")
    out += bridge("brn", "outn")
    out.append("")

    out.append("* power-down clamps")
    out += transmission_gate("clp", "outp", "vcm", "en_b", "en", CLAMP_W, CLAMP_L,
                             "about 10 kohm, holds the outputs in power-down")
    out += transmission_gate("cln", "outn", "vcm", "en_b", "en", CLAMP_W, CLAMP_L,
                             "about 10 kohm, holds the outputs in power-down")
    out.append("")

    out.append("* drivers")
    out += inverter("ir0", "amp_rst", "rst_b")
    out += inverter("ir1", "rst_b", "rst")
    out += inverter("ie0", "bias_en", "en_b")
    out += inverter("ie1", "en_b", "en")
    out.append("")

    out.append("* estimated wire loads")
    for node, value in WIRE_LOAD.items():
        out.append(f"cw_{node} {node} vss {value:.3g} $ estimate, wire load")
    out.append("")

    out.append("* estimated bottom-plate parasitics, metal3 to substrate")
    bank = INPUT_UNITS * BOTTOM_PLATE_UNIT
    out.append(f"cb_elp elp vss {bank:.3g} $ estimate, input bank")
    out.append(f"cb_eln eln vss {bank:.3g} $ estimate, input bank")
    out.append(f"cb_outp outp vss {2 * BOTTOM_PLATE_UNIT:.3g} $ estimate, cfn and csp units")
    out.append(f"cb_outn outn vss {2 * BOTTOM_PLATE_UNIT:.3g} $ estimate, cfp and csn units")
    out.append("")

    out.append(".ends raife_input")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default = Path(__file__).resolve().parent.parent / "spice" / "raife_input.spice"
    parser.add_argument("-o", "--output", type=Path, default=default)
    args = parser.parse_args()
    args.output.write_text(netlist())


if __name__ == "__main__":
    main()

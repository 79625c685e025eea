#!/usr/bin/env python3
"""Write cells/vm.spice and cells/vm_dac.spice.

The two cells repeat one slice and one gate many times, so they are
written from here.  Edit this file, run `make cells`, and commit both.
"""

import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent / "cells"
NOTE = "* Written by tools/vm_cells.py; edit that and run make cells."

# unit resistor with heads at tt
UNIT_KOHM = 5.1
UNIT_W = 0.69
UNIT_L = 10.0
# slice and dump switch width per unit of slice weight, Ron about 3% of the slice
SWITCH_W = 8.0
# hold capacitor on each VM node, half of it in each of the node's two DACs
HOLD_CAPS = 7
# VM switch of each phase, fingers of this width with a driver each
VM_SWITCH_W = 100
VM_SWITCH_FINGERS = 2
# dump node: filter from vcm and decoupling, about 2 Mohm and 11 pF
DUMP_FILTER_W = 0.35
DUMP_FILTER_L = 2000
DUMP_CAPS = 6


def fet(name, model, drain, gate, source, body, width, length=0.15):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={width:g} l={length:g} ad={area:.4g} as={area:.4g} "
            f"pd={perimeter:.4g} ps={perimeter:.4g}")


def inverter(name, source, out):
    return [fet(f"{name}_p", "pfet_01v8", out, source, "vdd", "vdd", 0.84),
            fet(f"{name}_n", "nfet_01v8", out, source, "vss", "vss", 0.42)]


def nor(name, first, second, out):
    return [fet(f"{name}_p1", "pfet_01v8", f"{out}_mid", first, "vdd", "vdd", 0.84),
            fet(f"{name}_p2", "pfet_01v8", out, second, f"{out}_mid", "vdd", 0.84),
            fet(f"{name}_n1", "nfet_01v8", out, first, "vss", "vss", 0.42),
            fet(f"{name}_n2", "nfet_01v8", out, second, "vss", "vss", 0.42)]


def vm_dac():
    lines = ["* Binary resistor DAC of the vector modulator", NOTE,
             ".subckt vm_dac vdd vss vm_p vm_n sum_p sum_n dump "
             "pos4 pos3 pos2 pos1 pos0 neg4 neg3 neg2 neg1 neg0 off4 off3 off2 off1 off0",
             "",
             "* Each slice has its own straight, crossed and dump switch, so no switch resistance",
             "* is shared between slices. A slice that is off goes to the dump node, so every",
             "* code leaves the VM node the same load.",
             ""]
    lines += ["* hold the VM nodes between their LO pulses, about 12.5 pF a DAC",
              "* The TIAs charge these at start-up through the slices, which is what bounds them."]
    for half in ("p", "n"):
        lines.append(f"XChold_{half} vm_{half} vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={HOLD_CAPS}")
    lines.append("")
    for half, straight, crossed in (("p", "sum_p", "sum_n"), ("n", "sum_n", "sum_p")):
        for bit in range(5):
            units = 2 ** bit
            lines.append(f"* slice {units} of the {half} half")
            if half == "p" and bit == 0:
                lines.append(f"* unit about {UNIT_KOHM:g} kohm with heads at tt")
            for unit in range(units):
                lines.append(f"XR{half}{bit}_{unit} vm_{half} tap_{half}{bit} vss "
                             f"sky130_fd_pr__res_high_po w={UNIT_W:g} l={UNIT_L:g}")
            width = SWITCH_W * units
            if half == "p" and bit == 0:
                lines.append(f"* {SWITCH_W:g} um per unit weight, Ron about 3% of the slice at vcm")
            lines.append(fet(f"S{half}{bit}_straight", "nfet_01v8_lvt", f"tap_{half}{bit}",
                             f"pos{bit}", straight, "vss", width))
            lines.append(fet(f"S{half}{bit}_crossed", "nfet_01v8_lvt", f"tap_{half}{bit}",
                             f"neg{bit}", crossed, "vss", width))
            lines.append(fet(f"S{half}{bit}_dump", "nfet_01v8_lvt", f"tap_{half}{bit}",
                             f"off{bit}", "dump", "vss", width))
            lines.append("")
    lines.append(".ends vm_dac")
    return lines


def vm_dump():
    lines = ["* Quiet node for the off slices of the vector modulator", NOTE,
             ".subckt vm_dump vss vcm dump",
             "",
             "* The off slices carry the ripple of the held VM nodes, so the node has its own",
             "* decoupling.",
             "* No DC current flows in the filter, so the node sits at vcm. The filter is long",
             "* because vcm comes from a 30 kohm divider: the virtual grounds charge the node",
             "* through the slices at start-up, and a shorter filter held vcm low meanwhile.",
             f"XRfilter vcm dump vss sky130_fd_pr__res_high_po w={DUMP_FILTER_W:g} "
             f"l={DUMP_FILTER_L:g}",
             f"XCdecouple dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={DUMP_CAPS}",
             ".ends vm_dump"]
    return lines


def enables(code):
    return " ".join([f"{code}_pos{bit}" for bit in range(4, -1, -1)]
                    + [f"{code}_neg{bit}" for bit in range(4, -1, -1)]
                    + [f"{code}{bit}_b" for bit in range(4, -1, -1)])


def vm():
    lines = ["* Vector modulator downmixer", NOTE,
             ".include lo_driver.spice",
             ".include vm_dac.spice",
             "",
             ".subckt vm vdd vss vcm rep lo0 lo90 lo180 lo270 a_sign a4 a3 a2 a1 a0 "
             "b_sign b4 b3 b2 b1 b0 sum_i_p sum_i_n sum_q_p sum_q_n",
             "",
             "* drive the mixer gates, one driver a finger"]
    fingers = [chr(ord("a") + finger) for finger in range(VM_SWITCH_FINGERS)]
    for phase in (0, 90, 180, 270):
        for finger in fingers:
            lines.append(f"Xdrive{phase}{finger} vdd vss lo{phase} gate{phase}{finger} lo_driver")
    resistance = 12.5 * 100 / (VM_SWITCH_W * VM_SWITCH_FINGERS)
    lines += ["", f"* mixer switches, Ron about {resistance:.3g} ohm at vcm"]
    for phase, node in ((0, "i_vm_p"), (90, "q_vm_p"), (180, "i_vm_n"), (270, "q_vm_n")):
        for finger in fingers:
            lines.append(fet(f"switch{phase}{finger}", "nfet_01v8_lvt", "rep",
                             f"gate{phase}{finger}", node, "vss", VM_SWITCH_W))
    for code in ("a", "b"):
        lines += ["", f"* invert code {code}"]
        lines += inverter(f"inv_{code}_sign", f"{code}_sign", f"{code}_sign_b")
        for bit in range(4, -1, -1):
            lines += inverter(f"inv_{code}{bit}", f"{code}{bit}", f"{code}{bit}_b")
        lines += ["", f"* decode code {code} into slice enables"]
        for bit in range(4, -1, -1):
            lines += nor(f"nor_{code}_pos{bit}", f"{code}{bit}_b", f"{code}_sign", f"{code}_pos{bit}")
            lines += nor(f"nor_{code}_neg{bit}", f"{code}{bit}_b", f"{code}_sign_b", f"{code}_neg{bit}")
    lines += ["", "* weight I_vm and Q_vm by a + jb",
              "* The Q_vm to TIA I DAC has its sum ports swapped, so that code b acts there as -b.",
              f"Xdac_ii vdd vss i_vm_p i_vm_n sum_i_p sum_i_n dump {enables('a')} vm_dac",
              f"Xdac_qi vdd vss q_vm_p q_vm_n sum_i_n sum_i_p dump {enables('b')} vm_dac",
              f"Xdac_iq vdd vss i_vm_p i_vm_n sum_q_p sum_q_n dump {enables('b')} vm_dac",
              f"Xdac_qq vdd vss q_vm_p q_vm_n sum_q_p sum_q_n dump {enables('a')} vm_dac",
              "", "* quiet node of the off slices at vcm",
              "Xdump vss vcm dump vm_dump",
              "", "* wire-load estimates",
              "Cwire_rep rep vss 50f"]
    for node in ("i_vm_p", "q_vm_p", "i_vm_n", "q_vm_n"):
        lines.append(f"Cwire_{node} {node} vss 50f")
    for node in ("sum_i_p", "sum_i_n", "sum_q_p", "sum_q_n"):
        lines.append(f"Cwire_{node} {node} vss 100f")
    lines += ["", ".ends vm"]
    return lines


CELL_TEXT = {"vm.spice": vm, "vm_dac.spice": lambda: vm_dac() + [""] + vm_dump()}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else CELLS
    for name, write in CELL_TEXT.items():
        path = folder / name
        path.write_text("\n".join(write()) + "\n")
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

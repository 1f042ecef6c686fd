#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divider_tree.py  types out the divider's 16:1 tap tree
# ------------------------------------------------------------------------------
"""Prints the tap-tree section of cells/divider.spice (transmission-gate 2:1 selectors)."""


def gate(name, a, b, on_n, on_p):
    return [f"X{name}N {a} {on_n} {b} VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"X{name}P {a} {on_p} {b} VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58"]


def selector(name, out, in0, in1, bit):
    return gate(name + "A", in0, out, f"S{bit}B", f"TRIM{bit}") + gate(name + "B", in1, out, f"TRIM{bit}", f"S{bit}B")


def tree():
    lines, level, prefix = [], [f"T{code}" for code in range(16)], "ABCD"
    for bit in range(4):
        outputs = []
        for pair in range(len(level) // 2):
            out = "TAP" if len(level) == 2 else f"{prefix[bit]}{pair}"
            lines.append(f"* TRIM{bit}, inputs {level[2 * pair]} {level[2 * pair + 1]}")
            lines += selector(f"M{bit}{pair}", out, level[2 * pair], level[2 * pair + 1], bit)
            outputs.append(out)
        level = outputs
    return lines


if __name__ == "__main__":
    print("\n".join(tree()))

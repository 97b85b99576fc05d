#!/usr/bin/env python3
"""Writes tb/regfile/read.sp, and tb/regfile/bitline.sp from its first cycles, from the cycles of tb/regfile/read.py
(python3 tb/regfile/read_deck.py)."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from read import BITS, PRESET, READS, WORDS, writes  # noqa: E402

DECK = HERE / "read.sp"
BITLINE_DECK = HERE / "bitline.sp"
# The bitline bench runs cycles 0 and 1 of the read bench and stops at the end of cycle 1's high phase.
BITLINE_CYCLES = 2
ADDRESS_BITS = 3


def inputs(cycles=len(READS)):
    """Each input pin's value in each of the first cycles, in the block's port order."""
    written = writes()[:cycles]
    values = {"we": [1] * cycles}
    values |= {f"waddr{k}": [word >> k & 1 for word, _ in written] for k in reversed(range(ADDRESS_BITS))}
    values |= {f"wdata{k}": [data >> k & 1 for _, data in written] for k in reversed(BITS)}
    values |= {f"raddr{k}": [word >> k & 1 for word in READS[:cycles]] for k in reversed(range(ADDRESS_BITS))}
    return values


def pwl(levels):
    """Source of the inverted level, moving tmove after each falling edge before a new value."""
    level = lambda bit: "0" if bit else "{vdd}"
    points = [f"0 {level(levels[0])}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = f"tfirst + {cycle - 1} * tperiod + thigh + tmove"
            points.append(f"{{({at}) * 1n}} {level(levels[cycle - 1])} {{({at} + tedge) * 1n}} {level(levels[cycle])}")
    return "pwl(" + " ".join(points) + ")"


def ic(node, value):
    """An .ic line setting node (with {bit} in its name) to each bit of value."""
    return ".ic " + " ".join(f"v(xblock.{node.format(bit=bit)})={'{vdd}' if value >> bit & 1 else 0}" for bit in BITS)


def ic_lines():
    lines = []
    for word in WORDS:
        lines += [ic(f"xbit_{word}_{{bit}}.q", PRESET[word]), ic(f"xbit_{word}_{{bit}}.qb", PRESET[word] ^ 0xFF)]
    return lines


def deck(cycles=len(READS)):
    """The read deck, or with fewer cycles the bitline deck that ends with the high phase of its last cycle."""
    values = inputs(cycles)
    short = cycles < len(READS)
    first_write = writes()[0][1]
    first_read = PRESET[READS[0]]
    lines = [
        (f"* regfile_8x8 bitline time, cycles 0 to {cycles - 1} of read.sp, extracted block" if short
         else "* regfile_8x8 read access and bitline time, extracted block"),
        f"* Written by tb/regfile/read_deck.py from the cycles in tb/regfile/read.py; run that script after changing either.",
        "",
        "* clock and timing, in ns; the inputs of a cycle move tmove after the falling edge before it",
        "* CLK is low for 7.5 ns: at ss_hot the block's read decode settles up to 7.8 ns after CLK falls (RADDR[0]",
        "* rising) and CK rises 1.3 ns after CLK, so the published 4.79 ns does not hold on the block (design review, M4).",
        ".param thigh=5.5 tlow=7.5 tfirst=2 tedge=0.1 tmove=0.5 tmax=0.075",
        ".param tperiod={thigh + tlow}",
        (f".param tstop={{tfirst + {cycles - 1} * tperiod + thigh}}" if short
         else f".param tstop={{tfirst + {cycles} * tperiod}}"),
        "",
        "* supplies",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "",
        "* input drivers",
        ".subckt input_driver in out vdd vss wn=0.84 wp=2",
        "xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35",
        ".ends",
        "",
        f"* CLK, {cycles} cycles; the clock buffer's first stage is about 17 fF",
        "vclk clk_b 0 pulse({vdd} 0 {tfirst * 1n} {tedge * 1n} {tedge * 1n} {(thigh - tedge) * 1n} {tperiod * 1n})",
        "xclk clk_b clk vdd vss input_driver wn=2.52 wp=6",
        "",
        "* inputs",
        "* Every cycle reads one word and writes another four words away, as listed in read.py.",
    ]
    for name, levels in values.items():
        source = pwl(levels) if len(set(levels)) > 1 else ("0" if levels[0] else "{vdd}")
        lines.append(f"v{name} {name}_b 0 {source}")
        lines.append(f"x{name} {name}_b {name} vdd vss input_driver")
    pins = " ".join(["clk", "we", *[f"waddr{k}" for k in reversed(range(ADDRESS_BITS))], *[f"wdata{k}" for k in reversed(BITS)],
                     *[f"raddr{k}" for k in reversed(range(ADDRESS_BITS))], *[f"rdata{k}" for k in reversed(BITS)], "vdd", "vss"])
    lines += [
        "",
        "* block",
        f"xblock {pins} regfile_8x8",
        "",
        "* RDATA pins",
        *[f"crdata{bit} rdata{bit} 0 20f" for bit in BITS],
        "",
        "* stored data: even words 0x55, odd words 0xAA",
        *ic_lines(),
        "",
        "* Flops and sense latches start from the other data than their first cycle, so that WBL and RDATA move in it.",
        ic("xflop{bit}.s", first_write ^ 0xFF),
        ic("xflop{bit}.sb", first_write),
        ic("xsense{bit}.latch", first_read),
        ic("xsense{bit}.latch_b", first_read ^ 0xFF),
        "",
        "* A 2 ns maximum step left points 230 ps apart on the RDATA edges and read the smoke run 3 % slow at ss_hot;",
        "* against 50 ps, 75 ps moved cycle 1's figures at ss_hot by 0.2 % (access) and 0.1 % (bitline).",
        ".tran 50p {tstop * 1n} 0 {tmax * 1n}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=7",
        "run",
        "wrdata read.txt v(clk) " + " ".join(f"v(rdata{bit})" for bit in BITS),
        "+ " + " ".join(f"v(xblock.rwl{word})" for word in WORDS),
        "+ " + " ".join(f"v(xblock.so{bit})" for bit in BITS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    DECK.write_text(deck())
    BITLINE_DECK.write_text(deck(BITLINE_CYCLES))
    return 0


if __name__ == "__main__":
    sys.exit(main())

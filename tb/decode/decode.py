#!/usr/bin/env python3
"""Edge margins of the address latches and the decode check, from the waveforms of tb/decode/decode.sp."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "readpath"))
from readpath import WaveError, Waves, clock_edges, post_arguments, print_figures, supply  # noqa: E402

ROWS = range(8)

# inputs of each cycle, as decode.sp gives them for order 0; order 1 swaps the two cycles
VALUES_A = {"we": 1, "waddr": 0, "wdata": 1, "raddr": 5}
VALUES_B = {"we": 0, "waddr": 7, "wdata": 0, "raddr": 2}
STORED = {5: 1}

# an unselected wordline fails above a tenth of VDD, a selected one below nine tenths
PULSE = 0.1
FULL = 0.9


def cycles(order):
    return [VALUES_A, VALUES_B] if order == 0 else [VALUES_B, VALUES_A]


def words_before(order, cycle):
    """Each word's bit before the given cycle, after the writes of the cycles ahead of it."""
    words = {row: STORED.get(row, 0) for row in ROWS}
    for values in cycles(order)[:cycle]:
        if values["we"]:
            words[values["waddr"]] = values["wdata"]
    return words


def first(times):
    """The earliest of the crossings found, or None if none was."""
    found = [time for time in times if time is not None]
    return min(found) if found else None


def last(times):
    if None in times:
        return None
    return max(times)


def latch_closed(waves, vdd, start, stop):
    """Time at which both input paths of the latches are off after a rising edge of CLK.

    The pmos path shuts with the first of CK and CKL to rise, the nmos path with the first of CKB and
    CKLB to fall, and the latch is closed once both are shut. The late taps may move only after CLK
    falls, and then the early ones alone shut the paths.
    """
    half = vdd / 2
    pmos = first([waves.crossing("v(ck)", half, True, start, stop), waves.crossing("v(ckl)", half, True, start, stop)])
    nmos = first([waves.crossing("v(ckb)", half, False, start, stop), waves.crossing("v(cklb)", half, False, start, stop)])
    if pmos is None or nmos is None:
        raise WaveError(f"the latch clocks do not all move after CLK rises at {start * 1e9:.3f} ns")
    return max(pmos, nmos)


def latch_open(waves, vdd, start, stop):
    """Time at which either input path of the latches conducts after a falling edge of CLK.

    The pmos path opens once CK and CKL are both low, the nmos path once CKB and CKLB are both high.
    """
    half = vdd / 2
    pmos = last([waves.crossing("v(ck)", half, False, start, stop), waves.crossing("v(ckl)", half, False, start, stop)])
    nmos = last([waves.crossing("v(ckb)", half, True, start, stop), waves.crossing("v(cklb)", half, True, start, stop)])
    if pmos is None or nmos is None:
        raise WaveError(f"the latch clocks do not all move after CLK falls at {start * 1e9:.3f} ns")
    return min(pmos, nmos)


def gates():
    return [f"v(xrow{row}.x{port}_driver.wlb)" for port in ("read", "write") for row in ROWS]


def wordlines():
    return [f"v({port}{row})" for port in ("rwl", "wwl") for row in ROWS]


def margins(waves, vdd):
    """Worst margin at each edge over the cycles, and the stage times of the worst cycle, in seconds."""
    edges = clock_edges(waves, vdd)
    half = vdd / 2
    rising, falling = [], []
    for index, (rise, fall) in enumerate(edges):
        if fall is None:
            break
        stop = edges[index + 1][0] if index + 1 < len(edges) else waves.time[-1]
        closed = latch_closed(waves, vdd, rise, stop)
        opened = [at for name in gates() if (at := waves.crossing(name, half, False, rise, stop)) is not None]
        if not opened:
            raise WaveError(f"cycle {index}: no wordline gate opens")
        rising.append((min(opened) - closed, closed - rise, min(opened) - rise))

        # a wordline may only reach half VDD after CLK falls when the high phase is short
        high = [name for name in wordlines() if max(waves.window(name, rise, stop)) > half]
        if not high:
            raise WaveError(f"cycle {index}: no wordline rises")
        closing = [waves.last_crossing(name, half, False, fall, stop) for name in high]
        if None in closing:
            raise WaveError(f"cycle {index}: a wordline stays high through the low phase")
        opening = latch_open(waves, vdd, fall, stop)
        falling.append((opening - max(closing), max(closing) - fall, opening - fall))
    if not rising or not falling:
        raise WaveError("no whole cycle in the run")
    return min(rising), min(falling)


def failures(waves, vdd, order):
    """Every way in which the run differs from what the inputs of each cycle ask for, as text."""
    edges = clock_edges(waves, vdd)
    if len(edges) != 2:
        raise WaveError(f"CLK rises {len(edges)} times, and the deck has two cycles")
    found = []
    for index, values in enumerate(cycles(order)):
        rise = edges[index][0]
        stop = edges[index + 1][0] if index + 1 < len(edges) else waves.time[-1]
        wanted = {f"v(rwl{values['raddr']})"}
        if values["we"]:
            wanted.add(f"v(wwl{values['waddr']})")
        for name in wordlines():
            peak = max(waves.window(name, rise, stop))
            if name in wanted and peak < FULL * vdd:
                found.append(f"cycle {index}: {name} reaches only {peak:.3f} V")
            if name not in wanted and peak > PULSE * vdd:
                found.append(f"cycle {index}: {name} pulses to {peak:.3f} V")

        # RDATA just before the next rising edge, or at the end
        level = waves.window("v(rdata)", stop - 20e-12, stop)
        if not level:
            raise WaveError(f"cycle {index}: no row of RDATA before {stop * 1e9:.3f} ns")
        bit = words_before(order, index)[values["raddr"]]
        if not (level[-1] >= FULL * vdd if bit else level[-1] <= (1 - FULL) * vdd):
            found.append(f"cycle {index}: RDATA is {level[-1]:.3f} V reading word {values['raddr']}, which holds {bit}")

    for row, bit in words_before(order, len(cycles(order))).items():
        level = waves[f"v(xrow{row}.xbit.q)"][-1]
        if not (level >= FULL * vdd if bit else level <= (1 - FULL) * vdd):
            found.append(f"word {row} ends at {level:.3f} V and should hold {bit}")
    return found


def write_data(waves, vdd, order):
    """The longest time from a rising edge of CLK to WBL at half VDD, over the cycles whose WDATA moves WBL.

    WBL's level before the first edge is whatever the flop settled to, so a cycle counts only where WBL
    stands at the other level when CLK rises.
    """
    edges = clock_edges(waves, vdd)
    found = []
    for index, values in enumerate(cycles(order)):
        rise = edges[index][0]
        stop = edges[index + 1][0] if index + 1 < len(edges) else waves.time[-1]
        ahead = waves.window("v(wbl)", rise - 20e-12, rise)
        if not ahead:
            raise WaveError(f"cycle {index}: no row of WBL before CLK rises")
        if (ahead[-1] > vdd / 2) == bool(values["wdata"]):
            continue
        at = waves.crossing("v(wbl)", vdd / 2, bool(values["wdata"]), rise, stop)
        if at is None:
            raise WaveError(f"cycle {index}: WBL does not follow WDATA to {values['wdata']}")
        found.append(at - rise)
    if not found:
        raise WaveError("WBL never moves")
    return max(found)


def report(waves, vdd, order):
    (rise_margin, close, open_gate), (fall_margin, close_wordline, open_latch) = margins(waves, vdd)
    found = failures(waves, vdd, order)
    wbl = write_data(waves, vdd, order)
    lines = [f"# {line}" for line in found]
    lines += [
        f"rise_margin_ps = {rise_margin * 1e12:.1f}",
        f"clk_latch_closed_ps = {close * 1e12:.1f}",
        f"clk_gate_open_ps = {open_gate * 1e12:.1f}",
        f"fall_margin_ps = {fall_margin * 1e12:.1f}",
        f"clk_wordline_closed_ps = {close_wordline * 1e12:.1f}",
        f"clk_latch_open_ps = {open_latch * 1e12:.1f}",
        f"clk_wbl_ps = {wbl * 1e12:.1f}",
        f"errors = {len(found)}",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--order", type=int, choices=(0, 1), help="order of the deck's inputs (default: $SIGNOFF_ORDER, else 0)")
    args = post_arguments(parser, argv, "decode.txt")
    if args.order is None:
        text = os.environ.get("SIGNOFF_ORDER", "0")
        try:
            args.order = int(float(text))
        except (ValueError, OverflowError):
            parser.error(f"SIGNOFF_ORDER is {text!r}, not 0 or 1")
        if args.order not in (0, 1) or float(text) != args.order:
            parser.error(f"SIGNOFF_ORDER is {text!r}, not 0 or 1")

    return print_figures("decode", lambda: report(Waves(args.file), supply(args.vdd), args.order))


if __name__ == "__main__":
    sys.exit(main())

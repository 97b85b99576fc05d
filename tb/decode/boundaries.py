#!/usr/bin/env python3
"""Hold, setup and minimum CLK low times of the decode path as boundaries, and the check of the published ones."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from decode import failures  # noqa: E402
from readpath import WaveError, Waves  # noqa: E402
from runs import RunError, ngspice, sign_off_deck  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "decode.sp"
PUBLISHED = HERE / "published.txt"

GROUPS = ("we", "waddr", "wdata", "raddr")

# phases of CLK when they are not searched, in ns
HIGH = 4.0
LOW = 7.0
# inputs that are not searched move this long after CLK falls
EARLY = 0.2

# grid of every search, in ps
STEP = 10

# search ranges in ps: (end that must fail, end that must pass)
RANGES = {
    "hold": (-1280, 1280),
    "setup_we": (0, 5120),
    "setup_waddr": (0, 5120),
    "setup_wdata": (-1280, 2560),
    "setup_raddr": (0, 5120),
    "min_low": (320, 7680),
}


class SearchError(RunError):
    pass


def timing(quantity, value_ps):
    """Deck parameters of a run that puts the quantity at value_ps."""
    if quantity not in RANGES:
        raise SearchError(f"no quantity {quantity!r}")
    value = value_ps / 1000
    params = {"thigh": HIGH, "tlow": LOW}
    moves = dict.fromkeys(GROUPS, HIGH + EARLY)
    if quantity == "hold":
        moves = dict.fromkeys(GROUPS, value)
    elif quantity.startswith("setup_"):
        moves[quantity.removeprefix("setup_")] = HIGH + LOW - value
    elif quantity == "min_low":
        params["tlow"] = value
        moves = dict.fromkeys(GROUPS, HIGH)
    params.update({f"tmove_{group}": at for group, at in moves.items()})
    return params


def set_params(template, values):
    """The deck with each named .param given a new value; each must appear exactly once with a number."""
    text = template
    for name, value in values.items():
        pattern = rf"(?m)^(\.param\b[^\n]*?\b{name}\s*=\s*)[-+0-9.eE]+(?=\s|$)"
        text, count = re.subn(pattern, rf"\g<1>{value:.6g}", text)
        if count != 1:
            raise SearchError(f"{DECK.name}: expected one '.param {name}=' with a number, found {count}")
    return text


def run(template, folder, quantity, value_ps, order, vdd):
    """Failures of one run, as text."""
    values = timing(quantity, value_ps)
    values["order"] = order
    here = folder / f"{quantity}_{value_ps}_order{order}"
    ngspice(here, sign_off_deck(set_params(template, values), DECK.name), f"for {quantity} at {value_ps} ps")
    return failures(Waves(here / "decode.txt"), vdd, order)


def trial(template, folder, quantity, value_ps, vdd, pool):
    """Failures of both orders at one value."""
    jobs = [pool.submit(run, template, folder, quantity, value_ps, order, vdd) for order in (0, 1)]
    found = []
    for order, job in enumerate(jobs):
        found += [f"order {order}: {line}" for line in job.result()]
    return found


def search(check, failing, passing, step=STEP):
    """The least grid value that passes, by bisection between an end that fails and one that passes.

    check(value) is True when the run at value passes. Values are in ps on a grid of step.
    """
    if failing % step or passing % step or failing >= passing:
        raise SearchError(f"search ends {failing} and {passing} ps are not on the {step} ps grid in order")
    if not check(passing):
        raise SearchError(f"the run fails at {passing} ps, the end that must pass")
    if check(failing):
        raise SearchError(f"the run passes at {failing} ps, the end that must fail")
    while passing - failing > step:
        middle = (failing + passing) // 2 // step * step
        if check(middle):
            passing = middle
        else:
            failing = middle
    return passing


def read_published(path=PUBLISHED):
    """Published figures as {quantity: (value_ps, corner that sets it)}."""
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise SearchError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 3 or words[0] not in RANGES or not re.fullmatch(r"-?\d+", words[1]):
            raise SearchError(f"{path}:{number}: expected 'quantity value_ps corner', got {line.strip()!r}")
        if words[0] in found:
            raise SearchError(f"{path}:{number}: {words[0]} given twice")
        found[words[0]] = (int(words[1]), words[2])
    missing = [quantity for quantity in RANGES if quantity not in found]
    if missing:
        raise SearchError(f"{path}: no figure for {', '.join(missing)}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("search", "check"), help="find the boundaries, or check the published ones")
    parser.add_argument("--only", choices=sorted(RANGES), action="append", help="search these quantities alone")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="orders run side by side")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        print(f"boundaries: {', '.join(missing)} not set; run it as a sign-off command bench", file=sys.stderr)
        return 1
    folder, vdd, corner = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
    template = DECK.read_text()
    lines = []
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            if args.mode == "search":
                for quantity in args.only or list(RANGES):
                    runs = {}

                    def check(value_ps, quantity=quantity, runs=runs):
                        runs[value_ps] = trial(template, folder, quantity, value_ps, vdd, pool)
                        return not runs[value_ps]

                    found = search(check, *RANGES[quantity])
                    # each figure as soon as it is found, so that a later failure keeps it in the log
                    for value_ps, failed in sorted(runs.items()):
                        print(f"# {quantity} {value_ps} ps: " + (f"{failed[0]} and {len(failed) - 1} more" if failed else "passes"))
                    print(f"{quantity}_ps = {found}", flush=True)
            else:
                published = read_published()
                total, missed = 0, 0
                for quantity, (value_ps, setter) in published.items():
                    failed = trial(template, folder, quantity, value_ps, vdd, pool)
                    lines += [f"# {quantity} at {value_ps} ps: {line}" for line in failed]
                    total += len(failed)
                    if setter == corner:
                        # one failing order is enough to show the boundary
                        early = []
                        for order in (0, 1):
                            early = run(template, folder, quantity, value_ps - STEP, order, vdd)
                            if early:
                                break
                        lines.append(f"# {quantity} at {value_ps - STEP} ps: " + (early[0] if early else "passes"))
                        missed += not early
                lines += [f"published_errors = {total}", f"early_passes = {missed}"]
    except (RunError, WaveError) as error:
        print(f"boundaries: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Sign-off command benches: a deck after the sign-off's header and netlist, and one ngspice run of it."""

import os
import re
import subprocess


class RunError(Exception):
    pass


def sign_off_deck(text, name):
    """The deck after the sign-off's header and netlist, with one ngspice thread as the sign-off runs its own."""
    lines = text.split("\n")
    title, body = lines[0], "\n".join(lines[1:])
    if ".control" not in body:
        raise RunError(f"{name}: no .control block")
    body = body.replace(".control", ".control\nset num_threads=1", 1)
    return "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}", body])


def ngspice(folder, deck, what):
    """Runs the deck in its own folder. A non-zero exit or an Error line fails, naming what was run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    errors = re.findall(r"(?m)^Error.*$", (folder / "run.log").read_text())
    if done.returncode or errors:
        raise RunError(f"ngspice failed {what}: {errors[0] if errors else f'exit {done.returncode}'}; see {folder}/run.log")

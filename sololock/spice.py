# ===========================================================================
# sololock/spice.py : ngspice runs for the command benches
# ===========================================================================
import os
import re
import subprocess


class SimulationError(RuntimeError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def run(deck_text, folder, name):
    """Write deck `name`.sp in `folder`, run ngspice in batch on one thread, return its output.

    Fails on a non-zero exit, on any ngspice error line and on a failed
    measure, so a caller never reads a stale or partial result.
    """
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck}")
    bad = [line for line in output.split("\n")
           if re.search(r"(?i)^\s*error\b|failed!|singular matrix|timestep too small", line)]
    if bad:
        raise SimulationError(f"ngspice on {deck}: {bad[0].strip()}")
    return output


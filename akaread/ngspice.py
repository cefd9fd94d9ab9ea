import os
import shutil
import subprocess
from pathlib import Path

from akaread import kit

FATAL = ("error", "unable to find definition", "could not find a valid modelname", "simulation interrupted")


class SimulationError(RuntimeError):
    pass


def run_deck(text, folder, name="deck"):
    """Runs one ngspice batch job in its own folder and returns what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")

    # The kit's .spiceinit finds its OSDI models through PDK, which is another kit on these machines.
    env = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck}; see {name}.out")
    check_output(output, deck)
    return output


def check_output(output, deck="deck"):
    for line in output.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL) and "no error" not in lowered:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}")

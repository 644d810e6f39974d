# ==============================================================================
# deck_run.py    one block deck through run_deck.sh
# ==============================================================================
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DeckFailed(RuntimeError):
    pass


# one deck run, its figures by name
def run(deck, folder, header, cells, params=None, script=None):
    script = script or ROOT / "benches" / "run_deck.sh"
    args = ["bash", str(script), str(deck), str(folder)]
    args += [f"{key}={value}" for key, value in (params or {}).items()]
    environment = dict(os.environ, HEADER=str(header), CELLS=str(cells))
    process = subprocess.run(args, env=environment, capture_output=True, text=True)
    if process.returncode != 0:
        raise DeckFailed(f"{Path(deck).name} in {folder} failed: {process.stderr.strip()[-600:]}")

    # figure lines
    figures = {}
    for line in process.stdout.splitlines():
        if line.startswith("fig: ") and "=" in line:
            key, value = line[5:].split("=", 1)
            try:
                figures[key.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                raise DeckFailed(f"{Path(deck).name}: unparsed figure line: {line}")
    return figures

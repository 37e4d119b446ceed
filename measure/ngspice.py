# ============================================================================
# ngspice.py  --  batch ngspice runs for the project's own decks
# ============================================================================

import re
import subprocess

from measure.waveform import MeasureError

FAILURE = re.compile(r"\berror\b|timestep too small|simulation interrupted|aborted",
                     re.IGNORECASE)


# ngspice's notes on stderr can land in the middle of a printed line on
# stdout, so the two streams go to separate files.
def run(deck):
    """Runs a deck in its own folder and returns its printout."""
    log = deck.with_suffix(".log")
    notes = deck.with_suffix(".err")
    try:
        with open(log, "w") as output, open(notes, "w") as errors:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                  stdout=output, stderr=errors)
    except OSError as error:
        raise MeasureError(f"{deck}: ngspice did not start ({error.strerror})") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited {done.returncode}")
    for path, lines in ((log, text), (notes, notes.read_text(errors="replace"))):
        for line in lines.splitlines():
            if FAILURE.search(line):
                raise MeasureError(f"{path}: {line.strip()}")
    return text

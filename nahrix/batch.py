"""One ngspice deck in batch mode, checked for a clean finish"""

import os
import subprocess

FAILURE_WORDS = ("error", "singular", "failed", "aborted", "not found", "could not find")


def run_deck(deck, log, finished, error):
    """Run deck in its own folder with its output in log; raise error unless it finished cleanly."""
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text().lower()
    if result.returncode != 0:
        raise error(f"ngspice exit status {result.returncode}, see {log}")
    for word in FAILURE_WORDS:
        if word in text:
            raise error(f"'{word}' in {log}")
    if finished not in text:
        raise error(f"control block did not finish, see {log}")
    return text


def signoff_variable(name, error):
    """Return the variable that signoff sets for a bench's run; raise error when it is unset."""
    value = os.environ.get(name, "")
    if not value:
        raise error(f"{name} is not set; run this bench through signoff sim")
    return value

# ============================================================================
# records.py  run folder, errors and figure lines for post scripts
# ============================================================================
"""Shared pieces of the post scripts."""

import os


class RecordError(Exception):
    """A bench record that is missing, empty or garbled."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set, so the run folder is unknown")
    return folder


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")

import os
from pathlib import Path

CODES = range(16)


def run_folder():
    return Path(os.environ["SIGNOFF_DIR"])


def code_file(prefix, code):
    return run_folder() / f"{prefix}_{code:04b}"

"""JSON input files"""

import json
from pathlib import Path


def read(path, error):
    """Parsed JSON of a file; a missing or garbled file raises the given exception class with the reason."""
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError as cause:
        raise error(f"{path}: file is missing") from cause
    except ValueError as cause:
        raise error(f"{path}: not valid JSON ({cause})") from cause

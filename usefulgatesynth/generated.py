# ----------------------------------------------------------------------
# generated.py  Writing generated JSON files
# ----------------------------------------------------------------------
import json
from pathlib import Path

from usefulgatesynth.errors import UsefulError


def generated_json(generator, body):
    """JSON text whose first line names the command that wrote it."""
    text = json.dumps(body, indent=2, sort_keys=True)
    return "{" + json.dumps("generator") + ": " + json.dumps(generator) + ",\n" + text[2:] + "\n"


def write_text(path, text):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding="utf-8")
    except OSError as error:
        raise UsefulError(f"cannot write {path}: {error.strerror}")
    return text

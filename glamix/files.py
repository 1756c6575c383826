import tomllib
from pathlib import Path


def read_toml(path, kind, error):
    """A TOML file as a dict; a missing or garbled file raises `error` naming the kind of file."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{kind} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as garbled:
        raise error(f"{kind} {path} is not valid TOML: {garbled}") from garbled

import tomllib
from pathlib import Path

import yaml


def read_yaml(path, error: type, what: str = "file", hint: str = ""):
    """A YAML file's content; a missing or garbled file raises error with one line naming the path."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: expected a {what}, found no such file{hint}")
    try:
        return yaml.safe_load(path.read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as failure:
        first = " ".join(str(failure).split()) if isinstance(failure, UnicodeDecodeError) else \
            str(failure).strip().splitlines()[0]
        raise error(f"{path}: expected a {what} in YAML; it is not YAML ({first}){hint}") from None


def read_toml(path, error: type, what: str = "file") -> dict:
    """A TOML file's content; a missing or garbled file raises error with one line naming the path."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: expected a {what}, found no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: expected a {what} in TOML; it is not TOML ({failure})") from None

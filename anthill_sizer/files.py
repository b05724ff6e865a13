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

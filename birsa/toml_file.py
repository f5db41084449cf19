import tomllib
from pathlib import Path

from birsa.design_error import DesignError


def read_toml(path, kind):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{kind} {path} not found")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{kind} {path} is not valid TOML: {error}") from None

"""Configuration rows"""

import tomllib
from pathlib import Path


def load_config(root, path):
    """Return the corners of one configuration file and the rows of it and of everything it includes."""
    data = tomllib.loads((Path(root) / path).read_text())
    rows = {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        rows.update(load_config(root, included)[1])
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return data.get("corner", []), rows


def load_corners(root, path):
    """Return the corners of one configuration file and of everything it includes."""
    data = tomllib.loads((Path(root) / path).read_text())
    corners = []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        corners += load_corners(root, included)
    return corners + data.get("corner", [])

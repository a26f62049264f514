"""Configuration rows"""

import re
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


CELL_TITLE = re.compile(r"^\* ([A-Za-z_]\w*)(?:, (.+))?$")


def netlist_sources(paths):
    """Return {cell: 'schematic' or how it was extracted} from the cells.spice files that signoff wrote for runs."""
    sources = {}
    for path in sorted(paths):
        lines = Path(path).read_text().splitlines()
        for line, following in zip(lines, lines[1:]):
            match = CELL_TITLE.match(line.strip())
            if match and following.lower().startswith(".subckt"):
                sources[match.group(1)] = match.group(2) or "schematic"
    return sources

# Reads the cell list and layout path of a sign-off configuration for the own checks.

import tomllib


class ConfigError(Exception):
    pass


def read_cells(path):
    """Gives (layout template, cell names) from the [library] table of a sign-off TOML."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"cannot parse {path}: {error}")
    library = config.get("library")
    if not isinstance(library, dict):
        raise ConfigError(f"{path} has no [library] table")
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise ConfigError(f"{path} has no [library] cells list of names")
    layout = library.get("layout")
    if not isinstance(layout, str) or not layout:
        raise ConfigError(f"{path} has no [library] layout path")
    return layout, cells

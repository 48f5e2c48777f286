import pathlib
import tomllib


def listed(path, key):
    """Every entry of the array of tables `key` (corner, spec, cell), included files first."""
    config = tomllib.loads(pathlib.Path(path).read_text())
    included = listed(config["include"], key) if "include" in config else []
    return included + list(config.get(key, []))

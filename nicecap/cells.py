import sys
import tomllib
from pathlib import Path


def cells(folder="signoff"):
    """(cells with a layout, cells with a schematic only) of every configuration in folder."""
    drawn, schematic_only = [], []
    configs = sorted(p for p in Path(folder).glob("*.toml") if not p.name.endswith(".limits.toml"))
    for path in configs:
        library = tomllib.loads(path.read_text()).get("library", {})
        names = library.get("cells", [])
        (schematic_only if library.get("layout", None) == "" else drawn).extend(names)
    return drawn, schematic_only


def main(argv):
    if len(argv) != 1 or argv[0] not in ("layout", "schematic"):
        print("usage: python3 -m nicecap.cells layout|schematic", file=sys.stderr)
        return 2
    drawn, schematic_only = cells()
    print(" ".join(drawn if argv[0] == "layout" else drawn + schematic_only))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

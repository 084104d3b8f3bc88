import sys
import tomllib
from pathlib import Path


def cells(folder="signoff"):
    """(cells with a layout, cells with a schematic only) of every configuration in folder.

    A configuration's cells are [library] cells and the names of its [[cell]] entries; a
    [[cell]] entry's own layout takes the place of [library] layout, and a layout of ""
    means the cell has none."""
    drawn, schematic_only = [], []
    configs = sorted(p for p in Path(folder).glob("*.toml") if not p.name.endswith(".limits.toml"))
    for path in configs:
        config = tomllib.loads(path.read_text())
        library = config.get("library", {})
        names = list(library.get("cells", []))
        own = {}
        for entry in config.get("cell", []):
            if "name" not in entry:
                raise ValueError(f"{path}: a [[cell]] entry has no name")
            if entry["name"] in own:
                raise ValueError(f"{path}: two [[cell]] entries name {entry['name']}")
            own[entry["name"]] = entry
            if entry["name"] not in names:
                names.append(entry["name"])
        for name in names:
            layout = own.get(name, {}).get("layout", library.get("layout", None))
            (schematic_only if layout == "" else drawn).append(name)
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

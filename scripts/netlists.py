import sys
import tomllib
from pathlib import Path


def drawn(settings):
    """The cells of a configuration that have a layout, by name."""
    return {cell["name"]: cell for cell in settings.get("cell", []) if cell.get("layout")}


def main():
    config = Path(sys.argv[1])
    settings = tomllib.loads(config.read_text())
    drawn_cells, schematic, netlist = [], [], []
    own = {cell["name"]: cell for cell in settings.get("cell", [])}
    for name in settings.get("library", {}).get("cells", []):
        layout = drawn(settings).get(name, {}).get("layout")
        if layout:
            if not Path(layout).is_file():
                sys.exit(f"netlists: {name} has no layout at {layout}")
            kind = {"c": "capacitance", "rc": "resistance and capacitance"}[own[name].get("parasitics", "c")]
            drawn_cells.append(f"{name} extracted from {layout} with {kind}")
        elif own.get(name, {}).get("netlist"):
            netlist.append(f"{name} from {own[name]['netlist']}")
        else:
            schematic.append(name)
    parts = drawn_cells + ([f"{', '.join(schematic)} from schematics"] if schematic else []) + netlist
    print("netlists: " + "; ".join(parts))


if __name__ == "__main__":
    main()

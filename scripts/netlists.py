import sys
import tomllib
from pathlib import Path


def main():
    config = Path(sys.argv[1])
    settings = tomllib.loads(config.read_text())
    drawn, schematic, netlist = [], [], []
    own = {cell["name"]: cell for cell in settings.get("cell", [])}
    for name in settings.get("library", {}).get("cells", []):
        layout = own.get(name, {}).get("layout")
        if layout:
            if not Path(layout).is_file():
                sys.exit(f"netlists: {name} has no layout at {layout}")
            kind = {"c": "capacitance", "rc": "resistance and capacitance"}[own[name].get("parasitics", "c")]
            drawn.append(f"{name} extracted from {layout} with {kind}")
        elif own.get(name, {}).get("netlist"):
            netlist.append(f"{name} from {own[name]['netlist']}")
        else:
            schematic.append(name)
    parts = drawn + ([f"{', '.join(schematic)} from schematics"] if schematic else []) + netlist
    print("netlists: " + "; ".join(parts))


if __name__ == "__main__":
    main()

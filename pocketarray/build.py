import argparse
import sys

from . import decks
from . import design as design_file
from . import sequence
from .blocks import dac8_matrix
from .cells import bias, channel, clock_buffer, dac8_array, driver, latch, level_shifter, retimer, switch_pair, unit_cell
from .netlist import render
from .tech.sg13g2 import devices as kit_devices
from .tech.sg13g2.export import export

# in build order: a cell comes after the cells it places
CELLS = {
    "unit_cell": unit_cell,
    "dac8_array": dac8_array,
    "latch": latch,
    "retimer": retimer,
    "level_shifter": level_shifter,
    "driver": driver,
    "switch_pair": switch_pair.variant("switch_pair"),
    "switch_pair_b3": switch_pair.variant("switch_pair_b3"),
    "switch_pair_b2": switch_pair.variant("switch_pair_b2"),
    "switch_pair_b1": switch_pair.variant("switch_pair_b1"),
    "switch_pair_b0": switch_pair.variant("switch_pair_b0"),
    "channel_unary": channel.variant("channel_unary"),
    "channel_b3": channel.variant("channel_b3"),
    "channel_b2": channel.variant("channel_b2"),
    "channel_b1": channel.variant("channel_b1"),
    "channel_b0": channel.variant("channel_b0"),
    "bias": bias,
    "clock_buffer": clock_buffer,
    "dac8_matrix": dac8_matrix,
}
NEEDS = {
    "dac8_array": ["unit_cell"],
    "latch": ["dac8_array"],
    "retimer": ["dac8_array", "latch"],
    "level_shifter": ["dac8_array"],
    "driver": ["dac8_array"],
    "switch_pair": ["dac8_array"],
    "switch_pair_b3": ["dac8_array"],
    "switch_pair_b2": ["dac8_array"],
    "switch_pair_b1": ["dac8_array"],
    "switch_pair_b0": ["dac8_array"],
    "channel_unary": ["retimer", "level_shifter", "driver", "switch_pair"],
    "channel_b3": ["retimer", "level_shifter", "driver", "switch_pair_b3"],
    "channel_b2": ["retimer", "level_shifter", "driver", "switch_pair_b2"],
    "channel_b1": ["retimer", "level_shifter", "driver", "switch_pair_b1"],
    "channel_b0": ["retimer", "level_shifter", "driver", "switch_pair_b0"],
    "bias": ["unit_cell"],
    "clock_buffer": ["channel_unary"],
    "dac8_matrix": ["channel_unary", "channel_b3", "channel_b2", "channel_b1", "channel_b0", "clock_buffer"],
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.build")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--design", default=str(design_file.DESIGN_FILE))
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)}")
    wanted = set(args.cells)
    for cell in args.cells:
        wanted.update(NEEDS.get(cell, []))
    cells = [cell for cell in CELLS if cell in wanted]

    params = design_file.load(args.design)
    unit = design_file.unit(params)
    build = design_file.BUILD

    # MAP AS GENERATED, FOR THE COMPARISON WITH THE COMMITTED TABLE
    (build / "map").mkdir(parents=True, exist_ok=True)
    sequence.write_table(sequence.chosen(), build / "map" / "dac8_map.txt")

    # BENCHES THAT FOLLOW THE DESIGN FILE, FOR THE COMPARISON WITH THE COMMITTED ONES
    decks.write(build / "bench", params)

    # DEVICES FROM THE KIT'S PCELLS
    # A cell module reads the [unit] section unless it names its own in SECTION.
    def section(module):
        name = getattr(module, "SECTION", "unit")
        if name not in params:
            raise design_file.DesignError(f"designs/dac8.toml has no [{name}] section")
        return unit if name == "unit" else params[name]

    requests = []
    for cell in cells:
        requests += list(CELLS[cell].devices(section(CELLS[cell])).values())
    report = kit_devices.draw(requests, build / "devices")
    templates = kit_devices.templates(report)

    # LAYOUTS AND NETLISTS
    # A cell without merged, extra or context hooks merges the kit's devices alone and adds nothing.
    # Variants of one generator share its schematic template, named in TEMPLATE.
    for cell in cells:
        module = CELLS[cell]
        drawn = module.generate(section(module), templates)
        merged = module.merged(build) if hasattr(module, "merged") else [build / "devices" / "devices.gds"]
        extra = module.extra(section(module)) if hasattr(module, "extra") else None
        layout = export(drawn, build / "gds" / f"{cell}.gds", merged=merged, extra=extra)
        box = layout.cell(cell).dbbox()
        print(f"{cell}: width = {box.width():.3f} um, height = {box.height():.3f} um")
        context = module.context(params) if hasattr(module, "context") else {}
        render(cell, {**params, **context}, build / "netlist", template=getattr(module, "TEMPLATE", cell))
    return 0


if __name__ == "__main__":
    sys.exit(main())

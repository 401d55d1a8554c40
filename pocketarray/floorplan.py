import sys
from pathlib import Path

import klayout.db as kdb

from . import sequence
from .design import BUILD

ARRAY = "dac8_array"
CHANNELS = len(sequence.SOURCES)
GRID = 10  # nm; a pitch on this grid keeps every channel's centre on the 5 nm grid

# The latch's plan needs at least this pitch. An array narrower than 19 such channels leaves the
# matrix wider than the array, and every channel is drawn at this pitch.
LEAST_PITCH = 3670

# COLUMN TRACKS
# Metal2 through-tracks of the channel column, offsets in nm from the centre of the pitch. A cell
# that hands a signal to the cell above ends it on its top edge at one of these; the cell above
# starts it there on its bottom edge.
TRACK_OFFSETS = {"left": -500, "centre": 0, "right": 500}

# NWell keeps this far inside the top and bottom edges of every cell of the column, so that two
# abutted cells always leave the 1.8 um of PWell that NWells of different nets need (NW.b1).
WELL_EDGE = 900


class FloorplanError(ValueError):
    pass


def cell_size(path, name):
    """Width and height in nm of the bounding box of cell NAME in a built GDS file."""
    path = Path(path)
    if not path.exists():
        raise FloorplanError(f"the floorplan needs the built {name}, and {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise FloorplanError(f"{path} has no cell {name}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise FloorplanError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    box = cell.bbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise FloorplanError(f"{name} in {path} is empty")
    return box.width(), box.height()


def channel_pitch(array_layout=None):
    """Width of one channel: the built dac8_array's bounding box over its source count, rounded down,
    and no less than LEAST_PITCH."""
    width, _ = cell_size(array_layout or BUILD / "gds" / f"{ARRAY}.gds", ARRAY)
    pitch = width // CHANNELS
    return max(pitch - pitch % GRID, LEAST_PITCH)


# METAL4 LINKS ACROSS THE RETIMER'S TOP EDGE
# Slave B's VDDD rail and the retimer's middle VSS rail reach the level shifter's VDDD and VSS rails on
# Metal4 wires, at x LINK_VDDD_X and on the centre track, each landed by a stack of vias with Metal2
# and Metal3 of LINK_LANDING (across, along) for the least area.
LINK_VDDD_X = 355
LINK_HALF = 100
LINK_LANDING = (290, 500)


def column_tracks(pitch):
    """x of each column track, in nm from the left edge of a channel."""
    centre = pitch // 2
    centre -= centre % 5
    tracks = {name: centre + offset for name, offset in TRACK_OFFSETS.items()}
    if min(tracks.values()) < 500 or max(tracks.values()) > pitch - 500:
        raise FloorplanError(f"a channel pitch of {pitch} nm has no room for the column tracks")
    return tracks


# CORE PLAN
# The array sits on the matrix, with a strip between them where the Metal4 source buses jog from
# their places under the array to the SW pins of the channels. The bias cell goes wherever it adds
# least to the bounding box of dac8_core.
BUS_STRIP = 5000  # nm, two rows of Metal3 jogs with their vias and the space to the ptap ring
PARTS = {"array": ARRAY, "matrix": "dac8_matrix", "bias": "bias"}
BIAS_PLACES = ("beside the matrix", "under the matrix", "beside the core")


def core_plan(sizes, strip=BUS_STRIP):
    """Bounding box of dac8_core for each place of the bias, from the (width, height) in nm of the
    array, the matrix and the bias. The least area wins; on a tie the earlier place in BIAS_PLACES."""
    for part in PARTS:
        if part not in sizes:
            raise FloorplanError(f"the core plan needs the size of the {part}")
        width, height = sizes[part]
        if width <= 0 or height <= 0:
            raise FloorplanError(f"the {part} is {width} x {height} nm")
    if strip < 0:
        raise FloorplanError(f"a bus strip of {strip} nm")
    (aw, ah), (mw, mh), (bw, bh) = sizes["array"], sizes["matrix"], sizes["bias"]
    boxes = {
        "beside the matrix": (max(aw, mw + bw), ah + strip + max(mh, bh)),
        "under the matrix": (max(aw, mw, bw), ah + strip + mh + bh),
        "beside the core": (max(aw, mw) + bw, max(ah + strip + mh, bh)),
    }
    place = min(BIAS_PLACES, key=lambda name: (boxes[name][0] * boxes[name][1], BIAS_PLACES.index(name)))
    width, height = boxes[place]
    return {"place": place, "width": width, "height": height, "area": width * height, "boxes": boxes}


def built_sizes(build=BUILD):
    return {part: cell_size(build / "gds" / f"{cell}.gds", cell) for part, cell in PARTS.items()}


def report(sizes, strip=BUS_STRIP):
    """Lines that give the size of every part and the planned core, in um and um2."""
    lines = []
    for part, cell in PARTS.items():
        width, height = sizes[part]
        lines.append(f"{cell}: width = {width / 1000:.3f} um, height = {height / 1000:.3f} um, "
                     f"area = {width * height / 1e6:.1f} um2")
    plan = core_plan(sizes, strip)
    lines.append(f"bus strip: height = {strip / 1000:.3f} um")
    lines.append(f"dac8_core planned, bias {plan['place']}: width = {plan['width'] / 1000:.3f} um, "
                 f"height = {plan['height'] / 1000:.3f} um, area = {plan['area'] / 1e6:.1f} um2")
    return lines


def main():
    try:
        print("\n".join(report(built_sizes())))
    except FloorplanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

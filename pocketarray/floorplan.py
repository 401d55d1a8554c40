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


def channel_pitch(array_layout=None):
    """Width of one channel: the built dac8_array's bounding box over its source count, rounded down,
    and no less than LEAST_PITCH."""
    path = Path(array_layout or BUILD / "gds" / f"{ARRAY}.gds")
    if not path.exists():
        raise FloorplanError(f"the channel pitch needs the built array, and {path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FloorplanError(f"cannot read {path}: {error}") from None
    cell = layout.cell(ARRAY)
    if cell is None:
        raise FloorplanError(f"{path} has no cell {ARRAY}")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise FloorplanError(f"{path} has a database unit of {layout.dbu} um, not 1 nm")
    width = cell.bbox().width()
    if width <= 0:
        raise FloorplanError(f"{ARRAY} in {path} is empty")
    pitch = width // CHANNELS
    return max(pitch - pitch % GRID, LEAST_PITCH)


def column_tracks(pitch):
    """x of each column track, in nm from the left edge of a channel."""
    centre = pitch // 2
    centre -= centre % 5
    tracks = {name: centre + offset for name, offset in TRACK_OFFSETS.items()}
    if min(tracks.values()) < 500 or max(tracks.values()) > pitch - 500:
        raise FloorplanError(f"a channel pitch of {pitch} nm has no room for the column tracks")
    return tracks

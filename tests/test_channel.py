import klayout.db as kdb
import pytest

from pocketarray.cells import channel

PITCH = 3750


def part(y, height, pins):
    return {"role": "x", "cell": "x", "y": y, "height": height,
            "pins": [(net, "Metal1", kdb.Box(0, y + bottom, PITCH, y + top)) for net, bottom, top in pins]}


def column(*parts):
    return {"pitch": PITCH, "height": sum(p["height"] for p in parts), "parts": list(parts)}


# SEAMS
def test_rails_of_one_net_across_a_seam_are_joined():
    stack = column(part(0, 1000, [("VSS", 100, 400), ("VSS", 650, 910)]), part(1000, 1000, [("VSS", 90, 400)]))
    joins = channel.seam_joins(stack)
    assert [(net, low.top, high.bottom) for net, low, high in joins] == [("VSS", 910, 1090)]
    assert len(channel.groups(stack, joins)["VSS"]) == 2


def test_rails_too_far_apart_or_of_two_nets_are_not_joined():
    far = column(part(0, 1000, [("VSS", 100, 400)]), part(1000, 1000, [("VSS", 100, 400)]))
    assert channel.seam_joins(far) == []
    assert len(channel.groups(far, [])["VSS"]) == 2
    mixed = column(part(0, 1000, [("VSS", 650, 910)]), part(1000, 1000, [("VDDA", 90, 400)]))
    assert channel.seam_joins(mixed) == []


def test_rails_of_one_net_inside_one_cell_are_pieces_of_their_own():
    # the retimer's two VDDD rails are not joined inside it
    stack = column(part(0, 2000, [("VSS", 100, 400), ("VSS", 1500, 1800)]))
    assert len(channel.groups(stack, [])["VSS"]) == 2


# VARIANTS AND SUB-CELLS
def test_unknown_channel_is_refused():
    with pytest.raises(channel.ChannelError, match="unknown channel"):
        channel.variant("channel_b4")


def test_missing_or_misshapen_sub_cell_is_refused(tmp_path):
    with pytest.raises(channel.ChannelError, match="missing"):
        channel.plan("channel_b0", build=tmp_path, pitch=PITCH)
    (tmp_path / "gds").mkdir()
    for name in channel.COLUMN + ["switch_pair_b0"]:
        layout = kdb.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        width = PITCH + 10 if name == "driver" else PITCH
        cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, width, 1000))
        layout.write(str(tmp_path / "gds" / f"{name}.gds"))
    with pytest.raises(channel.ChannelError, match="driver spans"):
        channel.plan("channel_b0", build=tmp_path, pitch=PITCH)


# OPENED SEAMS
def cell_with_rail(net, bottom, top, height=1000):
    return {"height": height, "pins": [(net, "Metal1", kdb.Box(0, bottom, PITCH, top))]}


def test_facing_rails_of_two_nets_get_the_wide_line_space():
    lower = cell_with_rail("VDDA", 600, 910)
    assert channel.spacer(lower, cell_with_rail("VSS", 90, 300), PITCH) == 40
    assert channel.spacer(lower, cell_with_rail("VSS", 130, 300), PITCH) == 0
    assert channel.spacer(lower, cell_with_rail("VDDA", 90, 300), PITCH) == 0
    assert channel.spacer(cell_with_rail("VSS", 90, 300), lower, PITCH) == 0

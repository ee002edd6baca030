import klayout.db as db
import pytest

from tayprim import pdk, route


def two_blocks(layout, nets):
    """Two blocks side by side, each with a Metal2 box for every net, one above another."""
    blocks = []
    for index in range(2):
        cell = layout.create_cell(f"block{index}")
        terminals = {}
        for row, net in enumerate(nets):
            box = db.Box(0, row * 3000, 3000, row * 3000 + 300)
            cell.shapes(pdk.layer(layout, "Metal2")).insert(box)
            terminals[net] = [box]
        blocks.append(route.Placed(f"block{index}", cell, db.Trans(), terminals))
    return blocks


def track_levels(first):
    layout = pdk.new_layout()
    top = layout.create_cell("top")
    routing = route.place_and_route(top, [two_blocks(layout, ("A", "B", "C"))], first=first)
    return {net: routing.tracks[net][0][1] for net in ("A", "B", "C")}


def test_tracks_follow_name_order_from_the_bottom():
    levels = track_levels(())
    assert levels["A"] < levels["B"] < levels["C"]


@pytest.mark.parametrize("first, order", [(("C",), "CAB"), (("C", "A"), "CAB"), (("B", "C"), "BCA")])
def test_nets_routed_first_take_the_lowest_tracks(first, order):
    levels = track_levels(first)
    assert sorted(levels, key=levels.get) == list(order)


def test_a_net_to_route_first_that_is_not_routed_is_refused():
    with pytest.raises(route.RouteError, match="not routed"):
        track_levels(("D",))

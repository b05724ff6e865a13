from pathlib import Path

import pytest

from anthill_sizer import predict, tables

POINTS = predict.read_points(Path(__file__).resolve().parent / "cases" / "holdout_ops.yaml")


def on_grid(value: float, values: tuple) -> bool:
    return any(abs(value - node) <= 1e-9 for node in values)


def finger_width(point: dict) -> float:
    return point["w_um"] / point["ng"]


def test_at_least_30_points():
    assert len(POINTS) >= 30


def test_every_device_at_every_corner():
    found = {(point["device"], point["corner"]) for point in POINTS}
    assert found == {(device, corner) for device in tables.DEVICES for corner in ("tt", "ss", "ff")}


@pytest.mark.parametrize("key, values", [("l_um", tables.LENGTHS_UM), ("vgs", tables.VGS), ("vds", tables.VDS)])
def test_every_point_off_the_grid(key, values):
    on = [point["name"] for point in POINTS if on_grid(point[key], values)]
    assert not on, f"{key} sits on a grid value at {', '.join(on)}"


def test_some_points_with_body_bias():
    assert any(point["vsb"] > 0 for point in POINTS)


def test_some_finger_widths_between_grid_widths():
    widths = tables.WIDTHS_UM
    assert any(widths[0] < finger_width(point) < widths[-1] and not on_grid(finger_width(point), widths)
               for point in POINTS)


def test_narrow_fingers_at_short_length():
    narrow = [point["name"] for point in POINTS
              if 0.15 < finger_width(point) < 0.3 and not on_grid(finger_width(point), tables.WIDTHS_UM)
              and point["l_um"] <= 0.25]
    assert len(narrow) >= 11, f"only {len(narrow)} points between 0.15 and 0.3 um fingers at L up to 0.25 um"


def test_fingers_1_4_and_10_occur():
    assert {1, 4, 10} <= {point["ng"] for point in POINTS}


def test_every_point_says_why():
    assert all(point["why"].strip() for point in POINTS)


@pytest.mark.parametrize("axis", tables.AXES)
def test_every_point_inside_the_grid(axis):
    values = tables.grid()[axis]
    outside = [point["name"] for point in POINTS
               if not values[0] <= (finger_width(point) if axis == "w_um" else point[axis]) <= values[-1]]
    assert not outside, f"{axis} off the table's grid at {', '.join(outside)}"

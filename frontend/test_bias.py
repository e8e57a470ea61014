"""Bias block sizing tests."""

import dataclasses
from pathlib import Path

import pytest

from frontend.sizing import bias
from frontend.sizing.size import SizingError, size, split
from frontend.sizing.table import Tables

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def tables():
    return Tables(ROOT / "frontend" / "tables")


@pytest.fixture(scope="module")
def sized(tables):
    return {budget.name: size(tables, budget.device, budget.current, budget.length, gm_id=budget.gm_id,
                              step=budget.step) for budget in bias.DEVICES}


@pytest.mark.parametrize("width, fingers, finger_width", [(4.8, 4, 1.2), (8.84, 4, 2.21), (16.0, 8, 2.0)])
def test_four_finger_steps(width, fingers, finger_width):
    assert split("nfet_01v8", width, 4.0, step=4) == (fingers, finger_width)


def test_just_under_four_fingers_fails():
    with pytest.raises(SizingError, match="narrower than four 1.2 um fingers"):
        split("nfet_01v8", 4.79, 4.0, step=4)


def test_a_step_other_than_two_or_four_fails(tables):
    with pytest.raises(SizingError, match="finger step 3 is not 2 or 4"):
        size(tables, "nfet_01v8", 5e-6, 2.0, gm_id=15, step=3)


def test_every_group_draws_its_sized_devices(sized):
    problems = [problem for group in bias.GROUPS for problem in bias.mismatches(group, sized)]
    print(f"  {sum(1 for group in bias.GROUPS if group.sized_by)} sized groups, problems: {problems or 'none'}")
    assert problems == []


def group_named(name):
    return next(group for group in bias.GROUPS if group.name == name)


@pytest.mark.parametrize("name, old, new, message", [
    ("core_sources", "-w 2 ", "-w 2.01 ", "fingers of 2.01 um where core_source is sized to 2 um"),
    ("core_sources", "-fingers 8", "-fingers 12", "12 fingers, not a multiple of core_source's 8"),
    ("amplifier_tail", "-l 2 ", "-l 1 ", "L 1 um where nfet_mirror has 2 um"),
    ("sink_sampler", "-cascode_l 1 ", "-cascode_l 2 ", "cascode at L 2 um where nfet_cascode has 1 um"),
    ("ncascode_diode", "-l 1 ", "-l 2 ", "L 2 um where nfet_cascode has 1 um"),
])
def test_a_group_drawn_off_its_size_is_named(sized, name, old, new, message):
    group = group_named(name)
    assert old in group.options
    changed = dataclasses.replace(group, options=group.options.replace(old, new))
    problems = bias.mismatches(changed, sized)
    print(f"  {name}: {problems}")
    assert any(message in problem for problem in problems)


def test_a_group_with_no_sized_device_is_not_checked(sized):
    assert bias.mismatches(group_named("pnp"), sized) == []


def test_options_in_odd_number_fail():
    group = dataclasses.replace(group_named("core_sources"), options="-device pfet_01v8_lvt -w")
    with pytest.raises(ValueError, match="in pairs"):
        bias.options(group)


def test_every_output_has_its_group_and_direction():
    names = {group.name for group in bias.GROUPS}
    for output in bias.OUTPUTS:
        assert output.group in names
        assert output.direction in ("source", "sink")
        assert output.port in bias.PORTS


def test_the_start_up_switches_are_groups():
    names = {group.name for group in bias.GROUPS}
    assert set(bias.SWITCHES) <= names

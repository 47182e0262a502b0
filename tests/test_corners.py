"""Corners: the set signed off is pinned here, each has its committed
Liberty, and each Liberty is bound to its corner's name (distem.liberty.verify.corner_binding)."""
from __future__ import annotations

import pytest

from distem import corners, liberty, paths
from distem.liberty import verify as libverify
from distem.errors import DistemError

# The corners this library is signed off at: the one place they are pinned. A
# corner removed from distem/corners.toml (or added without its Liberty) fails
# here instead of going unchecked.
PINNED = ("tt_025C_0v50", "ss_025C_0v50", "ff_025C_0v50")


def test_the_corner_data_is_the_pinned_set():
    assert tuple(corners.all_corners()) == PINNED


def test_every_pinned_corner_has_its_committed_liberty_and_no_other_is_there():
    libs = sorted(p.name for p in paths.LIB.glob("distem__*.lib"))
    assert libs == sorted(f"distem__{c}.lib" for c in PINNED)


@pytest.mark.parametrize("name", PINNED)
def test_each_corner_says_what_its_name_says(name):
    c, n = corners.corner(name), corners.parse_name(name)
    assert (c.model, c.vdd, c.temp) == (n.model, n.vdd, n.temp)


@pytest.mark.parametrize("name", PINNED)
def test_each_committed_liberty_is_bound_to_its_corner(name):
    assert libverify.corner_binding(liberty.lib_path(name).read_text(), name) == []


def test_corner_names_are_read_as_the_kit_writes_them():
    assert corners.parse_name("ss_n40C_1v28") == corners.Corner("ss_n40C_1v28", "ss", 1.28, -40.0)
    assert corners.parse_name("ff_100C_1v95") == corners.Corner("ff_100C_1v95", "ff", 1.95, 100.0)
    for bad in ("tt_25C_0v50", "tt_025C_0.50", "typical", "tt_025C_0v5"):
        with pytest.raises(DistemError, match=bad.replace(".", r"\.")):
            corners.parse_name(bad)


# Each edit binds the tt file to something its name does not say; each must be named.
MISBOUND = {
    "library name": ('library ("distem__tt_025C_0v50")', 'library ("distem__ss_025C_0v50")'),
    "default_operating_conditions": ('default_operating_conditions : "tt_025C_0v50"',
                                     'default_operating_conditions : "ss_025C_0v50"'),
    # numbers just past on each side (10 mV, 1 C, 0.01 of the process)
    "nom_voltage high": ("nom_voltage : 0.5;", "nom_voltage : 0.51;"),
    "nom_voltage low": ("nom_voltage : 0.5;", "nom_voltage : 0.49;"),
    "nom_temperature high": ("nom_temperature : 25;", "nom_temperature : 26;"),
    "nom_temperature low": ("nom_temperature : 25;", "nom_temperature : 24;"),
    "nom_process high": ("nom_process : 1;", "nom_process : 1.01;"),
    "nom_process low": ("nom_process : 1;", "nom_process : 0.99;"),
    "operating_conditions voltage high": ("    voltage : 0.5;", "    voltage : 0.51;"),
    "operating_conditions voltage low": ("    voltage : 0.5;", "    voltage : 0.49;"),
    "operating_conditions temperature high": ("    temperature : 25;", "    temperature : 26;"),
    "operating_conditions temperature low": ("    temperature : 25;", "    temperature : 24;"),
    "voltage_map VPWR high": ("voltage_map (VPWR, 0.5);", "voltage_map (VPWR, 0.51);"),
    "voltage_map VPWR low": ("voltage_map (VPWR, 0.5);", "voltage_map (VPWR, 0.49);"),
    "voltage_map VGND high": ("voltage_map (VGND, 0);", "voltage_map (VGND, 0.01);"),
    "voltage_map VGND low": ("voltage_map (VGND, 0);", "voltage_map (VGND, -0.01);"),
    "section": ("sky130.lib.spice section tt,", "sky130.lib.spice section ss,"),
    "header's runs high": (", 0.5 V, 25 C.", ", 0.51 V, 25 C."),
    "header's runs low": (", 0.5 V, 25 C.", ", 0.5 V, 24 C."),
}


@pytest.mark.parametrize("what", list(MISBOUND))
def test_a_liberty_bound_to_another_corner_is_named(what):
    name = "tt_025C_0v50"
    text = liberty.lib_path(name).read_text()
    old, new = MISBOUND[what]
    assert text.count(old) == 1, old
    probs = libverify.corner_binding(text.replace(old, new), name)
    key = what.removesuffix(" high").removesuffix(" low")
    assert probs and any(key in p or key.split()[0] in p for p in probs), probs

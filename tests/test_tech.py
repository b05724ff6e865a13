"""layout/tech.py against the kit's own KLayout DRC deck: each rule value and each layer number."""
import json
import re

import pytest

from anthill_sizer.kit import kit_folder
from layout import tech

DECK = kit_folder("ihp-sg13g2") / "libs.tech/klayout/tech/drc/rule_decks"


def deck_key(rule_name: str) -> str:
    """The deck's settings key for a rule name: NW.e -> NW_e, EXT.c -> EXTB_c, MIM.d -> Mim_d."""
    head, _, tail = rule_name.partition(".")
    head = {"EXT": "EXTB", "MIM": "Mim"}.get(head, head)
    return f"{head}_{tail}" if tail else head


def deck_rules() -> dict:
    return json.loads((DECK / "sg13g2_tech_default.json").read_text())["drc_rules"]


def maximal_rules() -> dict:
    """{rule: value} of the rules that sg13g2_maximal.drc states in its report text ('... = 0.05')."""
    text = (DECK / "sg13g2_maximal.drc").read_text()
    return {name: float(value) for name, value in re.findall(r'output\("([\w.]+)", "[^"]*= ([0-9.]+)\)?"\)', text)}


def deck_values(name: str) -> list:
    """Every value that the deck gives the rule (Mn.x and Vn.x stand for Metal2 to Metal5 and Via1 to Via4)."""
    if (key := deck_key(name)) in deck_rules():
        return [float(deck_rules()[key])]
    head, _, tail = name.partition(".")
    names = {"Mn": [f"M{n}.{tail}" for n in range(2, 6)], "Vn": [f"V{n}.{tail}" for n in range(1, 5)]}.get(head, [name])
    return [maximal_rules()[one] for one in names if one in maximal_rules()]


@pytest.mark.parametrize("name", sorted(tech.RULES))
def test_rule_value_is_the_decks(name):
    values = deck_values(name)
    assert values, f"{name}: the deck states no value for it"
    assert values == pytest.approx([tech.rule(name)] * len(values), abs=1e-9)


def deck_layers() -> dict:
    text = (DECK / "layers_def.drc").read_text()
    return {name: (int(layer), int(datatype))
            for name, layer, datatype in re.findall(r"^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)", text, re.M)}


@pytest.mark.parametrize("name", sorted(tech.LAYERS))
def test_layer_number_is_the_decks(name):
    base, _, purpose = name.partition(".")
    key = f"{base.lower()}_{purpose or 'drw'}"
    assert deck_layers()[key] == tuple(tech.LAYERS[name])


def test_every_rule_names_its_section():
    for name, entry in tech.RULES.items():
        assert re.fullmatch(r"\d+\.\d+(, \d+\.\d+)*", entry.section), name
        assert entry.what, name

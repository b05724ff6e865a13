"""The kit record: an installed kit, one with no record (nokit), one missing under PDK_ROOT, a garbled name."""
import pytest

from anthill_sizer import kit as kits


def test_installed_kit():
    record = kits.kit("ihp-sg13g2")
    assert record.nmos == "sg13_lv_nmos" and record.pmos == "sg13_lv_pmos"
    assert (kits.kit_folder("ihp-sg13g2") / record.spiceinit).is_file()
    library, sections = record.corner_libs["mos"]
    text = (kits.kit_folder("ihp-sg13g2") / record.models / library).read_text()
    for section in sections.values():
        assert f".LIB {section}\n" in text


def test_nokit_names_the_kit_and_the_folder():
    with pytest.raises(kits.KitError) as caught:
        kits.kit("nokit")
    message = str(caught.value)
    assert "'nokit'" in message and str(kits.pdk_root() / "nokit") in message and "\n" not in message


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="not installed") as caught:
        kits.kit("ihp-sg13g2")
    assert str(tmp_path) in str(caught.value)


@pytest.mark.parametrize("garbled", [None, "", "  ", 3])
def test_garbled_kit_name(garbled):
    with pytest.raises(kits.KitError, match="kit: expected"):
        kits.kit(garbled)

import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIGURATIONS = sorted(path for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def rows(text: str) -> dict:
    """Each pending row's key and reason; a row without a reason is an error."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"pending line {number}: {line.strip()!r} has no reason")
        if parts[0] in found:
            raise ValueError(f"pending line {number}: {parts[0]} is listed twice")
        found[parts[0]] = parts[1]
    return found


def laid_out(configuration: Path) -> list:
    """The blocks of a signoff configuration whose cells have a layout."""
    data = tomllib.loads(configuration.read_text())
    cells = data.get("cell")
    if not cells:
        raise ValueError(f"{configuration.name}: no [[cell]]")
    return [cell["name"] for cell in cells if cell.get("layout")]


def whole_checks(pending: dict, blocks: list) -> list:
    """Rows that name a laid-out block's check, or the block, without naming an item."""
    return [key for key in pending
            if key.split(":")[0] in blocks and len(key.split(":")) < 3]


def test_no_laid_out_block_has_a_whole_check_pending():
    blocks = [name for path in CONFIGURATIONS for name in laid_out(path)]
    assert blocks, "no configuration has a laid-out cell"
    assert whole_checks(rows(PENDING.read_text()), blocks) == []


@pytest.mark.parametrize("key, expected", [
    ("tia:spec", ["tia:spec"]),
    ("tia:*", ["tia:*"]),
    ("tia:spec:noise_density", []),
    ("vga:spec", []),
    ("misses:tia:spec", []),
])
def test_whole_checks_of_laid_out_blocks_only(key, expected):
    assert whole_checks({key: "not met"}, ["tia"]) == expected


def test_whole_checks_keeps_the_order_of_the_rows():
    pending = {"tia:spec": "a", "vga:spec:ringing_code0": "b", "vga:lvs": "c"}
    assert whole_checks(pending, ["vga", "tia"]) == ["tia:spec", "vga:lvs"]
    assert whole_checks(pending, ["tia", "vga"]) == ["tia:spec", "vga:lvs"]


@pytest.mark.parametrize("text, words", [
    ("vga:spec:swing_code0\n", ["line 1", "no reason"]),
    ("# comment\ntia:spec   a\ntia:spec   b\n", ["line 3", "twice"]),
])
def test_garbled_pending_fails(text, words):
    with pytest.raises(ValueError) as error:
        rows(text)
    for word in words:
        assert word in str(error.value)


def test_configuration_without_a_cell_fails(tmp_path):
    path = tmp_path / "none.toml"
    path.write_text('include = "signoff/vga.limits.toml"\n')
    with pytest.raises(ValueError, match="no \\[\\[cell\\]\\]"):
        laid_out(path)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rows((tmp_path / "pending").read_text())

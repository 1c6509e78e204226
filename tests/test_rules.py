import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402
import klayout.db as db  # noqa: E402

CASES = sorted((ROOT / "tests" / "cases" / "rules").glob("*.txt"))
LAYERS = {"Activ": rules.ACTIV, "pSD": rules.PSD, "NWell": rules.NWELL, **rules.METALS}


def write_case(case, path):
    """GDS of a case file: '# expect NAME=COUNT ...', then 'LAYER x1 y1 x2 y2' in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    expected = {}
    for line in case.read_text().splitlines():
        words = line.split()
        if line.startswith("# expect"):
            expected.update((name, int(count)) for name, count in (word.split("=") for word in words[2:]))
        elif words and not line.startswith("#"):
            box = db.DBox(*map(float, words[1:5]))
            top.shapes(layout.layer(*LAYERS[words[0]])).insert(box)
    layout.write(str(path))
    return expected


@pytest.mark.parametrize("case", CASES, ids=[case.stem for case in CASES])
def test_case(case, tmp_path):
    gds = tmp_path / "case.gds"
    expected = write_case(case, gds)
    assert expected, "a case must say what it expects"
    counts = rules.check(gds)
    for name, count in counts.items():
        assert (count > 0) == (expected.get(name, 0) > 0), f"{name}: {count} found, {expected.get(name, 0)} expected"


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file at all")
    with pytest.raises(rules.RuleError):
        rules.check(garbled)


def test_command_exits_1_on_a_violation(tmp_path, capsys):
    gds = tmp_path / "case.gds"
    write_case(ROOT / "tests" / "cases" / "rules" / "metal1_wide_close.txt", gds)
    assert rules.main([str(gds)]) == 1
    assert "wide_Metal1_violations = 1" in capsys.readouterr().out
    write_case(ROOT / "tests" / "cases" / "rules" / "metal1_wide_clear.txt", gds)
    assert rules.main([str(gds)]) == 0

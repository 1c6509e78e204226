import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
EDGE = {"name": "low_edge", "figure": "calibration.low_edge_hz", "min": 7.2, "max": 8.8, "unit": "Hz",
        "about": "Lower edge"}
NOISE = {"name": "noise", "figure": "noise.noise_uvrms", "max": 100, "unit": "uVrms", "about": "Noise"}


def test_worst_of_a_window_is_nearest_limit_in_both_orders():
    samples = [("typical", 7.89, "Hz"), ("fast_hot", 8.75, "Hz")]
    assert datasheet.worst(samples, 7.2, 8.8)[0] == "fast_hot"
    assert datasheet.worst(samples[::-1], 7.2, 8.8)[0] == "fast_hot"


def test_worst_of_a_lower_limit_is_the_least():
    samples = [("a", 24.0, "dB"), ("b", 26.9, "dB")]
    assert datasheet.worst(samples, 20, None)[0] == "a"
    assert datasheet.worst(samples[::-1], 20, None)[0] == "a"


def test_value_past_a_limit_is_worst_and_missed():
    samples = [("a", 99.0, "uVrms"), ("b", 134.5, "uVrms")]
    assert datasheet.worst(samples, None, 100)[1] == 134.5
    assert datasheet.status(134.5, NOISE) == "missed"
    assert datasheet.status(67.0, NOISE) == "met"


def test_table_from_values():
    text = datasheet.table([EDGE, NOISE], datasheet.figures(CASES / "values.csv"))
    assert "| Lower edge | 7.2 to 8.8 | Hz | 8.75 | fast_hot | extracted core | met |" in text
    assert "| Noise | at most 100 | uVrms | 96.7 | fast_hot | extracted core | met |" in text


def test_row_without_figures_is_not_measured():
    text = datasheet.table([dict(EDGE, name="high_edge")], datasheet.figures(CASES / "values.csv"))
    assert "not measured" in text


def test_garbled_value_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(CASES / "garbled.csv")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        datasheet.figures(CASES / "absent.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nlow_edge,7.9\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(path)


def test_row_without_limits_is_printed():
    assert datasheet.status(8.4, {"name": "low_edge_untrimmed", "stretch": True}) == "printed"


def test_readme_table_goes_between_its_markers():
    text = f"# Hubal\n\nintro\n\n{datasheet.README_BEGIN}\nold table\n{datasheet.README_END}\n\n## Use\n"
    result = datasheet.readme_with(text, "| new | table |")
    assert result == (f"# Hubal\n\nintro\n\n{datasheet.README_BEGIN}\n| new | table |\n{datasheet.README_END}"
                      "\n\n## Use\n")


@pytest.mark.parametrize("text", ["no markers", f"{datasheet.README_END}\nx\n{datasheet.README_BEGIN}",
                                  f"{datasheet.README_BEGIN}\nx\n{datasheet.README_BEGIN}\n{datasheet.README_END}"])
def test_readme_without_its_markers_in_order_fails(text):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.readme_with(text, "table")

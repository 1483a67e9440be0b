import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "tools" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged_case():
    lines = (ROOT / "tests" / "cases" / "fingers.spice").read_text().splitlines()
    return merge_fingers.merge(lines)


def test_fingers_become_one_device_with_multiplier():
    text, before, after = merged_case()
    assert (before, after) == (5, 2)
    mos = [line.split() for line in text if " sg13_lv_nmos " in line]
    first = dict(word.split("=") for word in mos[0][6:])
    assert mos[0][1:5] == ["a", "g", "b", "vss"]
    assert first["m"] == "3" and first["w"] == "2u" and first["ng"] == "1"
    # sums of drain and source areas are kept, the swapped finger counted the right way round
    assert 3 * float(first["as"]) == pytest.approx(0.68e-12 + 0.38e-12 + 0.38e-12)
    assert 3 * float(first["ad"]) == pytest.approx(0.38e-12 + 0.38e-12 + 0.68e-12)


def test_dummy_dropped_and_other_lines_kept():
    text, _, _ = merged_case()
    assert not any(line.startswith("X4 ") for line in text)
    assert any(line.startswith("X6 a net_1 vss rppd") for line in text)
    assert "Cw0 a b 1e-15" in text


def test_unparsed_parameter_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X1 a g b vss sg13_lv_nmos w=2u l=1u stray"])

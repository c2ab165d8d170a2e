# ----------------------------------------------------------------------------
# test_merge_fingers.py   known answers for the finger merge
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")


def merged_devices(text):
    found = {}
    for line in merge_fingers.merge(text).splitlines():
        words = line.split()
        if words and words[0].startswith("XF"):
            params = dict(word.split("=", 1) for word in words[6:])
            found[tuple(words[1:5]) + (params["w"],)] = params
    return found


def case():
    with open(CASE) as handle:
        return handle.read()


def test_fingers_join_with_areas_per_net():
    devices = merged_devices(case())
    pair = devices[("a", "g", "b", "vss", "2u")]
    assert pair["m"] == "3" and pair["ng"] == "1" and pair["w"] == "2u"
    # net a: 0.68 + 0.38 + 0.38 pF-equivalent areas over three copies
    assert float(pair["ad"]) == pytest.approx(1.44e-12 / 3, rel=1e-5)
    assert float(pair["as"]) == pytest.approx(1.44e-12 / 3, rel=1e-5)
    assert float(pair["pd"]) == pytest.approx(9.44e-6 / 3, rel=1e-5)
    assert float(pair["ps"]) == pytest.approx(9.44e-6 / 3, rel=1e-5)


def test_other_width_stays_apart():
    devices = merged_devices(case())
    assert len(devices) == 3
    assert sum(1 for params in devices.values() if params["w"] == "1u") == 1


def test_shorted_dummy_splits_its_area():
    dummy = merged_devices(case())[("b", "b", "b", "vss", "2u")]
    assert float(dummy["ad"]) + float(dummy["as"]) == pytest.approx(0.8e-12, rel=1e-5)
    assert float(dummy["pd"]) + float(dummy["ps"]) == pytest.approx(4e-6, rel=1e-5)


def test_other_lines_kept():
    text = merge_fingers.merge(case())
    for line in ("X5 a b cap_cmim l=6.3u w=6.3u", "Cw0 a b 4.75e-15", "Cw1 a vss 1.2e-15",
                 ".subckt cell a b g vss", ".ends cell"):
        assert line in text.splitlines()


def test_total_area_is_kept():
    devices = merged_devices(case())
    total = sum((float(p["ad"]) + float(p["as"])) * int(p["m"]) for p in devices.values())
    assert total == pytest.approx((0.68 + 0.38 + 0.38 + 0.38 + 0.38 + 0.68 + 0.5 + 0.3 + 0.2) * 1e-12, rel=1e-5)


@pytest.mark.parametrize("bad", [
    "X0 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p w=2u l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=0.6xq pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u",
    "X0 a g b vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u ng=2",
    "X0 a g b sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u",
])
def test_garbled_device_fails(bad):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f".subckt c a b g vss\n{bad}\n.ends c\n")


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(case().replace(".ends cell", ""))


def test_main_fails_without_file(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "absent.spice"),
                               str(tmp_path / "out.spice")]) == 1

"""scripts/layout_rules.py on small layouts that each break one rule once."""
import os
import subprocess
import sys

import pytest

import klayout.db as db  # CI installs klayout (.ci/run); a missing module fails

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(path), *extra],
                          capture_output=True, text=True, timeout=120)


def figures(out):
    vals = {}
    for line in out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            vals[name.strip()] = int(value)
    return vals


def write(tmp_path, shapes, name="t.gds"):
    """shapes: list of ((layer, datatype), (x1, y1, x2, y2)) in um"""
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("top")
    for ld, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def nmos_area(x, y, w=1.0, h=1.0):
    return [(ACTIV, (x, y, x + w, y + h))]


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


def clean():
    """N+ beside a tie, metal lines at legal spaces"""
    return (nmos_area(0, 0) + tie(15, 0)
            # Metal1: 1 um line, a neighbour 0.22 away over 5 um
            + [(M1, (0, 5, 1, 10)), (M1, (1.22, 5, 1.5, 10))]
            # Metal3: a 0.3 um line (not wide) with a neighbour 0.21 away
            + [(M3, (0, 20, 0.3, 25)), (M3, (0.51, 20, 0.8, 25))]
            # Metal2: wide line, neighbour 0.2 away but over a run of 0.8 um only
            + [(M2, (0, 30, 1, 35)), (M2, (1.2, 30, 1.5, 30.8))])


def test_clean_layout_passes(tmp_path):
    res = run(write(tmp_path, clean()))
    assert res.returncode == 0, res.stdout + res.stderr
    assert figures(res.stdout) == {"lu_b_violations": 0, "wide_space_violations": 0}
    assert "PASS" in res.stdout


def test_n_plus_far_from_tie_fails(tmp_path):
    res = run(write(tmp_path, nmos_area(0, 0) + tie(25, 0)))
    assert res.returncode == 1
    assert figures(res.stdout)["lu_b_violations"] == 1


def test_every_part_of_n_plus_counts(tmp_path):
    # a 40 um strip with a tie at one end: its far part is out of reach
    res = run(write(tmp_path, nmos_area(0, 0, 40, 1) + tie(-3, 0)))
    assert res.returncode == 1
    assert figures(res.stdout)["lu_b_violations"] == 1


def test_n_plus_in_well_and_p_plus_need_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2)),
              (ACTIV, (5, 0, 6, 1)), (PSD, (4.9, -0.1, 6.1, 1.1))] + nmos_area(40, 40) + tie(45, 40)
    res = run(write(tmp_path, shapes))
    assert res.returncode == 0, res.stdout


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = nmos_area(0, 0) + [(ACTIV, (5, 0, 6, 1)), (PSD, (4.9, -0.1, 6.1, 1.1))]
    res = run(write(tmp_path, shapes))
    assert figures(res.stdout)["lu_b_violations"] == 1


def test_metal1_wide_space_fails(tmp_path):
    shapes = nmos_area(0, 0) + tie(5, 0) + [(M1, (0, 5, 0.5, 8)), (M1, (0.7, 5, 1.0, 8))]
    res = run(write(tmp_path, shapes))
    assert res.returncode == 1
    assert figures(res.stdout)["wide_space_violations"] == 1
    assert "M1.wide: 1 " in res.stdout


def test_metal3_wide_space_fails(tmp_path):
    shapes = nmos_area(0, 0) + tie(5, 0) + [(M3, (0, 5, 0.5, 8)), (M3, (0.73, 5, 1.0, 8))]
    res = run(write(tmp_path, shapes))
    assert res.returncode == 1
    assert "M3.wide: 1 " in res.stdout


def test_metal2_wide10_space_fails(tmp_path):
    # 12 um line, neighbour 0.5 away over 12 um: legal for the 0.24 rule only
    shapes = nmos_area(0, 0) + tie(5, 0) + [(M2, (0, 20, 12, 32)), (M2, (12.5, 20, 13, 32))]
    res = run(write(tmp_path, shapes))
    assert res.returncode == 1
    assert "M2.wide10: 1 " in res.stdout
    assert "M2.wide: 0 " in res.stdout


def test_topmetal2_wide_space_fails(tmp_path):
    shapes = nmos_area(0, 0) + tie(5, 0) + [(TM2, (0, 20, 6, 80)), (TM2, (10, 20, 12, 80))]
    res = run(write(tmp_path, shapes))
    assert res.returncode == 1
    assert "TM2.wide: 1 " in res.stdout


def test_missing_file_fails(tmp_path):
    res = run(tmp_path / "none.gds")
    assert res.returncode == 2
    assert "no layout file" in res.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage that is no GDS" * 3)
    res = run(path)
    assert res.returncode == 2


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    res = run(path)
    assert res.returncode == 2


def test_unknown_cell_fails(tmp_path):
    res = run(write(tmp_path, clean()), "nosuchcell")
    assert res.returncode == 2

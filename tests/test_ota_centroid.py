"""Tests of the input pair's centroid check (scripts/ota_centroid.py, R35): the arithmetic on plain
coordinates, then the GDS end through $PYTHON_EXE (the kit's Python with klayout) on small drawn
pairs of known answers (tests/cases/centroid_pair.py), a missing and a garbled GDS, and a pair with
one side missing. Where $PYTHON_EXE or its klayout is missing, the GDS tests fail."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ota_centroid  # noqa: E402

CASE = Path(__file__).parent / "cases" / "centroid_pair.py"
SCRIPT = ROOT / "scripts" / "ota_centroid.py"


# ---- arithmetic ----
def test_centred_abba_reads_zero():
    fingers = [(s, x, 0.0, 30.0) for s, x in zip("ABBAABBA", range(8))]
    (dx, dy), na, nb = ota_centroid.offset(fingers)
    assert (na, nb) == (4, 4)
    assert dx == pytest.approx(0.0, abs=1e-12) and dy == pytest.approx(0.0, abs=1e-12)


def test_one_finger_shifted_reads_its_share_with_its_sign():
    fingers = [(s, 2.0 * i, 0.0, 30.0) for i, s in enumerate("ABBAABBA")]
    moved = list(fingers)
    moved[0] = ("A", fingers[0][1] + 1.0, 0.5, 30.0)      # an A finger 1 um right, 0.5 um up
    (dx, dy), _, _ = ota_centroid.offset(moved)
    assert dx == pytest.approx(0.25) and dy == pytest.approx(0.125)
    moved[0] = fingers[0]
    moved[1] = ("B", fingers[1][1] + 1.0, 0.0, 30.0)      # a B finger right: A sits left of B
    (dx, dy), _, _ = ota_centroid.offset(moved)
    assert dx == pytest.approx(-0.25) and dy == pytest.approx(0.0)


def test_the_sides_in_both_orders():
    a_left = [("A", 0.0, 0.0, 1.0), ("B", 3.0, 1.0, 1.0)]
    b_left = [("B", 0.0, 0.0, 1.0), ("A", 3.0, 1.0, 1.0)]
    assert ota_centroid.offset(a_left)[0] == pytest.approx((-3.0, -1.0))
    assert ota_centroid.offset(b_left)[0] == pytest.approx((3.0, 1.0))
    assert ota_centroid.offset(list(reversed(a_left)))[0] == pytest.approx((-3.0, -1.0))


def test_area_weights_the_centroid():
    assert ota_centroid.centroid([(0.0, 0.0, 3.0), (4.0, 0.0, 1.0)]) == pytest.approx((1.0, 0.0))


@pytest.mark.parametrize("fingers", [[], [("A", 0.0, 0.0, 1.0)], [("B", 0.0, 0.0, 1.0)],
                                     [("A", 0.0, 0.0, 1.0), ("C", 1.0, 0.0, 1.0)],
                                     [("A", 0.0, 0.0, 0.0), ("B", 1.0, 0.0, 0.0)]])
def test_a_missing_side_or_a_garbled_finger_fails(fingers):
    with pytest.raises(ota_centroid.CentroidError):
        ota_centroid.offset(fingers)


# ---- the GDS end, through the kit's Python ----
@pytest.fixture(scope="module")
def kit_python():
    exe = os.environ.get("PYTHON_EXE", "")
    assert exe, "PYTHON_EXE is not set: the centroid check's GDS end cannot run"
    probe = subprocess.run([exe, "-c", "import klayout.db"], capture_output=True, text=True)
    assert probe.returncode == 0, f"{exe} has no klayout module: {probe.stderr}"
    return exe


def drawn(kit_python, tmp_path, order, *move):
    gds = tmp_path / "pair.gds"
    subprocess.run([kit_python, str(CASE), str(gds), order, *map(str, move)], check=True)
    return gds


def check(kit_python, gds):
    return subprocess.run([kit_python, str(SCRIPT), str(gds)], capture_output=True, text=True)


def figures(out):
    found = re.search(r"A \(inp\) (\d+) fingers, B \(inn\) (\d+) fingers; .*dx = (\S+) um, dy = (\S+) um", out)
    assert found, out
    return int(found[1]), int(found[2]), float(found[3]), float(found[4])


def test_gds_centred_pair_reads_zero(kit_python, tmp_path):
    got = check(kit_python, drawn(kit_python, tmp_path, "-ABBAABBA-"))
    assert got.returncode == 0, got.stderr
    assert figures(got.stdout) == (4, 4, 0.0, 0.0)


def test_gds_shifted_finger_reads_its_share(kit_python, tmp_path):
    # finger 1 (the first A) 1 um right: A's centroid moves 0.25 um, B's not
    got = check(kit_python, drawn(kit_python, tmp_path, "-ABBAABBA-", 1, 1.0, 0.0))
    assert got.returncode == 0, got.stderr
    na, nb, dx, dy = figures(got.stdout)
    assert (na, nb) == (4, 4) and dx == pytest.approx(0.25, abs=1e-3) and dy == pytest.approx(0.0, abs=1e-3)
    # finger 2 (a B) 2 um up: A's centroid sits 0.5 um below B's
    got = check(kit_python, drawn(kit_python, tmp_path, "-ABBAABBA-", 2, 0.0, 2.0))
    na, nb, dx, dy = figures(got.stdout)
    assert dx == pytest.approx(0.0, abs=1e-3) and dy == pytest.approx(-0.5, abs=1e-3)


def test_gds_abab_reads_a_left_of_b(kit_python, tmp_path):
    got = check(kit_python, drawn(kit_python, tmp_path, "ABAB"))
    assert figures(got.stdout)[2:] == (pytest.approx(-4.0, abs=1e-3), pytest.approx(0.0, abs=1e-3))


def test_gds_missing_fails(kit_python, tmp_path):
    got = check(kit_python, tmp_path / "absent.gds")
    assert got.returncode != 0 and "no GDS" in got.stderr


def test_gds_garbled_fails(kit_python, tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    got = check(kit_python, gds)
    assert got.returncode != 0 and "ota_centroid:" in got.stderr


def test_gds_pair_without_b_fails(kit_python, tmp_path):
    got = check(kit_python, drawn(kit_python, tmp_path, "-AAAA-"))
    assert got.returncode != 0 and "side B has no finger" in got.stderr

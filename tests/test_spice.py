# ============================================================================
# test_spice.py  ngspice runs, corners and result parsing
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import spice  # noqa: E402
from kristalcells.spice import SimulationError  # noqa: E402

DIVIDER = "V1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n"
NAMES   = ["tt", "slow_cold", "fast_hot", "sf_hot_low", "fs_cold_high"]


@pytest.fixture
def tt():
    return spice.corner("tt")


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_are_read_in_file_order():
    found = spice.corners()
    assert list(found) == NAMES
    assert (found["tt"].vdd, found["tt"].temp, found["tt"].process) == (1.2, 27.0, "tt")
    assert (found["slow_cold"].vdd, found["slow_cold"].temp, found["slow_cold"].process) == (1.14, -20.0, "ss")
    assert found["fs_cold_high"].params == {"vdd25": 2.625, "ibias": 20e-6}


def test_header_selects_every_library_of_the_corner():
    header = spice.corner("sf_hot_low").header()
    for line in (".lib cornerMOSlv.lib mos_sf", ".lib cornerMOShv.lib mos_sf", ".lib cornerHBT.lib hbt_wcs",
                 ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_typ", ".temp 85", ".param vdd=1.14",
                 ".param vdd25=2.375"):
        assert line in header.splitlines()


def test_unknown_corner_raises():
    with pytest.raises(SimulationError, match="no corner typical; the corners are tt, slow_cold"):
        spice.corner("typical")


def test_file_without_corners_raises(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(SimulationError, match="lists no"):
        spice.corners(path)


def test_corner_without_temperature_raises(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nhbt = "typ"\nres = "typ"\ncap = "typ"\nvdd = 1.2\n')
    with pytest.raises(SimulationError, match="corner tt has no 'temp'"):
        spice.corners(path)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_divider_gives_half(tt):
    text = spice.run(DIVIDER, tt, "op\nlet half = v(b)\nprint half\n", name="divider")
    assert spice.values(text, ["half"])["half"] == pytest.approx(0.5, rel=1e-9)


def test_written_file_is_returned(tt):
    _, table = spice.run(DIVIDER, tt, "op\nwrdata divider.txt v(b)\n", name="divider", outputs=("divider.txt",))
    assert float(table.split()[-1]) == pytest.approx(0.5, rel=1e-9)


def test_corner_reaches_the_deck():
    body = "B1 t 0 V=temper\nR1 t 0 1k\nB2 s 0 V=vdd\nR2 s 0 1k\n"
    text = spice.run(body, spice.corner("fast_hot"), "op\nlet celsius = v(t)\nlet supply = v(s)\nprint celsius\nprint supply\n")
    assert spice.values(text, ["celsius", "supply"]) == {"celsius": 85.0, "supply": 1.26}


def test_ngspice_runs_on_one_thread():
    _, environment = spice._environment()
    assert environment["OMP_NUM_THREADS"] == "1"


@pytest.mark.parametrize("body, words", [
    ("V1 a 0 1\nXM a a 0 0 sg13_lv_nmos_unknown w=1u l=1u\n", "unknown subckt"),
    ("V1 a 0 1\nM1 a a 0 0 no_such_model w=1u l=1u\n",        "Error on line"),
    ("V1 a 0 1\nV2 a 0 2\n",                                   "singular matrix"),
])
def test_broken_deck_raises(tt, body, words):
    with pytest.raises(SimulationError, match=words):
        spice.run(body, tt, "op\nprint v(a)\n", name="broken")


def test_failed_measure_raises(tt):
    with pytest.raises(SimulationError, match="measure"):
        spice.run(DIVIDER, tt, "tran 1n 10n\nmeas tran never when v(b)=2 rise=1\nprint never\n", name="measure")


def test_unknown_vector_in_an_expression_raises(tt):
    with pytest.raises(SimulationError, match="nowhere"):
        spice.run(DIVIDER, tt, "op\nlet lost = v(nowhere)\nprint lost\n", name="vector")


def test_printing_an_unknown_vector_raises(tt):
    with pytest.raises(SimulationError):
        spice.run(DIVIDER, tt, "op\nprint v(nowhere)\n", name="vector")


def test_missing_output_file_raises(tt):
    with pytest.raises(SimulationError, match="wrote no divider.txt"):
        spice.run(DIVIDER, tt, "op\nwrdata other.txt v(b)\n", name="divider", outputs=("divider.txt",))


def test_kit_without_spiceinit_raises(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match=r"\.spiceinit is missing"):
        spice.run(DIVIDER, tt, "op\nprint v(b)\n", name="divider")


def test_missing_ngspice_raises(tt, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on the PATH"):
        spice.run(DIVIDER, tt, "op\nprint v(b)\n", name="divider")


def test_run_past_its_time_raises(tt):
    body = "V1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n"
    with pytest.raises(SimulationError, match="ran past"):
        spice.run(body, tt, "tran 0.1p 1u\n", name="long", minutes=0.02)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def test_values_reads_each_name_once():
    text = "Circuit: * run at tt\nidle_ua = 3.691921e-01\n  ZIN_KOHM   =  4.2e+00  \nidle_ua_max = 9\nv(y) = 0.55\n"
    assert spice.values(text, ["idle_ua", "zin_kohm", "v(y)"]) == {"idle_ua": 0.3691921, "zin_kohm": 4.2, "v(y)": 0.55}


@pytest.mark.parametrize("text, words", [
    ("other = 1\n",                          "idle_ua 0 times"),
    ("idle_ua = 1\nidle_ua = 1\n",           "idle_ua 2 times"),
    ("idle_ua = 1\nx\nidle_ua = 2\n",        "idle_ua 2 times"),
    ("idle_ua = abc\n",                      "idle_ua 0 times"),
    ("idle_ua = nan\n",                      "idle_ua 0 times"),
    ("idle_ua = 1.2.3\n",                    "idle_ua 0 times"),
    ("idle_ua = 3.69e-01 uA\n",              "idle_ua 0 times"),
    ("idle_ua = \n",                         "idle_ua 0 times"),
    ("idle_ua = 1e999\n",                    "idle_ua = 1e999"),
])
def test_values_refuses_a_missing_repeated_or_garbled_line(text, words):
    with pytest.raises(SimulationError, match=words):
        spice.values(text, ["idle_ua"])


# ----------------------------------------------------------------------------
# Tables written by wrdata
# ----------------------------------------------------------------------------

GOOD_TABLE = "\n".join(f"{index * 0.01:g} {index * 1e-6:g}" for index in range(120))


def test_table_reads_columns_and_rows():
    data = spice.table(GOOD_TABLE, 2, "a sweep")
    assert data.shape == (120, 2) and data[-1, 1] == pytest.approx(119e-6)


@pytest.mark.parametrize("text, columns, rows", [
    (GOOD_TABLE, 3, 100),
    (GOOD_TABLE, 2, 121),
    (GOOD_TABLE.replace("0.5 ", "0.5x "), 2, 100),
    ("", 2, 100),
])
def test_table_of_the_wrong_shape_or_garbled_raises(text, columns, rows):
    with pytest.raises(SimulationError, match="a sweep"):
        spice.table(text, columns, "a sweep", rows=rows)

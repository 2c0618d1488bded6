# ============================================================================
# test_pcell.py  PCell runner cache, parameter checks and failed runs
# ============================================================================

import shutil
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import pcell, pdk  # noqa: E402
from kristalcells.pdk import ParameterError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PAIR = {"w": "2u", "l": "0.5u", "ng": "2"}


@pytest.fixture
def cache(request):
    """A fresh PCell cache under build/, where every GDS of the project is written."""
    folder = ROOT / "build" / "tests" / "pcell" / request.node.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def counting(cache, monkeypatch):
    """A KLayout that logs each start. Returns a function that counts the starts so far."""
    log = cache / "klayout_starts.log"
    monkeypatch.setenv("KRISTALCELLS_KLAYOUT_LOG", str(log))
    return lambda: len(log.read_text().splitlines()) if log.exists() else 0


KLAYOUT_COUNTING = str(CASES / "klayout_counting.sh")


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

def test_second_call_starts_no_klayout(cache, counting):
    first = pcell.device_cell("sg13_lv_nmos", PAIR, cache=cache, klayout=KLAYOUT_COUNTING)
    assert counting() == 1
    second = pcell.device_cell("sg13_lv_nmos", PAIR, cache=cache, klayout=KLAYOUT_COUNTING)
    same = pcell.device_cell("sg13_lv_nmos", {"w": "2000n", "l": "500n", "ng": "2"}, cache=cache, klayout=KLAYOUT_COUNTING)
    assert counting() == 1
    assert first == second == same
    assert first.path.parent == cache


def test_cached_cell_is_the_device(cache):
    cell = pcell.device_cell("sg13_lv_nmos", PAIR, cache=cache).load()
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    assert {pdk.layer("Activ"), pdk.layer("GatPoly"), pdk.layer("Cont"), pdk.layer("Metal1")} <= layers
    gates = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == pdk.layer("GatPoly")]
    assert len(gates) == 2
    assert all(round(polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0], 3) == 0.5 for polygon in gates)


def test_names_are_unique_and_follow_the_parameters(cache):
    cells = pcell.device_cells([("sg13_lv_nmos", PAIR), ("sg13_lv_nmos", {"w": "2u", "l": "0.5u", "ng": "1"}),
                                ("sg13_lv_pmos", PAIR)], cache=cache)
    names = [cell.name for cell in cells]
    assert len(set(names)) == 3
    assert names[0].startswith("nmos_w2u_l0p5u_ng2_")
    assert names[2].startswith("pmos_w2u_l0p5u_ng2_")
    for cell in cells:
        library = gdstk.read_gds(str(cell.path))
        assert [each.name for each in library.cells] == [cell.name]


# ----------------------------------------------------------------------------
# Parameters refused before KLayout starts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, parameters, parameter, words", [
    ("sg13_lv_nmos", {"w": "0.51u", "l": "0.13u", "ng": "2"}, "w", "0.255 um is under 0.3 um"),
    ("sg13_lv_nmos", {"w": "0.245u", "l": "0.13u", "ng": "1"}, "w", "no multiple of 10 nm"),
    ("sg13_lv_pmos", {"w": "0.1u", "l": "0.13u", "ng": "1"}, "w", "below the kit's minimum of 0.15 um"),
    ("sg13_lv_nmos", {"w": "1u", "l": "0.1u", "ng": "1"}, "l", "below the kit's minimum of 0.13 um"),
    ("sg13_hv_nmos", {"w": "1u", "l": "0.4u", "ng": "1"}, "l", "below the kit's minimum of 0.45 um"),
    ("sg13_lv_nmos", {"w": "1u", "l": "0.132u", "ng": "1"}, "l", "off the 5 nm grid"),
    ("sg13_lv_nmos", {"w": "1.002u", "l": "0.13u", "ng": "1"}, "w", "off the 5 nm grid"),
    ("sg13_lv_nmos", {"w": "1u", "l": "0.13u", "ng": "3"}, "w", "w/ng = 0.333333 um is off the 5 nm grid"),
    ("sg13_lv_nmos", {"w": "1u", "l": "0.13u", "ng": "0"}, "ng", "not a finger count"),
    ("sg13_lv_nmos", {"w": "1", "l": "0.13u", "ng": "1"}, "w", "unit suffix"),
    ("sg13_lv_nmos", {"w": "1u", "l": "0.13u", "m": "2"}, "m", "no parameter"),
    ("sg13_xx_nmos", {"w": "1u"}, "device", "no device"),
])
def test_bad_parameter_is_named(cache, counting, device, parameters, parameter, words):
    with pytest.raises(ParameterError) as error:
        pcell.device_cell(device, parameters, cache=cache, klayout=KLAYOUT_COUNTING)
    assert error.value.parameter == parameter
    assert str(error.value).startswith(f"{parameter}: ")
    assert words in str(error.value)
    assert counting() == 0


def test_narrow_finger_on_the_10_nm_grid_is_drawn_with_contacts(cache):
    cell = pcell.device_cell("sg13_lv_nmos", {"w": "0.5u", "l": "0.13u", "ng": "2"}, cache=cache).load()
    contacts = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == pdk.layer("Cont")]
    assert len(contacts) == 3


def test_unknown_kit_is_named(cache, counting):
    with pytest.raises(ParameterError) as error:
        pcell.device_cell("sg13_lv_nmos", PAIR, kit="nokit", cache=cache, klayout=KLAYOUT_COUNTING)
    assert error.value.parameter == "kit"
    assert "nokit" in str(error.value)
    assert counting() == 0


def test_parameter_error_is_a_value_error():
    assert issubclass(ParameterError, ValueError)


# ----------------------------------------------------------------------------
# Runs that fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("script, words", [
    ("klayout_failing.sh", "exited with 1"),
    ("klayout_garbled.sh", "no readable result"),
])
def test_failed_run_raises(cache, script, words):
    with pytest.raises(pcell.PCellError, match=words):
        pcell.device_cell("sg13_lv_nmos", PAIR, cache=cache, klayout=str(CASES / script))
    assert not list(cache.glob("*.gds"))


def test_missing_klayout_raises(cache):
    with pytest.raises(pcell.PCellError, match="did not run"):
        pcell.device_cell("sg13_lv_nmos", PAIR, cache=cache, klayout=str(cache / "no_such_klayout"))


def test_pcell_exception_raises(cache):
    # The PCell reports its own exception and KLayout hands back an empty cell with exit code 0.
    with pytest.raises(pcell.PCellError, match="reported an error|produced no cell"):
        pcell.device_cell("ptap1", {"w": "wide", "l": "0.78u"}, cache=cache)
    assert not list(cache.glob("*.gds"))


def test_run_without_a_cell_raises(cache, monkeypatch):
    monkeypatch.setattr(pcell, "OTHER_PCELLS", (*pcell.OTHER_PCELLS, "no_such_pcell"))
    with pytest.raises(pcell.PCellError, match="no PCell no_such_pcell"):
        pcell.device_cell("no_such_pcell", {}, cache=cache)

# ============================================================================
# test_shielded_route.py  Shielded route manifest and refused parameters
# ============================================================================

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kristalcells import layout_check  # noqa: E402
from kristalcells.pdk import ParameterError  # noqa: E402
from kristalcells.primitives.shielded_route import shielded_route  # noqa: E402

BUILD = ROOT / "build" / "tests" / "shielded_route"


@pytest.mark.parametrize("arguments, parameter", [
    (dict(layer="Metal1"), "layer"),
    (dict(layer="Metal5"), "layer"),
    (dict(width=0.15), "width"),
    (dict(width=0.2025), "width"),
    (dict(gap=0.2), "gap"),
    (dict(side_width=0.25), "side_width"),
    (dict(length=1.0), "length"),
    (dict(shield="SIG"), "shield"),
    (dict(signal="1SIG"), "signal"),
])
def test_bad_route_names_the_parameter(arguments, parameter):
    with pytest.raises(ParameterError, match=f"^{parameter}"):
        shielded_route("kc_test_shield", **arguments, build=BUILD)


@pytest.mark.parametrize("layer, below, above", [("Metal2", "Metal1", "Metal3"), ("Metal4", "Metal3", "Metal5")])
def test_manifest_names_the_shield_layers(layer, below, above):
    name = f"kc_test_shield_{layer.lower()}"
    shielded_route(name, length=8.0, layer=layer, build=BUILD)
    manifest = json.loads((BUILD / "manifest" / f"{name}.json").read_text())
    shield, = manifest["shields"]
    assert (shield["below"], shield["above"], shield["sides"]["layer"]) == ([below], [above], layer)
    x0, _, x1, _ = shield["route"]["box"]
    assert x1 - x0 == pytest.approx(8.0)
    report = layout_check.check([name], BUILD)
    assert report.passed, report.summary()

# ============================================================================
# test_detector.py  Detector model against hand values
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
DETECTOR = ROOT / "benches" / "channel" / "detector.sp"

# Pulses 4 ns apart, so that each pulse and its echo stand alone
PEAK   = 10e-6
PEAK2  = 30e-6
PERIOD = 4e-9
TLINE  = 0.5e-9
FIRST  = 5e-9


def simulate(tmp_path, load):
    """Current into a resistive load at the chip end, measured by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = tmp_path / "detector.sp"
    deck.write_text(f"""* detector model into {load} ohm
.include {DETECTOR}
Xd   pad kc_detector ipeak={PEAK} ipeak2={PEAK2} period={PERIOD} fwhm=300p tline={TLINE} cpad=1a t1={FIRST}
Vm   load pad 0
Rl   load 0 {load}
.tran 1p 16n 0 1p
.control
run
meas tran peak  max i(vm) from=5n to=6n
meas tran tpeak max_at i(vm) from=5n to=6n
let half = peak/2
meas tran rise  when i(vm)=$&half rise=1 from=5n to=6n
meas tran fall  when i(vm)=$&half fall=1 from=5n to=6n
meas tran echo  max i(vm) from=6.2n to=7.2n
meas tran techo max_at i(vm) from=6.2n to=7.2n
meas tran peak2 max i(vm) from=9n to=10n
.endc
.end
""")
    # An empty .spiceinit keeps the user's own out of the run
    (tmp_path / ".spiceinit").write_text("* none\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("peak", "tpeak", "rise", "fall", "echo", "techo", "peak2"):
            figures[words[0]] = float(words[2])
    assert set(figures) == {"peak", "tpeak", "rise", "fall", "echo", "techo", "peak2"}, run.stdout[-2000:]
    return figures


def test_matched_load_takes_the_whole_pulse_one_line_delay_later(tmp_path):
    figures = simulate(tmp_path, 50)
    assert figures["peak"] == pytest.approx(PEAK, rel=0.01)
    assert figures["tpeak"] == pytest.approx(FIRST + TLINE, abs=5e-12)
    assert figures["fall"] - figures["rise"] == pytest.approx(300e-12, rel=0.02)
    assert figures["peak2"] == pytest.approx(PEAK2, rel=0.01)
    assert abs(figures["echo"]) < 0.01 * PEAK


def test_mismatched_load_echo_comes_two_line_delays_later(tmp_path):
    # Into 100 ohm the load takes 2 Z0 / (R + Z0) = 2/3 of the pulse. A third of the wave returns, the open
    # far end sends it back whole, and the load takes 2/3 of that after two more line delays.
    figures = simulate(tmp_path, 100)
    assert figures["peak"] == pytest.approx(PEAK * 2 / 3, rel=0.01)
    assert figures["echo"] == pytest.approx(PEAK * 2 / 3 / 3, rel=0.02)
    assert figures["techo"] - figures["tpeak"] == pytest.approx(2 * TLINE, abs=5e-12)

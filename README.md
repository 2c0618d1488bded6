# kristalcells

kristalcells is a Python layout library for the IHP SG13G2 process. It draws
analog cells from the kit's SG13_dev PCells, places and wires them with gdstk,
and proves them on one block, a photon-counting current comparator channel for
a LiDAR receiver.

## 1. Commands

Two commands serve a new user on a fresh machine. Each makes its own Python
environment under build/ on first use.

| Command     | Action |
|-------------|--------|
| `make signoff` | Builds every layout and netlist, then runs `signoff run` on every configuration in signoff/ |
| `make test`    | Runs the tests |
| `make check-layout` | Proves every ring closed and every shield whole in the GDS files already built |
| `make mc500`   | Runs the channel's offset over 500 mismatch samples at tt and writes doc/mc500_report.txt, outside CI |

`make signoff` runs the layout check first, then prints each configuration's
verdict and the open items of signoff/pending. It fails when any run ends in SIGNOFF FAIL or SIGNOFF ERROR.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in signoff/pending with its reason.

## 2. Tools

The project needs the tools below on the PATH. CI installs the Python
packages itself.

| Tool | Use |
|------|-----|
| `signoff`   | The project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| `klayout`   | Runs the SG13_dev PCells under `klayout -zz -r` |
| `ngspice`   | Simulation of the schematics and benches |
| `magic`, `netgen` | Extraction and LVS, called by `signoff` |
| Python 3.11 | The library, with gdstk, klayout, numpy, scipy, jinja2 and pytest |

The IHP SG13G2 kit must be installed under `$PDK_ROOT/ihp-sg13g2`.

## 3. Blocks

The blocks and their state are listed below. signoff/pending lists every item
that is not signed off yet.

| Cell | Configuration | State |
|------|---------------|-------|
| Primitive test cells | signoff/primitives.toml | 18 cells of seven primitives; DRC and LVS clean, every row met after extraction, ring_open and rppd_width caught; SIGNOFF PASS |
| kc_comparator        | signoff/comparator.toml | Floating-stack core with replica decision; DRC and LVS clean; offset, idle, power, OUT-at-idle and start-up rows met after extraction; delay, pulse, recovery, train, headroom and area rows open |
| kc_rgc, kc_sink, kc_bias | signoff/rgc.toml    | RGC buffer, regulated sinks and bias on the schematic; sink rows met, capacitance at Y open; no layout |
| kc_channel           | signoff/channel.toml    | Schematic of bias, buffer and comparator with every bench through the detector model; Zin, power, OUT-at-idle, offset, extra-edge and the Vce rows of the trains and the delay met on the schematic; start-up Vce row failing; pulses below 100 uA missed except at fast_hot on the comparator's schematic, and with its layout the 100 uA pulses as well; delay over 1.5 ns; no layout |

## 4. Repository

The folders are listed below.

| Path | Contents |
|------|----------|
| kristalcells/ | The library: kit data, PCell runner, routing, primitives, sizing |
| blocks/       | Generators of the blocks |
| cells/        | Schematics, written apart from the layouts |
| benches/      | ngspice decks |
| signoff/      | Sign-off configurations, locked copies and the pending list |
| tests/        | pytest, with tests/cases for own inputs and tests/faults for planted faults |
| doc/          | Datasheets and the design review table |

The datasheets of the primitives, the comparator, the buffer and the channel
are doc/primitives.rst, doc/comparator.rst, doc/rgc.rst and doc/channel.rst,
and the review findings with their cover are in
doc/design_review.rst.

## 5. Hand sizing

`build/venv/bin/python -m kristalcells.sizing.comparator` prints the hand
sizing of the comparator at the five corners: stack and follower idle
current, node levels, the gain from Y to MID, Zin open and closed loop, the
swing of MID per uA, the worst headroom margin, the static power and the
trip sigma from the kit's mismatch coefficients. The tests compare it with
.op and .ac of the schematic at tt, with the headroom and power benches and
with 16 samples of the kit's mismatch.

`build/venv/bin/python -m kristalcells.sizing.rgc` prints the hand sizing of
the buffer with its bias at the five corners: collector currents, Zin at DC
and its inductance, the magnitude of Zin with the pad, the echo of a 100 uA
pulse, the Vce of each npn13G2, the worst headroom margin, the mirror pole,
the capacitance at Y, the sinks' conductance, the offset, its sigma and the
power. The tests compare it with .op and .ac of the schematics at tt, with the
buffer, sink and offset benches and with 16 samples of the kit's mismatch.

The files signoff/corners.toml, signoff/channel.limits.toml and
signoff/dac.limits.toml are locked copies of the specification. They are
never edited.

# notary-feed

notary-feed is a 58 GHz LO distribution macro for a low-power radio on IHP SG13G2. It takes the
VCO's differential carrier, isolates the VCO with a cascode input buffer, splits each polarity in
a lumped-element Wilkinson splitter and delivers two matched differential copies of at least
-4 dBm to the I and Q mixers, whose own hybrids make the 90 degree split. A cap_cmim coupler on
the input buffer's output feeds a single-ended tap buffer for the PLL divider. One bias mirror
sets every stage's current from a 0.5 mA reference, and its reference ballast is rsil, so every
mirrored current rises with temperature and the gain holds hot. The supply is 1.71 to 1.89 V
from -20 to 85 C.

The datasheet, `doc/datasheet.rst`, gives the block diagram, the ports, the operating
conditions, every figure at each corner and the main curves. `model/notary_feed.va` is a
Verilog-A model of the whole macro for a user's ngspice deck (`doc/model.rst`). The design has no
logic, so the logic checks of the sign-off have nothing to judge.

Each output buffer has sixteen Nx=1 CE units a side at 0.47 mA under their own ballasts and five
cascode units a side, so that the kit's area draw of each instance averages out of the copies'
match. The core holds both output buffers, both isolation networks and the bias mirror. It is
drawn in Magic by `layout/core.tcl` (570 by 200 um). The I and Q buffers are mirror images about
the vertical axis, the isolation networks and the bias reference sit on that axis, and the
extracted netlist replaces the schematic in every bench. Coils are lumped models with a Q of 15
at 60 GHz and sit outside the core.

![core layout](doc/core_layout.png)

## Level plan

Carrier at tt with -3 dBm in, positive side, from `make nodes` (doc/nodes.rst) on the extracted
core. The input buffer is driven into compression on purpose, so the copies follow the input
level less than one for one. The output buffers' bases swing about 1.6 Vt. Supply power is read
with the carrier on and counts vcc and the iref pin, about 99 mW at tt.

| Node | Carrier, mV peak | Vt |
|---|---|---|
| carrier pin in_p | 146 | 5.7 |
| input buffer base | 154 | 6.0 |
| input buffer output o_p | 173 | 6.7 |
| splitter output a_p | 235 | 9.1 |
| output buffer base | 43 | 1.6 |
| output buffer mid node | 81 | 3.1 |
| output buffer collector | 221 | 8.6 |
| output i_p | 212 | 8.2 |
| tap buffer base | 69 | 2.7 |
| output tap | 202 | 7.8 |

## Results

Every figure below comes from the `signoff run signoff/notary_feed.toml` of `.ci/run` on a clean
clone of commit f2b35f1; later commits changed only documents. The run covers the corners tt,
ss_hot, ss_cold and ff_cold with 30 fixed-seed mismatch samples at tt. It simulates core from its
extracted layout, and inbuf, wilk and tapbuf, which are never drawn, from their schematics.
`spec/table.md` is a copy of that run's own table (build/signoff/notary_feed/spec/table.md), which
labels such runs "on the schematic", and `doc/figures.rst` holds the figure of every corner from
the same run. Flatness is the Verilog-A model's figure, and model_agreement is the model minus
those transistors. The run took 26 minutes on 8 cores and ended in SIGNOFF OPEN, with the
uncaught model fault as its only open item. Open items stand in `signoff/pending` with their
reasons.

| Row | Figure (bench) | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical | tran.margin_db | at least 0 dB | 3.55 dB | tt | met |
| function | tran.margin_db | at least 0 dB | 0.70 dB | ss_hot | met |
| output_power | tran.pout_dbm | at least -4 dBm | -3.30 dBm (tt -0.45) | ss_hot | met |
| amplitude_imbalance | tran.imbalance_db | within 0.3 dB at 3 sigma | 0.259 dB | tt, 30 samples | met |
| phase_mismatch | tran.phase_deg | within 2 deg at 3 sigma | 1.93 deg | tt, 30 samples | met |
| isolation | sparam.iso_db | at most -15 dB | -19.7 dB (tt -31.8) | ss_hot | met |
| return_loss | sparam.rl_db | at most -7 dB | -7.79 dB | ss_cold | met |
| tap_power | tran.tap_dbm | at least -10 dBm | -7.75 dBm (tt -3.91) | ss_hot | met |
| supply_power | tran.supply_mw | at most 105 mW | 99.4 mW | tt | met |
| model_agreement | model.pout_error_db | within 0.5 dB | 0.157 dB (tt 0.063) | ff_cold | met |
| bias_loop_stability | loop.pm_deg | at least 45 deg | 68.1 deg | ff_cold | met |
| quiet | quiet.idle_dbm | at most -40 dBm | -117 dBm | ff_cold | met |
| startup | startup.settle_ns | at most 500 ns | 229 ns | ss_cold | met |
| overdrive_vce (project) | overdrive.vce_peak_v | at most 1.6 V | 1.46 V | ff_cold | met |
| startup_vce (project) | startup.vce_peak_v | at most 1.6 V | 1.43 V | ff_cold | met |
| quiet_base_inductance (project) | lbase.idle_dbm | at most -40 dBm | -99 dBm | tt | met |
| iref_compliance (project) | tran.iref_v | at most 2.2 V | 2.11 V | ss_cold | met |
| flatness (stretch) | model.flatness_db | at most 1.5 dB | 2.37 dB (tt 2.08) | ss_hot | missed, listed |
| isolation_stretch (stretch) | sparam.iso_db | at most -20 dB | -19.7 dB | ss_hot | missed, listed |

The imbalance and phase rows hold with little margin. The mismatch budget (`make budget`,
doc/budget.rst) predicts 0.23 dB and 1.72 deg at 3 sigma on the extracted core, 84 % of the phase
variance from the CE units' base-collector capacitance and 14 % from the cascode units. The lbase
run sweeps the wire inductance in each cascode base and decoupling return: every corner holds at 100 pH except ff_cold, which
holds at 60 pH, so 60 pH is the layout limit of each such path. The drawn paths are 6.3 um and
6.6 um long.

`signoff run signoff/core.toml` judges the drawn core alone: DRC clean, LVS matched, 114,000 um2,
and the project's row core_output_power (both copies driven at the splitter ports with -6.6 dBm
each from 50 ohm) at -5.50 dBm at its worst corner (ss_hot) against its -7 dBm floor, with the
layout fault caught.

The model bench fits the Verilog-A model to block runs of inbuf and tapbuf, of both splitters
into the core, and of the core at each corner, then runs the model and the whole circuit at
58 GHz and -3 dBm. The model reads 0.06 to 0.16 dB above the transistors. Its flatness misses
the stretch limit because the input buffer compresses softly: a copy rises 1.6 to 1.8 dB while the
input rises from -5 to -1 dBm. The planted slip of the negative splitter fed from o_p is caught
by model_agreement. The planned slip of the input buffer's cascode bases on vb_in stops ngspice's
whole-circuit transient at its first step, so it is listed in `signoff/pending` as not caught.
The stop is ngspice's own: its VBIC adds a false epi-charge current once a base-collector
junction conducts, and one saturated npn13G2 between two sources stops the same way
(doc/failures.rst).

At the crossed corners of `make crossed` (doc/crossed.rst) two cases miss the output power and
stand listed in `signoff/pending`: HBT wcs with resistors and capacitors at bcs, hot at low
supply (-5.33 dBm), and the reference's rsil at wcs against the units' rppd at bcs at ss_hot
(-4.22 dBm).

## Use

Two commands do all the set-up and work, from a clone with the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | builds the netlists from the xschem cells and the core's layout, then runs the whole circuit at the typical corner (bench tran, extracted core) and prints its figures |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The project needs `signoff`, the sign-off command of this design flow, besides ngspice, OpenVAF,
xschem, Magic, netgen, KLayout and the IHP SG13G2 kit. Only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. The
layout steps take the klayout Python module from `$PYTHON_EXE`, or install it with pip.

These targets sit outside CI and rewrite the pages that record their runs:

| Target | Run | Page |
|---|---|---|
| `make budget` | one instance of each matched class moved by one sigma at tt, whole circuit | `doc/budget.rst` |
| `make attempts` | the recorded design attempts on the schematic: tran at tt with the 30 samples, tran at ss_hot, and the budget | `doc/attempts.rst` |
| `make nodes` | AC readings of the inbuf collector and the outbuf mid node, and the stage levels at tt | `doc/nodes.rst` |
| `make crossed` | the short benches at crossed corners (fast and hot at low supply, slow and cold at high supply, passives against transistors, rsil against rppd) | `doc/crossed.rst` |
| `make layout` | the core's GDS and its picture | `doc/core_layout.png` |
| `make drift` | the tran bench run to 10 ns at tt, power and supply current at 1, 2, 5 and 10 ns | `doc/drift.rst` |
| `make curves` | output power against frequency at each corner and against input power, return loss against frequency | `doc/curves.rst` and its three PNGs |
| `make cards` | the model bench at the four corners, its fits collected as model cards | `model/cards.spice`, `doc/model_fit.rst` |
| `make model` | compiles the Verilog-A model with OpenVAF | `build/model/notary_feed.osdi` |
| `make figures` | the datasheet's table of figures from the values of the last `make test` | `doc/figures.rst` |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, outbuf, isonet, inbuf, wilk, tapbuf |
| `spice/` | core, the top level (notary_feed, feed, buffers, wires) and the coil model |
| `model/` | the Verilog-A model of the macro and its fitted cards |
| `layout/` | the Magic script of the core and its KLayout steps |
| `benches/` | ngspice decks (tran, sparam, loop, quiet, startup, overdrive, core) and the scripts of the targets above |
| `notaryfeed/` | measurement code run after the benches, the base-inductance run, the model bench and its fitting, the mismatch budget, the model cards, the datasheet table, and the copy and figures of variant runs |
| `signoff/` | sign-off configurations (notary_feed, core), the locked limits and the pending list |
| `doc/` | datasheet, model, design review, design failures and the pages of the targets above |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/` and the planted faults |

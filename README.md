# notary-feed

notary-feed is a 58 GHz LO distribution macro for a low-power radio on IHP SG13G2. It takes the
VCO's differential carrier, isolates the VCO with a cascode input buffer, splits each polarity in
a lumped-element Wilkinson splitter and delivers two matched differential copies of at least
-4 dBm to the I and Q mixers, whose own hybrids make the 90 degree split. A cap_cmim coupler on
the input buffer's output feeds a single-ended tap buffer for the PLL divider. One bias mirror
sets every stage's current from a 0.5 mA reference, and every ballast, the reference's too,
is rppd, so the mirror ratios hold when the kit moves its resistor layers apart. The supply
is 1.71 to 1.89 V from -20 to 85 C, fed through a bond wire, and the macro carries its own
decoupling.

The datasheet, `doc/datasheet.rst`, gives the block diagram, the ports, the operating
conditions, every figure at each corner and the main curves. `model/notary_feed.va` is a
Verilog-A model of the whole macro for a user's ngspice deck (`doc/model.rst`). The design has no
logic, so the logic checks of the sign-off have nothing to judge.

Each output buffer has sixteen Nx=1 CE units a side at 0.49 mA under their own ballasts and five
cascode units a side, so that the kit's area draw of each instance averages out of the copies'
match. Its 100 ohm collector shunt, the load coil and a 100 fF DC block match the 50 ohm port
to the collector. The core holds both output buffers, both isolation networks, the bias mirror
and 2.7 pF of supply decoupling beside each buffer. It is drawn in Magic by `layout/core.tcl`
(674.7 by 128.4 um). The I and Q buffers are mirror images about the vertical axis, the
isolation networks and the bias reference sit on that axis, and the extracted netlist replaces
the schematic in every bench. Coils are lumped models with a Q of 15 at 60 GHz and sit outside
the core. Each coil port sits on the core's edge over the middle of its half, and a trunk runs
to a feed bar that taps its row at four points. The layout script estimates each such line's
inductance from its drawn length and width (straight-bar partial inductance: match 32.0 pH,
load 28.5 pH, mid 37.7 pH, tail 51.0 pH, in build/layout/lines.spice), and every bench puts it
in series with its coil.

Every bench feeds vcc through 0.5 nH and 0.2 ohm of bond wire. Besides the 2.7 pF beside each
output buffer, the input buffer and the tap buffer each carry 2.7 pF, and the input buffer holds
16.2 pF through 10 ohm of rppd that damps the wire's resonance near 1.6 GHz.

![core layout](doc/core_layout.png)

## Level plan

Carrier at tt with -3 dBm in, positive side, from `make nodes` (doc/nodes.rst) on the extracted
core. The input buffer is driven into compression on purpose, so the copies follow the input
level less than one for one. The output buffers' bases swing about 2.1 Vt. Supply power is read
with the carrier on and counts vcc on the chip side of the bond wire and the iref pin, 98.6 mW
at tt.

| Node | Carrier, mV peak | Vt |
|---|---|---|
| carrier pin in_p | 146 | 5.6 |
| input buffer base | 151 | 5.8 |
| input buffer output o_p | 287 | 11.1 |
| splitter output a_p | 259 | 10.0 |
| output buffer base | 55 | 2.1 |
| output buffer mid node | 113 | 4.4 |
| output buffer collector | 378 | 14.6 |
| output i_p | 277 | 10.7 |
| tap buffer base | 127 | 4.9 |
| tap buffer collector | 356 | 13.8 |
| output tap | 267 | 10.3 |

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit
56f2544, and later commits changed only documents, the targets outside CI and the pages they
write.
The run covers the corners tt, ss_hot, ss_cold and ff_cold with 30 fixed-seed mismatch samples at
tt. It simulates core from its extracted layout, and inbuf, wilk and tapbuf, which are never
drawn, from their schematics, with the feed-line estimates and the bond wire in every bench.
`spec/table.md` is a copy of that run's own table (build/signoff/notary_feed/spec/table.md),
which labels such runs "on the schematic", and `doc/figures.rst` holds the figure of every corner
from the same run. Flatness is the Verilog-A model's figure, and model_agreement is the model
minus those transistors. `.ci/run` took 13 minutes on 8 cores with an empty HOME. notary_feed
ended in SIGNOFF OPEN, and core and crossed in SIGNOFF PASS. Open items stand in
`signoff/pending` with their reasons.

| Row | Figure (bench) | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical | tran.margin_db | at least 0 dB | 5.81 dB | tt | met |
| function | tran.margin_db | at least 0 dB | 2.16 dB | ss_hot | met |
| output_power | tran.pout_dbm | at least -4 dBm | -1.84 dBm (tt +1.81) | ss_hot | met |
| amplitude_imbalance | tran.imbalance_db | within 0.3 dB at 3 sigma | 0.216 dB | tt, 30 samples | met |
| phase_mismatch | tran.phase_deg | within 2 deg at 3 sigma | 1.75 deg | tt, 30 samples | met, listed for its margin |
| isolation | sparam.iso_db | at most -15 dB | -17.97 dB (tt -24.65) | ss_hot | met |
| return_loss | sparam.rl_db | at most -7 dB | -8.44 dB | ss_hot | met |
| tap_power | tran.tap_dbm | at least -10 dBm | -6.48 dBm (tt -1.46) | ss_hot | met |
| supply_power | tran.supply_mw | at most 105 mW | 98.6 mW | tt | met |
| model_agreement | model.pout_error_db | within 0.5 dB | 0.215 dB (tt 0.116) | ff_cold | met |
| bias_loop_stability | loop.pm_deg | at least 45 deg | 68.6 deg | ff_cold | met |
| quiet | quiet.idle_dbm | at most -40 dBm | -78.7 dBm | ss_hot | met |
| startup | startup.settle_ns | at most 500 ns | 228 ns | ss_cold | met |
| overdrive_vce (project) | overdrive.vce_peak_v | at most 1.6 V | 1.41 V | ff_cold | met |
| startup_vce (project) | startup.vce_peak_v | at most 1.6 V | 1.43 V | ff_cold | met |
| quiet_base_inductance (project) | lbase.idle_dbm | at most -40 dBm | -78.7 dBm | ss_hot | met |
| iref_compliance (project) | tran.iref_v | at most 2.2 V | 2.10 V | ss_cold | met |
| low_drive_output (project) | lowdrive.pout_dbm | at least -4 dBm | -2.91 dBm | ss_hot | met |
| low_drive_tap (project) | lowdrive.tap_dbm | at least -10 dBm | -7.54 dBm | ss_hot | met |
| doubled_lines_output (project) | lines.pout_dbm | at least -4 dBm | -4.66 dBm | ss_hot | missed, listed |
| doubled_lines_tap (project) | lines.tap_dbm | at least -10 dBm | -8.10 dBm | ss_hot | met |
| doubled_lines_return_loss (project) | sparam_lines.rl_db | at most -7 dB | -4.80 dB | ss_hot | missed, listed |
| passive_ports (project) | sparam.zout_re_min_ohm | at least 0 ohm | 0.81 ohm | ff_cold | met |
| flatness (stretch) | model.flatness_db | at most 1.5 dB | 2.64 dB (tt 1.92) | ss_hot | missed, listed |
| isolation_stretch (stretch) | sparam.iso_db | at most -20 dB | -17.97 dB | ss_hot | missed, listed |

`signoff run signoff/crossed.toml` holds the specification's limits at seven crossed corners:
slow and cold at 1.89 V, fast and hot at 1.71 V, bipolars slow against passives fast hot at
1.71 V and the reverse cold at 1.89 V, capacitors fast against the rest slow hot, and rppd at
its best and worst case against the rest. The same run gives:

| Row | Limit | Worst | Where |
|---|---|---|---|
| function | at least 0 dB | 0.24 dB | skew_hot |
| output_power | at least -4 dBm | -3.76 dBm | skew_hot |
| tap_power | at least -10 dBm | -7.46 dBm | skew_hot |
| return_loss | at most -7 dB | -8.51 dB | fast_hbt_slow_passives |
| isolation | at most -15 dB | -18.01 dB | skew_cold |

The phase row is met on the sign-off's draw, but `make draws` (doc/draws.rst) gives 2.08 and
2.18 deg on two more draws of 30 (seeds 2027 and 4099), and amplitude 0.25 and 0.27 dB, so it
stands in `signoff/pending` for its margin. The mismatch budget (`make budget`, doc/budget.rst)
predicts 0.21 dB and 1.81 deg at 3 sigma, 91 % of the phase variance from the CE units'
base-collector capacitance and 7 % from the cascode units. Every gain in output power that the
output match gives raises the CE units' term, because the cascode's input impedance follows its
load (doc/failures.rst). With every line estimate doubled a copy falls to -4.66 dBm and the
return loss to -4.80 dB at ss_hot; both rows stand in `signoff/pending`. The lbase run sweeps the
wire inductance in each cascode base and decoupling return: every corner holds at 100 pH except
ff_cold, which holds at 60 pH, so 60 pH is the layout limit of each such path. With the bond
wire, quiet and lbase read the damped settling of the supply step near 1.6 GHz, about -79 dBm,
which would hide a line between that level and the -117 dBm that an ideal supply gave; an
oscillation of the cascode bases (lbase at 200 pH) still reads -3 to -9 dBm. The drawn paths
are 6.6 and 7.0 um long (8.8 and 7.0 um for the centre unit).

`signoff run signoff/core.toml` judges the drawn core alone: DRC clean, LVS matched, 86,640 um2,
and the project's row core_output_power (both copies driven at the splitter ports with -6.6 dBm
each from 50 ohm) at -4.82 dBm at its worst corner (ss_hot) against its -7 dBm floor, with
the layout fault caught.

The model bench fits the Verilog-A model to block runs of inbuf and tapbuf, of both splitters
into the core, and of the core at each corner, then runs the model and the whole circuit at
58 GHz and -3 dBm. The model reads 0.10 to 0.21 dB above the transistors. Its flatness misses
the stretch limit because the input buffer compresses softly. The planted slip of the negative
splitter fed from o_p is caught by model_agreement, and the isolation resistor drawn four times
too wide by the isolation row. The planned slip of the input buffer's cascode bases on vb_in
stops ngspice's whole-circuit transient at its initial time point, so it is listed in
`signoff/pending` as not caught. The stop is ngspice's own: its VBIC adds a false epi-charge
current once a base-collector junction conducts, and one saturated npn13G2 between two sources
stops the same way (doc/failures.rst).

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
| `make draws` | tran at tt on the sign-off's draw of 30 samples and on two more seeds | `doc/draws.rst` |
| `make attempts` | the recorded attempts at the mismatch rows on the schematic: tran at tt with the 30 samples, tran at ss_hot, and the budget (the page was last written on the design of commit f2b35f1; the output-match attempts are design runs in doc/failures.rst) | `doc/attempts.rst` |
| `make nodes` | AC readings of the inbuf collector and the outbuf mid node, and the stage levels at tt | `doc/nodes.rst` |
| `make crossed` | tran, sparam, loop, quiet, startup and overdrive once at each of the seven corners of signoff/crossed.toml | `doc/crossed.rst` |
| `make layout` | the core's GDS and its picture | `doc/core_layout.png` |
| `make drift` | the tran bench run to 10 ns at tt, power and supply current at 1, 2, 5 and 10 ns | `doc/drift.rst` |
| `make curves` | output power against frequency at each corner and against input power, return loss against frequency | `doc/curves.rst` and its three PNGs |
| `make cards` | the model bench at the four corners, its fits collected as model cards | `model/cards.spice`, `doc/model_fit.rst` |
| `make model` | compiles the Verilog-A model with OpenVAF | `build/model/notary_feed.osdi` |
| `make figures` | the datasheet's table of figures from the values of the last `make test` | `doc/figures.rst` |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, outbuf, isonet, decap, inbuf, wilk, tapbuf |
| `spice/` | core, the top level (notary_feed, feed, buffers with the coils and the feed-line estimates, wires) and the coil model |
| `model/` | the Verilog-A model of the macro and its fitted cards |
| `layout/` | the Magic script of the core, which also writes the feed-line estimates, and its KLayout steps |
| `benches/` | ngspice decks (tran, lowdrive and lines on one transient circuit, sparam and sparam_lines on one small-signal circuit, loop, quiet, startup, overdrive, core), the bench fixture with the bond wire, and the scripts of the targets above |
| `notaryfeed/` | measurement code run after the benches, the base-inductance run, the model bench and its fitting, the mismatch budget, the model cards, the datasheet table, and the copy and figures of variant runs |
| `signoff/` | sign-off configurations (notary_feed, core, crossed), the cells and SPICE settings they share (signoff/common), the locked limits and the pending list |
| `doc/` | datasheet, model, design review, design failures and the pages of the targets above |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/` and the planted faults |

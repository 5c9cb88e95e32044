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

Each output buffer has thirteen Nx=1 CE units a side at 0.60 mA under their own ballasts and
five cascode units a side. The count balances the phase against the amplitude mismatch that the
kit's area draw of each instance leaves between the copies. Its 100 ohm collector shunt, the
load coil and a 100 fF DC block match the 50 ohm port to the collector. The core holds both
output buffers, both isolation networks, the bias mirror and 2.7 pF of supply decoupling beside
each buffer. It is drawn in Magic by `layout/core.tcl` (625 by 128.4 um). The I and Q buffers
are mirror images about the vertical axis, the isolation networks and the bias reference sit on
that axis, and the extracted netlist replaces the schematic in every bench. Coils are lumped
models with a Q of 15 at 60 GHz and sit outside the core. Each coil port sits on the core's edge
over the middle of its half, and a trunk runs to a feed bar that taps its row at four points.
The layout script estimates each such line's inductance from its drawn length and width
(straight-bar partial inductance: match 29.9 pH, load 28.5 pH, mid 35.1 pH, tail 49.3 pH, in
build/layout/lines.spice), and every bench puts it in series with its coil.

Every bench feeds vcc through 0.5 nH and 0.2 ohm of bond wire. Besides the 2.7 pF beside each
output buffer, the input buffer and the tap buffer each carry 2.7 pF, and the input buffer holds
16.2 pF through 10 ohm of rppd that damps the wire's resonance near 1.6 GHz.

![core layout](doc/core_layout.png)

## Level plan

Carrier at tt with -3 dBm in, positive side, from `make nodes` (doc/nodes.rst) on the extracted
core. The input buffer is driven into compression on purpose, so the copies follow the input
level less than one for one. The output buffers' bases swing about 2.4 Vt. Supply power is read
with the carrier on and counts vcc on the chip side of the bond wire and the iref pin, 98.5 mW
at tt.

| Node | Carrier, mV peak | Vt |
|---|---|---|
| carrier pin in_p | 146 | 5.6 |
| input buffer base | 151 | 5.9 |
| input buffer output o_p | 347 | 13.4 |
| splitter output a_p | 207 | 8.0 |
| output buffer base | 61 | 2.4 |
| output buffer mid node | 115 | 4.4 |
| output buffer collector | 382 | 14.8 |
| output i_p | 279 | 10.8 |
| tap buffer base | 156 | 6.0 |
| tap buffer collector | 402 | 15.6 |
| output tap | 302 | 11.7 |

## Results

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of commit
fabeb8f, with an empty HOME and PATH=/usr/local/bin:/usr/bin:/bin. Later commits changed only
documents, comments, the targets outside CI and the pages they write. The run covers the corners tt,
ss_hot, ss_cold and ff_cold with 30 fixed-seed mismatch samples at tt. It simulates core from
its extracted layout, and inbuf, wilk and tapbuf, which are never drawn, from their schematics,
with the feed-line estimates and the bond wire in every bench. `spec/table.md` is a copy of that
run's own table (build/signoff/notary_feed/spec/table.md), which labels such runs "on the
schematic", and `doc/figures.rst` holds the figure of every corner from the same run. Flatness
is the Verilog-A model's figure, and model_agreement is the model minus those transistors.
`.ci/run` took 16 minutes on 8 cores and 77 minutes of CPU, 4.2 times the 18.4 minutes of one
`signoff sim signoff/notary_feed.toml tran --corner tt` (31 runs) on the same machine.
notary_feed ended in SIGNOFF OPEN, and core and crossed in SIGNOFF PASS. Open items stand in
`signoff/pending` with their reasons. A second clean-clone run on commit 0f84c2a, after the
documents, the pages and the targets outside CI had changed, gave identical values for
notary_feed and crossed in 10.7 minutes and 64 minutes of CPU.

| Row | Figure (bench) | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical | tran.margin_db | at least 0 dB | 5.90 dB | tt | met |
| function | tran.margin_db | at least 0 dB | 2.69 dB | ss_hot | met |
| output_power | tran.pout_dbm | at least -4 dBm | -1.31 dBm (tt +1.90) | ss_hot | met |
| amplitude_imbalance | tran.imbalance_db | within 0.3 dB at 3 sigma | 0.277 dB | tt, 30 samples | met, pooled aim listed |
| phase_mismatch | tran.phase_deg | within 2 deg at 3 sigma | 1.47 deg | tt, 30 samples | met |
| isolation | sparam.iso_db | at most -15 dB | -20.01 dB (tt -26.74) | ss_hot | met |
| return_loss | sparam.rl_db | at most -7 dB | -8.70 dB | ss_hot | met |
| tap_power | tran.tap_dbm | at least -10 dBm | -4.47 dBm (tt -0.40) | ss_hot | met |
| supply_power | tran.supply_mw | at most 105 mW | 98.5 mW | tt | met |
| model_agreement | model.pout_error_db | within 0.5 dB | 0.229 dB (tt 0.190) | ff_cold | met |
| bias_loop_stability | loop.pm_deg | at least 45 deg | 68.6 deg | ff_cold | met |
| quiet | quiet.idle_dbm | at most -40 dBm | -78.8 dBm | ss_hot | met |
| startup | startup.settle_ns | at most 500 ns | 228 ns | ss_cold | met |
| overdrive_vce (project) | overdrive.vce_peak_v | at most 1.6 V | 1.43 V | ff_cold | met |
| startup_vce (project) | startup.vce_peak_v | at most 1.6 V | 1.43 V | ff_cold | met |
| quiet_base_inductance (project) | lbase.idle_dbm | at most -40 dBm | -78.8 dBm | ss_hot | met |
| iref_compliance (project) | tran.iref_v | at most 2.2 V | 2.10 V | ss_cold | met |
| low_drive_output (project) | lowdrive.pout_dbm | at least -4 dBm | -2.38 dBm | ss_hot | met |
| low_drive_tap (project) | lowdrive.tap_dbm | at least -10 dBm | -5.44 dBm | ss_hot | met |
| doubled_lines_output (project) | lines.pout_dbm | at least -4 dBm | -3.64 dBm | ss_hot | met |
| doubled_lines_tap (project) | lines.tap_dbm | at least -10 dBm | -6.09 dBm | ss_hot | met |
| doubled_lines_return_loss (project) | sparam_lines.rl_db | at most -7 dB | -5.10 dB | ss_hot | missed, listed |
| passive_ports (project) | sparam.zout_re_min_ohm | at least 0 ohm | 0.69 ohm | ff_cold | met |
| flatness (stretch) | model.flatness_db | at most 1.5 dB | 2.60 dB (tt 1.79) | ss_hot | missed, listed |
| isolation_stretch (stretch) | sparam.iso_db | at most -20 dB | -20.01 dB | ss_hot | met |

`signoff run signoff/crossed.toml` holds the specification's limits at seven crossed corners:
slow and cold at 1.89 V, fast and hot at 1.71 V, bipolars slow against passives fast hot at
1.71 V and the reverse cold at 1.89 V, capacitors fast against the rest slow hot, and rppd at
its best and worst case against the rest. The same run gives:

| Row | Limit | Worst | Where |
|---|---|---|---|
| function | at least 0 dB | 0.54 dB | slow_hbt_fast_passives |
| output_power | at least -4 dBm | -3.46 dBm | slow_hbt_fast_passives |
| tap_power | at least -10 dBm | -5.44 dBm | skew_hot |
| return_loss | at most -7 dB | -8.62 dB | fast_hbt_slow_passives |
| isolation | at most -15 dB | -20.09 dB | skew_cold |

The mismatch rows are judged on the sign-off's own draw, and `make draws` (doc/draws.rst) pools
that draw with four more fixed-seed draws of 30 at tt: 0.276 dB and 1.663 deg at 3 sigma over
the 150 samples. Phase meets its aim of 1.8 deg, amplitude misses its aim of 0.27 dB, and one
draw of the five reads 0.309 dB, so the aim stands in `signoff/pending` as phase_draws. The
sixteen-unit buffer before it read 0.22 dB and 1.99 deg over 210 samples. The mismatch budget
(`make budget`, doc/budget.rst) predicts 0.27 dB and 1.54 deg at 3 sigma, with 88 % of the
amplitude and 96 % of the phase variance from the CE units. With every line estimate doubled a
copy holds at -3.64 dBm, and the return loss falls to -5.10 dB at ss_hot, which stands in
`signoff/pending`. The lbase bench of the sign-off holds 30 and 60 pH in each cascode base and
decoupling return, and `make lbase` (doc/lbase.rst) sweeps on to 200 pH at the four corners. 60 pH
is the layout limit of each such path. With the bond wire, quiet and lbase read the damped
settling of the supply step near 1.6 GHz, about -79 dBm, which would hide a line between that
level and the -117 dBm that an ideal supply gave. The drawn paths are 6.6 and 7.0 um long (8.8
and 7.0 um for the centre unit).

`signoff run signoff/core.toml` judges the drawn core alone: DRC clean, LVS matched, 80,261 um2,
and the project's row core_output_power (both copies driven at the splitter ports with -6.6 dBm
each from 50 ohm) at -4.43 dBm at its worst corner (ss_hot) against its -7 dBm floor, with
the layout fault caught.

The model bench fits the Verilog-A model to block runs of inbuf and tapbuf, of both splitters
into the core, and of the core at each corner, then runs the model and the whole circuit at
58 GHz and -3 dBm. Its block runs are shorter than the whole circuit's and run in parallel
(doc/model.rst). The model reads 0.11 to 0.23 dB above the transistors. Its flatness misses
the stretch limit because the input buffer compresses softly. The planted slip of the negative
splitter fed from o_p is caught by model_agreement, and the isolation resistor drawn four times
too wide by the isolation row. The slip of the input buffer's cascode bases on vb_in stops
ngspice's whole-circuit transient at its initial time point (doc/failures.rst), so it is aimed
at the start-up bench, which runs through from an unpowered supply and catches it with the input
buffer's cascodes at 1.77 V collector to emitter at tt.

## Use

Two commands do all the set-up and work, from a clone with the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | builds the netlists from the xschem cells and the core's layout, then runs the whole circuit at the typical corner without mismatch (bench tran, extracted core) and prints its figures |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The project needs `signoff`, the sign-off command of this design flow, besides ngspice, OpenVAF,
xschem, Magic, netgen, KLayout and the IHP SG13G2 kit. Only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason. make
builds a Python virtual environment in `build/venv` with the system's python3 (installing
python3-venv with apt where it is missing) and the packages of `requirements.txt`, and every
Python step, the sign-off's own scripts too, runs from it.

These targets sit outside CI and rewrite the pages that record their runs:

| Target | Run | Page |
|---|---|---|
| `make budget` | one instance of each matched class moved by one sigma at tt, whole circuit | `doc/budget.rst` |
| `make draws` | tran at tt on the sign-off's draw of 30 samples and on four more seeds, each draw and the pooled spread | `doc/draws.rst` |
| `make match` | the output buffers' input match, shunt and coil, swept at ss_hot on redrawn copies of the core | `doc/match.rst` |
| `make lbase` | the quiet bench with 30 to 200 pH in every cascode base and decoupling return at the four corners | `doc/lbase.rst` |
| `make attempts` | the recorded attempts at the mismatch rows on the schematic: tran at tt with the 30 samples, tran at ss_hot, and the budget (the page and the edits of each attempt belong to the design of commit f2b35f1, so the target runs on a checkout of that commit; the output-match attempts and the unit-count attempts are in doc/failures.rst) | `doc/attempts.rst` |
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
| `notaryfeed/` | measurement code run after the benches, the base-inductance run, the model bench and its fitting, the mismatch budget and the pooled spread of the mismatch draws, the model cards, the datasheet table, and the copy and figures of variant runs |
| `signoff/` | sign-off configurations (notary_feed, core, crossed), the cells and SPICE settings they share (signoff/common), the locked limits and the pending list |
| `doc/` | datasheet, model, design review, design failures and the pages of the targets above |
| `tests/` | tests of the measurement code, their inputs in `tests/cases/` and the planted faults |

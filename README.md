# notary-feed

notary-feed is a 58 GHz LO distribution macro for a low-power radio on IHP SG13G2. It takes the
VCO's differential carrier, isolates the VCO with a cascode input buffer, splits each polarity in
a lumped-element Wilkinson splitter and delivers two matched differential copies of at least
-4 dBm to the I and Q mixers, whose own hybrids make the 90 degree split. A cap_cmim coupler on
the input buffer's output feeds a single-ended tap buffer for the PLL divider. One bias mirror
sets every stage's current from a 0.5 mA reference. The supply is 1.71 to 1.89 V from -20 to
85 C.

```
                         coupler             tapbuf
                     +----||---------------->[>]------------------> tap
                     |
  in_p ---->+-------+| o_p    +--------+ a_p  +------------+
            | inbuf |+------->| wilk p |----->|            |------> i_p, i_n
  in_n ---->+-------+| o_n    +--------+ b_p  | outbuf i   |
                     |          isonet p      | outbuf q   |
                     |        +--------+ a_n  |            |------> q_p, q_n
                     +------->| wilk n |----->|            |
                     | dummy  +--------+ b_n  +------------+
                     +--||--load  isonet n
  iref -->[ bias ]--> vb lines to every stage, vcas to every cascode base
```

The drawn core (a later step) holds both output buffers, both isolation networks and the bias
mirror. Coils are lumped models with a Q of 15 at 60 GHz and sit outside the core.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | VCO carrier, 50 ohm per side, AC-coupled inside |
| i_p, i_n | output | I-path LO copy, DC-blocked, for 50 ohm per side with 20 fF |
| q_p, q_n | output | Q-path LO copy, same load |
| tap | output | PLL divider tap, DC-blocked, for 50 ohm with 20 fF |
| iref | input | 0.5 mA reference current, source compliance to 2.2 V or more |
| vcc | supply | 1.71 to 1.89 V |
| vss | ground | |

## Results

Every figure below comes from the schematic (no layout is drawn yet), from one `signoff run signoff/notary_feed.toml` over the corners tt, ss_hot, ss_cold and ff_cold, with 30 fixed-seed mismatch samples at tt. It gives the worst corner; `spec/table.md` is that run's own table, written by signoff. Open rows stand in `signoff/pending` with their reasons.

| Row | Figure (bench) | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| function_typical | tran.margin_db | at least 0 dB | 2.11 dB | tt | met |
| function | tran.margin_db | at least 0 dB | -1.45 dB | ss_hot | open |
| output_power | tran.pout_dbm | at least -4 dBm | -5.45 dBm (tt -1.89) | ss_hot | open |
| amplitude_imbalance | tran.imbalance_db | within 0.3 dB at 3 sigma | 0.74 dB | tt, 30 samples | open |
| phase_mismatch | tran.phase_deg | within 2 deg at 3 sigma | 2.54 deg | tt, 30 samples | open |
| isolation | sparam.iso_db | at most -15 dB | -21.6 dB (tt -29.6) | ss_hot | met |
| return_loss | sparam.rl_db | at most -7 dB | -9.19 dB | ss_cold | met |
| tap_power | tran.tap_dbm | at least -10 dBm | -10.39 dBm (tt -6.47) | ss_hot | open |
| supply_power | tran.supply_mw | at most 105 mW | 89.1 mW | tt | met |
| model_agreement | model.pout_error_db | within 0.5 dB | not measured |  | open, no model yet |
| bias_loop_stability | loop.pm_deg | at least 45 deg | 74.2 deg | ff_cold | met |
| quiet | quiet.idle_dbm | at most -40 dBm | -108 dBm | ff_cold | met |
| startup | startup.settle_ns | at most 500 ns | 223 ns | ss_cold | met |
| overdrive_vce (project) | overdrive.vce_peak_v | at most 1.6 V | 1.36 V | ff_cold | met |
| startup_vce (project) | startup.vce_peak_v | at most 1.6 V | 1.43 V | ff_cold | met |
| quiet_base_inductance (project) | lbase.idle_dbm | at most -40 dBm | -108 dBm | ff_cold | met |
| flatness (stretch) | model.flatness_db | at most 1.5 dB | not measured |  | no model yet |
| isolation_stretch (stretch) | sparam.iso_db | at most -20 dB | -21.6 dB | ss_hot | met |

The lbase run also sweeps the wire inductance in each cascode base and decoupling return: the circuit stays quiet at 200 pH, the largest value swept, at tt, ss_hot and ss_cold, and oscillates at 200 pH at ff_cold while 100 pH holds. 100 pH is therefore the layout limit for each such path.

## Use

Two commands do all the set-up and work, from a clone with the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make` | builds the netlists from the xschem cells, then runs the whole circuit at the typical corner (bench tran) and prints its figures |
| `make test` | runs the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The project needs `signoff`, the sign-off command of this design flow, besides ngspice, xschem
and the IHP SG13G2 kit. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in `signoff/pending` with its reason.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, outbuf, isonet, inbuf, wilk, tapbuf |
| `spice/` | core, the top level (notary_feed) and the coil model |
| `benches/` | ngspice decks: tran, sparam, loop, quiet, startup, overdrive |
| `notaryfeed/` | measurement code run after the benches (carrier amplitude and phase by FFT) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |
| `tests/` | tests of the measurement code and the planted faults |

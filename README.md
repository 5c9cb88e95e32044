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

RESULTS_TABLE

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

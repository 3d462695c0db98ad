# thimble

thimble is a 22 to 30 GHz power-amplifier driver IP for a 24 GHz radar sensor
chip in IHP SG13G2. A differential npn13G2 driver feeds a cascode output stage
through an L-C interstage, and a Guanella transmission-line balun turns the
single-ended 50 ohm load into a nearly real 200 ohm differential load for the
output stage. A static range pin scales the bias currents for a low-current
short-range mode. Everything runs from one 1.6 V supply.

```
            input_match        core             interstage          core             output_match
inp ──┐   ┌─────────────┐   ┌──────────┐      ┌──────────────┐   ┌──────────┐   ┌─────────────────────────┐
      ├──►│ C, L, rppd  │──►│ driver   │─────►│ L, C, rsil,  │──►│ cascode  │──►│ choke, traps, cap_cmim, │──► out
inn ──┘   │ to refd     │   │ CE pair  │      │ supply filter│   │ pair     │   │ Guanella 1:4, own return│──► out_ret
          └─────────────┘   └──────────┘      └──────────────┘   └──────────┘   └─────────────────────────┘
                 ▲ refd           ▲                  ▲ refo         ▲ vcas
          ┌──────┴────────────────┴──────────────────┴──────────────┴──────┐
iref ────►│ bias: sg13_hv mirrors, two ranges, cascode base regulator      │◄──── range
          └────────────────────────────────────────────────────────────────┘
```

The Guanella balun is two coupled 100 ohm lines, an eighth-wave at 27 GHz,
modelled as a ladder of eight coupled-inductor sections with a Q of 15. Every
terminal of a Guanella is one DC node, so the collectors are fed by their own
centre-tapped choke and reach the balun through a 20 pH inductor and a
cap_cmim. A series trap from each collector to ground, resonant at 52 GHz,
shorts the collectors' second harmonic, which is mostly common mode and
which the balun does not load. The balun's common return (`ring`) and the load's return
(`out_ret`) are separate nodes that join gnd only at the top level and through
a return strap, so no ideal ground shorts the return path (Transmission Line
Transformers for Broadband K/Ka Power Amplifiers in Bulk CMOS, section 3.3).

## Ports

| Port | Kind | Level |
|---|---|---|
| inp, inn | RF input | differential, 100 ohm, AC coupled inside |
| out | RF output | single-ended, 50 ohm, at 0 V DC |
| out_ret | output return | the load's return, joined to gnd inside |
| vdd | supply | 1.6 V ± 5% |
| gnd | ground | 0 V |
| iref | bias reference | 50 µA into the pin; left open, the IP draws at most 10 µA |
| range | static control | vdd selects the high range, 0 or open the low range |

## Results

The figures below are the worst of every corner (tt, slow_cold, fast_hot),
every temperature a row names and every mismatch sample. They come from
`bash .ci/run` in a clean clone on 2026-12-22, which runs
`signoff run signoff/thimble.toml` (its `spec/table.md`). The core is drawn
and every row runs on its extracted netlist (Magic, capacitance only), with
the other blocks as schematics, so the source is "extracted core". The
model is not built yet. The rows after the locked ones are the project's
own (doc/design_review.rst), and those marked stretch gate nothing.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Small-signal gain, 22 to 30 GHz, high range | at least 10 dB | 15.9 dB | slow_cold temp=85 | extracted core |
| Input return loss, 22 to 30 GHz, high range | at most -7 dB | -9.8 dB | slow_cold temp=-20 | extracted core |
| Rollett K, 1 to 60 GHz, high range | at least 1 | 23.3 | slow_cold temp=85 | extracted core |
| Rollett \|delta\|, 1 to 60 GHz, high range | at most 1 | 0.65 | fast_hot temp=-20 | extracted core |
| Small-signal gain at 26 GHz, low range | at least 8 dB | 13.0 dB | slow_cold temp=85 | extracted core |
| Input return loss, 22 to 30 GHz, low range | at most -7 dB | -9.8 dB | slow_cold temp=-20 | extracted core |
| Rollett K, 1 to 60 GHz, low range | at least 1 | 45.9 | slow_cold temp=27 | extracted core |
| Rollett \|delta\|, 1 to 60 GHz, low range | at most 1 | 0.65 | fast_hot temp=-20 | extracted core |
| Output power at -3 dBm drive, 22 GHz, high range | at least 5 dBm | 11.4 dBm | slow_cold | extracted core |
| Output power at -3 dBm drive, 26 GHz, high range (main function at every corner) | at least 5 dBm | 10.9 dBm | slow_cold | extracted core |
| Output power at -3 dBm drive, 30 GHz, high range | at least 5 dBm | 10.3 dBm | slow_cold | extracted core |
| PAE at -3 dBm drive, 26 GHz, high range | at least 6 % | 20.5 % | slow_cold | extracted core |
| Supply power, the larger of idle and -3 dBm drive at 26 GHz, high range | at most 75 mW | 59.7 mW | tt | extracted core |
| Whole circuit at the typical corner: output power at -3 dBm drive, 26 GHz | at least 5 dBm | 11.7 dBm | tt | extracted core |
| Low-range supply current as a share of high-range | at most 40 % | 36.8 % | fast_hot | extracted core |
| Output 1 dB compression point at 26 GHz, low range | at least -4 dBm | 7.1 dBm | slow_cold | extracted core |
| Output peak with no drive, after the supply ramp and each range change | at most 5 mV | 3.8e-07 mV | fast_hot | extracted core |
| Model OP1dB against the transistors at 26 GHz, high range | at most 0.5 dB | not built | - | model |
| Small-signal gain, 22 to 30 GHz, high range, mismatch | at least 10 dB | 19.0 dB | tt sample 8 | extracted core |
| Low-range supply current share, mismatch | at most 40 % | 36.9 % | tt sample 1 | extracted core |
| Output power at -3 dBm drive, 26 GHz, high range, mismatch | at least 5 dBm | 11.7 dBm | tt sample 1 | extracted core |
| Output power at -3 dBm drive, 26 GHz, high range (stretch) | at least 7 dBm | 10.9 dBm | slow_cold | extracted core |
| 64-QAM 4 GBd EVM at 4 dB below OP1dB, from the model (stretch) | at most -25 dB | not built | - | model |
| Small-signal gain, 22 to 30 GHz, low range | at least 8 dB | 9.5 dB | slow_cold temp=85 | extracted core |
| Common-mode ring-down 2 ns after a kick, high range | at least 40 dB | 81.6 dB | fast_hot | extracted core |
| Common-mode ring-down 2 ns after a kick, low range | at least 40 dB | 85.0 dB | slow_cold | extracted core |
| Phase margin of the vcas regulator loop | at least 45 deg | 92.4 deg | fast_hot | extracted core |
| Supply current with range open, against range driven low | at most 5 % | 1.7e-10 % | slow_cold | extracted core |
| Supply current with iref open | at most 10 uA | 0.057 uA | fast_hot | extracted core |
| Peak Vcb of every HBT, -3 dBm drive | at most 3.8 V | 1.84 V | fast_hot | extracted core |
| Peak reverse Veb of every HBT, -3 dBm drive | at most 1.0 V | -0.52 V (never reversed) | fast_hot | extracted core |
| Average collector current per emitter unit, -3 dBm drive | at most 3.5 mA | 1.05 mA | fast_hot | extracted core |
| Peak Vcb of every HBT, +3 dBm drive | at most 3.8 V | 1.90 V | fast_hot | extracted core |
| Peak reverse Veb of every HBT, +3 dBm drive | at most 1.0 V | -0.28 V (never reversed) | fast_hot | extracted core |
| Average collector current per emitter unit, +3 dBm drive | at most 3.5 mA | 1.17 mA | fast_hot | extracted core |
| Move of vcas under +3 dBm drive | at most 20 mV | 8.4 mV | slow_cold | extracted core |
| Gain ripple, 22 to 30 GHz, high range (stretch, missed) | at most 3 dB | 3.3 dB | tt | extracted core |
| Output power at -3 dBm drive, 22 GHz, design target (stretch) | at least 7 dBm | 11.4 dBm | slow_cold | extracted core |
| Output power at -3 dBm drive, 30 GHz, design target (stretch) | at least 7 dBm | 10.3 dBm | slow_cold | extracted core |
| Supply power at -3 dBm drive, design target (stretch) | at most 67.5 mW | 59.7 mW | tt | extracted core |

The SOA limits are the minimums of the SG13G2 Process Specification, section
3.1. `signoff run signoff/core.toml` judges the drawn core on its own: zero
DRC errors in the kit's deck, an LVS match, and the output power at 26 GHz
on the extracted core at every corner (10.9 dBm at slow_cold at worst). The
crossings of process, passives, supply and temperature are in
doc/crossings.rst, and the layout in doc/layout.rst.

## No logic

thimble has no clocked or sequential logic. The range pin is a static level
that the bias block's switches take directly, and nothing in the IP holds
state. There is therefore no logic bench, no reset test, no OpenROAD flow
and no logic fault: each of those checks a digital block, and this IP has
none to check. No block is self-biased either, because the reference current
comes in at `iref`, so there is no start-up circuit.

## Running it

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45, xschem, Magic, GNU make, the IHP SG13G2 PDK under
`PDK_ROOT`, and a Python with the `klayout` module in `PYTHON_EXE` for the
kit's npn13G2 PCells. Python packages (numpy, scipy, scikit-rf, spicelib, pytest,
matplotlib) are installed into `build/venv` by `make venv`.

| Command | What it does |
|---|---|
| `make layout` | the drawn core, `build/layout/core.gds` |
| `make sim-tt` | the whole circuit at the typical corner: -3 dBm drive at 26 GHz |
| `make test` | the unit tests of the measurement code and the passive models |
| `make signoff` | `signoff run signoff/thimble.toml`, every row at every corner |
| `make crossings` | the crossings of process, passives, supply and temperature, outside CI |
| `make datasheet` | the datasheet's plots and tables from a finished sign-off run (`RUN=build/signoff/thimble`) |
| `make touchstone` | Touchstone files of each corner and range from a finished sign-off run, in `build/touchstone` |
| `bash .ci/run` | what CI runs: build, tests, sign-off, then the pending list |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells and the symbols of the passive models |
| `layout/` | the drawn core: Magic script, PCell export, EXTBlock fix-up and plot |
| `models/` | the spiral inductor and Guanella balun models |
| `spice/` | the top level, `thimble.spice` |
| `benches/` | the ngspice testbenches |
| `thimble/` | the measurement code that the benches' post steps run, the Wiener model and its bench, and the datasheet script |
| `tests/` | unit tests, their decks (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations (`thimble.toml`, and `core.toml` for the drawn core), the locked limits, the pending list and the crossings configuration |
| `doc/` | design notes, the design review and the design failures |

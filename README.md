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

The figures below are the worst of every corner (tt, slow_cold, fast_hot), every
temperature a row names and every mismatch sample. They come from
`signoff run signoff/thimble.toml` of 2026-12-21 (its `spec/table.md`), on the
schematic netlists with 10 fF estimated wire loads, so every figure is marked
schematic. The drawn core and the model are not built yet. The last row is the
project's own and holds the low range's band (doc/design_review.rst, S1).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Small-signal gain, 22 to 30 GHz, high range | at least 10 dB | 17.0 dB | slow_cold temp=85 | schematic |
| Input return loss, 22 to 30 GHz, high range | at most -7 dB | -9.2 dB | fast_hot temp=-20 | schematic |
| Rollett K, 1 to 60 GHz, high range | at least 1 | 5.62 | slow_cold temp=-20 | schematic |
| Rollett \|delta\|, 1 to 60 GHz, high range | at most 1 | 0.88 | fast_hot temp=-20 | schematic |
| Small-signal gain at 26 GHz, low range | at least 8 dB | 16.6 dB | slow_cold temp=85 | schematic |
| Input return loss, 22 to 30 GHz, low range | at most -7 dB | -9.3 dB | tt temp=-20 | schematic |
| Rollett K, 1 to 60 GHz, low range | at least 1 | 15.30 | slow_cold temp=-20 | schematic |
| Rollett \|delta\|, 1 to 60 GHz, low range | at most 1 | 0.88 | fast_hot temp=-20 | schematic |
| Output power at -3 dBm drive, 22 GHz, high range | at least 5 dBm | 9.7 dBm | slow_cold | schematic |
| Output power at -3 dBm drive, 26 GHz, high range (main function at every corner) | at least 5 dBm | 12.0 dBm | slow_cold | schematic |
| Output power at -3 dBm drive, 30 GHz, high range | at least 5 dBm | 12.4 dBm | slow_cold | schematic |
| PAE at -3 dBm drive, 26 GHz, high range | at least 6 % | 19.8 % | fast_hot | schematic |
| Supply power, the larger of idle and -3 dBm drive at 26 GHz, high range | at most 75 mW | 71.6 mW | tt | schematic |
| Whole circuit at the typical corner: output power at -3 dBm drive, 26 GHz | at least 5 dBm | 12.1 dBm | tt | schematic |
| Low-range supply current as a share of high-range | at most 40 % | 37.6 % | fast_hot | schematic |
| Output 1 dB compression point at 26 GHz, low range | at least -4 dBm | 6.7 dBm | slow_cold | schematic |
| Output peak with no drive, after the supply ramp and each range change | at most 5 mV | 4.6e-07 mV | slow_cold | schematic |
| Model OP1dB against the transistors at 26 GHz, high range | at most 0.5 dB | not built | - | model |
| Small-signal gain, 22 to 30 GHz, high range, mismatch | at least 10 dB | 22.7 dB | tt sample 5 | schematic |
| Low-range supply current share, mismatch | at most 40 % | 37.8 % | tt sample 4 | schematic |
| Output power at -3 dBm drive, 26 GHz, high range, mismatch | at least 5 dBm | 11.8 dBm | tt sample 2 | schematic |
| Output power at -3 dBm drive, 26 GHz, high range (stretch) | at least 7 dBm | 12.0 dBm | slow_cold | schematic |
| 64-QAM 4 GBd EVM at 4 dB below OP1dB, from the model (stretch) | at most -25 dB | not built | - | model |
| Small-signal gain, 22 to 30 GHz, low range | at least 8 dB | 11.9 dB | slow_cold temp=85 | schematic |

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
| `thimble/` | the measurement code that the benches' post steps run |
| `tests/` | unit tests, their decks (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations (`thimble.toml`, and `core.toml` for the drawn core), the locked limits, the pending list and the crossings configuration |
| `doc/` | design notes, the design review and the design failures |

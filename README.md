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

Every binding row of the specification is met at every corner (tt,
slow_cold, fast_hot), at every temperature a row names and at every mismatch
sample, with the core drawn and extracted. The figures below are the worst
of each row from `bash .ci/run` in a clean clone with an empty `HOME` on
2026-12-22, at commit 2ed05e8, whose two sign-off runs both end in SIGNOFF
PASS. The datasheet, doc/datasheet.rst, lists every row and figure with its
corner and source, and its tables and plots are generated from that run by
`make datasheet`.

| Row | Limit | Worst | Source |
|---|---|---|---|
| Small-signal gain, 22 to 30 GHz, high range | at least 10 dB | 15.1 dB | extracted core |
| Output power at -3 dBm drive, 22, 26 and 30 GHz | at least 5 dBm | 10.2 dBm (30 GHz) | extracted core |
| PAE at -3 dBm drive, 26 GHz | at least 6 % | 21.0 % | extracted core |
| Input return loss, 22 to 30 GHz, both ranges | at most -7 dB | -9.78 dB | extracted core |
| Rollett K and \|delta\|, 1 to 60 GHz, both ranges | above 1, below 1 | 26.2, 0.649 | extracted core |
| Low-range supply current share | at most 40 % | 37.0 % | extracted core |
| Low-range gain and OP1dB at 26 GHz | at least 8 dB, -4 dBm | 12.4 dB, 7.28 dBm | extracted core |
| Supply power at tt | at most 75 mW | 58.3 mW | extracted core |
| Model OP1dB against the transistors | at most 0.5 dB | 0.08 dB | model |
| 64-QAM 4 GBd EVM at 4 dB below OP1dB (stretch) | at most -25 dB | -25.02 dB | model |
| Output power at -3 dBm, 26 GHz (stretch) | at least 7 dBm | 10.9 dBm | extracted core |

The project's own rows are met too. Those that bound the worst cases are:

| Row of the project's own | Limit | Worst | Where |
|---|---|---|---|
| Output power at -3 dBm drive, slow process at 85 C, 22, 26 and 30 GHz | at least 5 dBm | 8.17 dBm | 30 GHz |
| PAE at -3 dBm drive, slow process at 85 C, 26 GHz | at least 6 % | 21.8 % | 26 GHz |
| Peak Vcb of every HBT, -3 and +3 dBm, 22, 26 and 30 GHz | at most 3.8 V | 2.37 V | cascode, +3 dBm, 22 GHz, fast_hot |
| Resistor DC current against its rating, idle and +3 dBm | at most 100 % | 93.3 % | driver emitter rsil, 22 GHz, fast_hot |
| Low-range gain, 22 to 30 GHz | at least 8 dB | 8.74 dB | slow_cold, 85 C |
| Phase margin of the vcas loop, idle and loaded | at least 45 degrees | 92.5 degrees | fast_hot |

"Extracted core" means the drawn core extracted by Magic (capacitance
only) with the other four blocks as schematics, and "model" the Wiener
model of doc/model.rst, fitted at each corner from the same run. The drawn
core's wiring resistance, which the extraction leaves out, is added in a
rerun of its own at slow_cold and 85 C (doc/layout.rst), where the low
range's gain keeps 8.15 dB. One design target of the project's own stays
missed and printed: the gain ripple from 22 to 30 GHz at tt is 3.4 dB
against 3 dB, after three recorded attempts (doc/failures.rst). The SOA
limits are the minimums of the SG13G2 Process Specification, section 3.1,
and the resistor ratings those of its sections 2.7, 2.8 and 2.15. The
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

## Release

`signoff run --release` was run on both configurations in the project's
checkout on 2026-12-22, at commit eeb4052. It has not been run again since
the repairs of the landed design's review (the redrawn core, the interstage
retuned, the resistor ratings and the rows added), so the table below is
that of the earlier circuit. The CI run above is the current one.

| Configuration | Verdict | What it judged |
|---|---|---|
| `signoff/core.toml` | SIGNOFF PASS | the locked copies, DRC (zero errors), LVS (match), extraction, and the whole circuit's output power at 26 GHz on the extracted core at every corner |
| `signoff/thimble.toml` | SIGNOFF PASS | the locked copies, 35 of 35 rows at every corner, temperature and mismatch sample, and all four planted faults caught |

Both pass because every binding row is met with the core extracted and
nothing of the specification's stands in `signoff/pending`. The one line
left there, `ripple_target`, is a design target of the project's own, which
the release does not judge: the gain ripple from 22 to 30 GHz at tt was
3.3 dB against 3 dB after three recorded attempts, and it stays printed as
the stretch row `gain_ripple`. Liberty, timing arcs and logic are not
applicable, because thimble is an RF amplifier with no logic.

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
| iref | bias reference | 50 µA into the pin; left open with range low or open, the IP draws at most 10 µA |
| range | static control | vdd selects the high range, 0 or open the low range |

## Results

Every binding row of the specification is met at every corner (tt,
slow_cold, fast_hot), at every temperature a row names and at every mismatch
sample, with the core drawn and extracted. The figures below are the worst
of each row from `bash .ci/run` in a clean clone with an empty `HOME` on
2026-12-24, at commit 6a10ef9, whose two sign-off runs both end in
SIGNOFF PASS. The datasheet, doc/datasheet.rst, lists every row and figure
with its corner and source, and its tables and plots are generated from that
run by `make datasheet`.

| Row | Limit | Worst | Source |
|---|---|---|---|
| Small-signal gain, 22 to 30 GHz, high range | at least 10 dB | 16.0 dB | extracted core |
| Output power at -3 dBm drive, 22, 26 and 30 GHz | at least 5 dBm | 10.2 dBm (30 GHz) | extracted core |
| PAE at -3 dBm drive, 26 GHz | at least 6 % | 20.7 % | extracted core |
| Input return loss, 22 to 30 GHz, both ranges | at most -7 dB | -9.47 dB | extracted core |
| Rollett K and \|delta\|, 1 to 60 GHz, both ranges | above 1, below 1 | 24.0, 0.649 | extracted core |
| Low-range supply current share | at most 40 % | 36.8 % | extracted core |
| Low-range gain and OP1dB at 26 GHz | at least 8 dB, -4 dBm | 12.8 dB, 7.05 dBm | extracted core |
| Supply power at tt | at most 75 mW | 59.0 mW | extracted core |
| Model OP1dB against the transistors | at most 0.5 dB | 0.06 dB | model |
| 64-QAM 4 GBd EVM at 4 dB below OP1dB (stretch) | at most -25 dB | -24.79 dB, missed | model |
| Output power at -3 dBm, 26 GHz (stretch) | at least 7 dBm | 10.9 dBm | extracted core |

The project's own rows are met too. Those that bound the worst cases are:

| Row of the project's own | Limit | Worst | Where |
|---|---|---|---|
| Output power at -3 dBm drive, slow process at 85 C, 22, 26 and 30 GHz | at least 5 dBm | 8.33 dBm | 30 GHz |
| PAE at -3 dBm drive, slow process at 85 C, 26 GHz | at least 6 % | 21.7 % | 26 GHz |
| Peak Vcb of every HBT, -3 and +3 dBm, 22, 26 and 30 GHz | at most 3.8 V | 2.28 V | cascode, +3 dBm, 22 GHz, fast_hot |
| Resistor DC current against its rating, idle and +3 dBm | at most 100 % | 90.0 % | interstage supply filter, 30 GHz, fast_hot |
| Low-range gain, 22 to 30 GHz | at least 8 dB | 9.39 dB | slow_cold, 85 C |
| Phase margin of the vcas loop, idle and loaded | at least 45 degrees | 92.8 degrees | fast_hot |
| Cascode base line move under +3 dBm drive | at most 20 mV | 13.8 mV | 22 GHz, slow_cold |

"Extracted core" means the drawn core extracted by Magic (capacitance
only) with the other four blocks as schematics, and "model" the Wiener
model of doc/model.rst, fitted at each corner from the same run. The core
is in its third drawing (doc/layout.rst): the driver's emitter resistors are
nine rsil strips sized for 0.11 mA a contact, the output bases are fed from
TopMetal2 tracks (27.3 fF a side, 36.6 fF before), and the cascode bases
sit on a line decoupled inside the core by 1.66 pF and fed from `vcas`
through 10 ohm. The drawn core's wiring resistance, which the extraction
leaves out, is added in reruns of their own (`layout/wiring_resistance.py`,
doc/layout.rst): at slow_cold and 85 C the low range's band gain keeps
8.60 dB (9.39 dB without it), and at the ss_bcs crossing and 85 C it falls to 7.86 dB
(8.36 dB without it) against the 8 dB of gain_band_low. Two design targets
stay missed and printed: the gain ripple from 22 to 30 GHz at tt is 3.62 dB
against 3 dB, after three recorded attempts on the earlier core, and the
EVM stretch row gives -24.79 dB at fast_hot against -25 dB
(doc/failures.rst). The SOA limits are the minimums of the SG13G2 Process
Specification, section 3.1, and the resistor ratings those of its sections
2.7, 2.8 and 2.15. The crossings of process, passives, supply and
temperature are in doc/crossings.rst, which describes the second core, and
the layout in doc/layout.rst.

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
| `make layout` | the drawn core: `build/layout/core.gds`, which sign-off judges, and `build/layout/core_release.gds`, the same with the Activ and GatPoly fill exclusion |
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
| `layout/` | the drawn core: Magic script, PCell export, EXTBlock and fill-exclusion steps, wide-metal space check, plot, and the reruns outside CI (wiring resistance, vcas route, heat) |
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
the core was redrawn twice, so the table below is that of the first drawn
core. The CI run above is the current one.

| Configuration | Verdict | What it judged |
|---|---|---|
| `signoff/core.toml` | SIGNOFF PASS | the locked copies, DRC (zero errors), LVS (match), extraction, and the whole circuit's output power at 26 GHz on the extracted core at every corner |
| `signoff/thimble.toml` | SIGNOFF PASS | the locked copies, 35 of 35 rows at every corner, temperature and mismatch sample, and all four planted faults caught |

`signoff/pending` holds four lines, none of them a binding row of the
specification. `ripple_target` is a design target of the project's own,
printed as the stretch row `gain_ripple`, and `evm_target` is the
specification's stretch row `evm`, which gates nothing and is missed by
0.19 dB.
`wired_crossing_low` is the low range's band gain at the ss_bcs crossing
with the drawing's wiring resistance, 7.86 dB against 8 dB, which no row
runs yet. `core_release` says that sign-off judges
`build/layout/core.gds`, while the file to hand over is
`build/layout/core_release.gds`, which adds the Activ and GatPoly fill
exclusion that Magic cannot extract through. Liberty, timing arcs and logic
are not applicable, because thimble is an RF amplifier with no logic.

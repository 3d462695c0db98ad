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
      ├──►│ C, L, rppd  │──►│ driver   │─────►│ L, C, rsil,  │──►│ cascode  │──►│ choke, 20 pH, cap_cmim, │──► out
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
cap_cmim. The balun's common return (`ring`) and the load's return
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
| iref | bias reference | 50 µA into the pin |
| range | static control | vdd selects the high range, 0 or open the low range |

## Results

RESULTS_TABLE

## Running it

The project needs these tools on the machine: `signoff` (the sign-off
command), ngspice 45, xschem, GNU make and the IHP SG13G2 PDK under
`PDK_ROOT`. Python packages (numpy, scipy, scikit-rf, spicelib, pytest,
matplotlib) are installed into `build/venv` by `make venv`.

| Command | What it does |
|---|---|
| `make sim-tt` | the whole circuit at the typical corner: -3 dBm drive at 26 GHz |
| `make test` | the unit tests of the measurement code and the passive models |
| `make signoff` | `signoff run signoff/thimble.toml`, every row at every corner |
| `bash .ci/run` | what CI runs: build, tests, sign-off, then the pending list |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the five leaf cells and the symbols of the passive models |
| `models/` | the spiral inductor and Guanella balun models |
| `spice/` | the top level, `thimble.spice` |
| `benches/` | the ngspice testbenches |
| `thimble/` | the measurement code that the benches' post steps run |
| `tests/` | unit tests, their decks (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the design failures |

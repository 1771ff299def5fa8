# kinetic-lead

kinetic-lead is a biopotential channel for ECG and EEG patch chips on IHP SG13G2. It is a fully differential, chopper-stabilised, capacitively coupled instrumentation amplifier with 40 dB of gain (Cin/Cfb = 20 pF/200 fF), built from 3.3 V devices. A DC servo, an integrator on Rint and Cint that feeds back through Cdsl, cancels up to 500 mV of electrode offset; a 5-bit trim DAC nulls the chopped offset of the main OTA; a 500 Hz RC filter follows the output.

The channel is not signed off. Every block exists as a transistor netlist, and the main OTA, the unit chopper and the trim DAC are drawn: each passes DRC, LVS and its own row in a configuration of its own, and the channel's benches simulate them extracted. Every transient starts from the channel's held-chopper operating point, and its electrode and servo presets are found on the running channel. The whole channel gives 39.87 dB at typical and at fast. The servo output carries a 40 pF reservoir with an output stage sized to recharge it, so a clock edge leaves about 140 mV across Rfb at 300 mV of electrode offset where it used to leave a volt. Open items are listed in `signoff/pending`, which CI prints; design failures met on the way are in `doc/failures.rst`.

## Block diagram

```
            clk ──> clkgen ──> c1 c1b c2 c2b (all choppers)
 ibias ──> bias ──> ibm ibs ibd ibc, vcm

 inp ─┐            Cin 20p                 ┌─ CHfb ─┬─ Cfb 200f ─┐
      ├─ CHin ─ chp/chn ─┤├─ vgp/vgn ──> ota (chopped inside) ──┬─> outp/outn ──> lpf ──> fltp/fltn
 inn ─┘      (4 units)           │  ^ fp/fn <── trimdac <── t4..t0       └─ Rfb (pres) ─┘
                                 │
                    Cdsl 5p ─┤├─ CHdsl <── servo (Rint = 4 pres, Cint 110p, 40p reservoir, ota_servo) <── fltp/fltn
```

## Results

Only a `signoff run` whose last line is SIGNOFF PASS signs the channel off. The figures below are what the named runs printed; none is a sign-off. "Extracted" means that ota, chopper and trimdac were simulated from their layouts (capacitance only) and every other block from its schematic with estimated wire loads.

| Figure | Value | Run |
|---|---|---|
| Gain, 1 mV at 100 Hz on 300 mV of offset (function_typical, gain: 39.5 to 40.5 dB) | 39.874 / 39.880 / 39.874 dB | CI run of commit af30a11, extracted (`runs/ci.md`) |
| Model against transistors (model_gain, at most 0.2 dB) | 0.0075 / 0.0095 / 0.0487 dB (model 39.882 / 39.890 / 39.922 dB) | the same CI run |
| Gain change at 500 mV against none, slow (offset_500mv, at most 0.5 dB) | 39.882 and 39.873 dB, but the 500 mV run was refused by the 5 mV settled bound (a drift to -12.1 mV), so the row has no figure | the same CI run |
| Servo corner from the model (servo_corner, stretch, at most 0.5 Hz) | 0.0113 / 0.00013 / 1.43 Hz, unmet at fast | the same CI run |
| Mean of outp - outn, second harmonic, 4 kHz component of the gain run | typical -0.26 mV, -69.4 dBc, 16.8 mV; fast -1.79 mV, -58.9 dBc, 2.09 mV | the same runs |
| Voltage across Rfb at the clock edges (spike, project's row, at most 800 mV) | 300 mV offset: 139.7 / 147.9 / 125.5 mV; 500 mV: 233.0 / 214.3 / 217.7 mV (typical / slow / fast) | `signoff sim ... spike`, extracted, commit e82bb40 |
| Servo output droop at the edges, 300 mV | 12.2 / 12.2 / 12.0 % of its swing | the same runs |
| Noise 0.5 to 100 Hz, input-referred estimate (noise, at most 1 uVrms) | 0.592 / 0.549 / 0.953 uVrms | `signoff sim ... noise`, extracted, commit e82bb40 |
| Main OTA margin in the channel, DM / CM (pm_main, at least 55 deg) | 90.28 / 61.22, 90.30 / 62.69, 90.12 / 59.58 deg | `signoff sim ... pm_main`, extracted, commit e82bb40 |
| Servo OTA margin in the channel with the reservoir, DM / CM (pm_servo) | 90.32 / 80.63, 90.70 / 83.26, 90.20 / 76.30 deg | `signoff sim ... pm_servo`, extracted, commit e82bb40 |
| Feedback corner at 70 C (feedback_corner, at most 400 Hz) | 20.4 / 3.57 / 125.0 Hz | `signoff sim ... pres`, extracted, commit e82bb40 |
| Rint and the servo corner at 70 C | 155 / 809 / 28.0 GOhm; 0.233 / 0.041 / 1.43 Hz | the same runs |
| Supply current, clock running (supply_current, at most 100 uA at typical) | 70.9 / 68.9 / 73.6 uA | `signoff sim ... idd`, extracted, commit e82bb40 |
| Output CM error 500 us after power-up (startup, at most 50 mV) | 23.1 / 29.2 / 19.3 mV | `signoff sim ... startup`, extracted, commit e82bb40 |
| Ripple after trim, input-referred (ripple, at most 1 mV) | typical 0.094 to 0.192 mV on five of six samples, fast 0.092 to 0.140 mV on four of six, slow none of six; every search ended at code -15 | CI run of commit af30a11, extracted; the table by sample is in `runs/ci.md` |
| Main OTA alone, DM / CM margin (signoff/ota.toml, at least 55 deg) | 89.90 / 61.0, 89.87 / 62.5, 89.93 / 59.3 deg; 47.2 uA | `signoff run signoff/ota.toml`, extracted, commit bc7a1bb |
| Unit chopper on-resistance (signoff/chopper.toml, at most 15 kOhm) | 6.86 / 9.77 / 5.07 kOhm | `signoff run signoff/chopper.toml`, extracted, commit bc7a1bb |
| Trim DAC LSB (signoff/trimdac.toml, 15 to 52 nA) | 27.45 / 31.56 / 22.84 nA; 0.183 / 0.198 / 0.169 mV at the main input pair as built | `signoff run signoff/trimdac.toml`, extracted, commit 4524d40 |
| Model's feedback corner at fast and 70 C (planted model fault) | 100.7 Hz; 2016 Hz with the fault | `python3 -m kinetic_lead.model --feedback-check fast`, schematics, commit e82bb40 |
| Crossings of the ranges, each block's shortest bench | no block misses its bar at five crossings | `make crossings`, schematics (`runs/crossings.md`) |

Triples are typical / slow / fast. The CI run's figures, with the ripple at every corner and sample and where its time went, are in `runs/ci.md`.

## Tools

The project needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, gdstk and pytest, KLayout's Python module in `PYTHON_EXE` (with gdstk, for the layout scripts) and the sign-off command `signoff`, which judges the benches and the drawn blocks against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

## Use

    make tables                                             # gm/ID tables in build/gmid
    make layout                                             # the drawn core's GDS in build/gds
    signoff sim signoff/channel.toml gain --corner typical  # one bench at one corner
    make crossings                                          # block benches at the crossings, runs/crossings.md

Every bench starts its operating point from nodesets in `benches/opstart/`, generated by `make opstart` (`kinetic_lead/opstart.py`) from a held-chopper transient at each corner and electrode offset; run it again after any change to a netlist. Transients that are not start-up runs begin at that operating point, which is the settled chopped state; the gain, offset500, model and ripple benches are commands that drive one ngspice process a corner or sample (`kinetic_lead/gain.py`, `trim.py`).

The test command, which CI runs after `make tables`:

    make check

It runs the pytest cases, then `signoff run` on each configuration in `signoff/`: the three drawn blocks, then the channel. Planted faults: `tests/faults/servo_cmfb_swapped.patch` (the servo OTA's CMFB gates swapped) must fail the start-up row; `tests/faults/pres_thin_oxide.patch` (the pseudo-resistor drawn thin-oxide) must push the model's feedback corner past 400 Hz; `tests/faults/chopper_no_well_tie.patch` (the chopper's n-well tap left out) must fail LVS.

## Ports

`channel` (`spice/channel.spice`)

| Port | Dir | Meaning |
|---|---|---|
| inp, inn | in | electrodes |
| outp, outn | out | main OTA outputs |
| fltp, fltn | out | filtered outputs for the sampling stage |
| clk | in | 4 kHz chopping clock, full swing |
| t4 t3 t2 t1 t0 | in | trim code, t4 the sign, t3..t0 the magnitude |
| ibias | in | 1 uA reference current into the channel |
| vdd, vss | supply | 3.3 V and ground |

| Cell | Ports, in netlist order |
|---|---|
| `bias` | ibias (in), ibm ibs ibd ibc (1 uA outputs), vcm (out), vdd vss |
| `clkgen` | clk (in), ib (1 uA in), c1 c1b c2 c2b (phases out), vdd vss |
| `chopper` | ap an (side a), bp bn (side b), c1 c1b c2 c2b, vdd vss; straight while c1 is high, crossed while c2 is high |
| `ota` | inp inn (in), outp outn (out), fp fn (folding nodes, trim in), c1b c2b (internal chopper), vcm, ib (1 uA in), vdd vss |
| `ota_servo` | inp inn (in), outp outn (out), vcm, ib (1 uA in), vdd vss |
| `servo` | inp inn (in, from the filter), outp outn (out), vcm, ib, vdd vss |
| `trimdac` | t4 t3 t2 t1 t0 (code), ib (1 uA in), op on (currents into fp and fn), vdd vss |
| `pres` | a b (terminals); the well is on the unit's middle node |
| `lpf` | inp inn (in), outp outn (out), vss |

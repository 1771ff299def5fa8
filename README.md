# kinetic-lead

kinetic-lead is a biopotential channel for ECG and EEG patch chips on IHP SG13G2. It is a fully differential, chopper-stabilised, capacitively coupled instrumentation amplifier with 40 dB of gain (Cin/Cfb = 20 pF/200 fF), built from 3.3 V devices. A DC servo, an integrator on Rint and Cint that feeds back through Cdsl, cancels up to 500 mV of electrode offset; a 5-bit trim DAC nulls the chopped offset of the main OTA; a 500 Hz RC filter follows the output.

The channel is not signed off. Every block exists as a transistor netlist and the whole channel, clock, choppers, servo, trim DAC and filter included, gives 39.67 dB at the typical corner. The noise, phase-margin, feedback-corner, supply-current, start-up and 500 mV offset rows are met at every corner where they apply, and the behavioural model agrees with the transistors within 0.2 dB at slow (0.27 dB at typical). The gain at the fast corner falls short, with the model's agreement there, and the ripple with mismatch is up to eight times its limit: both come from spikes at the clock edges with electrode offset. The layouts are not drawn. Open items are listed in `signoff/pending`, which CI prints; design failures met on the way are in `doc/failures.rst`.

## Block diagram

```
            clk ──> clkgen ──> c1 c1b c2 c2b (all choppers)
 ibias ──> bias ──> ibm ibs ibd ibc, vcm

 inp ─┐            Cin 20p                 ┌─ CHfb ─┬─ Cfb 200f ─┐
      ├─ CHin ─ chp/chn ─┤├─ vgp/vgn ──> ota (chopped inside) ──┬─> outp/outn ──> lpf ──> fltp/fltn
 inn ─┘      (4 units)           │  ^ fp/fn <── trimdac <── t4..t0       └─ Rfb (pres) ─┘
                                 │
                    Cdsl 5p ─┤├─ CHdsl <── servo (Rint = 4 pres, Cint 110p, ota_servo) <── fltp/fltn
```

## Results

Only a `signoff run` whose last line is SIGNOFF PASS signs the channel off. The figures below are what the named runs printed; none is a sign-off.

| Figure | Value | Run |
|---|---|---|
| Gain, 1 mV at 100 Hz on 300 mV offset (function_typical) | 39.67 dB, mean of outp - outn 32.7 mV | CI run of commit f9660a9 (`runs/ci.md`) |
| Gain at slow and fast (gain row, 39.5 to 40.5 dB) | slow 39.89 dB (mean 33.5 mV); fast 34.22 dB (mean -25.4 mV), unmet; see `runs/gain_fast.md` | CI run of commit f9660a9 (`runs/ci.md`) |
| Gain at typical with trim code +15 | 40.16 dB, mean 4.81 mV | the gain bench with `trim=15`, typical, commit 46058cd, before the preset of commit 93fcb3c; see `runs/` |
| Gain change at 500 mV of electrode offset against none, slow (offset_500mv, at most 0.5 dB) | 0.0713 dB (39.912 and 39.840 dB; mean at 500 mV 48.6 mV) | CI run of commit f9660a9 (`runs/ci.md`); `runs/offset500.md` |
| Noise 0.5 to 100 Hz, input-referred estimate (noise, limit 1 uVrms) | typical 0.592, slow 0.549, fast 0.928 uVrms; white floor 0.388 / 0.363 / 0.438, servo baseband 0.447 / 0.412 / 0.818 | CI run of commit f9660a9 (`runs/ci.md`); `runs/noise.md` |
| Main OTA phase margin in the channel, DM / CM (pm_main, at least 55 deg) | typical 89.90 / 62.63, slow 89.95 / 64.11, fast 89.65 / 60.95 deg | CI run of commit f9660a9 (`runs/ci.md`) |
| Servo OTA phase margin in the channel, DM / CM (pm_servo, at least 55 deg) | typical 80.00 / 79.79, slow 79.24 / 82.57, fast 81.17 / 75.25 deg | CI run of commit f9660a9 (`runs/ci.md`) |
| Cfb and Rfb high-pass corner, choppers held, 70 C (feedback_corner, at most 400 Hz) | typical 20.67, slow 3.64, fast 126.47 Hz | CI run of commit f9660a9 (`runs/ci.md`) |
| Rint and the servo corner it gives, 70 C | 150.5 / 702.5 / 27.9 GOhm; 0.240 / 0.047 / 1.44 Hz (typical / slow / fast) | the same run's pres bench |
| Supply current, 3.3 V, 27 C (supply_current, limit 100 uA) | 61.82 uA with the clock running | CI run of commit f9660a9 (`runs/ci.md`) |
| Output CM error 500 us after power-up (startup, limit 50 mV) | 29.53 mV at the worst corner (slow); 23.34 typical, 17.69 fast | CI run of commit f9660a9 (`runs/ci.md`) |
| Model against transistors, gain at 100 Hz (model_gain, at most 0.2 dB) | slow 0.055 dB; typical 0.270 dB and fast 5.73 dB, unmet (model 39.945 / 39.947 / 39.947 dB) | CI run of commit f9660a9 (`runs/ci.md`); `runs/model.md` |
| Servo corner from the model at the corner's temperature (servo_corner, stretch, at most 0.5 Hz) | typical 0.0114, slow 0.00013, fast 1.44 Hz | CI run of commit f9660a9 (`runs/ci.md`) |
| Ripple after trim, input-referred, six mismatch samples a corner (ripple, at most 1 mV) | typical 0.48 to 5.03 mV, slow 1.55 to 7.94, fast 0.16 to 6.92, unmet; two samples at typical and three at slow refused as unsettled | CI run of commit f9660a9 (`runs/ci.md`); the table by sample is in `runs/ci.md` |
| Main OTA: current, loop margin DM / CM | 47.2 uA; 89.5 deg at 30 kHz / 62.2 deg | `benches/blocks/ota_ac.sp`, typical, commit 73af3da |
| Main OTA input noise near 4 kHz | 26.6 nV/rtHz | `benches/blocks/ota_ac.sp`, typical, commit 73af3da |
| Servo OTA: current, loop margin DM / CM, gain | 8.8 uA; 63.1 / 79.7 deg; 151 dB | `benches/blocks/ota_servo_ac.sp`, typical, commit a1b1783 |
| Servo OTA input noise, 0.5 to 100 Hz | 1.64 uVrms (1.82 at fast) | `benches/blocks/ota_servo_ac.sp`, commit a1b1783 |
| Pseudo-resistor unit | 803 GOhm typical, 7.0 GOhm fast at 70 C | `benches/blocks/pres_r.sp`, commit 73af3da |
| Output filter corner | 500 Hz typical, 342 slow, 817 fast | `benches/blocks/lpf_ac.sp`, commit 73af3da |
| Trim DAC LSB | 27.5 nA, 0.251 mV against a 200u/2u pair at 6 uA | `benches/blocks/trimdac_codes.sp`, typical, commit a1b1783 |
| Clock non-overlap | 20.4 / 20.5 ns (19.3 to 21.5 over corners) | `benches/blocks/clkgen_tran.sp`, commit a1b1783 |

The final CI run's wall time and simulation time are in `runs/ci.md`, and the datasheet's curves in `doc/datasheet.rst`. A planted fault, `tests/faults/cmfb_swapped.patch` (the main OTA's CMFB gates swapped), must fail the start-up row; `signoff run` applies it to a copy. A second, `tests/faults/pres_thin_oxide.patch` (the pseudo-resistor drawn with thin-oxide devices), must move the model's servo corner past its row; `tests/test_fault_model.py` applies it to a copy and runs the model's block runs at typical (0.0114 Hz for the product, 0.53 Hz with the fault).

## Tools

The project needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, gdstk and pytest, and the sign-off command `signoff`, which judges the benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

## Use

    make tables                                             # gm/ID tables in build/gmid
    signoff sim signoff/channel.toml gain --corner typical  # one bench at one corner

The .op, .ac and .noise benches start their operating point from nodesets in `benches/opstart/`, generated by `make opstart` (`kinetic_lead/opstart.py`) from a held-chopper transient at each corner; run it again after any change to a netlist.

The test command, which CI runs after `make tables`:

    make check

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
| `pres` | a b (terminals), w (well; tied to the driven end) |
| `lpf` | inp inn (in), outp outn (out), vss |

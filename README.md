# kinetic-lead

kinetic-lead is a biopotential channel for ECG and EEG patch chips on IHP SG13G2. It is a fully differential, chopper-stabilised, capacitively coupled instrumentation amplifier with 40 dB of gain, built from 3.3 V devices. A DC servo cancels up to 500 mV of electrode offset.

The channel is being built. Open items are listed in `signoff/pending`, which CI prints.

## Tools

The project needs ngspice, the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with numpy, scipy, matplotlib, gdstk and pytest, and the sign-off command `signoff`. Only a run whose last line is SIGNOFF PASS is signed off.

## Use

    make tables                                             # gm/ID tables in build/gmid
    signoff sim signoff/channel.toml gain --corner typical  # one bench at one corner

The test command, which CI runs after `make tables`:

    make check

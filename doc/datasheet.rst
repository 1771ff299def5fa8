kinetic-lead datasheet
======================

kinetic-lead is one biopotential channel on IHP SG13G2 3.3 V devices. The
electrodes are chopped at 4 kHz onto 20 pF input capacitors, the main OTA
amplifies by Cin/Cfb = 100 and demodulates inside its folded cascode, and
the output leaves through a 500 Hz RC filter. A servo integrates the filtered
output on Rint and Cint and returns it through a chopper and 5 pF (Cdsl), so
that up to 500 mV of electrode offset never reaches the OTA. A 5-bit trim DAC
into the OTA's folding nodes nulls its chopped offset. The servo output
carries a 40 pF reservoir, which supplies the charge that Cdsl swaps at every
clock edge. The channel is not signed off. The figures with their runs are in the README's results table,
and what is still open is in ``signoff/pending``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors, capacitors
   * - typical
     - tt
     - 3.3 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 0 C
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 70 C
     - bcs

The channel takes a 1 uA reference current and a full-swing 4 kHz clock, and
draws 70.9 uA at typical with the clock running (idd bench, extracted core,
commit e82bb40).

Curves
------

.. figure:: img/gain_typical.png

   Output of the gain bench at the typical corner, 1 mV at 100 Hz on 300 mV
   of electrode offset, with the fitted tone (extracted core, commit
   e82bb40). The narrow spikes at the clock edges, up to +376 and -178 mV on
   outp - outn, appear only with electrode offset; the fit carries the
   second harmonic and the 4 kHz component as terms of their own.

.. figure:: img/pm_main_typical.png

   Loop gain of the main OTA in the channel with the choppers held, by
   voltage and current injection (differential) and from the common-mode
   reference's response (CMFB). The rise of the differential curve above a
   few megahertz, past its crossing, was not traced.

Both figures are drawn by ``python3 -m kinetic_lead.plots`` from the files
that the gain and pm_main benches wrote in the run named in their titles.

Layout
------

The main OTA, the unit chopper and the trim DAC are drawn by one gdstk
script each (``layout/``) from the PDK's PCells. Each passes the PDK's
KLayout DRC with no error and an LVS match, and holds one row of its own on
its extracted netlist (``signoff/ota.toml``, ``chopper.toml``,
``trimdac.toml``).

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Row on the extracted netlist (typical / slow / fast)
   * - ota
     - 55647 um2
     - differential margin 89.90 / 89.87 / 89.93 deg (at least 55)
   * - chopper
     - 69.4 um2
     - on-resistance 6.86 / 9.77 / 5.07 kOhm (at most 15)
   * - trimdac
     - 23797 um2
     - LSB 27.45 / 31.56 / 22.84 nA (15 to 52)

.. figure:: img/ota_layout.png

   Main OTA: one PMOS row with the common-centroid input pair (ABBA, a
   dummy at each end), the loads and the CMFB pairs, one NMOS row with the
   interdigitated sinks, and the four Miller capacitors below.

.. figure:: img/chopper_layout.png

   Unit chopper: the straight gates of phase 1 and the crossed gates of
   phase 2 as mirror images about the horizontal centre line.

.. figure:: img/trimdac_layout.png

   Trim DAC: the fifteen unit sources and the reference in a
   common-centroid row with a dummy at each end, above the auxiliary pair's
   two ten-finger strings.

Behavioural model
-----------------

``kinetic_lead/model.py`` models the gain at a tone as the product of the
ideal ratio Cin/Cfb, the electrode divider (the input chopper's
differential input resistance 1/(2 fch Cin) against two electrodes of
51 kOhm in parallel with 47 nF), the finite loop gain T/(1 + T) of the main
OTA in the channel, the servo's first-order high-pass at
fs = (Cdsl/Cfb)/(2 pi Rint Cint), and the droop of the chopped square wave
across Cfb and Rfb, tanh(h/2)/(h/2) with h = 1/(2 fch Rfb Cfb), where Rfb
is the pseudo-resistor's chord resistance at the tone's peak (50 mV a
side). Its quantities come from block runs at the corner: the pres bench
(lone capacitors, Rint chain and Rfb units) and the pm_main bench (loop
gain at 100 Hz). The model bench compares it with the transistor gain
run of the gain bench (two short preset runs and one 10 ms fit). It leaves out the spikes at the clock edges,
the trim DAC's effect on gain and the servo OTA's offset.

.. list-table:: Model bench in the CI run of commit af30a11 (extracted core)
   :header-rows: 1

   * - Corner
     - Model gain
     - Transistor gain
     - Difference (at most 0.2 dB)
     - Servo corner
   * - typical (27 C)
     - 39.882 dB
     - 39.875 dB
     - 0.0075 dB
     - 0.0113 Hz
   * - slow (0 C)
     - 39.890 dB
     - 39.880 dB
     - 0.0095 dB
     - 0.00013 Hz
   * - fast (70 C)
     - 39.922 dB
     - 39.874 dB
     - 0.049 dB
     - 1.43 Hz

The model agrees within 0.05 dB at every corner since the transistor runs
start settled and the servo output holds through the clock edges (0.27 and
5.73 dB at typical and fast in the CI run of commit f9660a9). The servo's
corner still falls by four decades from the fast corner to the slow one with
the pseudo-resistors' leakage, so after power-up at 0 C on the slow process
the output takes about an hour and a half to settle to 1 % of an electrode
offset step, and at the fast corner the corner is above the stretch row's
0.5 Hz.

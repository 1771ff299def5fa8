kinetic-lead datasheet
======================

kinetic-lead is one biopotential channel on IHP SG13G2 3.3 V devices. The
electrodes are chopped at 4 kHz onto 20 pF input capacitors, the main OTA
amplifies by Cin/Cfb = 100 and demodulates inside its folded cascode, and
the output leaves through a 500 Hz RC filter. A servo integrates the filtered
output on Rint and Cint and returns it through a chopper and 5 pF (Cdsl), so
that up to 500 mV of electrode offset never reaches the OTA. A 5-bit trim DAC
into the OTA's folding nodes nulls its chopped offset. The channel is not
signed off. The figures with their runs are in the README's results table,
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
draws 61.8 uA at typical with the clock running.

Curves
------

.. figure:: img/gain_typical.png

   Output of the gain bench at the typical corner, 1 mV at 100 Hz on 300 mV
   of electrode offset, with the fitted tone. The spikes at the clock edges
   appear only with electrode offset (see the gain record for the fast
   corner in ``runs/``).

.. figure:: img/pm_main_typical.png

   Loop gain of the main OTA in the channel with the choppers held, by
   voltage and current injection (differential) and from the common-mode
   reference's response (CMFB). The rise of the differential curve above a
   few megahertz, past its crossing, was not traced.

Both figures are drawn by ``python3 -m kinetic_lead.plots`` from the files
that the gain and pm_main benches wrote in the run named in their titles.

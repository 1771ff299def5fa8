kinetic-lead datasheet
======================

kinetic-lead is one biopotential channel for ECG and EEG patch chips, on the
IHP SG13G2 kit's 3.3 V thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos), its
MIM capacitors and its poly resistors. It is a fully differential,
chopper-stabilised, capacitively coupled instrumentation amplifier. The
electrodes are chopped at 4 kHz onto 20 pF input capacitors, the main OTA
amplifies by Cin/Cfb = 100 (40 dB) and demodulates inside its folded
cascode, and the output leaves through a 500 Hz RC filter. A servo
integrates the filtered output on Rint and Cint and returns it through a
chopper and 5 pF (Cdsl), so that up to 500 mV of electrode offset never
reaches the OTA. A 5-bit trim DAC into the OTA's folding nodes nulls its
chopped offset. The servo output carries an 80 pF reservoir, which supplies
the charge that Cdsl swaps at every clock edge.

**The channel is not released.** Its last CI run (commit 8ce917e) ended
SIGNOFF PASS for the channel and the drawn blocks, but its release run
(commit 2522c89), whose bars admit no open item, ended SIGNOFF FAIL, and
the project's own open items are listed at the end of this sheet, read
from ``signoff/pending``.

Every figure below names the run that made it, and says whether it comes
from the schematic, the extracted core or the model. "Extracted core" means
that ota, chopper and trimdac were simulated from their layouts
(capacitance only) and every other block from its schematic with estimated
wire loads; signoff labels such runs "schematic" because not every cell has
a layout.

Block diagram
-------------

::

              clk --> clkgen --> c1 c1b c2 c2b (all choppers)
   ibias --> bias --> ibm ibs ibd ibc, vcm

   inp --+            Cin 20p                  +- CHfb -+- Cfb 200f -+
         +- CHin - chp/chn -||- vgp/vgn --> ota (chopped inside) --+--> outp/outn --> lpf --> fltp/fltn
   inn --+      (4 units)           |  ^ fp/fn <-- trimdac <-- t4..t0      +- Rfb (pres) -+
                                    |
                       Cdsl 5p -||- CHdsl <-- servo (Rint = 4 pres, Cint 110p, 80p reservoir, ota_servo) <-- fltp/fltn

Ports and pins
--------------

The channel is the subcircuit ``channel`` in ``spice/channel.spice``:

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - in
     - electrodes, through their own impedance (the benches use 51 kOhm under 47 nF each)
   * - outp, outn
     - out
     - main OTA outputs, common mode at vcm
   * - fltp, fltn
     - out
     - outputs after the 500 Hz filter, for the sampling stage
   * - clk
     - in
     - 4 kHz chopping clock, full swing (0 to VDD)
   * - t4 t3 t2 t1 t0
     - in
     - static trim code: t4 the sign, t3 to t0 the magnitude, at 0 or VDD
   * - ibias
     - in
     - 1 uA reference current into the channel
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V, and ground

Each block is a subcircuit of its own file in ``spice/``, with its ports in
this order:

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - ``bias``
     - ibias, ibm ibs ibd ibc (1 uA outputs), vcm, vdd vss
   * - ``clkgen``
     - clk, ib, c1 c1b c2 c2b (phases), vdd vss
   * - ``chopper``
     - ap an, bp bn, c1 c1b c2 c2b, vdd vss; straight while c1 is high, crossed while c2 is high
   * - ``ota``
     - inp inn, outp outn, fp fn (folding nodes, trim in), c1b c2b, vcm, ib, vdd vss
   * - ``ota_servo``
     - inp inn, outp outn, vcm, ib, vdd vss
   * - ``servo``
     - inp inn (from the filter), outp outn, vcm, ib, vdd vss
   * - ``trimdac``
     - t4 t3 t2 t1 t0, ib, op on (currents into fp and fn), vdd vss
   * - ``pres``
     - a b; the well is on the unit's middle node
   * - ``lpf``
     - inp inn, outp outn, vss

The channel has no logic of its own: the clock comes from outside and
``clkgen`` only buffers it into two non-overlapping phases, and the trim
code is five static pins set once by the Python trim routine
(``kinetic_lead/trim.py``). No synthesis or timing flow applies.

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
draws 70.9 uA at typical with the clock running (supply_current row in the
results table). Five crossings of these ranges (slow and cold at 3.0 V, fast
and hot at 3.0 and 3.6 V, passives against transistors both ways) were run
on each block's shortest bench, schematics (``make crossings``,
``runs/crossings.md``, commit 43da01f). Every block met its bar there; the
servo OTA's differential margin with the servo's reservoir as load is 62.0
to 66.7 degrees against 55.

Absolute limits
---------------

Every transistor is a thick-oxide sg13_hv device, which the kit offers for a
3.3 V supply (kit README, section "SG13G2 Process Node"). The channel was
simulated from 3.0 to 3.6 V and from 0 to 70 C; nothing outside those
ranges was simulated, and the kit's process specification, which gives the
devices' absolute ratings, was not read here, so this sheet states no
absolute maximum beyond the operating range. Within it:

- every pin stays between vss and vdd: the clock and trim pins are driven
  rail to rail, and the electrodes sit at vcm with up to 500 mV of offset;
- the outputs swing rail to rail in class AB, and the differential output's
  DC must stay within 50 mV of zero for the gain to hold, because Rfb's
  pseudo-resistors conduct steeply beyond about 0.1 V;
- the voltage across Rfb at the clock edges stays at or under 183 mV at
  every corner at 500 mV of offset (spike row), below where Rfb and its well
  junction start to conduct.

Results by corner
-----------------

.. include:: results.rst

Error budget
------------

Gain, at 100 Hz and 1 mV on 300 mV of offset, in dB against 40 dB. The
terms are the model's, each from a block run at the corner (model bench in
the CI run of commit 0343da5, extracted core; the release run of commit
2522c89 gave the same terms); the transistor gain is the gain bench in the
same run at trim code 0.

.. list-table::
   :header-rows: 1

   * - Term (dB)
     - typical
     - slow
     - fast
     - Source
   * - Cin/Cfb against 100
     - -0.012
     - -0.005
     - -0.020
     - pres bench (lone capacitors)
   * - electrode divider, 1/(2 fch Cin) against two electrodes
     - -0.044
     - -0.048
     - -0.039
     - model
   * - finite loop gain T/(1 + T) at 100 Hz
     - -0.063
     - -0.057
     - -0.013
     - pm_main bench (loop gain 125.5, 134.7, 184.3)
   * - servo high-pass at 100 Hz
     - 0.000
     - 0.000
     - -0.001
     - model, servo corner 0.0113, 0.000126, 1.43 Hz
   * - droop across Cfb and Rfb
     - 0.000
     - 0.000
     - -0.005
     - model, Rfb chord 1059, 89060, 8.76 GOhm
   * - model gain
     - 39.882
     - 39.890
     - 39.922
     - model bench
   * - transistor gain, trim code 0
     - 39.871
     - 39.876
     - 39.871
     - gain bench
   * - transistors against the model (edge charge, not modelled)
     - -0.011
     - -0.014
     - -0.051
     - model_gain row

Ripple at 4 kHz before the filter, referred to the input by the model's
gain at the corner, in two states (table "Ripple by state" in the results
above, from the run it names; by sample in ``runs/ci/ripple_samples.csv``):

- *settled*: the chopped domain in its steady state, where Rfb holds the
  chopped offset at about unity gain at the output, beside the edges'
  in-phase part, a current that shows through Rfb;
- *restart*: the chopped domain restarted from 0 V with the servo, the
  electrodes and the trim gate at their settled values, as after an overload
  or a power-up. Until Rfb.Cfb has passed (0.2 s at 27 C, about 20 s at 0 C,
  slow) Cfb holds no offset charge, and the offset shows about Cin/Cfb, a
  hundred times. This is the state that sets the row: 0.99 to 1.08 mV
  untrimmed on sample 6, against 0.008 to 0.021 mV settled (runs by hand
  on the CI run of commit 0e8deac's sample-6 netlists, ``runs/ripple.md``).

In the CI run of commit 8ce917e every one of the eighteen samples met the
1 mV row after trim: the restart state read 0.028 to 1.080 mV before trim
and 0.014 to 0.195 mV after, the settled state 0.0004 to 0.057 mV before
and 0.0004 to 0.054 mV after (the search's codes, -5 to +2, move it
little). The worse of the two states, the row's figure, is 0.019 to
0.195 mV; the table by state is in the results above.

The trim code is found by successive approximation on the signed in-phase
ripple in the restart state at 27 C and 3.3 V: the full code +15 gives the
polarity, the opposing full code the bracket, four magnitude bits follow on
one clock period each, and of the two codes either side of the zero
crossing the nearer is kept; no code that measures worse than code 0 is
kept. A search in the settled state nulled the offset plus the edges'
current, and the restart then showed that offset a hundredfold (4.6 mV on
typical sample 6 at the settled search's code, ``doc/failures.rst``). The
row's figure is the worse of the two states at the code found, the restart
at each corner's own supply and temperature and the settled state at 27 C
and 3.3 V. At code -15 the gain bench gave 39.863 dB at typical, 0.011 dB
under code 0, on a copy of commit ea412e6 whose gain bench sets trim=-15
(``runs/gain_trim15.md``); the model has no trim term.

Residual offset, input-referred, after the filter, from the lone servo's
operating point with the trim code found (ripple bench, same run):
0.16 to 3.15 uV at typical (4 of 6 samples), 0.98 to 2.06 uV at fast (3 of
6), none at slow; the stretch limit is 10 uV. It was not computed before
trim. The output's DC in the gain runs (mean of outp - outn over the fit)
is -0.20, -0.10 and -1.78 mV at typical, slow and fast.

Noise, input-referred, 0.5 to 100 Hz, uVrms. The trim does not enter it: the
noise bench runs at code 0, and the DAC's own noise at full code was not
run. The budget is below.

Noise budget
------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an **estimate from .noise** on a
circuit with its choppers held, or from the model. Both sides of every
differential pair of sources are counted.

.. list-table::
   :header-rows: 1

   * - Term (uVrms, 0.5 to 100 Hz)
     - typical
     - slow
     - fast
     - Source
   * - white floor near 4 kHz, choppers held (what chopping moves away, and what is white anyway)
     - 0.381
     - 0.356
     - 0.430
     - noise bench, CI run of commit 0343da5, extracted core
   * - servo OTA, 1/f and white, times Cdsl/Cin
     - 0.324
     - 0.306
     - 0.356
     - servo OTA block bench (1.295, 1.223, 1.425 at its input), schematic, commit f5889e1, ``runs/noise.md``
   * - Rint on Cint, both sides, through the servo high-pass
     - 0.052
     - 0.005
     - 0.432
     - model, Rint from the pres bench (``runs/model_long.md``)
   * - main OTA after its chopper (loads, cascodes, output stage), 1/f, times (Cin + Cfb + Cdsl)/Cin
     - 0.447
     - 0.421
     - 0.490
     - ota_noise_split bench, schematic, commit 35a914f, ``runs/noise.md``
   * - amplifier total, root sum of squares
     - 0.673
     - 0.631
     - 0.859
     - 
   * - electrode source, two 51 kOhm under 47 nF
     - 0.331
     - 0.316
     - 0.354
     - model
   * - total with the electrodes
     - 0.750
     - 0.705
     - 0.929
     -

The noise row of the specification is the white floor with the lone
servo's baseband noise (0.520, 0.483 and 0.882 uVrms in the same CI run,
met). The lone servo in that row runs with its loop open, so at fast its
Rint term is larger than the closed loop's 0.43 uVrms above. With the main
OTA's loads and the servo OTA's loads and CMFB sinks enlarged, the
baseband estimate with the electrodes is 0.75, 0.71 and 0.93 uVrms, under
the specification's 1 uVrms at every corner. The largest term is still the
main OTA's loads, which sit after the folding chopper: their 1/f noise
stays at baseband and is three times the plan's 0.15 uVrms for every part
outside the chopper, which keeps noise_main_loads in ``signoff/pending``.

Curves
------

.. figure:: img/model_response.png

   Gain from the electrodes to the filtered outputs against frequency, on the
   model at each corner (``make model_long``, block runs on schematics,
   ``runs/model_long.md``). The lower corner is the servo's: 0.0113 Hz at
   typical, 0.000127 Hz at slow and 1.44 Hz at fast, where 0.5 Hz is already
   9.6 dB down. The upper corner is the output filter's with the OTA: 510,
   352 and 827 Hz.

.. figure:: img/noise_density.png

   Input-referred noise density at typical: the held-chopper white floor
   near 4 kHz drawn flat across the band, the lone servo's spectrum referred
   through Cdsl/Cin (.noise, CI run of commit 0343da5), Rint's share of it
   and the electrodes (model). The main OTA's load term (0.447 uVrms, from
   the ota_noise_split bench) is not drawn.

.. figure:: img/gain_typical.png

   Output of the gain bench at the typical corner, 1 mV at 100 Hz on 300 mV
   of electrode offset, with the fitted tone (extracted core, CI run of
   commit 8ce917e, 39.850 dB). The narrow spikes at the clock edges appear only with electrode
   offset; the fit carries the second harmonic and the 4 kHz component as
   terms of their own.

.. figure:: img/ripple_trim.png

   Ripple at the input before (open) and after (filled) trim on each
   mismatch sample, the worse of the settled and restart states, CI run of
   commit 8ce917e; grey samples gave no figure
   (``runs/ci/ripple_samples.csv``, ``runs/ripple.md``).

.. figure:: img/servo_settling.png

   Servo settling on the model (``make model_long``): the output's DC before
   the filter from power-up at 300 and 500 mV of electrode offset at each
   corner, and after a 500 mV offset step at slow and fast, up and down. The
   Rint chain's current saturates (69 fA a unit at typical, 1.1 fA at slow,
   9.0 pA at fast, rint_iv bench), so the servo slews and the output sits at
   a rail until shortly before it settles: to within 50 mV in 975 and 1604 s
   at typical, 19.5 and 31.8 hours at slow, and 6.95 and 11.3 s at fast.
   The step from zero offset follows the power-up curve, because the servo
   output starts at zero in both.

.. figure:: img/pm_main_typical.png

   Loop gain of the main OTA in the channel with the choppers held, by
   voltage and current injection (differential) and from the common-mode
   reference's response (CMFB), extracted core, CI run of commit 8ce917e:
   90.12 degrees differential, 59.84 common mode. The differential curve's
   small rise between 5 and 30 MHz, near -35 dB, was not traced.

.. figure:: img/pm_servo_typical.png

   Loop gain of the servo integrator in the channel, broken at the servo
   OTA's outputs with the choppers held and the servo held at its 500 mV
   settled output, by the same injections, extracted core with the servo's
   cells from their schematics, CI run of commit 8ce917e: 62.93 degrees
   differential at 60 kHz, 82.93 common mode.

The curves are drawn by ``python3 -m kinetic_lead.plots`` from the files
that the named runs wrote.

Layout
------

The main OTA, the unit chopper and the trim DAC are drawn by one gdstk
script each (``layout/``) from the PDK's PCells. Each passes the PDK's
KLayout DRC with no error and an LVS match, and holds one row of its own on
its extracted netlist (``signoff/ota.toml``, ``chopper.toml``,
``trimdac.toml``; figures from the CI run of commit 0343da5). The pictures
are drawn from the GDS by ``make layout_plots``.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Row on the extracted netlist (typical / slow / fast)
   * - ota
     - 123486 um2
     - differential margin 89.88 / 89.86 / 89.91 deg (at least 55)
   * - chopper
     - 69.4 um2
     - on-resistance 6.86 / 9.77 / 5.07 kOhm (at most 15)
   * - trimdac
     - 23797 um2
     - LSB 27.45 / 31.56 / 22.84 nA (15 to 52)

.. figure:: img/ota_layout.png

   Main OTA: one PMOS row with the common-centroid input pair (ABBA, a
   dummy at each end), the 32 um long loads and the CMFB pairs, one NMOS row with the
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
side); the response adds the output filter. Settling over seconds to hours
is the servo's large-signal loop, Cint dVs/dt = -2 Irint(Vout/2) with the
output clipped at the rails, on the Rint unit's DC current from the rint_iv
bench. Every parameter comes from block runs at the corner: the pres bench
(lone capacitors, Rint chain and Rfb units), the pm_main bench (loop gain),
the rint_iv bench (one unit's I-V) and the filter's AC bench. It leaves out
the spikes at the clock edges, the trim DAC's effect on gain and the servo
OTA's offset.

Against the transistors (model_gain row in the results table) it agrees
within 0.05 dB at every corner. The model's planted fault, the
pseudo-resistor drawn thin-oxide, moves the feedback corner at fast and
70 C from 100.7 Hz to 2016 Hz, past the 400 Hz row, on its own short
command.

What is not signed off
----------------------

Each open item, as ``signoff/pending`` states it:

.. include:: open_items.rst

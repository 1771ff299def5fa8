Design review
=============

The channel plan was reviewed before design work by reading the specification and the plan and working concrete cases through them. The table keeps each fault that was shown, with its fix and the test or run that covers it. A second review added cases 10 to 15, which changed the servo and its benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 300 mV offset, typical. The input chopper draws 2 fch Cin Voff through each 51 kOhm electrode, so the 47 nF capacitors charge with a 2.4 ms time constant and the ideal servo preset is 1.6 % high. About 0.5 V then stays on outp - outn and spoils a 10 ms fit.
     - serious
     - The electrodes and the servo are preset to -(Cin/Cdsl) Voff Zin/(Zin + 2 x 51 kOhm), with Zin = 1/(2 fch Cin). The fit refuses a window whose mean exceeds 50 mV and prints the mean.
     - ``benches/preset.inc``; ``tests/test_preset.py`` against hand values; ``mean_mv`` of the gain and offset500 benches; ``tests/test_fit.py`` refuses an unsettled mean
   * - 2
     - Trim search, typical. The chopped offset settles at the virtual ground through Rfb and reaches the output only as a square wave of plus and minus Vos, so one LSB moves the ripple by microvolts and a search that expects the noise gain runs to a full code.
     - serious
     - Transients start from the operating point with the choppers held, which is the settled chopped state. The search fits two consecutive windows that must agree, requires codes +15 and -15 to bracket the untrimmed ripple and prints a search that ends at a full code.
     - ``kinetic_lead/trim.py`` and ``tests/test_trim.py``; ripple bench. The 50 ms transient that shows the ripple steady has not been run.
   * - 3
     - 500 mV offset, servo settled. A chopper at the servo input switches the servo pair's gate capacitance at 4 kHz, a leak of 625 MOhm on summing nodes fed through hundreds of gigaohms, and the integrator's DC gain collapses.
     - serious
     - A separate servo OTA with at least 90 dB of gain and Cint of 80 pF a side. Case 10 then removed the servo chopper, which removes this leak altogether.
     - pm_servo bench; the servo OTA bench in ``benches/blocks``
   * - 4
     - Fast corner, 70 C. A DAC unit current that is a fixed share of the bias current over-corrects by 14 % at 70 C, because gm1 of a weak-inversion pair falls as 1/T.
     - moderate
     - The DAC's unit current is derived from an auxiliary pair biased like the input pair. The code is searched at 27 C and 3.3 V and judged at every corner.
     - ripple row at all three corners; the trim DAC bench in ``benches/blocks``
   * - 5
     - .op, .ac and .noise. The servo's only feedback runs through capacitors, so its DC solution sits at a rail and pm_servo would measure a saturated amplifier.
     - moderate
     - A bench fixture across each Cint, 1 TH in series with a DC source at the settled output.
     - ``benches/servo_dc.inc`` in the noise, pres, pm_main and pm_servo benches, whose operating points start from ``benches/opstart.inc`` and converge at all three corners
   * - 6
     - 500 mV offset, slow, 3.0 V, 0 C. With one chopper size the input and servo charges settle with time constants four apart, do not cancel within the edge, and the virtual ground swings about 0.36 V.
     - moderate
     - The chopper is a unit cell. The input chopper is four units in parallel and the servo chopper one, so both time constants match.
     - ``spice/channel.spice``; offset500 prints the peak virtual-ground excursion
   * - 7
     - Noise. The servo's Rint noise was counted on one side only, the servo OTA's white noise was left out and Rfb's share was too low, so the total was 0.83 uV and not 0.71 uV.
     - moderate
     - Revised budget with both sides counted, Cint of at least 80 pF and the parts outside both choppers at 0.15 uV.
     - noise row; the datasheet's baseband terms (not written yet)
   * - 8
     - Gain at typical. Capacitance across Cfb and the electrode divider already cost about 0.2 dB, so the typical gain cannot be within 0.15 dB of 40 dB.
     - moderate
     - Fixed losses and corner spread are budgeted apart, with at most 2 fF in parallel with Cfb and a typical gain near 39.8 dB.
     - gain row at every corner; pres row
   * - 9
     - CI time. The planted fault that must move a model figure would rerun a 12 ms transistor transient at three corners.
     - moderate
     - That fault is judged by a short command on the model's block runs.
     - not built yet (the model is pending)
   * - 10
     - Typical corner, clock running. A chopper at the servo input moves 20 fF a side between the summing nodes at every edge. That is the thermal noise of a 3 GOhm resistor, 2.3 fA/rtHz a side against 0.3 fA/rtHz from Rint. Integrated on 80 pF and referred through Cdsl/Cin it gives about 2.2 uVrms from 0.5 to 100 Hz, which is more than twice the limit, and the noise row cannot see it because the bench holds the choppers.
     - serious
     - The servo chopper and the servo OTA's internal chopper are removed. The servo OTA's input pair is sized for low 1/f noise and offset instead, and its 0.5 to 100 Hz noise from .noise enters the budget. Removing the switched capacitance also removes the leak of case 3.
     - ``spice/servo.spice`` has no chopper; the servo OTA's .noise bench in ``benches/blocks`` gives its baseband noise
   * - 11
     - Gain bench, typical, trim code of 6 LSB or more. With only the servo output preset, the held-chopper operating point leaves the main OTA's offset on the servo's summing nodes through Rint; at release the servo output steps by it and the main output moves by about 25 times the offset for the whole run, past the fit's 50 mV check.
     - serious
     - The servo's DC fixture (1 TH and a noiseless 1 GOhm in series with a DC source across each Cint) stays in every settled transient; ``benches/settled.inc`` presets the electrodes and pins the capacitor-only nodes for the operating point. The 1 GOhm is split in halves at both ends of the inductor and source, so that the inductor does not freeze a branch-current error of the pinned operating point (the mismatch samples' first step failed on it; ``doc/failures.rst``), and the preset takes the drawn capacitors at the run's corner.
     - ``benches/servo_dc.inc`` in the gain, offset500, idd and ripple benches; ``tests/test_bench_copies.py``; the gain bench at typical with trim code +15 keeps the mean of outp - outn at 4.81 mV (``runs/gain_trim15.md``).
   * - 12
     - Noise row. With the servo unchopped, most of the noise power (servo OTA 1/f noise, Rint) lies at baseband, which the 3 to 5 kHz floor with held choppers cannot see.
     - serious
     - The noise row judges the root sum of squares of the white-floor estimate and the servo's baseband noise from a .noise of a lone servo, referred through Cdsl/Cin.
     - noise bench: ``servo_baseband_uvrms`` from a lone servo with its fixture and filter, referred through Cdsl/Cin, and ``noise_uvrms`` the root sum of squares. With Cint raised to 110 pF a side it gives 0.592, 0.549 and 0.927 uVrms at typical, slow and fast (``runs/noise.md``, attempt 2, commit f73e006); at 80 pF fast gave 1.124 (attempt 1).
   * - 13
     - Fast corner, 70 C. Pseudo-resistors fall by one to two decades; an Rint of 1 to 3 GOhm would put the servo corner at tens of hertz.
     - serious
     - Rint is a chain of four units of the Rfb pseudo-resistor, which is at least 2 GOhm at that corner for Cfb's 400 Hz limit.
     - pres bench at 70 C, typical / slow / fast: ``rint_gohm`` 150.5 / 702.5 / 27.9 and ``servo_corner_hz`` 0.240 / 0.047 / 1.44 with Cint of 110 pF (``signoff sim ... pres``, commit f73e006), from a lone Rint chain and lone copies of Cint, Cdsl and Cfb at the corner.
   * - 14
     - pm_servo. A quarter-scale copy of the main OTA sees a feedback factor near one and picofarads of load, and its margin falls to about 13 degrees.
     - moderate
     - ota_servo has its own Miller compensation for that loop.
     - pm_servo in the channel, with Cint, Cdsl, CHdsl and the filter as load: 80.0 / 79.24 / 81.17 degrees differential and 79.79 / 82.57 / 75.25 common mode at typical / slow / fast (commit f73e006). Servo OTA block bench: 63.1 degrees differential, 79.7 common mode.
   * - 15
     - Residual offset. A 10 uV residual drives 6 fA through Rint and a drift below ngspice's default tolerances, so a drift method reports solver tolerance.
     - moderate
     - residual_uv comes from an operating point of a lone servo with the fixture: the input at which the fixture carries no current.
     - not built yet; the drift method is removed from the trim search (``signoff/pending``)

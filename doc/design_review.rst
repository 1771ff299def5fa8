Design review
=============

The channel plan was reviewed before design work by reading the specification and the plan and working concrete cases through them. The table keeps each fault that was shown, with its fix and the test or run that covers it. A second review added cases 10 to 15, which changed the servo and its benches. A third review, of the channel as it first ran, added cases 16 to 27, and a fourth, of the extracted channel over corners and mismatch, cases 28 to 41.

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
     - ``kinetic_lead/trim.py`` and ``tests/test_trim.py``; ripple bench; the 50 ms run at typical on a mismatch sample (``runs/steady.md``): the ripple falls from 0.166 to 0.130 mV and the mean moves 0.93 mV, slowly and without a jump.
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
     - noise row; the datasheet's noise budget, from the noise bench, the ota_noise_split and servo OTA benches (``runs/noise.md``) and the model, which also shows the main OTA's loads over their share after their enlargement (``signoff/pending``)
   * - 8
     - Gain at typical. Capacitance across Cfb and the electrode divider already cost about 0.2 dB, so the typical gain cannot be within 0.15 dB of 40 dB.
     - moderate
     - Fixed losses and corner spread are budgeted apart, with at most 2 fF in parallel with Cfb and a typical gain near 39.8 dB.
     - gain row at every corner; pres row
   * - 9
     - CI time. The planted fault that must move a model figure would rerun a 12 ms transistor transient at three corners.
     - moderate
     - That fault is judged by a short command on the model's block runs.
     - the planted fault pres_thin_oxide, judged by ``python3 -m kinetic_lead.model --feedback-check fast`` on the pres bench alone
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
     - ota_servo has its own Miller compensation for that loop, 11.7 pF a gate, because the 80 pF reservoir puts its output pole near the crossing.
     - pm_servo in the channel, with the reservoir, Cint, Cdsl, CHdsl and the filter as load: 62.93 / 61.18 / 65.06 degrees differential and 82.93 / 84.98 / 79.58 common mode at typical / slow / fast, 500 mV (``signoff sim``, commit 43da01f, ``runs/pm_servo.md``); at least 60.66 at the crossings. ``tests/test_loop_decks.py`` checks the decks' injection formulas on a loop of known margin.
   * - 15
     - Residual offset. A 10 uV residual drives 6 fA through Rint and a drift below ngspice's default tolerances, so a drift method reports solver tolerance.
     - moderate
     - residual_uv comes from an operating point of a lone servo with the fixture: the input at which the fixture carries no current.
     - ``kinetic_lead/residual.py`` and ``benches/residual.sp``, called by the ripple bench; ``tests/test_residual.py``. At the slow corner the fixture current does not resolve 10 uV and the measurement refuses (``signoff/pending``)
   * - 16
     - Every transient that starts settled. The bench pinned the OTA's inputs, outputs and Cfb's feedback side and held the inputs by switches while the clock ran, which stored a charge on Cfb in the chopped domain that decays only through Rfb Cfb.
     - serious
     - Transients start from the held-chopper operating point, with nodesets per corner at 0, 300 and 500 mV and ``.ic`` on the electrodes alone. The hold switches are gone, and the pins live only in the nodeset generator's own deck.
     - ``benches/settled.inc``, ``kinetic_lead/opstart.py``; the gain bench's clock-period means agree within 5 mV across its 10 ms fit. The 50 ms steadiness run is in ``runs/steady.md``.
   * - 17
     - Gain, offset500, model and ripple benches. The servo preset came from a formula whose error reaches the output 25 times over, and the settled-mean bound of 50 mV let the bench set up to 0.3 dB of the gain.
     - serious
     - The electrode current and the servo preset are found on the running channel (a measured current and a secant of two short runs), and the bound is 5 mV on every clock period of the fit.
     - ``kinetic_lead/gain.py``; ``tests/test_gain.py``, ``tests/test_fit.py``; mean_mv of the gain bench -0.26 mV at typical, -1.79 mV at fast (commit e82bb40).
   * - 18
     - Every edge with electrode offset. Cdsl draws about 6 pC a side at each edge from the servo output, which drooped by 43 % and put 0.9 to 1.0 V on the output.
     - serious
     - A reservoir across the servo outputs, first 40 pF and then 80 pF, and an output stage four times as wide. At 40 pF the droop's edges on the servo's summing nodes were rectified by Rint's end units at slow and 500 mV and walked the output (``doc/failures.rst``).
     - spike bench: droop 12.2 % and 141 mV across Rfb at 300 mV, typical, with 40 pF (commit e82bb40); with 80 pF 7.3 % and 111.9 mV, and offset_500mv met at slow, 0.0341 dB (CI run of commit 0343da5).
   * - 19
     - Ripple row. The ripple was referred by a fixed 100, the trim was a line, the bracket check was gone, and only the untrimmed run was checked for settling.
     - serious
     - Successive approximation with the bracket, referral by the model's gain at the corner from its block runs, and the settled checks on every judged run.
     - ``kinetic_lead/trim.py``, ``tests/test_trim.py``; ripple bench.
   * - 20
     - Every schematic run. No leaf carried an estimated wire load.
     - serious
     - Named estimated capacitors in clkgen, bias, lpf, servo and the channel, each with the length it assumes. The drawn ota, chopper and trimdac carry none, because they are simulated extracted.
     - gain and ripple rows; ``spice/*.spice``.
   * - 21
     - Servo corner over corners. Rint of self-biased pseudo-resistors spans four decades, 0.00013 Hz at slow and 0 C to 1.44 Hz at fast and 70 C.
     - moderate
     - Rint's units take their gate bias from a replica fed by a small current.
     - attempt 1 (a 1 nA replica of 1024 units) held the corner at 0.134 to 0.192 Hz but stopped the slow corner's transients; attempt 2 (a 0.5 nA replica a side) held it at 0.135 to 0.171 Hz and ran the slow transients, but the 500 mV held operating point of pm_servo failed at typical and fast. Neither is in the product (``runs/rint_replica.md``); the stretch row servo_corner is in ``signoff/pending``.
   * - 22
     - The gain bench's waveform at typical carried 122 mV at 4 kHz and a second harmonic at -18 dBc while the gain row passed.
     - moderate
     - The gain bench prints hd2_dbc and fch_mv from the same fit.
     - gain bench: -69.4 dBc and 16.8 mV at typical, -58.9 dBc and 2.09 mV at fast (commit e82bb40).
   * - 23
     - Records. The trim DAC's density reason and the README's LSB were stale, the model fault was a pytest and ota_servo gave no reasons for its sizes.
     - moderate
     - The DAC bench uses the main input pair as built, the model fault is a ``[[fault]]`` with its own command, and ota_servo carries its reasons.
     - ``benches/blocks/trimdac_codes.sp`` (LSB 0.183 mV at typical); ``signoff/channel.toml``; ``spice/ota_servo.spice``.
   * - 24
     - CI with the core extracted. A channel transient costs about 2.5 CPU-minutes per millisecond, and the planned runs would take well over an hour.
     - serious
     - One 10 ms tone period for the gain, short preset runs in the same ngspice process, the ripple's codes in one process per sample, and referral by the model's gain.
     - ``runs/ci.md``.
   * - 25
     - 500 mV at fast, 70 C. With its well on the feedback end Rfb conducted one-sidedly under a downward spike.
     - serious
     - Rfb's well sits on the unit's middle node; the unit then saturates near 9.8 pA at fast and 70 C up to 800 mV. The spike is judged by a row of the project's own at 300 and 500 mV.
     - spike row (``signoff/channel.toml``): 141.5 and 235.9 mV at typical; with a stiff servo output (an ideal buffer, diagnostic) 40.5 and 59.2 mV, traced in ``runs/spike.md``.
   * - 26
     - Case 21's figures came from a lone copy of the chain, and the copy test only counted its units.
     - serious
     - Rint and the servo corner are to be measured on the channel's own servo with its bias block.
     - attempt 1 measured Rint on the channel's own servo (``runs/rint_replica.md``); the product's pres bench still uses a lone chain (``signoff/pending``).
   * - 27
     - The model fault moved the servo corner only while Rint is self-biased.
     - moderate
     - The fault is judged on the model's feedback corner from Rfb's chord at fast and 70 C.
     - ``[[fault]]`` pres_thin_oxide: 100.7 Hz for the product, 2016 Hz with the fault, against 400 Hz.
   * - 28
     - Ripple bench, 300 mV, every sample. The held start preset each 47 nF to the sawtooth just after an edge, 127 uV below its mean, and froze 12.6 mV of chopped-domain DC on Cfb, 99 % of the fitted ripple; the fit read the in-phase part only.
     - serious
     - Settled runs start in the middle of phase 1 with each 47 nF at the sawtooth's mean; the ripple is the magnitude of the fundamental.
     - ripple bench: ``ripple_settled_mv`` and ``ripple_settled_untrimmed_mv`` (0.00016 and 0.0186 mV at typical, no mismatch); gain bench ``fch_mv`` 1.98 mV at typical (was 16.8); ``tests/test_trim.py`` (quadrature part)
   * - 29
     - Trim search. Rfb gives the chopped offset unity gain when settled and the polarity constant was inverted, so every search ran to -15; after a restart that offset shows about 121 times.
     - serious
     - The polarity comes from the run at code +15; no code worse than code 0 is kept; the row is the worse of the settled and restart states, each printed untrimmed and trimmed. Because a settled search nulls the offset plus the edges' current and a restart then shows that offset a hundredfold (4.6 mV on typical sample 6, ``doc/failures.rst``), the search runs in the restart state.
     - ripple bench: ``ripple_mv``, ``ripple_restart_mv``, ``trim_code`` (sample 6 by hand: restart 1.071 to 0.181, 1.084 to 0.085 and 0.992 to 0.134 mV at typical, slow and fast, ``runs/ripple.md``); ``tests/test_trim.py`` (both polarities, code 0 kept, a bracket that does not cross, the nearer code of the crossing)
   * - 30
     - Noise at a full code. The fifteen units copied the reference chain's noise into one folding node, 4.7 pA/rtHz.
     - serious
     - An RC of 35 MOhm of rhigh and 29.4 pF on the units' common gate (134 Hz typical, 208 Hz fast); the noise row is also judged at codes +15 and -15.
     - ``benches/blocks/trimdac_noise.sp`` (0.393 pA/rtHz near 4 kHz at +15, extracted); project's row ``noise_trimmed`` (0.524 uVrms at typical, +15)
   * - 31
     - Operating point at any code but 0. Nodesets at code 0 put nine trim DAC nodes at the wrong rail, and ngspice's transient fallback returned a state that is no DC solution.
     - serious
     - The trim DAC's code-dependent nodesets are expressions of the run's code; an operating point from the transient fallback is refused.
     - ``tests/test_opstart.py``; ``kinetic_lead/gain.py`` (refusal); ripple bench on every sample (CI run)
   * - 32
     - Drawn OTA. The extraction couples inp to outn by 3.03 fF and inn to outp by 0.11 fF, and the ota_ac bench's loop break is bypassed by that capacitance.
     - moderate
     - Not yet done: outputs routed to couple alike to both sides.
     - pending row ``ota_layout_symmetry``
   * - 33
     - Main OTA at fast. The NMOS cascodes sit 20 mV above saturation.
     - moderate
     - Not yet done: vbc lowered or derived from a replica of the output device.
     - pending row ``ota_cascode_headroom``
   * - 34
     - Rfb and Rint wells. The kit's MOS model has no well-to-substrate diode, so the pres unit's well leakage is not simulated.
     - moderate
     - Not yet done: the kit's n-well diode on the unit's well node.
     - pending row ``pres_well_diode``
   * - 35
     - Sampled load. A sampler reconnects the 2 pF at each conversion, and its kick reaches the main output through the servo.
     - moderate
     - Not yet done: a sampler bench with a row of the project's own (case 41).
     - pending row ``sampler_bench``
   * - 36
     - Trim DAC at any code but 0. The virtual grounds' common mode walked 0.26 mV a clock period and the in-phase ripple 1 to 2.5 mV a period.
     - serious
     - Traced to the operating point of case 31, which the transient fallback left off its DC solution; mended with it.
     - drift bench at typical: at most 0.008 uV a period of common-mode drift and 0.0036 mV a period of ripple drift over codes 0, +-1, +-15 (rows ``trim_cm_drift`` and ``trim_ripple_drift``)
   * - 37
     - Case 28's fix alone. With the mean preset and the old start, each electrode sits half a jump off its path and relaxes through 2.4 ms, past the 5 mV bound.
     - serious
     - The start moves to the middle of phase 1, which the ripple fit's phase reference follows.
     - gain bench: flat period means (``mean_mv`` -0.12 mV) and ``fch_mv`` 1.98 mV at typical
   * - 38
     - A power-up state for the search. With the filtered gate the units take about 4 ms to settle from 0 V, and at fast Rfb·Cfb is about 1.3 ms.
     - serious
     - The restart runs preset the filtered gate and its MIMs' inner nodes with the charge of their operating point (the gate's 29.4 pF go to vdd, which ramps), a 15 us probe per code setting the preset so that the gate lands within 1 mV of its operating point, and fit a decay with Rfb·Cfb from the model's block runs. The search itself runs in the restart state (case 29).
     - ripple bench ``ripple_restart_mv`` at every corner; ``tests/test_fit.py`` and ``tests/test_trim.py`` (decaying fit)
   * - 39
     - Case 36's check. The drift passed the three-period agreement, and the walk would take the input pair out of range within a second.
     - serious
     - Its own rows in the settled state at codes 0, +-1 and +-15 over ten periods.
     - rows ``trim_cm_drift`` (at most 3 uV a period) and ``trim_ripple_drift`` (at most 0.1 mV a period)
   * - 40
     - CI with these fixes, priced at the measured rate, would take 72 to 90 minutes.
     - serious
     - Each bit on one clock period, settled runs shared between the search and the corner at typical, two restart runs a sample.
     - ``runs/ci.md``
   * - 41
     - Case 35's fix. A transient cannot show the residual's shift, and precharges to opposite rails give 66 mV at the main output.
     - moderate
     - Not yet done (case 35).
     - pending row ``sampler_bench``

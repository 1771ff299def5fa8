Design failures
===============

Each failure met while designing the channel, with its cause and its fix.
Figures are from ``signoff sim`` at the typical corner unless a corner is
named; the commit that carries the fix holds the figures in its message.

Main OTA common-mode loop at -6 degrees
---------------------------------------

*Seen:* the first cut of ``ota`` gave a negative phase margin in its
common-mode loop on ``benches/blocks/ota_ac.sp``.

*Cause:* poles of the CMFB path too close to the loop's crossover: little
current in the CMFB diodes and long CMFB sinks.

*Fix:* 2 uA in each CMFB diode, a CMFB sink of L = 10 um instead of 20 um, and
3 pF of Miller capacitance per output gate. The common-mode margin is 62.2
degrees (60.5 fast, 63.8 slow).

Main OTA latched at a rail
--------------------------

*Seen:* the OTA's operating point sat with both outputs at a rail.

*Cause:* the fixed folding sinks took more current than the input pair and
cascode loads supply, so the CMFB could only turn its own sinks off and the
folding nodes collapsed.

*Fix:* fixed sinks of 3.2 uA each, below the 4 uA that each side's load
supplies, so the CMFB sinks always carry the rest.

Servo OTA CMFB pair out of its range
------------------------------------

*Seen:* the servo OTA's common-mode loop lost its gain with the outputs at
vcm +/- 1 V.

*Cause:* a differential-pair CMFB senses each output on a gate; a 1 V swing is
far beyond a pair's linear range, so one side cut off.

*Fix:* the output mean is sensed on two rhigh strings of 2.5 MOhm a side and
compared with vcm by one degenerated pair.

Pure-inductor servo fixture did not converge
--------------------------------------------

*Seen:* ``.op`` failed with 1 TH alone in series with the DC source across
each Cint.

*Cause:* the inductor is a zero-volt branch at DC, which closes the servo
OTA's output straight onto its summing node, a loop with no resistance in it.

*Fix:* a noiseless 1 GOhm resistor in series with each inductor; it carries no
DC current and adds no noise.

Clock generator feedback loop did not converge
----------------------------------------------

*Seen:* the clock generator's operating point failed with its non-overlap
feedback taken from the buffered phases.

*Cause:* the loop through the buffered phases is a latch at DC, and the
operating point did not converge with it in place.

*Fix:* the non-overlap is set by delay cells on each side instead of feedback
from the buffered phases: 20.4 and 20.5 ns at typical, 19.3 to 21.5 ns over
the corners.

Trim DAC duplicate instance name
--------------------------------

*Seen:* ngspice refused the trim DAC netlist.

*Cause:* a name was defined twice in the ``trimdac`` netlist.

*Fix:* the names were made unique.

Servo OTA operating point at the slow corner
-------------------------------------------

*Seen:* the servo OTA's bench does not converge at the slow corner once the
Rint chain of pseudo-resistors is on its inputs. Only ``.options
rshunt=1e14`` made it converge; 1e15 and above, nodesets on the summing nodes,
gmin stepping options and KLU did not.

*Cause, as far as it was traced:* a lone servo with its fixture converges with
the Rint chain replaced by linear resistors, with one pseudo-resistor unit a
side, or with each unit's well on its own input, and it converges with the
chain as built when the servo OTA's folding and output-gate nodes get
nodesets. With the wells on the chain input and no nodesets, Newton does not
find the operating point; adding the bias block in place of ideal sources
breaks it again unless the bias block's nodes get nodesets too. A
resistive-sense node of the CMFB (rhigh) is reported as singular.

*Cause, found later:* the chain's inner nodes conduct near 1e-16 S at the
slow corner, and rounding moves them by more than the default 1 uV voltage
tolerance between Newton iterations (see the channel's operating point
below).

*Fix:* the block bench takes its operating point to 1 mV on each node
voltage (``option vntol=1e-3``). At the slow corner it then gives 148.5 dB of
gain, 61.5 degrees in its integrator loop and 1.54 uVrms at its input from
0.5 to 100 Hz (benches/blocks/ota_servo_ac.sp run by hand with the slow
corner's model sections).

Channel operating point does not converge
-----------------------------------------

*Seen:* ``signoff sim signoff/channel.toml gain --corner typical`` failed in
the operating point before the transient (gmin and source stepping and the
transient operating point all fail, about 1.5 minutes per try). The same
happens with the bias, clock, servo and trim DAC replaced by ideal sources,
so the main OTA, the choppers, Rfb and the filter alone already fail. With
every node given a nodeset from a settled transient, typical and fast
converged, and slow still failed: every node went to NaN. Replacing the
servo by ideal sources made slow converge; tightening abstol to 1e-16 made
even typical fail; ``.options rshunt=1e14`` converged to a false point (the
OTA inputs at 68 mV, pulled down by the shunts against Rfb).

*Cause:* two, as far as they were traced. The class-AB OTAs' internal nodes
need a start near their settled values, which no stepping finds from zero.
And the nodes held only by pseudo-resistors (the Rint chain's inner nodes,
Rfb's middle) conduct near 1e-16 S at the slow corner against 1e-3 S
elsewhere in the matrix, so rounding alone moves them by about 0.1 mV from
one Newton iteration to the next, over the default 1 uV voltage tolerance.

*Fix for transients:* ``benches/settled.inc`` pins, for the operating point
only, every node that only capacitors or pseudo-resistors hold; the operating
point then converges by dynamic gmin stepping. The pins leave the servo OTA
off its settled state, and its output moves by up to a volt while it
recovers; the main OTA inputs are held at mid supply by ideal switches until
150 us, so that this step cannot drive the main outputs to a rail and bleed
charge through Rfb.

*Fix for the .op, .ac and .noise benches:* ``python3 -m kinetic_lead.opstart``
runs that pinned start into a 1 ms transient with the choppers held, at each
corner and at 0 and 500 mV of electrode offset, and writes every node's last
value as a nodeset (``benches/opstart/``); ``benches/opstart.inc`` picks the
file by the bench's supply and offset and sets the voltage tolerance to
1 mV. The noise, pm_main, pm_servo and pres benches then converge at all
three corners in seconds. The nodesets must be generated again after any
change to a netlist.

Uninitialised MIM capacitor nodes under uic
-------------------------------------------

*Seen:* a transient started with ``uic`` from initial conditions on every
capacitor node swung the OTA inputs above the supply in the first
nanoseconds.

*Cause:* the kit's ``cap_cmim`` is a subcircuit with a 55 mOhm series
resistor and an inner node; ``uic`` starts that inner node at zero, so each
capacitor starts discharged whatever its terminals' initial conditions say.

*Fix:* the settled transients do not use ``uic``; the pinned operating point
above charges every capacitor, inner nodes included.

Bench clock held when it should run
-----------------------------------

*Seen:* with 300 mV of electrode offset the gain transient showed no step at
any clock edge, and the virtual ground held a constant 1.4 uV; with no offset
it gave 39.95 dB, the held-chopper figure of the pres bench.

*Cause:* ``benches/channel.inc`` set the clock source's second level to
``vdd*(1-held)``, so ``held=0`` gave a constant clock and ``held=1`` a running
one: the transients ran with the choppers held, and the .op, .ac and .noise
benches only escaped because they read the source at t = 0.

*Fix:* the second level is ``vdd*held``.

Time steps too small at clock edges
-----------------------------------

*Seen:* with the clock running, the gain transient stopped at a clock edge
(at 250 us, 375 us, 1 ms or 1.875 ms, depending on the options) with
"timestep too small". Runs with ideal phase sources in place of the clock
generator passed; with the clock generator fed from the real bias they
stopped.

*Cause:* not traced to a device; ngspice names the first free node (ibias).
Raising the iteration limit (itl4=100), trapezoidal integration, a larger
maximum step and driving clk without its 1 kOhm did not help.

*Fix:* second-order gear (``maxord=2``) with ``trtol=3``, ``abstol=1e-13`` and
``chgtol=1e-17`` in the configuration's simulator options. The 12 ms gain
transient then completes, in about 22.5 minutes at typical.

Equal time points in the waveform files
---------------------------------------

*Seen:* the fit refused the first completed gain run: "time does not
increase".

*Cause:* near clock edges the time steps fall to 1e-13 s, and ngspice printed
time with 10 digits, so neighbouring points came out equal.

*Fix:* the decks that write waveforms set ``numdgt=16``.

Servo baseband noise over the limit at the fast corner
------------------------------------------------------

*Seen:* the noise bench gave 1.124 uVrms at fast against the 1 uVrms limit,
with 1.033 uVrms of it from the lone servo (commit ea3a2b0).

*Cause:* at fast and 70 C Rint falls to 27.9 GOhm, and its current noise
integrates on Cint; with the lone servo's loop open, the bench counts it
down to 0.5 Hz. With 80 pF that share was about 0.93 uVrms at the input.

*Fix:* Cint of 110 pF a side: 0.927 uVrms at fast, 0.592 at typical
(``runs/noise.md``, attempt 2).

Gain low at the fast corner (open)
----------------------------------

*Seen:* 35.69 dB at fast against 39.5 to 40.5 dB; typical and slow meet the
row.

*Cause, as far as it was traced:* with 300 mV of electrode offset, every
clock edge puts a spike of 0.25 to 0.9 V on outp - outn; with the
pseudo-resistor Rfb, which is about 7 GOhm at fast and 70 C and conducts far
more at a few hundred millivolts, the tone's share of the output falls in
one chopper phase. Without the offset, or with a linear Rfb, the two phases
sit evenly about the ideal (``runs/gain_fast.md``).

*Tried:* a 20 pF reservoir at each servo output gave 39.39 dB at fast but
stopped the typical transient at its first time point. A 40 pF reservoir
across the servo outputs gave 39.667 dB at fast and 40.06 dB at typical, but
moved the slow corner's mean of outp - outn to -64.7 mV, past the fit's
50 mV bound. Neither is in the product.

*Status:* open, in ``signoff/pending``.

Shortened offset500 runs refused by the fit
-------------------------------------------

*Seen:* with both offset500 transients cut from 12 to 7 ms to fit the
bench's bound, the fit refused the window: "window of 0.500 periods is
shorter than one period".

*Cause:* the tone is 100 Hz, so 2 to 12 ms is one whole period, not ten;
2 to 7 ms is half of one.

*Fix:* the runs are 12 ms again; the row stays pending on its run time.

Mismatch samples stopped at their first time step
-------------------------------------------------

*Seen:* every mismatch sample of the ripple bench stopped with "timestep too
small" 3 to 5 ns into its first transient, at the servo OTA's output probe;
the same deck without mismatch ran.

*Cause:* the transient's operating point holds the settled state by
``.ic``, and a branch current solved next to a pinned node is exact only to
a few microamperes (the pins are held by a very large conductance). The
servo fixture's inductor sat between the pinned servo output and its 1 GOhm
resistor, so it froze such an error: 0.18 uA in one sample, which 1 GOhm
turns into 180 V at the first step. Without mismatch the error happened to
round to zero.

*Fix:* the fixture's 1 GOhm is split into halves at both ends of the
inductor and its source (``benches/servo_dc.inc``), so neither branch
current is solved next to a pinned node; the inductor starts at about
1e-22 A and the sample runs.

Model's feedback run at the slow corner's 0 C
---------------------------------------------

*Seen:* the model bench at slow stopped in its pres run: "the response
starts above its corner, no crossing".

*Cause:* at 0 C and the slow process Rfb is about 68 TOhm, so the Cfb and
Rfb corner is near 0.01 Hz, below the pres bench's sweep, which started at
0.5 Hz for the row's 70 C.

*Fix:* the pres bench sweeps from 1 mHz; its 70 C figures are unchanged
(3.6362 Hz at slow).

Trim search refused every mismatch sample
-----------------------------------------

*Seen:* with the fixture repaired, the successive-approximation search of
the ripple bench still gave no figure: it required the two fit windows of
each run to agree within 10 % and the codes -15 and +15 to bracket the
untrimmed ripple, and with mismatch neither held (9.57 and 5.67 mV in the
two windows of one untrimmed run; 10.50 mV untrimmed against 7.04 and
-1.61 mV at the full codes in another).

*Cause:* with mismatch the output carries spikes of -1.3 to +1.5 V at every
clock edge, which dominate the fitted 4 kHz amplitude; it is neither steady
from window to window nor a line in the trim code (``runs/ripple.md``).

*Fix of the bench:* the trim is the zero of the line through codes -15, 0
and +15 (the mean of each run's two windows), held to the trim range, and
the judged figure is the larger of the corner run's two windows. The bench
then printed 3.79 and 5.74 mV for two samples at typical, and in the CI run
of commit f9660a9 0.16 to 7.94 mV over the corners, with five of the
eighteen samples refused by the untrimmed run's settled-mean bound
(``runs/ci.md``): the row is missed, and stays in ``signoff/pending``. The spikes are the design's open problem,
the same that costs the gain at the fast corner.

Output mean off at the slow corner with 500 mV of electrode offset
------------------------------------------------------------------

*Seen:* the offset500 bench at slow: the fit refused the 500 mV run, its
mean of outp - outn over 2 to 12 ms being -62.8 mV against the 50 mV
settled bound, while a 1.5 ms run of the same channel with no tone had a
mean of +0.55 mV over 0.5 to 1.5 ms.

*Cause:* the settled-state preset (``benches/preset.inc``) used nominal
values of 20 pF for Cin and 5 pF for Cdsl. At the slow corner's capacitor
section Cin is 22 pF, so the input chopper's resistance and with it the
electrode current were 10 % off; the 47 nF electrodes relax with 2.4 ms
through 51 kOhm, and the output's mean followed them within the run.
Two short runs that set a correction of the servo preset alone found
nothing to correct (0.02 mV), since the error grows after them.

*Fix:* the preset takes Cin and Cdsl from the drawn sizes with the kit's
area term of the run's corner and the perimeter term. The 500 mV run at
slow then has a mean of +48.6 mV, inside the bound by 1.4 mV, and the row
is met (0.0713 dB, ``runs/offset500.md``). The gain run at slow went from a
mean of -33.3 to +33.5 mV, so part of the preset's error is still there and
was not traced; at fast the gain fell from 35.22 to 34.215 dB. At typical,
where the kit's area term is nominal, the drawn ratio Cin/Cdsl (3.9963
against the nominal 4) moved the servo preset by 0.09 % and the output's
mean from 6.1 to 32.7 mV, and the gain from 39.82 to 39.67 dB (CI run of
commit f9660a9): the nominal ratio matched the channel better there, by an
effect that was not traced. The gain's dependence on the output's DC (0.15
dB for 27 mV) is the same nonlinearity of Rfb under the clock-edge spikes
that costs the gain at the fast corner.

Servo output drooped at every clock edge
----------------------------------------

*Seen:* at 300 mV of electrode offset the servo output drooped by 509 mV
(43 %) at each edge and the output spiked by 0.9 to 1.0 V for several
microseconds. At fast the output's phase-1 minus phase-2 mean grew from 62
mV to 1.04 V within 5 ms, and the gain row gave 34.2 dB.

*Cause:* CHdsl swings Cdsl's driven plate by the whole servo output at every
edge, about 6 pC a side at 300 mV, and the integrator's output had only a few
picofarads and a 1.1 uA class-AB stage to deliver it. The late charge landed
on Cfb, and Rfb, whose well was tied to its feedback end, conducted it
one-sidedly, which pumped the chopped domain.

*Fix:* a 40 pF reservoir across the servo outputs and an output stage four
times as wide (24/1 and 12/1 um). The spike bench then gives 12.2 % of droop
and 141 mV across Rfb at typical, 128 mV at fast, and pm_servo keeps 76 to
91 degrees. Rfb's well moved to the unit's middle node, where the unit
saturates near 9.8 pA at fast and 70 C instead of conducting exponentially
beyond about 150 mV.

Output drift of 10 mV across the gain fit
-----------------------------------------

*Seen:* with the settled start the gain run's clock-period means of
outp - outn drifted from -2.5 to -12.4 mV over the 10 ms fit at typical and
at fast, past the 5 mV bound, and the same drift showed in short runs
without the tone.

*Cause:* each electrode's 47 nF carries a sawtooth: it jumps by the charge
of a half period at every edge and relaxes through 51 kOhm between them. The
preset put it at the sawtooth's mean, but t = 0 stands right after a
phase-1 edge, where the sawtooth is half a jump (63 uV) higher. The missing
charge relaxed with 2.4 ms and moved the input by 120 uV differential, the
output by 12 mV.

*Fix:* the electrode preset is the post-edge value, I (R + 1/(4 fch C)),
and the run's measured chopper current corrects I. The short runs' period
means then agree within 0.5 mV.

Runs stopped at a clock edge
----------------------------

*Seen:* on a mismatch sample at typical, the ripple search's run at code
-15 stopped at the first clock edge (125.003 us) with 'timestep too small',
at a different node each time (ibias, a filter node, the bias mirror). The
same deck run alone stopped there too at abstol 1e-12, while another
sample's run at abstol 1e-13 passed alone and failed at 1e-12.

*Cause:* not traced. Whether a run passes the edge changes with the
tolerances and with the runs before it in the same ngspice process.

*Fix of the bench:* a run that stops on 'timestep too small' is run once
more at abstol 1e-12, then at reltol 1e-3, then at both, and each retry is
printed. The spike bench gives the same figures at reltol 1e-3 as at 1e-4
(141.39 against 141.22 mV, 12.26 against 12.24 %), and the retried sample
gave 0.192 mV of ripple.

Replica-biased Rint broke the slow corner's start
-------------------------------------------------

*Seen:* with Rint's gates on a 1 nA replica, every 300 mV transient at the
slow corner stopped at its first clock edge, and the pm_servo operating
point failed at typical and fast.

*Cause:* not traced; without the replica the same benches run
(``runs/rint_replica.md``).

*Fix:* none yet. The replica is not in the product and the stretch row's
servo corner at fast stays in ``signoff/pending``.

The model fault's command stopped in a block run it did not need
-----------------------------------------------------------------

*Seen:* in the release run of commit 2522c89 the planted fault
``pres_thin_oxide`` failed: ``python3 -m kinetic_lead.model --feedback-check
fast`` exited with 2 and never printed the feedback corner.

*Cause:* the fault's command used the model's whole set of block runs. When
the settling model added the rint_iv bench to that set, the thin-oxide
unit's DC sweep stopped converging, and the command ended with an error
before the figure that judges the fault.

*Fix:* the feedback check runs the pres bench alone, the only block run that
the feedback corner needs. On a copy of the fixed tree: 100.7 Hz as built,
2016 Hz and "model feedback corner over 400 Hz" with the patch.

The main OTA's loads are not chopped
------------------------------------

*Seen:* the datasheet's noise budget split the main OTA's baseband noise by
device (``ota_noise_split`` bench, schematics): the devices after the folding
chopper give 1.42 uVrms at the OTA input from 0.5 to 100 Hz at typical, 1.79
uVrms at the channel input, against the plan's 0.15 uVrms. The PMOS loads
xml1 and xml2 give 1.00 uVrms each; every other device after the chopper is
under 0.04 uVrms.

*Cause:* the folding chopper sits between the folding nodes and the NMOS
cascodes, so the input pair and the sinks are chopped, but the PMOS loads
feed the output branch directly at baseband. Their gm is 0.13 of the input
pair's, and at 16/8 um (two fingers) their 1/f noise is large.

*Fix:* the loads were given 16 times the area at the same W/L (64/32 um,
eight fingers a side), which keeps their current and gm and quarters their
1/f noise voltage. The term at the channel input fell to 0.447 / 0.421 /
0.490 uVrms at typical / slow / fast (``runs/noise.md``), and the drawn OTA
still passes DRC, LVS and its margin row. It remains three times the plan's
share, so it stays in ``signoff/pending``. Chopping the loads as well (a PMOS
chopper between the loads and their cascodes, both sides conducting in the
non-overlap gaps) would remove the term and has not been tried.

The servo OTA bench lost its loop crossing at slow
--------------------------------------------------

*Seen:* at the slow corner the servo OTA's block bench printed its noise but
no loop margin, because the 0 dB crossing of its loop gain was never found.
Above about 100 Hz the loop gain climbed again to hundreds of dB, with
internal nodes near 1e14 V.

*Cause:* the AC solver keeps the pivot order that it picks at its first
frequency. Picked at 1 mHz, where the Rint chains dominate, it failed at
high frequency. With ideal resistors for the chains, or without the chopper,
the same sweep gave a clean -20 dB/decade slope and a crossing near 157 kHz.

*Fix:* the loop sweeps start at 10 Hz, and the OTA's gain is read from its
own one-point sweep at 1 mHz (``runs/noise.md``).

The servo output walked at the slow corner with 500 mV of offset
-----------------------------------------------------------------

*Seen:* offset500 at slow refused its 500 mV run, whose clock-period means
drifted by about 1.1 mV a millisecond over the 10 ms fit. The servo output
fell about 12 uV a clock period while its summing nodes stayed put on
average, so about 3 pA flowed into Cint. No drift at 0 mV.

*Cause:* at each clock edge the servo output drooped by about 0.2 V at
500 mV of offset, and Cint carried the droop onto the summing nodes as edges
of about 100 mV (differential -45 to +154 mV) before the servo OTA took them
back. Rint's end units rectify such edges. At slow and 0 C Rint's linear
conduction is far too small to balance the rectified current, so it
integrated on Cint. With an ideal buffer after the servo (a diagnostic) the
drift vanished. The DC fixture's frozen current was ruled out: with its
resistors a hundred times larger the drift was the same.

*Fix:* the reservoir across the servo outputs goes from 40 to 80 pF. The
droop falls from about 12 % to 7.3 %, the summing-node edges to -42 to
+89 mV, and the servo output's drift from 12 uV to 0.13 uV a clock period
(``runs/offset500.md``). The CI run of commit 0343da5 measured offset_500mv
at slow: 0.0341 dB.

Ripple read from the start's own charge
---------------------------------------

*Seen:* the ripple bench reported 0.11 to 0.23 mV at the input on the
samples it measured (CI run of commit 0343da5), and a 1 nA error of the
electrode preset moved the output's ripple by 9.8 mV.

*Cause:* every settled run started just after a phase-1 edge, with each
electrode's 47 nF preset to the input chopper's sawtooth there, 127 uV below
its running mean at 300 mV. The held operating point froze that difference
on Cfb as 12.6 mV of chopped-domain DC at the feedback node, 99 % of the
fitted in-phase ripple. The fit also reported the in-phase part only.

*Fix:* every settled run starts in the middle of phase 1, with the first
edge a quarter period in, where the sawtooth and the triangle it puts on
Cfb both pass their means, and each 47 nF is preset to the mean drop. The
ripple is the magnitude of the fundamental, in-phase and quadrature
together. The untrimmed settled ripple at typical is 0.018 mV at the input.

Trim search ran the wrong way
-----------------------------

*Seen:* every search of the CI runs ended at code -15, and the fourth review
measured that -15 added 2.76 mV of real chopped offset.

*Cause:* the search took its polarity from a constant, set from runs whose
ripple was the start charge above. In the settled state a positive code
lowers the signed ripple (at typical, code 0 gives +0.0185 mV and +15 gives
-0.0147 mV at the input), and the sign differs again after a restart.

*Fix:* the polarity is measured at each search by the run at code +15, and
the bracket is the full code that opposes the untrimmed ripple. A code that
measures worse than code 0 is not kept.

Common-mode walk at trim codes other than 0
-------------------------------------------

*Seen:* at any code but 0 the virtual grounds' common mode started 9.6 mV
low and walked 0.26 mV a clock period, and the in-phase ripple drifted 1 to
2.5 mV a period, whatever the code's sign (fourth review).

*Cause:* the nodesets were written at code 0, so the trim DAC's five
complements and four group gates started at the wrong rail. Newton, gmin
and source stepping failed, and ngspice's transient fallback returned a
state that is no DC solution. The walk was that state relaxing through the
pseudo-resistors.

*Fix:* the code pins, complements and group gates are written into the
nodesets as expressions of the run's own code (``benches/trimcode.inc``),
and a run whose operating point came from the transient fallback is
refused. The drift bench then reads at most 0.008 uV a period of common-mode
drift and 0.0036 mV a period of ripple drift at the output over codes 0, +-1
and +-15 at typical. The 9.6 mV lower common mode at +-15 stays, without a walk,
so it belongs to the DC solution; which node sets it was not traced.

Restart ripple that did not move with the trim code
----------------------------------------------------

*Seen:* in the CI run of commit 0e8deac the restart state read the same
ripple at every code: 1.07074 mV untrimmed and 1.07091 mV at code +10 on
typical sample 6, where the code moves the settled ripple as expected.

*Cause:* the trim gate filter's 29.4 pF go from the gate to vdd. The restart
deck preset the gate to its operating-point value while vdd started at 0 V,
so the supply ramp lifted the gate to about 5.9 V. The units were off for
the whole record, and the filter's 1 ms time constant kept them off.

*Fix:* the preset is the charge, not the voltage: the gate starts at its
operating point less vdd, and the ramp lifts it into place. The gate cells'
own capacitance makes the landing depend on the code (2.5766 V and 2.5842 V
from the same preset at codes 0 and +10). So a 15 us probe through the ramp
reads where the gate lands at each code, and the preset is moved by the
miss. Each run checks that the gate stands within 1 mV of its operating
point past the ramp.

Trim found in the settled state, ripple left in the restart state
-----------------------------------------------------------------

*Seen:* with the gate preset mended, code +10 (the settled search's code on
typical sample 6) gives 4.6 mV of restart ripple at the input, against
1.06 mV at code 0. The settled search had moved the restart ripple the
wrong way.

*Cause:* the two states weigh two error sources differently. The chopped
offset at the OTA input shows at about unity gain when settled (Rfb holds
it), and at about Cin/Cfb, a hundred times, in the restart state. The edges'
in-phase part is a current, and it shows through Rfb once settled but has
not built up after a restart. The settled search nulls the sum, so the code
it finds sets an offset equal and opposite to the edges' part. The restart
state then shows that offset a hundred times, until Rfb.Cfb has passed
(0.21 s at 27 C, typical, and 20 s at 0 C, slow, on sample 6). On typical sample 6 the settled ripple
is positive at code 0 and the restart ripple negative.

*Fix:* the search runs in the restart state, at 27 C and 3.3 V, with the
same successive approximation. At its code the settled ripple is the edges'
part, tens of microvolts at the input.

Timestep too small at the first clock edge on one sample and code
-----------------------------------------------------------------

*Seen:* in the CI run of commit e3fa230, typical sample 5's settled run at
code +2 stopped at its first clock edge (62.5 us, "trouble with node
xch.fbp") under every retry of the tolerances, and the sample gave no
figure; seventeen samples gave figures.

*Cause:* not traced into the device models. At reltol 1e-3 the session's
retry "reltol=1e-3" changed nothing, and the same edge also stopped at
reltol 1e-4, with method=trap, maxord=1, trtol=7 and chgtol=1e-15.

*Fix:* the retries skip settings that change nothing and include the
header's reltol 1e-4, and the last retry caps the step at 0.1 us, a fifth
of the usual. At that step the run passes the edge: 0.0129 mV of settled
ripple at the input, in 210 s (runs/ripple.md). The restart runs have the
same retries.

Servo loop margin read with a flipped current ratio
---------------------------------------------------

*Seen:* pm_servo_dm read 93.5 to 93.8 degrees at every corner, while each
clock edge kicked the servo output by 60 to 100 mV differential and it rang
back at about 140 kHz with a damping near 0.4, which a loop with 41 to
45 degrees of margin gives.

*Cause:* the loop-gain decks took the current-injection ratio as
-ia/(1 - ia), where ia is the probe current into the OTA output, instead of
ia/(1 - ia). At the main OTA's output the error is small (90.26 against
90.11 degrees at typical), but at the servo OTA's output, whose driver
impedance is not small against the load, it turned 41.5 degrees into 93.7.
Under it was a real fault: the 80 pF reservoir puts the servo OTA's output
pole near the loop's 120 kHz crossing, where Cint gives a feedback factor
near one. The servo OTA's block bench had no reservoir on its outputs, so it
showed 75.3 degrees where the OTA had 42.8.

*Fix:* both decks take the ratio with its right sign, and
``tests/test_loop_decks.py`` runs their probes and formulas on a
behavioural loop of known margin. The servo OTA's block bench carries the
reservoir now. The servo OTA's Miller capacitors went from 4.9 to 11.7 pF
a gate, which moves the loop's crossing from 120 to 60 kHz, where the
poles past the first cost 27 degrees instead of 48: 62.93 / 61.18 / 65.06
degrees at typical / slow / fast at 500 mV and 60.66 at the slow corner
with bcs passives (pm_servo bench, commit 43da01f). In the CI run of
commit 8ce917e every row held; the drift bench's common mode moved by
0.0023 uV a clock period and the spike at 500 mV and typical rose from
176.7 to 189.9 mV.

*Tried:* 214 kOhm of rhigh in series with each of the servo OTA's Miller
capacitors, whose zero near 150 kHz takes back the output pole's phase,
gave 76.3, 81.4 and 67.1 degrees at typical, slow and fast and removed the
ringing after each edge. In the CI run of commit d1e438b the virtual
grounds' common mode then walked by 260 uV a clock period at every trim
code (trim_cm_drift, at most 3 uV), five ripple runs lost their operating
point, and the typical gain run took 55 of its 60 minutes, because the
solver's fill-in grew by half. It is not in the product
(``runs/pm_servo.md``). More Miller capacitance was tried second; a wider
output stage would have cost about 18 uA for 61 degrees at typical.

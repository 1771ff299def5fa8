# Output spike with a stiff servo output

The spike row measures the largest voltage across Rfb at the clock edges.
Part of it comes from the servo output, which droops while Cdsl takes its
edge charge from the 40 pF reservoir. To see what remains with a servo
output that does not move, the spike bench was run on a copy of the tree of
commit 35a914f in which an ideal unity buffer (a VCVS) sits between the servo
outputs and CHdsl, with the plates of Cin and Cdsl, the virtual grounds and
the feedback sides saved. The product itself was not changed.

Runs: `signoff sim signoff/channel.toml spike --corner typical`, on the copy
and on the tree of 35a914f (drawn blocks extracted, the rest schematic).

| electrode offset | product: droop, spike_mv | ideal buffer: droop, spike_mv |
|---|---|---|
| 300 mV | 12.2 %, 140.0 | 0 %, 40.5 |
| 500 mV | 11.6 %, 231.8 | 0 %, 59.2 |

The servo output's droop accounts for about 100 mV of the spike at 300 mV
and 170 mV at 500 mV. The rest was traced on the ideal-buffer waveform at
300 mV, on the edges at 0.375 and 0.5 ms:

- The two phases' non-overlap gap is about 20 ns, and nothing moves in it.
- When the new phase turns on, the differential plate of Cin swings by
  0.59 V and that of Cdsl by 2.36 V, and their charges (about 6 pC a side)
  cancel at the virtual ground once both have settled. The input path
  settles first: 10 ns after the edge Cin's plate has made 37 % of its swing
  and Cdsl's 23 %. The difference of the virtual grounds reaches 55 to 60 mV
  about 10 ns after the edge and is gone after about 70 ns.
- What charge is left after that moves the output by about 40 mV
  differential, and the main loop takes it back with its own settling, a
  time constant of about 3 us. The voltage across each Rfb stays near 30 mV
  for the first microsecond and decays with it.

So with a stiff servo output the spike is set by the difference in speed
between the input chopper driving Cin (four chopper units, 20 pF) and CHdsl
driving Cdsl (one unit, 5 pF) during the first tens of nanoseconds, and by
the loop's settling afterwards. It is 40 to 60 mV at typical, well inside the
row's 800 mV, and it scales with the electrode offset.

## Common facts for every block helper (kinetic-lead)

Project root: /work/main (git repo; do NOT run git commit/checkout/reset there: the coordinator commits). Touch only the files named as yours. Read /work/shared/notes/tools.md (kit and tool facts) and the Blocks/Ports/Budgets/Clocking sections of /work/shared/architecture.md before starting.

Kit: IHP SG13G2 under $PDK_ROOT (/opt/pdk/ihp-sg13g2). Use 3.3 V devices only: `xm1 d g s b sg13_hv_nmos w=.. l=.. ng=..` and `sg13_hv_pmos` (every kit device is a subcircuit, instance names start with x). The kit computes as/ad/ps/pd from w and ng when left at 0 (keep that, check once in .op that junction capacitance is present). Capacitors: `xc1 top bottom cap_cmim w=..u l=..u` (1.5 fF/um2). Resistors: `xr1 a b vss rhigh w=0.5u l=..u b=0` (1360 ohm/sq) or rppd (260 ohm/sq). Estimated wire capacitance may be added as plain C elements named cw... (a few fF a node). No ideal source, switch or amplifier inside a block. No m= on any subcircuit of the project; repeat instances instead.

Corners (from the locked limits): typical = tt, 3.3 V, 27 C; slow = ss, 3.0 V, 0 C, res/cap wcs; fast = ff, 3.6 V, 70 C, res/cap bcs. Your first cut must work at typical; try slow and fast once if time allows and report.

Shared conventions (fixed; do not change):
- Bias: every block's `ib` pin receives 1 uA sourced into it from the bias block's PMOS mirror (current flows INTO the pin from vdd side); the block terminates it in its own diode-connected NMOS to vss and scales internally. In your own bench, feed it with `iib vdd ib dc 1u` style source (a bench source is fine in a bench).
- vcm = VDD/2 (made by the bias block); the main and servo OTAs' output and input common mode is vcm.
- Clock phases c1, c1b, c2, c2b are full-swing (0/VDD). Phase 1: c1 high (c1b low), straight. Phase 2: c2 high (c2b low), crossed. Between them a 20 ns gap where c1 and c2 are both low (c1b, c2b both high). Chopping frequency 4 kHz.
- Supply 3.0 to 3.6 V.

How to simulate: with the kit header supplied by the sign-off tool. Make a scratch directory /tmp/<yourblock>/ and a scratch configuration there, e.g. /tmp/ota/x.toml:
```
include = "signoff/channel.limits.toml"
[library]
cells = ["ota"]                  # your leaf cells
schematic = "spice/{cell}.spice"
[[bench]]
name = "ota_ac"                  # unique bench name, prefix it with your block
deck = "benches/blocks/ota_ac.sp"
```
and run from /work/main: `signoff sim /tmp/ota/x.toml ota_ac --corner typical` (also --corner slow / fast). It prints every "name = value" the deck prints (use `echo` / `print` / `meas` in .control) and leaves the run in build/signoff/x.sim.ota_ac/. The deck is a plain ngspice deck with a title line; it instantiates cells by name (do not .include them, signoff supplies them), uses `{vdd}` as supply value. Put `set num_threads=1` in .control where you run ngspice by hand. MOS transients: `.options method=gear reltol=1e-4` helps. Keep at most one ngspice run at a time (the machine's cores are shared by four workers).

Where to put files: the block in spice/<block>.spice (one .subckt per file, exact port order given below), your bench decks in benches/blocks/<block>_<what>.sp. Nothing else.

Rules:
- Everything in English (code, comments, names). Cite a foreign document's title in translation.
- Ask a package registry only for packages the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.
- Design your own circuit; do not copy a circuit from reference material or the web.
- Each device or group gets its size reason in a short lower-case comment beside it (gm/ID, current, area for matching, noise, on-resistance), quoting numbers you saw in your own .op runs.

Style (verbatim from the project's specification, follow it):
Style. The code and documents should read as if a chip team had written them for its members. That is far looser than this brief or the plan. Reuse their facts and identifiers, and phrase things afresh. Much of the code can go without comments. Roughly three quarters of the comments are bare labels, two to five words long and without a period, naming the step or group below. Explain only what an experienced engineer would not expect, such as a hazard, a workaround, a timing exception or an unusual value, and do it in a plain sentence or two that gives the action and then the reason. Routine lines need no defence, and a comment should not refer the reader to this brief, the plan or the spec. A file does not begin by summarizing its ports, timing, options, steps or tests. New names use whole words (loop indices, symbols and standard abbreviations are fine), and steps are separated by blank lines. Documents are brief, in complete and natural sentences, with the usual headings. They begin with the design, not with an outline of what follows, and cover normal operation ahead of special cases. Ports, registers and results go in tables. Any number or rule that verification needs is given, once, and common knowledge in the field is omitted. Avoid stringing facts along with dashes, colons or semicolons. A colon may introduce a list, and an example, unit or signal name may go in parentheses. Write ordinary engineering English, in which the passive voice is normal, as are "must", "can", "will", "note that", "because" and "to avoid". Choose the customary term (testbench, PDK, asserted, is placed, contains). Use possessives, "never", "every", "own", "exactly" and the pattern "X, so Y" sparingly. Make up no author, company, date, review or experiment, and put in no deliberate typo, dead code or fake TODO. Requirements of the project or of a file format come first, for example naming conventions, written reasons, citations, caveats, a shebang or the title line of a SPICE deck. Style is not checked in CI. In this team comments are few and in lower case, and files have neither headers nor ruled lines. The documents are written as a reference manual.
Time limit: hand back within 45 minutes of starting, even if incomplete. Your final message: the file list, the port order, the measured figures at typical (and slow/fast if run) with the bench that printed each, the supply current, and any open problem in plain words. Files never say that a person did something, and name no lead, brief or issue.

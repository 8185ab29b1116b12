# Design notes

Each design failure met while building scout-slicer, with its cause and its fix. Notes 1 to 13
belong to the first whole circuit (a PMOS trim DAC above the outputs, an uncascoded preamp); notes
14 to 24 belong to the second cut, which moved the DAC below the outputs, sized the latch at
1.08 V and drew the core; notes 25 on belong to the fourth cut of the latch (its output latch,
the stored bit's memory, the redrawn StrongARM and the residual bench's edges). Figures name the run that made them; "block run" means a short ngspice deck on one or two blocks outside the
sign-off tool, at the corner given, schematic (pre-layout, estimated wire loads). Those decks
were scratch decks and are not committed, so their figures can't be rerun from this repository;
benches/latch_block.sp is the one committed block deck. Figures that a committed bench makes
name the run (signoff sim or the sign-off run, with its commit).

## 1. Preamplifier bandwidth held by the input switch and the pair's input capacitance
- Seen: block run, tt, preamp + trim DAC + input switches, 100 ohm source, 6 fF latch load:
  gain 3.27, -3 dB at 1.04 GHz; without the DAC 2.1 GHz; with an ideal input (no switch, no
  source) 4.3 GHz.
- Cause: the series transmission gate (PMOS 8u, NMOS 2u) measured 610 ohm at tt and 800 ohm at
  ss_cold, against the plan's ~500 ohm; behind it the pair (2 x 10u/0.2u a side) showed Cgs plus
  Cgd x (1 + A) of ~50 fF, so the input pole sat near 2.8 GHz and the output pole (next note) lower.
- Fix: pair 2 x 8u/0.2u a side at 220 uA (gm/Id ~10), R_L 15u rppd (~1.98 kohm); series switch
  PMOS 16u + NMOS 4u (~300 ohm at tt). The switch now costs ~30 fF a side, above the plan's 20 fF;
  the preamp_ac row is the judge.

## 2. Trim DAC capacitance on the preamp outputs (the steering switches)
- Seen: block run, tt: the DAC alone added 40 fF to each preamp output with its switches as
  saturated cascodes (on-gate at a bias level) sized 0.25 um a unit current, and 68-74 fF with
  their on-gates at vss (triode, so the units' drains show through): bandwidth 1.04 GHz.
- Cause: every bit's switch drain (15.75 um of PMOS a side in all) sat on op/on, and a triode
  switch also shows the unit sources' drains behind it.
- Fix: triode switches into two internal nodes xp/xn, then one common-gate PMOS cascode a side
  (3u/0.13u, gate vbc) into op/on: the preamp output sees one cascode drain. A wide cascode
  (6u-10u) cost more than it gained (2.8 to 1.1 GHz with an ideal input); 3u gave 2.9 GHz with an
  ideal input.

## 3. Cascode bias from a replica stack left the unit sources in triode
- Seen: block run, tt: the replica (unit sources on vbp into a diode-connected switch replica)
  put vbc at 0.45-0.56 V and the sources' drains 85 mV below vdd: trim steps of 0.35 mV at
  ss_cold instead of ~0.8 mV.
- Cause: the replica's current is set by an NMOS mirror and its sources by a PMOS mirror; any
  difference between the two pushes the replica sources into triode or the sink out of
  saturation, so vbc follows neither.
- Fix: vbc from a weak diode-connected PMOS (0.8u/1u at 10 uA), which puts the cascodes' sources
  ~0.15 V below vdd at mid code.

## 4. Held common mode jumped 0.18 V when the series switches opened
- Seen: startup bench, tt, the first whole-circuit run: gp/gn at 0.98-1.02 V during the search
  instead of 0.80 V (printed cm_start_mv 194, cm_end_mv 209).
- Cause: the PMOS of each series gate (16u) is four times its NMOS; when iso rises its channel
  charge and gate overlap push ~5 fC into the ~30 fF held on each preamp gate.
- Fix: half-size dummy switches (source and drain on gp or gn) driven by the opposite phase, in
  inshort: the held common mode stays within a few mV at the search's start.

## 5. Two d_cosim instances in one ngspice run
- Seen: startup bench: "mismatched XSPICE/co-simulator input counts: 3/0" for the second instance.
- Cause: Icarus runs one design a process under d_cosim.
- Fix: benches/startup/startup_top.v holds the calibration logic and the bench's stimulus in one
  image; their pins still pass through the deck's bridges.

## 6. XSPICE defaults of 1 ns
- Seen: a d_dff in a test stand-in answered one clock late; a clk bridge with in_low < in_high
  gave Icarus two rising edges per clk edge (0 to x, x to 1), so the logic ran at 1.25 GHz.
- Cause: XSPICE digital models default to 1 ns rise/fall delays; a bridge between two thresholds
  outputs x.
- Fix: every bridge and gate gets explicit delays; clock bridges have in_low = in_high = vdd/2.

## 7. Calibration logic, first cut (Icarus)
- $isunknown on a concatenation returned 1 in Icarus 13: benches test (^{...}) === 1'bx.
- $value$plusargs does not write into an array element in Icarus: the picker passes six scalars.
- The vote window was off by one at first: votes now run from phase WAIT_CYCLES to
  WAIT_CYCLES + VOTES - 1, shown by the logic tests.

## 8. StrongARM and SR latch, first cut (block runs of benches/latch_block.sp, 0.78 V common mode)
- Slow clock buffer: a 0.5/1 um first inverter into a 2/4 um second (fan-out ~6) gave 82 ps clk
  to internal clock; first stage 1/1.5 um: 61 ps at tt, ~90 ps at ss.
- Memory from a skewed buffer: the slow falling internal clock left lp/ln up to 40 mV
  unrestored at the next edge at ss_cold, so the latch repeated its last decision; balanced
  buffer and 2 um output precharge: at most ~1 mV left after a 40 mV decision at ss_hot.
- SR path too deep (inv, inv, NAND, NAND, inv: ~230 ps at tt): the output stage is
  nand(sb, qb), one gate less on the rising edge.
- The kit's lv NMOS has a strong reverse short-channel effect (Vt 0.45 V at L = 0.13 um, 0.38 V
  at 0.2 um, tt): input pair and NMOS cross pair at L = 0.2 um.
- A high-threshold SR input inverter (0.3/1.5 um) sat in its high-gain region at the latch's
  metastable point; its Miller capacitance slowed regeneration (79 ps time constant at tt);
  0.4/0.6 um inverters with a lockout pair: 35 ps.
- Not fixed, the slow corners: at 1.08 V the NMOS and PMOS thresholds (about 0.44 + 0.53 V at
  ss, -40 C) nearly fill the supply, so the cross-coupled pairs regenerate in weak inversion:
  lat_delay_ps 580 (ss_cold) and 576 (ss_hot) at 40 mV, and a 1 mV input is not resolved within
  the 400 ps clock-high phase there (3-5 mV resolves at ss_hot, 5-10 mV at ss_cold). A dozen
  resizings moved this by tens of ps only. tt: 357 ps, 1 mV resolved; ff_hot 269 ps.
  Open: the delay row at ss_cold and ss_hot (signoff/pending), and the dead band it implies for
  the residual at the slow corners.
- Latch offset estimate (block run, 8 mismatch seeds, tt, slow ramp; not a committed bench): sigma ~10.6 mV, of which the input
  pair alone ~6.4 mV; input capacitance 3.2 fF a side in precharge, 7.9 fF once resolved.
- Tool traps: a MOS with w=0 crashes ngspice (exit 139); with -r rawfile in batch mode .meas
  prints nothing.

## 9. Bench decks, first cut
- preamp_ac: each analysis after reset opens a new plot, so the first phase's measures went out
  of scope; each phase's figures are kept with set x = "$&meas" (a failed measure leaves the
  variable unset and voids the run).
- preamp_ac: the clock-high operating point landed on the latch's balanced point (lp = ln =
  0.59 V), a state the latch never holds; .nodeset puts it decided.
- headroom: PSP's vdss is Vdsat and its vsat is Vds - Vdsat; the bench checks that identity on
  its replica before it trusts vdss.
- noise: ngspice 45 gave a wrong per-device noise total for OSDI devices (onoise_total of one
  rppd larger than the whole circuit's); the bench sums each rppd's named parts.

## 10. The trim DAC's headroom, still open
- Seen (bench report and block runs, code 32): the DAC's cascodes (3u/0.13u) run with |Vds|
  146 mV against a Vdsat of 246 mV at tt (107 against 308 mV at ff_hot), and the unit sources sit
  at the edge of saturation; so part of the ~70 fF behind the cascodes still reaches op/on:
  preamp_ac bw_ghz 1.83 at tt, 1.43 at ff_hot.
- Cause: vdd - v(op) is ~0.31 V at mid code (the preamp's drop less the DAC's own current through
  R_L), and a unit source's Vdsat, a switch and a cascode's Vdsat do not all fit in it.
- Tried (block runs, preamp + DAC + latch, 100 ohm source): 4u/1u units (weaker inversion) with
  8u cascodes and vbc from a 2u diode: bw 2.06 GHz at tt and 2.03 at ff_hot, but the trim step at
  ss_cold fell to 0.69 mV (range 20.8 mV); with 16u cascodes the step held (0.88 mV at ss_cold)
  and the bandwidth fell to 1.78 GHz (tt). Bandwidth and trim range pull apart through this
  headroom; the first cut keeps 2u/1u units and 3u cascodes (range 32.5 mV at tt, 23.1 at
  ss_cold; bw 1.83 GHz at tt). Both rows stay on signoff/pending.

## Timing (finding R11)
Timed before the rest, on this 8-core machine, one ngspice thread a run:
- one residual sample at tt (signoff's nominal header, 187 clock edges of which 126 are
  measured decisions, one transient with the bisection controller in d_cosim): 60-82 s of CPU at
  the bench's reltol of 1e-3 (130-170 s at the project's 1e-4, which gave the same 25 uV
  intervals on two bisections compared); 93.9 s wall for `signoff sim ... residual --corner tt
  --samples 0` after the carry change. 93 % of the time is the transistor models (162 MOS, 109
  of them in the trim DAC).
- one startup run at tt (whole circuit, 305 ns: reset, calibration, 80 compared decisions,
  second reset and second calibration): 5 min 22 s wall (`signoff sim ... startup --corner tt`).
  A 25 ps time-step limit in place of 5 ps made it slower (the step is set by the circuit's
  activity, not by the limit), and reltol 1e-3 saved only 20 %.
- the whole sign-off run (`signoff run signoff/scout_slicer.toml -j 8`, commit 1624b78): 20 min 22 s
  wall, 147.5 CPU-minutes (80 residual runs, 9 startup runs, 5 corners of the other six decks);
  the project's own tests (`make check`, 89 tests) 21 s. On a 2-core machine the same run would,
  by 147.5 CPU-minutes over 2 cores, take about 75 minutes (an estimate, not run), inside CI's 120.
- the whole CI (`bash .ci/run` in a fresh clone, empty HOME, commit ed42920): 20 min 32 s wall,
  147.2 CPU-minutes; the sign-off figures equal those of the run above.
- the whole CI of commit 89778a4 (the dac_load bench added; same circuit): 17 min 42 s wall,
  128.0 CPU-minutes, 92 tests; the sign-off figures equal those of the run above.

## Timing of the second cut (finding L12)
- The CI run (`bash .ci/run` on a clean clone of commit 6385e7d, empty HOME, 8 cores, GNU time
  around it): 34 min 36 s wall, 259.7 CPU-minutes (user 15500 s, system 81 s), 120 tests. Its
  figures equal, run for run, those of `signoff run signoff/scout_slicer.toml -j 7` on commit
  01f8235 (the same circuit).
- The CI run of commit d00d1ec (documents and cell comments changed since): exit 0, 120 tests,
  SIGNOFF PASS for the two drawn blocks, last line SIGNOFF OPEN; every figure of its 124 bench
  runs equal to those of 6385e7d; 33 min 4 s wall, 249.4 CPU-minutes.
- Each bench's share, from the start and end times of its run folders in the CI run of 6385e7d (one run a
  core, so a run's wall time is its CPU time to within the machine's load):

| Bench | Runs | CPU-minutes | Share |
|---|---|---|---|
| residual | 80 | 187.1 | 72.3 % |
| startup | 8 | 45.2 | 17.5 % |
| halfrate | 5 | 21.0 | 8.1 % |
| delay | 5 | 2.8 | 1.1 % |
| power | 1 | 1.3 | 0.5 % |
| trim, dac_load, headroom, preamp_ac, noise | 25 | 1.5 | 0.6 % |
| the two drawn blocks' configurations, tests, GDS | | about 1 | |

- Over the 200 CPU-minute cap by 30 %, so a 2-core machine would need about 130 minutes (an
  estimate, not run), more than CI's 120. A residual sample now costs 121 to 159 s of ngspice
  against 60 to 94 s on the first cut: the circuit has about 40 % more devices and the drawn
  preamp and StrongARM bring their extracted capacitors. The residual bench's cost sits in its
  187 clock edges, not in its settling (note 17), and its samples, corners and bisection
  resolution are not ours to cut. Open: signoff/pending, ci_cpu_minutes.
- A read of each residual decision 2 ns after its edge (to let the ss_hot sample of note 18
  resolve) ran the controller's schedule backwards ("schedule runs backwards at 8750 ps" in
  tests/test_residual.py), so the bench reads at 1.5 ns.

## Timing of the whole specification
- The CI run of commit 6c66196 (`bash .ci/run` on a clean clone, empty HOME, 8 cores, GNU time
  around it): exit 0, 256 tests, SIGNOFF PASS for the two drawn blocks, last line SIGNOFF OPEN;
  30 min 14 s wall, 206.9 CPU-minutes (user 12332 s, system 81 s). Every one of the 80 residual
  runs gave its figures (three ss_cold samples needed late reads, note 24).
- Each bench's share, from the start and end times of its run folders (one run a core):

| Bench | Runs | CPU-minutes | Share |
|---|---|---|---|
| residual | 80 | 137.9 | 66.6 % |
| startup | 8 | 30.4 | 14.7 % |
| halfrate | 5 | 16.4 | 7.9 % |
| model | 5 | 7.0 | 3.4 % |
| delay | 5 | 2.8 | 1.4 % |
| power | 1 | 1.3 | 0.6 % |
| flow | 1 | 1.2 | 0.6 % |
| trim, dac_load, headroom, preamp_ac, noise, logic | 26 | 1.4 | 0.7 % |
| faults (five model and five trim runs, one logic run), tests, GDS, the drawn blocks | | about 8.5 | 4.1 % |

- Over the 200 CPU-minute cap by 3.5 %; a 2-core machine would need about 105 minutes (an
  estimate, not run), inside CI's 120. The residual bench's options (note 20) took the whole CI
  from 260 to 227 CPU-minutes, and the 10 ps step with KLU in startup and halfrate from 227 to
  207. The same work took 142.9 CPU-minutes of residual runs in the CI run of f5a8385 against
  137.9 here, so the tally moves by a few percent with the machine's load. Open:
  signoff/pending, ci_cpu_minutes.
- The CI run of commit dd31663 (test inputs, run_folder.py and documents changed since 6c66196):
  exit 0, 256 tests, every figure of the datasheet's table equal to that of 6c66196; 31 min 24 s
  wall and 217.6 CPU-minutes (residual 146.7, startup 31.6, halfrate 16.9, model 7.1) for the
  same simulations, so the tally moves by about 5 % from run to run on this machine.
- The CI run of commit f5a8385 (startup and halfrate at 5 ps): 32 min 53 s and 227.2
  CPU-minutes, every figure equal to this run's but held_cm_start and held_cm_end (within
  0.23 mV) and second_calibration (68.12 against 68.13 cycles). The CI run of commit 282211f
  (trtol 7 at reltol 1e-3 in the residual bench) took 183.4 CPU-minutes, but two of its residual
  samples picked wrong codes (note 20); it is not the record.

## 11. The residual bench: settling, clock and the carry
- A continuous 1.25 GHz clock showed an apparent stored-bit effect of 0.6-2.4 mV that grew with
  the preset margin and vanished with 1350 ps of settling: a slow tail in the preamp output's step
  response (3.2 % of a step left after 550 ps, 1.3 % after 800 ps), from the DAC cascodes' source
  nodes, which move 22 mV for a 20 mV input step (note 10). The bench therefore gives each
  decision its own clock pulse of the 1.25 GHz shape (400 ps high, 30 ps edges, 50 ohm), 1750 ps
  after the input step, and reads dout 1 ns after the edge: it measures the static offset. The
  same tail is inter-symbol interference on real data; the startup bench's 10 mV PRBS at
  1.25 Gb/s is the check on that, and it passed at all five corners (0 errors of 80).
- A decision near the trip point finishes ~600 ps after its edge at tt, after the clock has
  fallen; the bench reads it at 1 ns.
- The d_cosim controller's outputs carry a 150 ps delay: with 1 ps, ngspice cut steps back
  behind the controller's time and Icarus reported a time reversal.
- Bit 5's weight was first taken as Vos(32) - Vos(0). At tt the DAC compresses at code 0, so that
  weight came out equal to w0 + ... + w4 and the model saw no step across the carry 31 -> 32 (the
  circuit has 1.05 mV): the picker chose code 30 (residual 1.36 mV) where the chip's own search
  ends at 31. The bench now bisects Vos(31) and takes w5 = Vos(32) - Vos(31) + (w0 + ... + w4),
  exact at the carry where the search decides bit 5; at tt nominal it picks 31 (residual 0.24 mV).

## 12. StrongARM and SR latch, second cut (the slow corners)
- Seen: delay_ps 588 (ss_cold) and 604 (ss_hot) with the first cut (signoff sim of the delay
  bench), and a dead band of 3-10 mV at the latch there. A timing breakdown of one 40 mV decision
  at ss_cold (block run): internal clock at 89 ps, lp/ln split of 300 mV at 267 ps, first SR
  inverter at 375 ps, dout at 533 ps (rising) and 586 ps (falling, through both NANDs).
- Cause: at 1.08 V the cross-coupled pairs regenerate near threshold (ss, -40 C: NMOS Vt 0.50 /
  0.42 / 0.38 V at L = 0.13 / 0.2 / 0.3 um, PMOS 0.51 / 0.48 / 0.46 V), a time constant of
  75-95 ps against ~30 ps at tt; the SR input inverters tripped only near 0.1 V; the falling dout
  went through rb, qb and the output NAND.
- Fix (about twenty sizing variants compared in block runs): clock buffer 2/3 then 4/8 um, tail
  8 um, NMOS cross pair at L = 0.3 um; SR input inverters with a high threshold (0.3/1.8 um), an
  output stage driven straight from sb (up) and lpb (down) with a keeper from qb that is cut off
  while either driver is on, and dummy gates on lnb equal to lpb's extra load (without them the
  lockout pair favoured one side and 2 mV inputs were lost at tt and ff_hot). delay_ps (signoff
  sim of the delay bench, whole slicer): 284 tt, 449 ss_cold, 477 ss_hot, 186 ff_cold, 215 ff_hot
  (first cut: 366, 588, 604, 242, 276). Latch offset estimate (block run, 8 seeds at tt, not a
  committed bench): sigma ~9.7 mV. benches/latch_block.sp (signoff sim, commit dc7e701):
  lat_delay_ps 292 tt, 450 ss_cold, 462 ss_hot, 202 ff_cold, 222 ff_hot; resolves +/-1 mV at
  tt and ff only; StrongARM 189 uW and SR latch 69 uW at tt.
- Still open: the slow corners. No sizing of this structure resolved 1 mV at the latch within the
  clock-high phase at ss_cold (10 mV) or ss_hot (3 mV): the regeneration time constant at the
  metastable point is set by Vtn + |Vtp| against 1.08 V, and wider or longer devices added
  capacitance in proportion to the gm they gained. Meeting R5 there needs more gain ahead of the
  latch or another latch structure; the delay row at ss_cold and ss_hot stays on signoff/pending.

## 13. The trim DAC's load on the preamp outputs (second review, case S2)
- Seen: benches/dac_load.sp (`signoff sim ... dac_load` at each corner, on the commit that added
  it; circuit as in the sign-off run 1624b78): at 2 GHz in slicing at code 32 the DAC adds
  7.60 fF and a shunt of 8.25 kohm to each preamp output at tt, 12.67 fF and 4.46 kohm at
  ff_hot, 5.25 fF and 17.06 kohm at ss_cold. A block run at each corner with the DAC replaced by
  two ideal 39.4 uA sources (the preamp_ac and trim decks of this repository, scratch copy, not
  committed) gave bw 2.60 GHz at tt, 2.18 at ss_cold, 3.11 at ff_hot (gain 3.59, 4.13, 3.05):
  the DAC takes 0.3 to 1.7 GHz of the bandwidth, and 0.06 of the gain at ff_hot.
- Cause: the case's 50 fF (triode switches showing the units' drains) does not reach op/on here,
  since one common-gate cascode a side stands between the switches and the output (note 2). But
  vdd - v(op) is 0.31-0.32 V at every corner, and a unit source (PSP's Vdsat 0.12-0.19 V), a
  switch (~25 mV) and the cascode (Vdsat 0.19-0.31 V, 3u/0.13u at ~40 uA) do not fit in it: the
  operating point at code 32 (block run) has the cascode 99 mV short of saturation at tt and
  202 mV at ff_hot (gm/gds 1.9 and 0.7), and the unit sources 36 mV short at ss_cold (hence the
  0.745 mV step there, note 10). A cascode in triode shows its source node's ~70 fF through its
  own low output resistance, a series R-C that at 2 GHz is mostly the shunt above.
- Tried (block runs, the same scratch decks): first wider cascodes on the bias block's vbc
  (8u/0.13u, 12u/0.13u, 12u/0.3u): the lower Vsg pulled xp down, the units saturated (step
  0.96-0.99 mV at ss_cold) and the cascodes went deeper into triode (bw 0.85-1.18 GHz at tt).
  Then, at tt, the cascodes' gate on an ideal source swept 0.20-0.65 V: units 2u/1u, 4u/1u and
  8u/1u; cascodes 8u/0.3u, 8u/0.5u, 16u/0.3u and 16u/0.5u; switches at 0.125 and 0.25 um a
  unit. A gate level
  that saturates the cascodes starves the units, and the reverse: with 8u/1u units and 8u/0.3u
  cascodes, 0.50 V gave bw 2.10 GHz and step 0.94 mV, 0.55 V gave 2.20 GHz and 0.75 mV; with
  16u/0.3u cascodes (saturated at a lower drop, more drain capacitance) 0.60 V gave 2.01 GHz
  and 0.87 mV. The tt step must be ~1.1 mV for 0.80 mV at ss_cold, and tt is not the worst
  bandwidth corner; so no point of this sweep meets both rows, and ff_hot (cascode Vdsat
  0.31 V) is further off. With vbc from the bias block's diode (L = 0.5u, tracking the
  cascodes' length), 4u/1u units and 8u/0.5u cascodes: bw 1.51 GHz at tt, 1.48 at ff_hot, step
  0.85 mV at ss_cold.
- Not fixed: the DAC's three saturation voltages need more room at the outputs than the preamp
  leaves (a lower Id*R_L with the pair at a higher gm/Id, which moves the input pole behind the
  input switch, the latch's common mode at ss_cold and the gain at ff_hot); that is a redesign of
  the preamp and the DAC together. This is the third recorded attempt on preamp_bw (notes 2, 10
  and this one); preamp_bw, dac_load_cap and dac_load_shunt stay on signoff/pending with their
  figures, and the circuit is unchanged.

## 14. Held common mode: the dummies one inverter late (second review, L5)
- Seen: held bench (a scratch form of benches/held.sp with the switches opening at 5 ns, on the
  first cut's cells, 14:40 UTC): the preamp gates sat 28.4 mV below vcm
  after the series switches opened at ff_hot, as in the startup bench (28.9 mV).
- Cause: the PMOS switches and the NMOS dummies took iso from the pin, the NMOS switches and the
  PMOS dummies one inverter later, so each pair's charges did not meet on one edge.
- First fix, wrong: a pass gate in the complement path drawn with its gate and drain swapped, so
  the complement arrived 150 ps late and the gates jumped 150 mV before settling.
- Fix: two aligned controls, isot through two inverters and isoc through an always-on pass gate
  and one inverter, with cross-coupled inverters between them; first stage 1.5u/0.75u, pass gate
  0.7u/0.4u, aligners 1u/0.5u. The skew is 1 to 17 ps over the corners (held bench, working tree
  of 15:20 UTC). With equal charges the held level still rose with the supply (ss -1 mV, ff
  +16 mV): the NMOS switch leaves less than half its channel on the gate side at 1.32 V while its
  dummy takes all of its own. NMOS dummies of 1.7u instead of 2u: -6.8 to +7.1 mV over the five
  corners (same bench, 1 dummy width step of 0.3u moves every corner by about 7 mV).
- Note: the first runs of the held bench opened the switches at 5 ns, while the bias was still
  settling, and the gates then followed the tail for tens of ns (a floating gate rides on its
  source through Cgs). The bench now opens them at 30 ns. The startup bench releases reset at
  5 ns and so still sees this; its held_cm_end figure includes it.

## 15. Trim DAC below the outputs, preamp at the binding corners (L1, L2, L8, L9, L10)
The figures in this note are schematic, from `signoff sim ... --samples 0` on the working tree
between 15:00 and 15:50 UTC with the latch of that time, and from scratch decks built from the
same benches and corner headers (checked equal to signoff's on the first cut's preamp_ac at tt).
- Plan sizing gave too little gain: Id 180 uA a side, R_L 1.8 kohm, pair 16u/0.2u a side gave
  2.85 at tt and 2.42 at ff_hot. The pair reached gm/Id 11.9 at tt and 10.0 at ff_hot, and its own
  output resistance with the PMOS source's left R_out/R_L = 0.8. A pair wide enough for gm/Id 13
  at ff_hot (32u a side) put the input pole under 2 GHz (ss_hot bw 1.59 GHz).
- The output common mode capped Id*R_L. Fix: each PMOS source carries the DAC's mid-code current
  and some of the pair's (60 uA), so the tail runs at 560 uA with out_cm >= 0.73 V at ss_hot. A
  source taking a third of the pair's current (19.2u/0.16u) cost 11.5 fF and 95 uS per output,
  so it was cut back to 9.6u/0.16u.
- The pair's Miller capacitance held ss_cold at 2.21 GHz even with a 3x or 6x series switch.
  Fix: NMOS cascodes with their gates on vdd between the pair and the loads; the pair at L 0.13 um,
  whose higher Vt keeps it saturated under a cascode gate at vdd at ss_hot (at L 0.15 um its
  margin was -2 mV). The series switch of note 14 then needs no widening.
- Cascode bias starved at 1.08 V: DAC unit margin -62 mV at ss_hot, code 63, with vbc at an
  L 0.13 um replica's Vgs plus body effect. Fix: cascodes and replica at L 0.2 um, the replica at
  the cascode's current density at 100 uA, PMOS feeds 24u/1u.
- A cascode ran dry at codes 0 and 63 (margin -86 to -139 mV: no current, its source floats up).
  Fix: two units a side that never switch.
- The unit current moved with the supply (1.08 uA ss_cold, 1.41 uA ff_hot) when the unit diode
  was fed through two mirrors with their drains far from their diodes'. Fix: ibias feeds the unit
  diode directly (13 units' width, 3u/8u fingers); the tail's reference is mirrored from it.
- The step reached 1.52 mV at ss_hot with 2 uA units. Fix: I_u = 20 uA / 13 = 1.54 uA.
- The PMOS source sat at the edge of triode at ff_hot (9 mV). Fix: 15 uA a finger (the bias
  diode's finger is 4/3 of a source finger): 42 mV.
- Unit mismatch (scratch Monte Carlo deck on the kit's mismatch libraries, 200 units of 3u/8u,
  seed 1): sigma(I)/I 0.93 % tt, 1.14 % ss_cold, 0.73 % ss_hot, 1.16 % ff_cold, 0.75 % ff_hot.
- The ff crossing at 1.08 V and 105 C gave gain 2.86 with the 12u pair, the pair 13 mV into
  triode: at fast process and low supply the tail sits high and the pair and its cascode share
  the 0.4 V left under the outputs. Attempts (preamp_ac, gain at the crossing / ff_hot gain /
  ss_cold bw): pair and cascode 14u 3.05 / 3.38 / 2.28; pair 12u with a 16u cascode 2.98 / 3.25 /
  2.38; 14u with 8.8u loads 2.94 / 3.24 / 2.33. We took 14u for pair and cascode, which holds the
  gain row at the crossing and leaves ss_cold at 2.28 GHz on the schematic (the plan's 2.3 GHz
  target for extraction margin is 20 MHz short there). The bias blocks' two 13-unit diodes are
  drawn as one 13-finger device each; the trim bench gave the same step to the last digit.
- Still open against the plan, with no row behind it: the bias ratio. The tail draws 446, 550 and
  659 uA at ss_cold, tt and ff_hot against 560 uA (plan budget 3 %), since the tail's Vds is
  0.14 V at ss_cold against its diode's 0.42 V. Cascoding the tail reference's mirror removed the
  error but cost the gain at ff_hot (3.08), so the tail would have to be resized with it.

## 16. Drawing the core
All figures in this note come from `signoff run` of the kind-analog configurations on the
working tree (extracted, capacitance only), unless said.
- A KLayout script that raises SystemExit ends with status 0 and prints nothing, so `make gds`
  passed with no GDS. The scripts raise RuntimeError, which KLayout reports with status 1.
- StrongARM, first drawing: LVS found dn and dp swapped in one twin, since the mirrored-pair
  function of layout/draw.py gave both twins the left device's source net. Each twin now takes its own nets.
- Two Metal3 wires of different nets came 0.04 um apart. layout/draw.py now refuses spines of
  different nets closer than the 0.6 um pitch.
- StrongARM split skewed after extraction (209.9 ps for ln falling, 266.6 ps for lp falling, tt):
  the precharge clock wire ran beside the lp gate wire only (1.10 fF against 0.38 fF). Gate
  tracks ordered lp, ck, ln; a later skew of 6 ps came from gate stubs of unequal length, now
  all run to the row's lowest track.
- Extraction slowed the latch's split from 182 to 276 ps at tt (lp/ln about 67 ps, ck 40 ps,
  dn/dp 20 ps, found by removing wiring capacitance net by net). Clock stage moved under the
  latch, cross-coupled devices beside the axis, a free track between the lp and ln gate wires.
- The stretch-gate clock stage, drawn as six rows with every internal net on a pair of long
  Metal3 wires, never precharged at the slow corners (x 24 fF, c1 20 fF against the 1 fF
  estimate). One wire a net, the delay chain either side of the well edge: x 9.9 fF, c1 4.7 fF.
- Preamp: the schematic's 3 fF wire estimates on op and on were low by a factor of three to
  four. Most of the extracted 11 to 12 fF a side sits inside the devices, in the Metal1 drain
  strips between source strips. Tail and output tracks were spaced apart, which evened the two
  outputs (6.3 against 4.9 fF at first).
- With parasitics "rc" the kit's rppd is called with postsim=1, which drops its head contact
  resistance; both configurations keep capacitance-only extraction.

## 17. Benches of the second cut
- ngspice lowercases a d_cosim model's sim_args, so an absolute path with a capital letter is
  not found ("Unable to open input file"), and the residual bench stopped with "no results" in
  such a folder. The residual and startup decks now name the Icarus image relative to their run
  folder (the startup deck links it there first). Shown by tests/test_residual.py (a run folder
  with capitals) and by `signoff sim ... startup --corner tt` and `... residual --corner ss_cold
  --samples 2` with --out folders under a checkout of commit d1c9ce1 at a path with capitals,
  the two changed files copied in: both ran; the residual stopped only on the latch's unknown dout, the cause in note 12.
- halfrate: the PRBS7 source is a chain of XSPICE flip-flops in the deck. Its nodes were named
  q1, q2 and so on, and ngspice's control language read the deck's variables q1 and q2 as those
  node vectors, so every comparison failed (240 errors with dout equal to the data). The control
  variables now have names that no node has. The transient first stopped 0.9 ns before the last
  comparison of clkb, so errors was never printed; it now runs to 107.5 ns.
- startup: the held common mode rose by 7 to 17 mV over the search (3.3 to 10.2 mV at tt,
  1.4 to 18.0 mV at ss_cold) once the bias block had its 13-unit diodes, though the held bench
  shows no drift over 120 ns with the bias settled (ss_cold, 150 ns scratch form of the held
  bench). The bench's operating point has the logic's outputs undefined, and the bias settles
  from it over tens of ns, with the floating gates riding on the tail. With reset held 30 ns
  instead of 5 ns: 8.2 / 7.4 mV at ss_cold and 7.9 / 7.7 mV at tt (scratch copy of the startup
  bench, 330 ns). The bench now holds reset 30 ns, a power-on reset that covers the bias.
- startup and halfrate run at reltol 1e-3: startup at tt took 4.3 min against 7.5 min at 1e-4
  with the same code, errors and cycles and held levels 0.2 mV apart; halfrate 3.5 against
  4.6 min, 0 errors both. A 20 ps step limit in place of 5 ps gained nothing (4.6 min both),
  and neither did shorter settling in the residual bench (1000 against 1750 ps before a
  decision: 105.7 against 104.7 s of CPU a sample), since their time goes into the clock edges.

## 18. StrongARM and SR latch, third cut: the latch at 1.08 V (L3, L4, L11)
Figures in this note are schematic, from `signoff sim` of latch_block (0.72 V common mode, 1.9 kohm
and 20 fF a side), delay and residual on the working tree of 15:00 to 16:25 UTC, and from scratch
block decks built on latch_block (one clock pulse after 2 ns of precharge at a fixed input, or a
1 mV a cycle ramp for the offset).
- Measured first, the second cut at the new 0.72 V common mode: internal clock 76 ps, 300 mV split
  304 ps after the pin, SR latch 167 ps, clk to dout 471 ps at ss_hot (75, 278, 193 and 471 ps at
  ss_cold).
- Stretch gate, first try: nor(clk, delayed clk) and an inverter with a chain of two slow
  inverters; at ss_hot the chain took ~350 ps, ck stayed high over the whole period and the latch
  never precharged. Fix: ck = nand(x, xd), x the inverted pin and xd x through two inverters, so
  ck rises one PMOS stage after x and falls through the NMOS stack once xd has fallen; the chain's
  last inverter strong (a 0.3 um one let ck couple xd to 1.6 V). Stretch 142 ps at ss with 258 ps
  of precharge, against the 150 to 200 ps asked: the 250 ps precharge binds.
- Speed attempts (block runs at ss, 40 mV at the latch): a wider tail, input pair or cross pairs
  and smaller precharges each moved the split by under 15 ps. The large gain came from the SR
  latch's input inverter, which sat in its high-gain region at the decision and cost ~65 ps of
  split through its Miller capacitance. Input pair 5u/0.15u was 25 ps faster but showed 9.1 fF
  in evaluation, so it stays 4.5u/0.13u (7.2 fF in evaluation, 4.0 fF in precharge, AC block run
  at 2 GHz, ss_hot). PMOS cross pair 0.8 um (1.2 to 2.4 um cost 7 to 20 ps). dn/dp precharged
  by 0.3 um devices (25 ps faster at 1.25 GHz). An extra NMOS cross pair to ground and a weak
  PMOS bleeder on lp/ln gained nothing.
- An undecided StrongARM put dout at a mid level (residual bench "unknown dout", ss_hot): at the
  end of an undecided evaluation both outputs sit at 0.43 V (ss) to 0.57 V (ff) and still sink,
  so any SR input threshold above that trips both sides. Fix: input inverters that switch below
  that level (NMOS 1.5u/0.2u, PMOS 1.2u/0.13u), so only a real decision moves lpb or lnb; checked
  with one pulse at zero input from either stored bit at all five corners. Cost: the trip waits
  for the falling output to reach ~0.3 V, 50 to 90 ps at ss.
- Runts: a decision that lands as the precharge starts gave a short set pulse; the driven dout
  and the NAND latch then disagreed, and a weak keeper pulled dout back over 300 ps. Fix: dout
  is the inverter of one latch pair set from both ends by the input inverters and their second
  stage, so dout cannot disagree with the stored bit. At ss_cold that pair can itself be left
  metastable by a late set pulse and take ~300 ps to resolve; holding pairs of 0.4 and 0.6 um
  resolve faster from a 20 mV imbalance (450 and 330 ps against 504) but add 7 to 12 ps of
  delay; the 0.6 um pair was taken later, once the extraction showed the need (below). The residual bench reads each decision 1.5 ns after its edge
  (1 ns before), which lets such a runt resolve as the chip's synchroniser would let it.
- SR alternatives that failed (block runs at ss): a C-element output (405 ps), a set qualified
  by the other side's inverter (a glitch race at ff), the input PMOS sourced from the other
  output (450 ps), Schmitt feedback on the input inverter, dout = nor(qb, lpb) (477 ps), a strong
  keeper with the old fast drivers (422 and 450 ps).
- Not fixed, the dead band at the slow corners: a fully precharged latch decides from about
  0.7 mV at its input at ss_hot and 2 to 3 mV at ss_cold (20 to 30 uV at tt), since the split
  grows with a time constant of ~170 ps around a 0.5 V common mode at ss_cold. The stored bit
  then holds inside that band, and the residual bench sees it as the shift between its two
  presets (memory_mv 0.375 to 0.45 mV at ss_hot, 1.05 to 1.25 mV at ss_cold, 2 samples each).
- Not fixed, the delay at ss: clk to dout 383 ps at ss_cold and 400 ps at ss_hot on the
  schematic (clock stage 53 ps, split 186 ps from the pin, SR latch 210 to 238 ps against its
  100 ps budget, the price of the low SR threshold above). tt 257 ps, ff 174 to 197 ps. Latch
  offset sigma 10.1 mV (13 seeds at tt, block ramp). StrongARM 248 uW and SR latch 74 uW at tt.
- On the drawn StrongARM the clock stage's wiring (x 10.3 fF, ck 13.5 fF, c1 4.2 fF, xd 5.1 fF,
  against estimates of 1 and 3 fF) stretched the evaluation to 183 ps and cut the precharge to
  217 ps at ss_hot; lp and ln started the next evaluation at 0.95 and 1.10 V and the latch
  lost +/-1 mV at ss_hot (latch_block, with both layout keys in a scratch copy of the
  configuration). Fix: the chain's first NMOS 3u and second PMOS 4u (from 1.5u and 2u):
  stretch 143 ps, precharge 257 ps, +/-1 mV resolved; delay 425 ps at ss_hot and 404 ps at
  ss_cold on the extraction. Widening the output latch's second stage and output inverter
  (attempt, same runs) made it slower: 433 and 411 ps.
- The output latch's holding pair at minimum width stayed metastable for over 1 ns after a late
  set pulse on the extraction at ss_hot (q 0.65 V, qb 0.50 V; the residual bench stopped on
  "unknown dout" in 1 of 2 samples). Holding pair 0.6u: both samples complete (residual 0.79 and
  0.84 mV), at 7 ps more delay (432 ps at ss_hot, 411 ps at ss_cold, extracted).
- In the sign-off run of commit 01f8235 one residual sample of 80 (ss_hot, sample 12) still
  stopped on "unknown dout": a decision that landed as the evaluation ended left the output latch
  pair at about 0.6 and 0.5 V, where its cross-coupled inverters are in weak inversion at 1.08 V,
  and dout crossed the reading threshold about 1.5 ns after the edge, as the bench read it
  (rerun of that run folder with the latch nodes saved). The chip's synchroniser samples dout a
  cycle later, so the calibration sees a decision either way; the bench reports the run as not
  measured.
- This is the third recorded cut of the latch (notes 8 and 12 are the first two), each with its
  attempts; clk_to_q at ss_hot, latch_memory at the slow corners and the residual row where that
  memory reaches it stay on signoff/pending with their figures.

## 19. Crossings of the ranges
We ran each block's shortest benches (preamp_ac, trim, headroom, dac_load, delay, latch_block,
held) once outside CI with `make crossings JOBS=3` at the crossings that the ranges allow: ff at
1.08 V and 105 C, ss at 1.32 V (cold and hot), tt transistors with wcs and with bcs passives, ss
at 1.08 V and 105 C with bcs passives (ss_bcs) and ff at 1.32 V and -40 C with wcs passives
(ff_wcs). The passive crossings are corners of crossings/crossings.toml, which is kept out of
signoff/. Schematic, with the preamp and StrongARM wire estimates removed.
- First run (working tree of 16:29 UTC, loads 2u/9.2u): every row met except preamp_gain at
  ss_bcs, 2.877 (limit 3): slow, hot devices with the low-resistance passives. The ff crossing at
  1.08 V gave 3.049 with the 14u pair (note 15).
- Mend: loads 2u/9.7u (5 % more R_L). preamp_ac at ss_bcs 3.022; on the extracted preamp
  (`signoff sim` with the preamp's layout key) bw 2.081 GHz at ss_cold and 2.083 at ss_hot. The
  cost is a pair cascode 12 mV into triode at ff_hot (headroom bench), where the gain is 3.55.
- Second run (commit 629a4af, working tree of 16:38 UTC), every row met:

| Crossing | gain | bw GHz | range mV | clk_to_q ps | tail margin mV | held start / end mV |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 105 C | 3.184 | 3.026 | 32.33 | 260.4 | 117.9 | -8.8 / -9.1 |
| ss, 1.32 V, -40 C | 4.325 | 2.173 | 29.25 | 231.1 | 46.2 | -3.7 / -4.1 |
| ss, 1.32 V, 105 C | 3.926 | 2.280 | 32.77 | 259.3 | 46.1 | -3.5 / -3.7 |

  Over the four passive crossings: gain 3.022 (ss_bcs) to 4.773, bw 2.505 to 2.797 GHz, range 26.34 to
  34.23 mV, clk_to_q 163.8 to 381.7 ps, tail margin 34.1 to 126.1 mV, dac_load 22.86 kohm at
  worst, held level -2.8 (ff_wcs) to -9.8 mV (ss_bcs). latch_block resolves +/-1 mV and gives a valid dout at every crossing; its lone
  zero-input pulse changes the stored bit at ss with 1.32 V, where the latch is fast enough to
  make a real decision (as at ff).

## 20. The residual bench's time step under XSPICE
- Seen: a residual sample on the extracted core took 121 to 159 s (CI of 6385e7d), 72 % of the
  whole CI. Its log says "Reducing trtol to 1 for xspice 'A' devices": with any XSPICE device in
  the circuit, ngspice tightens the truncation-error control of the whole transient sevenfold,
  while the plain decks run at the default trtol of 7.
- First fix: `set xtrtol=7` in the residual deck's control block, at the bench's reltol of 1e-3.
  On tt samples 1 and 2 (`signoff sim signoff/scout_slicer.toml residual --corner tt --samples
  2`, working trees of commit 66b2c83) it halved the time and kept every figure within 0.1 mV
  of reltol 1e-4:

| reltol | trtol | CPU s a sample | untrimmed mV (1 / 2) | residual mV (1 / 2) | w5 mV (sample 2) |
|---|---|---|---|---|---|
| 1e-4 | 1 | 255 / 245 | 3.8125 / 9.3125 | 0.2625 / 0.3375 | 29.650 |
| 1e-4 | 7 | 146 / 142 | 3.8125 / 9.3125 | 0.2625 / 0.3375 | 29.650 |
| 1e-3 | 1 (CI until then) | 133 / 127 | 3.7875 / 9.3125 | 0.2625 / 0.3125 | 29.750 |
| 1e-3 | 7 | 66 / 67 | 3.8375 / 9.4125 | 0.3125 / 0.2625 | 29.575 |

  At ss_hot (12 samples) every figure stayed within 0.025 mV of the CI run of d00d1ec.
- Seen next, in the CI run of commit 282211f: ff_hot sample 1 picked code 28 (residual 1.61 mV)
  where the earlier CI run picked 30 (0.14 mV). Its bisection at code 31 came out 236 counts
  (1.5 mV) away from the run at reltol 1e-4, which agrees with the earlier CI run to 4 counts.
  ss_cold sample 1 also moved, from 1.09 to 2.06 mV. trtol 7 at reltol 1e-3 lets a decision go
  wrong now and then, so that setting was dropped.
- Fix: trtol 7 with reltol 3e-4 and the KLU solver. ff_hot samples 1 and 2 and ss_cold samples
  1 and 2 (`--samples 2` at each, working tree of 309e4f5 with the change) pick the codes of the
  reltol 1e-4 runs and of the earlier CI run, with residuals within 0.025 mV of them, in 86 to
  108 s a sample against 130 to 135 s before. KLU alone changed no figure and saved 9 %
  (ff_hot, reltol 1e-3, trtol 1: 124 s against 135 s).
- The startup and halfrate decks are bound by their largest step, not by trtol: trtol 7 saved 7 %
  (startup, 302 s against 325 s at tt) and 2 % (halfrate). A 20 ps step made startup 2.5 times
  faster but moved its tt code from 31 to 30. A 10 ps step with KLU (`signoff sim ... startup
  halfrate --corner tt,ss_cold`, working tree of c54d805) kept the codes, the errors and the
  decisions of the 5 ps step at both corners, with held levels within 0.2 mV, so both decks now
  run at 10 ps with trtol 1; in CI startup fell from 42.1 to 30.4 CPU-minutes and halfrate from
  20.0 to 16.4.

## 21. cal_ctrl through the OpenROAD flow
flow/run.py runs the stock flow (ihp-sg13g2, sg13g2_stdcell, CORNERS slow fast, a 5 % derate)
into an emptied build/flow, then times each corner in its own OpenROAD session on the routed
and extracted design. Figures from `signoff sim signoff/scout_slicer.toml flow --corner tt` on
the working tree of commit 66b2c83: 0 routing violations, setup slack 0.046 ns (slow; 0.518 ns
fast), hold slack 0.119 ns (fast; 0.290 ns slow), no unconstrained endpoint and a clean
check_setup at both corners. It takes 74 s of CPU on one thread.
- The divided clock on the gate's output: check_setup ran over 10 minutes without an answer and
  the gate's enable latch had no clock, since the latch is clocked from the divider's output.
  A combinational clock on the gate's output stopped the divided clock there, so no gating check
  was inferred. We declare the divided clock on the divider's output and let it reach the SAR
  through the gate; the gating check then reads +0.16 ns setup (slow) and +0.12 ns hold (fast).
- Clock-tree buffers inside the divider's loop: CTS built a tree on the divider's output, whose
  feedback inverter is a sink, and put 0.5 ns of buffers inside the 0.8 ns loop (setup -0.21 ns,
  then congestion in global routing). Trees are now built on clk and the gate's output only.
- Reset release: -0.57 ns removal slack from rst_sync_n to the SAR at slow. The synchronised
  reset holds the divider low until its own release, so the divided clock can't rise on the clk
  edge that releases it; that hold check is declared false from the synchroniser's flop.
- Latch borrowing: the enable latch borrows 0.29 ns (0.67 ns allowed), so OpenSTA gives its input
  zero slack. The timing script counts a latch input only when its slack is negative.
- Thin setup margin: with both corners loaded, as the flow's repair has them, the gating check
  reads -0.17 ns (latencies mixed across corners), and the repair buffers other paths. Six
  settings of margin, density, repair sequence and tree gave -0.070 to +0.046 ns at slow; we
  kept margin 0.05 and density 0.6 (+0.046 ns, repeatable on one thread). The critical path is
  the SAR's next-state logic (phase to state, 1.37 ns at slow), so more margin needs an RTL
  change such as registering the last-phase compare a cycle early.

## 22. The logic's self-checking bench
benches/logic/run.py runs cal_ctrl around the real-number model in Icarus: 32 cases and 34
calibrations (offsets of both signs, both ends of the range and beyond, near a code boundary and
the carry, unequal bit weights, a second reset after done, resets during the search), and the
reset test. Figures from `signoff sim signoff/scout_slicer.toml logic`: 0 failures, 0 unknown
outputs, done 68 divided cycles after reset.
- A noise-free model hid vote and wait slips: MAJORITY 3 or 5, six votes and WAIT_CYCLES 1 to 3
  all passed, because every vote agrees when decisions are clean and settle at once. The bench
  now inverts chosen decisions (2 or 3 wrong votes of 7 in a bit) and shows the model a new
  code only 3.2 ns after it changes, so a short wait votes on stale decisions.
- Clipped pulses of the gated clock were invisible in zero-delay simulation (the flops still
  clocked), so a gate latch in the wrong phase passed. The bench counts gated-clock pulses
  shorter than 700 ps.
- Slips tried on copies of rtl/cal_ctrl.sv, each caught: polarity inverted (66 failures),
  MAJORITY 3 or 5, six or eight votes, WAIT_CYCLES 0 to 3, bit order reversed, next bit never
  set, last bit skipped, votes not cleared, wrong reset code, half or trim not reset (reset
  test), SAR flops reset synchronously, reset synchroniser not asynchronous, gate never closing,
  gate latch in the wrong phase or bypassed, iso, short or half wrong. Not caught: a one-flop
  dout synchroniser, since RTL simulation has no metastability. The planted logic fault is the
  polarity slip (tests/faults/cal_ctrl_polarity.patch).

## 23. The real-number model and its bench
model/slicer_model.sv carries the offset, each trim bit's weight and the rounding cell's, the
delay t = t0 + tau ln(vref / |v|) (floored at large overdrive, and dout held where it passes
the end of evaluation plus the output latch's delay) and one seeded Gaussian noise draw a
decision. benches/model/run.py takes its parameters from block simulations at the corner: the
delay at 3, 5, 7, 14, 20 and 40 mV from one transient of the whole slicer with the extracted
core (worse edge, never 10 mV), offset and weights at DC, noise by the .noise method of
benches/noise.sp (an estimate, the preamp's noise only), the preamp and DAC sigmas from 24
mismatched copies, and the latch's own offset sigma from 16 mismatched StrongARM latches
bisected in parallel behind a 1.8 kohm / 20 fF stand-in source and referred to the input by the
nominal gain. Figures from `signoff sim signoff/scout_slicer.toml model --corner C` on the
working tree of commit 66b2c83:

| Corner | delay_error_pct | yield_pct | 10 mV, transistors / model (ps) | t0, tau (ps) | sigma untrimmed (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.29 | 99.8 | 276.2 / 279.7 | 277.6, 28.5 | 3.72 | 86 |
| ss_cold | 0.58 | 99.4 | 410.5 / 412.9 | 410.2, 35.4 | 3.56 | 89 |
| ss_hot | 0.18 | 99.8 | 431.3 / 432.1 | 428.8, 38.7 | 3.77 | 76 |
| ff_cold | 1.80 | 99.6 | 187.1 / 190.5 | 189.1, 20.2 | 3.89 | 92 |
| ff_hot | 2.50 | 99.8 | 214.4 / 219.8 | 217.9, 25.5 | 4.29 | 91 |

- A 1 ps step took 52 s for the delay transient; 10 ps takes 12 s and moves every delay by at
  most 0.9 ps.
- ngspice 45's .meas does not read a number with both an exponent and a unit suffix
  (`1.05e+04p`), so the bench reads the delays from wrdata.
- 24 mismatched copies in one DC sweep fell into gmin stepping whenever one copy failed to
  converge as a DAC cell turned on (100 s at ss_cold). The copies now step through the codes in
  a transient (44 to 47 s at every corner), whose sigmas agree with the DC sweep's to 0.5 % at tt.
- Reading the latch offset from dout gave sigma 3.45 mV at ss_cold against 8.3 mV at tt: slow
  decisions had not reached dout before the next input step, and the output latch held its bit
  inside its dead band. The bench samples the sign of the split lp - ln just before evaluation
  ends; ss_cold then gives 6.96 mV, following tt instance by instance.
- The model reads 1.3 to 2.5 % slow at 10 mV, partly because the nominal DC offset (+0.71 mV at
  code 32, rounding cell final) puts 9.3 mV on one edge while the transistors' two edges differ
  by only 0.4 ps. We kept the fit against the overdrive that the model sees (offset included).
- Known limits: the model's dead band comes out in microvolts, against the output latch's
  0.5 to 1 mV at the slicer input at ss_cold (memory_mv of the residual bench), so yield_pct
  leaves it out. Offsets and weights are drawn independently at the measured sigmas; the copies
  show correlations that the draw leaves out.

## 24. Late decisions in the residual bench
- Seen: in the CI run of commit 282211f, ss_cold sample 8 stopped with "unknown dout at
  271850 ps"; in the CI run of 6385e7d it was ss_hot sample 12. Each time one decision had left
  the output latch metastable for more than 1.5 ns after its edge, so the bench had no bit to
  read, and residual_offset and latch_memory lost a sample.
- Cause: a StrongARM decision that lands as the stretched evaluation ends gives the output
  latch only a short set pulse at 1.08 V. The latch resolves it later; which sample is hit
  moves with the time step, as the trtol change showed.
- Fix: the controller reads a dout that is still unknown once more, T_LATE = 1.5 ns later, and
  then goes on from that time; a dout still unknown then fails as before. Each late read is
  printed in the log and counted in the results file's last line. tests/test_bisect_late.py
  runs the controller in Icarus against a comparator stub with late decisions (3 late reads,
  every interval on the known trip point; a dout unknown past T_LATE fails). ss_cold, samples
  1 to 8 (`signoff sim ... residual --corner ss_cold --samples 8`, working tree of e3439d2 with
  the change): sample 8 completes with one late read (residual 1.2625 mV, memory 1.375 mV), and
  samples 1 to 7 give the figures of the CI run exactly.

## 25. The stored bit's memory (T2, T9)
Notes 25 to 31 belong to the fourth cut of the latch. Their scratch decks are copies of the
residual bench's controller with other parameters: threshold bisections from each stored bit,
either with the clock pulses of the residual bench (a preset edge, the measured input 250 ps
later, the measured edge 1750 ps after that, the clock low between) or on a continuous 1.25 GHz
clock (the preset decision one cycle before the measured one). They are not committed. A count is
6.25 uV at the slicer input.
- Seen: latch_memory 1.70 mV at ss_cold and 0.875 mV at ss_hot in the CI run of 6c66196, and
  residual_offset 1.79 mV at ss_cold.
- Located (ss_cold, sample 1 of the sign-off draw, the third cut's StrongARM extracted and its
  output latch, commit ba169a9): the shift between the two stored bits was 248 counts for the
  whole slicer (1.55 mV), 244 counts for the latch pair driven from an ideal source (6.2 mV at
  the latch) and 248 counts behind 1.9 kohm and 20 fF. It did not move with 5.25 or 8 ns of
  settling, with a preset margin of 5 or 80 mV, or with a 20 mV input excursion without a clock
  edge. So the preamp's settling tail and the kickback into op/on are not the cause. The memory
  is state held in the latch pair.
- Cause: after 2 ns of precharge the StrongARM ends its stretched evaluation with both outputs
  near 0.42 V and a split of about 110 mV per mV at its input (nominal ss_cold: -52 mV at 0,
  +57 mV at +1 mV, +169 at +2, +293 at +3), the same from either stored bit. The third cut's
  output latch set only once one output was near ground, which needs 3 to 5 mV at the latch.
  Below that the precharge erased the split and the latch kept its bit: a dead band of 1.40 mV
  at the slicer input at ss_cold and 0.60 mV at ss_hot. Load-equalising twins on lpb and lnb
  changed nothing (248 counts).
- Fix: a sense pair (cross-coupled inverters, NMOS 0.3u, PMOS 1.2u) on lpb and lnb turns the
  split that an undecided evaluation leaves into a set or a reset, and PMOS twins of the input
  inverters' drain overlap (source and drain on lpb, gate on ln, and mirrored) cancel the pair's
  kickback through that overlap. Candidates, nominal ss_cold latch pair, shift in counts:

| Variant | Shift | Kept or dropped |
|---|---|---|
| third cut | 224 | |
| sense pair, PMOS 0.6u / 0.8u | 72 / 56 | 0.8u left 0.10 to 0.35 mV on the residual bench (5 of 6 ss_cold samples over 0.2): its kickback pushed the StrongARM against its choice |
| sense pair, PMOS 1.2u / 2.4u | 40 / 24 | 1.2u alone lost +/-1 mV at ff_cold; 2.4u flipped the stored bit at ff_hot and was slow (499 ps) |
| stacked sense PMOS (no precharge current) | +/-0.5 mV held | no regeneration at the undecided level |
| sense pair at L = 0.3 um | 64 to 88 | no gain |
| NMOS and PMOS twins, PMOS 1.2u | 4 to 8 | the NMOS twins conduct in the precharge and carried the last bit into the next evaluation: halfrate 10 errors at ss_hot |
| PMOS twins only, 2.7u, PMOS 1.2u | 12 | adopted; the twins are 2.9u beside the fourth cut's 1.4u input PMOS (note 27) |

- Result on ba169a9 with the fix (`signoff sim ... residual --samples 16`): memory_mv 0.05 to
  0.10 mV and residual_mv 0.06 to 0.51 mV at ss_cold, 0 to 0.05 and 0.11 to 0.54 mV at ss_hot;
  three samples each at tt, ff_cold and ff_hot gave 0 to 0.05 and at most 0.44 mV. On commit
  daa302c (the whole fourth cut): 0.025 to 0.15 and 0.06 to 0.46 mV at ss_cold (6 samples), 0 to
  0.05 and 0.06 to 0.46 mV at ss_hot (4 samples). A second mismatch draw that no design run
  used (`signoff sim ... residual --corner ss_cold --seed 2 --samples 8` on 5673abf): memory_mv
  0.025 to 0.125 mV and residual_mv 0.11 to 0.54 mV.
- Cost: the sense pair's PMOS draw current through the input NMOS in every precharge. The
  output latch takes 249 uW at tt and 418 uW at ff_hot (latch_block on daa302c), against 63 and
  85 uW without the sense pair.
- An undecided evaluation now ends in a decision, not in the stored bit, so latch_block's former
  held case became settled: dout must stand at a rail late in the cycle.

## 26. A carried offset on a continuous clock
- Seen (scratch decks, ss_cold, ba169a9 with note 25's fix): on a continuous clock the latch
  pair from an ideal source needed 952 counts (24 mV at the latch) against its last decision,
  and the whole slicer, sample 1, 1080 counts (6.75 mV). The schematic StrongARM showed 12
  counts. latch_block's alternating +/-20 uV case had passed because of it. The chip's own
  calibration (startup bench on mismatch samples) ended at codes 30, 24 and 31 on ss_cold
  samples 1 to 3 and 30 on ss_hot sample 1, against the residual bench's 27, 23, 33 and 28, with
  a static residual of +3.34, -2.11 and +2.71 mV at the chip's code where it was bisected. The
  earlier output latch gave the same codes. On the redrawn StrongARM with the fourth cut's
  output latch (commit 4f7993a with the sense pair) the latch pair needed 1608 counts at ss_cold
  (10.05 mV at the slicer input) and 1636 counts at ss_hot.
- Cause: the 0.3 um reset of dn and dp, with the drawn wiring on those nodes, left the side
  that had fallen below the other at the next edge (0.72 against 0.77 V after a 1), so each
  decision started against the last one. The residual bench cannot see it, because its pulses
  leave 2 ns of precharge.
- Tried (scratch decks, the extraction with the devices edited, ss_cold, continuous clock):
  a PMOS between dn and dp on ck, 0.5, 1 and 2 um: 1444, 1344 and 1364 counts. A reset of
  0.6 um: 320 counts (2.0 mV). A reset of 1 um: -16 counts (-0.10 mV), and -24 counts with
  pulses.
- Fix: dn and dp reset by 1 um devices (XM9, XM10). On daa302c's extraction, continuous clock:
  -0.10 mV at ss_cold, -0.375 mV at ss_hot, -0.075 mV at tt, -0.025 mV at ff_hot and 0 at
  ff_cold, at the slicer input. The chip's own calibration at ss_cold (`signoff sim
  signoff/scout_slicer.toml startup --corner ss_cold --samples 3` on daa302c) ends at codes 27,
  27 and 32 with 0 errors, against the residual bench's 27, 27 and 33 on the same samples
  (`residual --corner ss_cold --samples 6`).
- Cost: the split at 40 mV grew by about 55 ps at ss (latch_block 162 to 224 ps at ss_cold and
  163 to 214 ps at ss_hot; strongarm_block 215 and 204 ps against its 170 ps row, on
  signoff/pending), and clk_to_q by about 33 ps (delay bench: 278 to 312 ps at ss_cold, 290 to
  323 ps at ss_hot, limit 400). At ss_cold a +/-1 mV input at the latch now resolves about
  0.9 ns after its edge (dout 0.39 V just before the next edge), and the +/-20 uV cycles leave
  dout at 0.11 to 0.18 V 790 ps after the edge, so latch_block's dout_valid reads 0 there. Both
  passed on the earlier cuts, where the carried offset favoured the alternating input. A +/-20 uV input at the latch needs
  about ten time constants of regeneration at ss_cold, more than the cycle holds.
- Open: no committed bench measures the carried offset on a continuous clock (signoff/pending).

## 27. The output latch, fourth cut (T1, T7, T8)
Figures from latch_block and the delay bench (`signoff sim`), with the third cut's StrongARM
extracted (commit ba169a9) unless said.
- Seen: the worse dout edge took 264 ps after the 300 mV split at ss_cold (sr_ps). Of it, 78 ps
  is the falling StrongARM output reaching 0.25 V (the new trip_ps measure), which the output
  latch cannot shorten. Only there does lpb or lnb rise far enough to drive the next gate at
  ss_cold, and an input stage sized to act earlier also acts at the undecided level (0.43 V at
  ss, 0.57 V at ff) and sets the latch from both sides. A DC sweep put the switching point of
  every input inverter tried between 0.49 and 0.56 V at ss_cold, so a second, higher threshold
  could not be had. After the trip the third cut needed four gates (lnb 45, sb 47, the latch pair
  44 and the output inverter 50 ps).
- Fix: dout is the latch node itself, set from both ends (pulled up through sb, pulled down
  straight from lpb), so the latch pair and the output inverter leave the path, and dout can't
  disagree with the stored bit. The input inverters at minimum length load lp and ln less. A
  5 ohm wire estimate keeps dout apart from the internal node q that the benches initialise.
- Result: sr_ps 200.7 ps at ss_cold and 169.5 ps at ss_hot (264.5 and 234.1 before), clk_to_q
  344.0 and 361.7 ps (410.6 and 431.7). The 150 ps budget for sr_ps was not reached on that
  StrongARM. On daa302c, with notes 25, 26 and 29: sr_ps 128 ps at ss_cold and 113 ps at ss_hot.
- Candidates dropped (ss_cold, sr_ps): pass devices between lp and ln (395 ps, +/-1 mV lost);
  a set qualified by a NOR with a high-threshold inverter (332 ps and dout_valid 0, or 421 ps
  with an output inverter); two input thresholds with qualified stacks (269 to 327 ps); an
  NMOS follower assist (217); keepers cut by the opposing driver (226); stacks gated by lp and
  ln (248); wider or longer set devices (232 to 238); a 0.4u holding pair (219); a PMOS
  comparator front end with a shared tail (194 ps, but dout glitched at ff_hot as the tail to
  sink ratio drifted); input PMOS 1.6u or wider (a 72 mV glitch or a flipped bit in the
  undecided cycle at ff_hot). Input PMOS 1.4u kept.
- Note that the set and reset devices are unequal (0.7u on lnb, 2u on lpb), so lpb carries more
  gate than lnb. That moved the threshold's centre by about 0.44 mV at ff_hot (scratch bisection
  on latch_block's circuit), an offset that the trim takes up with the rest.

## 28. The latch's operating point (T3, T11)
latch_block's split_ps at 40 mV against its input common mode, third cut extracted (commit
ba169a9, `--at vicm=...`); every point resolves +/-1 mV:

| vicm (V) | 0.70 | 0.72 | 0.74 | 0.77 | 0.80 | 0.85 |
|---|---|---|---|---|---|---|
| ss_cold | 203.9 | 192.0 | 182.5 | 172.1 | 165.2 | 160.4 |
| ss_hot | 203.0 | 198.4 | 195.4 | 194.2 | 196.7 | 209.9 |

The input pair's length at the same area (0.585 um2), scratch decks from the same extraction,
split_ps at 0.72 V: 191.9 / 198.4 ps at L = 0.13 um, 193.4 / 208.6 at 0.15 um, 196.3 / 219.5 at
0.17 um and 204.1 / 237.3 at 0.2 um (ss_cold / ss_hot). A longer pair is slower at both corners:
its lower threshold does not make up for the width it loses.
- Choice: the input common mode stays at 0.72 V and the preamp is not touched. At ss_hot, the
  corner that binds, the split moves by 4 ps at most between 0.72 and 0.80 V, so raising the
  preamp's output would spend ff_hot gain for nothing there. The speed came from the redraw and
  resizing (note 29). After it, split_ps at 0.72 V was 165.3 ps at ss_cold and 167.6 ps at ss_hot.

## 29. Redrawing the StrongARM (T6)
- The clock stage now sits in two rows (PMOS, then NMOS) under the tail, a column for each gate
  in chain order, the stretch gate on the axis; ck rises on the axis past the tail to the
  precharges. The pair and the latch rows are drawn as before, mirror-symmetric. 834 um2 against
  1074 um2; DRC 0 and LVS matched (`signoff run signoff/strongarm.toml`).
- Extracted wire capacitance a net, fF (sum of the extraction's capacitors, ss_hot):

| | x | ck | c1 | xd | lp | ln | dn | dp |
|---|---|---|---|---|---|---|---|---|
| third cut | 10.42 | 13.57 | 4.50 | 5.65 | 6.26 | 6.35 | 4.43 | 4.40 |
| redrawn | 6.93 | 11.17 | 7.59 | 6.24 | 5.28 | 5.41 | 4.95 | 4.92 |

- x and ck stay over the 5 fF asked. On ck the drivers' own drain strips take 3.1 fF (PMOS)
  and 1.7 fF (NMOS), the tail's gate 1.0 fF and the four precharge gates 3.1 fF, so ck holds
  about 8.9 fF with no spine at all; its 27 um spine adds 2.2 fF (Magic's extraction of the
  spine cut out of the layout). In scratch decks at ss_hot, halving the wire on ck saved 2.4 ps
  and on x 3.5 ps, against 16.8 ps for lp and ln, so the layout effort went to lp and ln.
- Resized with the drawing (scratch decks, split at ss_cold / ss_hot): the stretch gate's PMOS
  15u (from 10u) and the input pair 5.2u (from 4.5u), both kept; the clock input inverter 1.5
  times wider (kept); a tail of 12u (kept once ck's edge was faster); the NMOS cross pair 1.5
  times wider (slower, dropped); a 0.6u PMOS cross pair (2 to 3 ps faster but more memory,
  dropped); a still wider stretch PMOS or input inverter NMOS (precharge under 240 ps, dropped).
  The wider pair takes preamp_bw from 2.102 to 2.074 GHz at ss_hot. The StrongARM draws 353 uW
  at tt (latch_block on daa302c, the 1 um reset of note 26 included), over the 0.3 mW the plan
  gave it, and the clk pin's load rose from 19.9 to 27.1 fF at tt (datasheet, pin loads); the
  whole slicer's slicing_power is 1.496 mW against 2.4 (CI run of 5673abf).
- Failures met: the first compact draw made the wires worse (x 14.6 fF) with the halves spread
  across the axis and full-width tracks at the 0.6 um pitch, which couple about 0.15 fF/um;
  LU.b failed with the substrate tie between the well and the clock NMOS row (the cross NMOS
  row 20.7 um away), so the tie sits between the clock NMOS and the tail; the redraw alone made
  ss_cold 3 ps slower, since lighter clock wiring shortened the stretch, until the stretch
  gate's PMOS was widened.

## 30. The residual bench's clock edges and the CI time (T5, T12)
- Seen: the residual bench was 138 of the 207 CPU-minutes of the CI run of 6c66196, and its time
  follows its clock edges: 126 measured decisions a sample and 60 to 67 preset edges at tt, 102
  to 106 s of CPU (`signoff sim ... residual --corner tt --samples 2` on ba169a9).
- Fix: with the memory under 0.2 mV (note 25) a phase-1 decision takes no preset, so the output
  latch keeps whatever bit the last decision left (P1_PRESET = -1); the first decision at a new
  code waits T_CODE instead. The guesses are tighter too: the offset at 31 from a 1 mV step
  (+/-3.2 mV), bit 0 from the step across the carry, each higher bit from twice the weight
  below it and the rounding cell from half of bit 0, each +/-0.8 mV. Phase 2 keeps its presets,
  since they measure latch_memory.
- Result at tt, samples 1 and 2 (same command, commit 12efa44): 111 measured decisions and 13
  preset edges, 68.3 and 68.8 s of CPU; residual_mv unchanged (0.2625 and 0.3125 mV), the
  untrimmed offsets within 0.025 mV and every weight within 0.05 mV of the run with presets. With
  the third cut's memory a guess misses: at ss_cold (memory 1.15 mV, commit 4f7993a) samples took
  139 to 146 decisions and one sample read w0 as 0, which is why the presets could go only once
  the memory was removed. tests/test_residual.py checks that phase 1 gives no preset edge and
  that phase 2's presets still read the stand-in's memory at the picked code.
- The late second read (note 24) stays as a guard; no run of the CI run of 5673abf needed it.
- The CI run of commit 5673abf (`bash .ci/run` on a clean clone, empty HOME, 8 cores, GNU time
  around it): exit 0, 259 tests, SIGNOFF PASS for signoff/preamp.toml and
  signoff/scout_slicer.toml, SIGNOFF OPEN for signoff/strongarm.toml (its split row, pending);
  26 min 12 s wall and 170.9 CPU-minutes (user 10206 s, system 47 s). Every residual run took 111
  measured decisions and 11 to 17 preset edges, 61.5 to 86.0 s of CPU. Each bench's share, from
  the times of the files in its run folders (one run a core):

| Bench | Runs | CPU-minutes | Share |
|---|---|---|---|
| residual | 80 | 95.4 | 55.8 % |
| startup | 8 | 33.2 | 19.4 % |
| halfrate | 5 | 18.6 | 10.9 % |
| model | 5 | 7.7 | 4.5 % |
| delay | 5 | 2.9 | 1.7 % |
| power | 1 | 1.4 | 0.8 % |
| flow | 1 | 1.3 | 0.8 % |
| trim, dac_load, headroom, preamp_ac, noise, logic | 26 | 1.3 | 0.8 % |
| faults (five model runs, five trim runs, one logic run) | 11 | 7.9 | 4.6 % |
| tests, GDS, the drawn blocks' configurations | | about 1.2 | 0.7 % |

- Within the cap of 180 CPU-minutes by 5 %, which is about the spread that the same simulations
  showed between two CI runs before (note on the timing of the whole specification). A 2-core
  machine would need about 171 / 2 = 86 minutes plus the last startup run (about 4.5 minutes),
  about 90 minutes against CI's 120: an estimate, not run.
- The CI run of commit 9fceec4 (documents, the pending list and a cell comment changed since
  5673abf): exit 0, 259 tests, every sign-off figure equal to that of 5673abf; 26 min 2 s wall
  and 170.1 CPU-minutes.
- Two CI runs of commit d782c9a (documents changed since 1e7a1db) on another 8-core machine
  (Xeon at 2.60 GHz), each on a clean clone with an empty HOME: exit 0, 259 tests, every
  sign-off figure equal to that of 5673abf; 38 min 20 s wall and 240.7 CPU-minutes (bash's time,
  user 14442 s, system 72 s), then 33 min 46 s and 222.5 CPU-minutes (GNU time, user 13280 s,
  system 70 s). Both miss the 150 CPU-minutes that CI allows on 8 cores, as 5673abf's 170.9
  did; on 2 cores they come to about 111 to 120 minutes plus the last startup run, at or over
  CI's 120 (an estimate, not run). Residual tt samples 1 and 2 run alone on the same machine
  (`signoff sim ... residual --corner tt --samples 2`): 73 s of CPU a sample, against 84.6 s on
  average in the second CI run with eight runs at once. Each bench's share in the second run,
  from its run folders' first and last file times (these sum to 227.8 minutes of run time):

| Bench | Runs | Minutes | Share |
|---|---|---|---|
| residual | 80 | 112.8 | 49.5 % |
| startup | 8 | 49.6 | 21.8 % |
| halfrate | 5 | 29.8 | 13.1 % |
| faults (trim DAC unit length, 8 runs; bits linear, 8; polarity, 2) | 18 | 16.0 | 7.0 % |
| model | 5 | 9.8 | 4.3 % |
| delay | 5 | 4.0 | 1.7 % |
| flow | 1 | 2.1 | 0.9 % |
| power | 1 | 1.8 | 0.8 % |
| trim, dac_load, headroom, preamp_ac, noise, logic | 26 | 1.9 | 0.8 % |

  Against 5673abf's split, residual grew 18 %, startup 49 % and halfrate 60 %. Nothing was cut
  here; the CPU time stands on signoff/pending (ci_cpu_time).

## 31. Crossings of the fourth cut
We ran `make crossings JOBS=6` on commit 73fa1a8 (the circuit of 5673abf), then its last two
commands by hand after the second stopped on a miss. Unlike note 19, every bench now takes the
extracted preamp and StrongARM.

| Crossing | gain | bw GHz | range mV | clk_to_q ps | tail margin mV | held start / end mV |
|---|---|---|---|---|---|---|
| ff, 1.08 V, 105 C | 3.184 | 2.683 | 32.33 | 206.8 | 117.9 | -8.0 / -8.3 |
| ss, 1.32 V, -40 C | 4.325 | 1.945 | 29.25 | 184.5 | 46.2 | -3.2 / -3.6 |
| ss, 1.32 V, 105 C | 3.926 | 2.005 | 32.77 | 210.3 | 46.1 | -3.2 / -3.4 |

Over the four passive crossings: gain 3.022 (ss_bcs) to 4.773, bw 2.220 to 2.489 GHz, range
26.34 to 34.23 mV, clk_to_q 131.0 to 316.8 ps, tail margin 34.1 to 126.1 mV, dac_load 22.86 kohm
at worst, held level -2.7 to -8.8 mV. latch_block resolves +/-1 mV and settles dout in its
undecided cycle at every crossing; its dout_valid is 0 at ss with 1.32 V and -40 C, as at
ss_cold (note 26).
- Missed: preamp_bw 1.945 GHz at ss, 1.32 V and -40 C (limit 2.0). The third cut misses there
  too on the extraction (1.969 GHz, the same deck on a checkout of ba169a9 with its GDS), so the
  note 19 figure of 2.173 GHz, taken on the schematic, hid it; the fourth cut's wider StrongARM
  pair costs the other 1.2 %. The bandwidth at the sign-off corners (2.074 GHz at ss_hot) is
  met. Not mended in this cut: it stands on signoff/pending.

## Checks on the schematics
- Junction areas: the kit's sg13_lv_nmos/pmos compute as, ad, ps and pd from w and ng when they
  are left at 0 (the pre-layout case); read back from the StrongARM's input device in a block
  run: as 1.02 pm^2 and ad 0.57 pm^2 with its shared drain. No device here sets them by hand.
- Wire loads: every schematic block carries capacitors named Cw_<net>, marked as estimates. The
  preamp and StrongARM lost theirs when drawn; every bench simulates their extraction.
- No m= on a subcircuit of the project's own; the DAC's units are repeated instances, typed out
  by cells/trimdac_gen.py (make netlists fails if cells/trimdac.spice is stale).

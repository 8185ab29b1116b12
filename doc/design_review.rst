Design review
=============

The plan was reviewed three times. The first round read the plan before any circuit existed
(findings R1 to R13), and two cases were added against the first whole circuit (S1, S2). The
second round measured the first whole circuit and read the revised plan (L1 to L12). The third
round measured the landing where every part was built, and gave the latch its fourth cut (T1 to
T12). Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it with its result.

Runs named below:

- *CI run*: ``bash .ci/run`` on a clean clone of commit 5673abf with an empty HOME, which
  runs the project's tests and ``signoff run`` on every configuration in ``signoff/``. Its
  figures are in README.md, each marked schematic or extraction. Rows that quote the third
  round's failing cases quote the CI run of commit 6c66196 (the third cut of the latch).
- *crossings*: ``make crossings`` on commit 73fa1a8, the preamp and StrongARM extracted, figures
  in doc/design-notes.md, note 31 (note 19 has the earlier run on the schematic).
- *tests*: ``make check`` (pytest, tests/).
- *notes N*: the design note of that number in doc/design-notes.md, which names its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 27 27 33

   * - #
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - serious
     - The SAR keeps a bit while the trimmed offset has not changed sign, so it floors at a full step (1.45 mV at ss_hot) plus DAC error.
     - A rounding cell of I_u/2 in the trim DAC, steered one way during the search and the other once done.
     - tests/test_cal_ctrl.py and the logic bench (half set after done, code against the model): pass. residual_offset, 16 samples at each corner (CI run): 0.54 mV worst of 80 (ss_hot), 0.46 mV at ss_cold and tt: met.
   * - R2
     - serious
     - From mid code the DAC reaches 32 steps down and 31 up; a 0.76 mV step gives 23.6 mV at ff_cold.
     - Step at least 0.80 mV at the cold corners, about 1 mV at tt, at most 1.3 mV at ss_hot.
     - trim_range at every corner (CI run): 26.37 mV worst (ff_cold), 34.29 mV at ss_hot; step 0.85 mV at ff_cold, 1.11 mV at ss_hot: met.
   * - R3
     - serious
     - The output common mode fell to about 0.5 V at ss_cold with an NMOS DAC's mid-code current on the loads, starving the latch.
     - Superseded by L1 and L8: the DAC sinks below the outputs and a fixed PMOS source a side carries its mid-code current.
     - headroom bench prints the output common mode and every stack margin at codes 0 and 63 (CI run): output common mode 721 mV at ss_hot and 767 mV at ss_cold, every DAC margin positive at codes 0 and 63 (56.8 mV the least, unit at ss_hot); the pair cascode 11.6 mV short of saturation at ff_hot.
   * - R4
     - serious
     - One control opened the series switches in reset too, so the pair's gates floated from power-up.
     - Two controls: series on in reset and slicing, shunt on in reset and the search.
     - startup starts the gates at 0 V and prints the held common mode; held_cm_start and held_cm_end (CI run): 7.5 mV worst at the start (ss_hot), 6.1 mV at the end (ss_cold): met.
   * - R5
     - serious
     - 300 ps at tt grows to 420 to 480 ps at 1.08 V and the slow process.
     - Delay budget at ss with the latch sized at the slow corners' common mode (see L3 and L11).
     - clk_to_q at every corner on the extracted core (CI run): 322.8 ps at ss_hot and 312.0 ps at ss_cold, 196.8 ps at tt: met.
   * - R6
     - moderate
     - At nominal mismatch any code from about 23 to 41 passes 10 mV PRBS, so a reversed trim bus passes.
     - startup prints the final code, which must be 31 or 32 at tt; three mismatch samples at tt.
     - startup_code and function_mismatch (CI run): code 31 at tt; 0 errors in each of the 3 samples (codes 27, 28, 33): met.
   * - R7
     - moderate
     - The flow would time cal_ctrl at 625 MHz on its port, leaving the divider, gate and dout crossing unconstrained.
     - Constraints as the plan gives them; the flow script fails on any unconstrained endpoint.
     - flow/run.py with flow/cal_ctrl.sdc: clk 0.8 ns on its port, the divided clock generated on the divider and timed through the gate, dout and rst_n declared asynchronous; it fails on any unconstrained endpoint or check_setup item (tests/test_flow.py, and a copy without dout's input delay exited 1). flow rows (CI run): 0 routing violations, setup slack 0.046 ns, hold slack 0.119 ns over the slow and fast corners with a 5 % derate: met (notes 21).
   * - R8
     - moderate
     - A second reset after the divided clock has stopped may never be seen.
     - rst_n clears done asynchronously, reset synchroniser on the ungated clock, a clock-gate cell.
     - tests/test_cal_ctrl.py and the logic bench (second reset after done, resets during the search; reset test): pass, logic_bench 0 failures and logic_reset 0 unknown outputs (CI run). second_calibration (CI run): 68.1 cycles at every corner: met.
   * - R9
     - moderate
     - A bisection could settle on its bracket edge; a failed measure keeps its old value; the model's delay is infinite at zero overdrive.
     - Bracket ends checked first; decisions read with find ... at into cleared values; the model's cap belongs to the model.
     - tests/test_residual.py (both bracket ends fail), tests/test_startup_count.py (too few decisions: no figure), tests/test_bisect_late.py (a dout still unknown after its late read fails): pass. The halfrate deck reads its decisions the same way. model/slicer_model.sv caps its delay at the end of evaluation and holds dout beyond it (tests/test_model.py: pass); model_delay 2.50 % at worst (CI run): met.
   * - R10
     - moderate
     - A picker using offset(32) + (c - 32) step picks a code the chip would not.
     - Each bit's weight bisected, bit 5 at the carry; cal_ctrl in Icarus picks from them.
     - tests/test_picker.py (a non-linear weight set), tests/test_residual.py (a compressed MSB): pass.
   * - R11
     - moderate
     - The CI tally left out most benches and rested on untimed guesses.
     - Time each bench and the whole CI.
     - doc/design-notes.md, note 30: 26 min 12 s wall and 170.9 CPU-minutes on 8 cores (CI run), the residual bench 56 % of it: within the cap of 180 CPU-minutes (T5).
   * - R12
     - moderate
     - The beta term of the offset budget was 8 times too small and the latch term used the tt gain.
     - Beta and latch terms at the corner gain: about 5 mV sigma.
     - untrimmed_offset sigma, 16 samples a corner (CI run): 3.36 to 3.60 mV over the corners, against the plan's 5 mV.
   * - R13
     - moderate
     - Series switches of 200 ohm and 10 fF can't both hold at 1.08 V.
     - About 500 ohm and 20 fF a side, in the source path of preamp_ac and startup; see L9 for the bandwidth.
     - preamp_ac with the real switch and a 100 ohm source (CI run): 2.07 GHz worst (ss_hot and ss_cold, extracted preamp), 2.35 GHz at tt: met.
   * - S1
     - moderate
     - The output latch's stored bit loads lp and ln unequally and shifts the StrongARM's threshold.
     - lp and ln each see one matched input inverter and one Miller twin; the shift found on the third cut was the latch pair's dead band held by the output latch, not a load, and a sense pair now decides it (T2, notes 25).
     - latch_memory, 16 samples a corner: the shift of the residual threshold between the two stored bits (CI run): 0.15 mV at ss_cold, 0.05 mV at most elsewhere: met.
   * - S2
     - moderate
     - The trim DAC loads each preamp output with about 50 fF.
     - Superseded by L1: one saturated NMOS cascode a side below the output.
     - dac_load_cap and dac_load_shunt at every corner (CI run): 3.82 fF and 21.9 kohm at worst: met.
   * - L1
     - serious
     - The PMOS DAC's cascodes ran in triode in the 0.31 V above the outputs: 12.7 fF and 4.46 kohm at ff_hot, units out of saturation at ss_cold.
     - NMOS unit sinks (3u/8u) and one NMOS cascode a side below the outputs, two keep-alive units a side, the bias from the units' own diode.
     - trim_range, preamp_bw, dac_load rows at every corner, and the DAC's margins at codes 0 and 63 in the headroom bench (CI run): range 26.37 mV and bw 2.07 GHz at worst, dac_load met, DAC margins 56.8 mV at the least: met.
   * - L2
     - serious
     - Gain 2.995 at ff_hot; with the DAC below, the outputs would drop further and starve the latch at 1.08 V.
     - NMOS cascodes on the pair (gates on vdd), a PMOS source a side for the DAC's mid-code current; gain sized at ff_hot.
     - preamp_gain at every corner and the crossings; headroom prints the output common mode (CI run; notes 19): 3.55 at ff_hot (extracted), 3.02 at the ss_bcs crossing: met.
   * - L3
     - serious
     - clk to dout 449 and 477 ps at ss_cold and ss_hot; small inputs not resolved in the 400 ps clock-high phase.
     - Clock stage of one gate, a stretch gate holding the evaluation about 140 ps longer at ss with at least 250 ps of precharge, a lighter output-latch input.
     - clk_to_q on the extracted core (CI run): 322.8 ps at ss_hot and 312.0 ps at ss_cold, 196.8 ps at tt: met, after the fourth cut (T1, T6, notes 27 and 29). latch_memory 0.15 mV at most (ss_cold): met.
   * - L4
     - serious
     - An undecided StrongARM left dout at a mid level, and the residual bench stopped in 30 of its 80 runs.
     - Output-latch inputs that switch only on a real decision; dout is the latch node, set from both ends; a sense pair turns an undecided evaluation into a decision (fourth cut, notes 25 and 27).
     - residual measured in all 80 runs (CI run): 80 of 80, no late read needed (notes 24 and 30): met. latch_block's zero-input pulse after 2.4 ns of precharge settles dout at a rail at every corner (settled, commit daa302c); the third cut held its bit there instead.
   * - L5
     - moderate
     - The injection dummies switched one inverter after the series switches: 28.9 mV at ff_hot.
     - Aligned controls isot and isoc from matched two-stage drivers with cross-coupled aligners; NMOS dummies 1.7u.
     - held_cm_start and held_cm_end at every corner (CI run): 7.5 mV worst at the start (ss_hot), 6.1 mV at the end (ss_cold): met; held bench at the crossings: -2.7 to -8.8 mV.
   * - L6
     - moderate
     - Every bench fed 1.25 Gb/s data; the slicer's job is a 2.5 Gb/s stream sampled at half rate.
     - benches/halfrate.sp: two slicers clocked 180 degrees apart on one 2.5 Gb/s PRBS7 of 10 mV through 50 ohm.
     - halfrate row, 120 bits a slicer, every corner (CI run): 0 errors at every corner: met.
   * - L7
     - moderate
     - Cell files opened with paragraphs and quoted measured figures; a configuration comment sat above the wrong bench; .ci/run named the shared folder.
     - Cells without headers, labels in capitals, short reasons at line ends, no figures; bench decks without header paragraphs; documents in doc/.
     - Read at the next review. The cells, the benches, signoff/scout_slicer.toml and .ci/run were rewritten; the RTL and every testbench open with one sentence, and the Python files carry no header docstring.
   * - L8
     - serious
     - The revised pair gave about 2.97 at ff_hot; raising Id R_L put the outputs at 0.68 to 0.71 V at 1.08 V.
     - Cascoded pair 14u/0.13u a side (two instances), 560 uA tail, PMOS sources of 60 uA, loads 2u/9.7u.
     - preamp_gain (CI run): 3.55 at ff_hot (extracted), 3.02 at the ss_bcs crossing: met; output common mode at the 1.08 V corners: output common mode 721 mV at ss_hot and 767 mV at ss_cold, every DAC margin positive at codes 0 and 63 (56.8 mV the least, unit at ss_hot); the pair cascode 11.6 mV short of saturation at ff_hot.
   * - L9
     - serious
     - A 2.65 GHz output pole with a 4 GHz input pole gives 2.03 GHz at tt and 1.91 GHz at ss_hot.
     - Cascodes remove the pair's Miller capacitance at the input; poles checked at ss_hot with wcs passives.
     - preamp_bw on the extracted core (CI run): 2.07 GHz worst (ss_hot and ss_cold, extracted preamp), 2.35 GHz at tt: met. At the crossing ss, 1.32 V, -40 C: 1.945 GHz, open (crossings, signoff/pending).
   * - L10
     - serious
     - The residual sum left out the dead band and booked the carry's DNL too low: 2.0 to 2.2 mV.
     - Units at sigma(I)/I under 1.2 %, step at most 1.3 mV at ss_hot, dead band in the sum.
     - Unit Monte Carlo 0.73 to 1.16 % (notes 15); trim_step on the model's LSB weight (CI run): 0.843 to 1.094 mV: met; residual_offset 0.54 mV worst of 80: met; latch_memory 0.15 mV at most: met; model_yield 99.4 to 99.8 % (stretch, printed).
   * - L11
     - moderate
     - The delay chain was budgeted 60 + 200 + 100 ps against a measured 240 ps split, before the lower common mode.
     - Split time measured first at both slow corners at the new common mode (notes 18).
     - clk_to_q on the extracted core (CI run): 322.8 ps at ss_hot and 312.0 ps at ss_cold: met. The split at 40 mV takes 224 ps at ss_cold and the output latch 128 ps after it (latch_block on commit daa302c, notes 26 and 27).
   * - L12
     - moderate
     - The CI tally began from 124 CPU-minutes while its own parts added to 148; the half-rate job was undercounted.
     - Time each bench alone, book the half-rate bench, count every configuration; cap 200 CPU-minutes.
     - CI run's wall and CPU time with each bench's share (notes 30): 26 min 12 s wall and 170.9 CPU-minutes on 8 cores, after trtol 7, reltol 3e-4 and KLU in the residual bench, a 10 ps step with KLU in startup and halfrate (notes 20) and the residual bench's edges cut (T12): met.
   * - T1
     - serious
     - clk_to_q 431.7 ps at ss_hot and 410.6 ps at ss_cold; the output latch took about 230 ps after the 300 mV split at ss_cold, through four gates after the input inverter's trip.
     - dout is the latch node, set from both ends, two gates after the trip; input inverters at minimum length (notes 27).
     - clk_to_q at every corner, extracted (CI run): 322.8 ps at ss_hot, 312.0 ps at ss_cold: met, within the 360 ps aimed at. latch_block's sr_ps at ss (commit daa302c): 128 ps at ss_cold and 113 ps at ss_hot, of which 72 and 56 ps are the falling output reaching the 0.25 V trip; the review's 100 ps is not reached (notes 27).
   * - T2
     - serious
     - latch_memory 1.70 mV at ss_cold and 0.875 mV at ss_hot; residual 1.79 mV at ss_cold.
     - Located by bisections from each stored bit at three levels: the latch pair's dead band after a full precharge, which the output latch held as its bit. A sense pair on lpb and lnb with PMOS Miller twins decides it (notes 25).
     - latch_memory and residual_offset, 16 samples at every corner (CI run): 0.15 mV and 0.54 mV at worst: met. A second draw at ss_cold that no design run used (seed 2, 8 samples): 0.125 mV and 0.54 mV at worst.
   * - T3
     - moderate
     - The split at 40 mV takes 186 ps at a 0.72 V input common mode and 149 ps at 0.85 V at ss_cold; the preamp gives 0.72 V at ss_hot.
     - Swept at both slow corners: at ss_hot the split moves 4 ps at most between 0.72 and 0.80 V, so the common mode stays at 0.72 V and the preamp is not touched (notes 28).
     - The sweep in notes 28; headroom's output common mode 721 mV at ss_hot and 767 mV at ss_cold (CI run); clk_to_q met (CI run).
   * - T4
     - minor
     - ck's rising edge lifts lp and ln about 100 mV over vdd through the precharges' overlap.
     - None: the precharges keep their 2 um (T10), so the kick is accepted.
     - latch_block waveform at ss_cold (commit daa302c, scratch copy saving the nodes): lp and ln at 1.152 V, 72 mV over vdd, as ck rises.
   * - T5
     - serious
     - The whole CI took 221.9 CPU-minutes on 8 cores, about 111 of CI's 120 minutes on 2 cores.
     - The residual bench's clock edges cut (T12); 16 samples at every corner kept.
     - CI run: 26 min 12 s wall, 170.9 CPU-minutes on 8 cores, about 90 minutes estimated on 2 cores (notes 30): met.
   * - T6
     - moderate
     - The StrongARM was drawn as a 1074 um2 column; x and ck carried 10.3 and 13.5 fF of wire.
     - Redrawn with the clock stage in two rows under the tail (834 um2); x 6.9 fF and ck 11.2 fF, over the 5 fF asked, since ck's drivers and gates alone bring about 8.9 fF (notes 29).
     - signoff/strongarm.toml (CI run): DRC 0, LVS matched, layout fault caught; its split row at 170 ps: 214.9 ps at ss_cold and 203.8 ps at ss_hot, open (signoff/pending), the cost of the 1 um reset of dn and dp (notes 26). Extracted clk_to_q met.
   * - T7
     - serious
     - A set stage gated straight from lp or ln is on at the undecided level, so both latch nodes are pulled at once.
     - The input inverters keep a threshold below the undecided level (input PMOS 1.4u; 1.6u and wider glitched dout at ff_hot); candidates measured before adoption (notes 27).
     - latch_block at every corner (commit daa302c): settled 1 at all five; dout_valid 1 at four, 0 at ss_cold, where the +/-20 uV cycles leave dout at 0.11 to 0.18 V 790 ps after the edge (notes 26, signoff/pending); residual runs all measured (CI run).
   * - T8
     - serious
     - The delay budget counted the clock twice and one dout edge only.
     - Budget on the worse dout edge, split from the pin plus the worse edge plus extraction.
     - clk_to_q, the worse edge, every corner, extracted (CI run): 322.8 ps at worst: met.
   * - T9
     - moderate
     - The residual bench's pulses leave 2 ns of precharge, so the precharge kick cannot explain its memory.
     - Bisections from each stored bit with the bench's pulses and on a continuous 1.25 GHz clock (notes 25 and 26). The continuous clock showed a carried offset of about 10 mV against the last decision at ss, from the 0.3 um reset of dn and dp, which also moved the chip's own calibration 2 to 3 mV off; that reset is now 1 um.
     - Scratch bisections (notes 26): -0.10 mV at ss_cold and -0.375 mV at ss_hot on a continuous clock; startup at ss_cold on 3 mismatch samples ends at codes 27, 27 and 32 against the residual bench's 27, 27 and 33. No committed bench measures the continuous clock yet (signoff/pending).
   * - T10
     - moderate
     - Smaller precharges would leave lp and ln unrestored at ss_hot.
     - The output precharges keep 2 um.
     - latch_block at ss_hot (commit daa302c): 269 ps of precharge, +/-1 mV resolved; halfrate and function 0 errors at every corner (CI run): met.
   * - T11
     - moderate
     - Raising the preamp's output common mode costs ff_hot gain or bandwidth margin.
     - Neither lever taken: the sweep shows no gain at ss_hot, and a longer pair of the same area is slower (notes 28).
     - preamp_gain 3.546 at ff_hot and preamp_bw 2.074 GHz at ss_hot (CI run): met.
   * - T12
     - serious
     - A coarser bisection saves about 10 %; the CI would stay near 208 CPU-minutes.
     - Phase-1 decisions without presets once the memory is under 0.2 mV; weights guessed from the bit below to 0.8 mV; the late read kept as a guard (notes 30).
     - Residual edges a sample (CI run): 111 measured and 11 to 17 preset edges, against 126 and about 65 before; no late read; tests/test_residual.py: pass.
   * - D1
     - moderate
     - Datasheet: no wait before rst_n, residual claimed over every condition, no logic clock in slicing.
     - Datasheet and README state the 1 us wait, the residual at the calibration's conditions, the divider on clk.
     - Documents only; no run.

Design review
=============

The plan was reviewed twice. The first round read the plan before any circuit existed
(findings R1 to R13), and two cases were added against the first whole circuit (S1, S2). The
second round measured the first whole circuit and read the revised plan (L1 to L12). Each row
gives the failing case, its severity, the fix or the reason for none, and the test or run that
covers it with its result.

Runs named below:

- *CI run*: ``bash .ci/run`` on a clean clone of commit 6c66196 with an empty HOME, which
  runs the project's tests and ``signoff run`` on every configuration in ``signoff/``. Its
  figures are in README.md, each marked schematic or extraction.
- *crossings*: ``make crossings`` on the working tree of 16:38 UTC (commit 629a4af, StrongARM wire
  estimates removed), schematic, figures in
  doc/design-notes.md, note 19.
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
     - tests/test_cal_ctrl.py and the logic bench (half set after done, code against the model): pass. residual_offset, 16 samples at each corner (CI run): met at tt (0.44 mV worst of 16), ff_cold (0.44), ff_hot (0.51) and ss_hot (1.19); ss_cold 1.79 mV, 6 of 16 over 1.5 mV: open.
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
     - startup starts the gates at 0 V and prints the held common mode; held_cm_start and held_cm_end (CI run): 7.7 mV worst at the start (ss_hot), 6.2 mV at the end (ss_cold): met.
   * - R5
     - serious
     - 300 ps at tt grows to 420 to 480 ps at 1.08 V and the slow process.
     - Delay budget at ss with the latch sized at the slow corners' common mode (see L3 and L11).
     - clk_to_q at every corner on the extracted core (CI run): 431.7 ps at ss_hot and 410.6 ps at ss_cold, 276.0 ps at tt: open.
   * - R6
     - moderate
     - At nominal mismatch any code from about 23 to 41 passes 10 mV PRBS, so a reversed trim bus passes.
     - startup prints the final code, which must be 31 or 32 at tt; three mismatch samples at tt.
     - startup_code and function_mismatch (CI run): code 31 at tt; 0 errors in each of the 3 samples (codes 28, 22, 32): met.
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
     - doc/design-notes.md, Timing of the whole specification: 30 min 14 s wall and 206.9 CPU-minutes on 8 cores (CI run), the residual bench 67 % of it; over the 200 CPU-minute cap: open (signoff/pending, ci_cpu_minutes).
   * - R12
     - moderate
     - The beta term of the offset budget was 8 times too small and the latch term used the tt gain.
     - Beta and latch terms at the corner gain: about 5 mV sigma.
     - untrimmed_offset sigma, 16 samples a corner (CI run): 4.62 to 5.04 mV over the corners, against the plan's 5 mV.
   * - R13
     - moderate
     - Series switches of 200 ohm and 10 fF can't both hold at 1.08 V.
     - About 500 ohm and 20 fF a side, in the source path of preamp_ac and startup; see L9 for the bandwidth.
     - preamp_ac with the real switch and a 100 ohm source (CI run): 2.10 GHz worst (ss_hot and ss_cold, extracted preamp), 2.39 GHz at tt: met.
   * - S1
     - moderate
     - The output latch's stored bit loads lp and ln unequally and shifts the StrongARM's threshold.
     - lp and ln each see one matched input inverter; a gate dummy on q twins the output inverter on qb.
     - latch_memory, 16 samples a corner: the shift of the residual threshold between the two stored bits (CI run): 0.025 to 0.075 mV at tt, ff_cold and ff_hot; 0.875 mV at ss_hot and 1.70 mV at ss_cold: open.
   * - S2
     - moderate
     - The trim DAC loads each preamp output with about 50 fF.
     - Superseded by L1: one saturated NMOS cascode a side below the output.
     - dac_load_cap and dac_load_shunt at every corner (CI run): 3.82 fF and 21.9 kohm at worst: met.
   * - L1
     - serious
     - The PMOS DAC's cascodes ran in triode in the 0.31 V above the outputs: 12.7 fF and 4.46 kohm at ff_hot, units out of saturation at ss_cold.
     - NMOS unit sinks (3u/8u) and one NMOS cascode a side below the outputs, two keep-alive units a side, the bias from the units' own diode.
     - trim_range, preamp_bw, dac_load rows at every corner, and the DAC's margins at codes 0 and 63 in the headroom bench (CI run): range 26.37 mV and bw 2.10 GHz at worst, dac_load met, DAC margins 56.8 mV at the least: met.
   * - L2
     - serious
     - Gain 2.995 at ff_hot; with the DAC below, the outputs would drop further and starve the latch at 1.08 V.
     - NMOS cascodes on the pair (gates on vdd), a PMOS source a side for the DAC's mid-code current; gain sized at ff_hot.
     - preamp_gain at every corner and the crossings; headroom prints the output common mode (CI run; notes 19): 3.55 at ff_hot (extracted), 3.02 at the ss_bcs crossing: met.
   * - L3
     - serious
     - clk to dout 449 and 477 ps at ss_cold and ss_hot; small inputs not resolved in the 400 ps clock-high phase.
     - Clock stage of one gate, a stretch gate holding the evaluation about 140 ps longer at ss with at least 250 ps of precharge, a lighter output-latch input.
     - clk_to_q on the extracted core (CI run): 431.7 ps at ss_hot and 410.6 ps at ss_cold, 276.0 ps at tt: open. latch_memory: 0.025 to 0.075 mV at tt, ff_cold and ff_hot; 0.875 mV at ss_hot and 1.70 mV at ss_cold: open. Three recorded cuts (notes 8, 12, 18): open.
   * - L4
     - serious
     - An undecided StrongARM left dout at a mid level, and the residual bench stopped in 30 of its 80 runs.
     - Output-latch inputs that switch only on a real decision; dout is the inverter of the latch pair; a holding pair strong enough to resolve a late set pulse.
     - residual measured in all 80 runs (CI run): 80 of 80; three ss_cold samples had a decision still unknown 1.5 ns after its edge and resolved by the late read 1.5 ns later (notes 24, tests/test_bisect_late.py): met. latch_block's zero-input pulses give a valid, held dout at every corner and crossing.
   * - L5
     - moderate
     - The injection dummies switched one inverter after the series switches: 28.9 mV at ff_hot.
     - Aligned controls isot and isoc from matched two-stage drivers with cross-coupled aligners; NMOS dummies 1.7u.
     - held_cm_start and held_cm_end at every corner (CI run): 7.7 mV worst at the start (ss_hot), 6.2 mV at the end (ss_cold): met; held bench at the crossings: -2.8 to -9.8 mV.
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
     - preamp_bw on the extracted core (CI run): 2.10 GHz worst (ss_hot and ss_cold, extracted preamp), 2.39 GHz at tt: met.
   * - L10
     - serious
     - The residual sum left out the dead band and booked the carry's DNL too low: 2.0 to 2.2 mV.
     - Units at sigma(I)/I under 1.2 %, step at most 1.3 mV at ss_hot, dead band in the sum.
     - Unit Monte Carlo 0.73 to 1.16 % (notes 15); trim_step on the model's LSB weight (CI run): 0.843 to 1.094 mV: met; residual_offset met at tt (0.44 mV worst of 16), ff_cold (0.44), ff_hot (0.51) and ss_hot (1.19); ss_cold 1.79 mV, 6 of 16 over 1.5 mV: open; latch_memory 0.875 mV at ss_hot and 1.70 mV at ss_cold: open; model_yield 99.4 to 99.8 % (stretch, printed; it leaves out the dead band, notes 23).
   * - L11
     - moderate
     - The delay chain was budgeted 60 + 200 + 100 ps against a measured 240 ps split, before the lower common mode.
     - Split time measured first at both slow corners at the new common mode (notes 18).
     - clk_to_q on the extracted core (CI run): 431.7 ps at ss_hot and 410.6 ps at ss_cold, 276.0 ps at tt: open. The output latch takes 210 to 250 ps at ss against its 100 ps: open.
   * - L12
     - moderate
     - The CI tally began from 124 CPU-minutes while its own parts added to 148; the half-rate job was undercounted.
     - Time each bench alone, book the half-rate bench, count every configuration; cap 200 CPU-minutes.
     - CI run's wall and CPU time with each bench's share (doc/design-notes.md, Timing of the whole specification): 30 min 14 s wall and 206.9 CPU-minutes on 8 cores, the residual bench 67 % of it, after trtol 7, reltol 3e-4 and KLU in the residual bench and a 10 ps step with KLU in startup and halfrate (notes 20); over the 200 CPU-minute cap: open (signoff/pending, ci_cpu_minutes).

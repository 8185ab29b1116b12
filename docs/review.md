# Design review table

The findings of the plan's review (R1 to R13) and the cases of its second review (S1, S2), each
with the test or run that shows it, its result and the run that made it. "CI run" means the
sign-off run of .ci/run on the commit that carries this table (figures in README.md); "block
run" means a short deck outside the sign-off tool (docs/design-notes.md says which). What belongs
to a later part says so plainly.

| # | Finding (short) | Test or run that shows it | Result | Run |
|---|---|---|---|---|
| R1 | The SAR floors: residual up to a full step plus DAC error | Rounding cell of I_u/2 in cells/trimdac.spice, steered by `half` (search: into on; done: into op); the logic sets half = 1 at the end (tests/test_cal_ctrl.py checks half = 1 after done and the code against a model); residual row at every corner | see residual_offset in README's table | CI run; tests |
| R2 | 31 steps up from mid code: step must be >= 0.80 mV at the cold corners | trim row (trim bench) at every corner | see trim_range in README's table (ss_cold is short: on signoff/pending) | CI run |
| R3 | Headroom stack: PMOS DAC raising the outputs, output common mode ~0.78 V at ss_cold | headroom bench prints out_cm_mv (codes 32, 0, 63) beside tail_margin_mv at every corner; delay and function at ss_cold | see tail_saturation in README's table | CI run |
| R4 | Two switch controls; gates must not float from power-up | cells/inshort.spice has iso (series) and short (shunt); startup bench starts gp/gn at 0 V and prints cm_start_mv/cm_end_mv (held common mode less vcm at the search's start and end) | see held_cm rows in README's table | CI run |
| R5 | Delay budget at 1.08 V and the slow process | delay row at every corner, in the first whole-circuit run (ss_hot and ss_cold included) | misses at ss_cold and ss_hot (on signoff/pending with the figures) | CI run |
| R6 | A reversed trim bus passes at nominal mismatch | startup prints code; project row startup_code (31 or 32 at tt); project row function_mismatch (3 mismatch samples at tt, no error) | see README's table | CI run |
| R7 | Flow constraints: generated clock, crossing, unconstrained endpoints | belongs to the OpenROAD flow, not built yet (signoff/pending) | not built | - |
| R8 | Second reset after done must restart calibration | rtl/cal_ctrl.sv: rst_n clears done asynchronously, reset synchroniser on the ungated clk; tests/test_cal_ctrl.py (second reset after done, reset during the search at cycles 3, 37, 66); startup bench makes a second reset after done and prints cal2_cycles and code2 | tests pass; cal2_cycles in README | tests; CI run |
| R9 | Bisection bracket and failed measures | residual bench: each bisection checks its +/-80 mV ends first (tests/test_residual.py); startup deck reads each decision with meas ... find ... at= into a value cleared first (tests/test_startup_count.py); the model's cap belongs to the model, not built yet | tests pass; model part not built | tests |
| R10 | The picker must use each bit's own weight | benches/residual/picker.py runs rtl/cal_ctrl.sv in Icarus on offset(32) + sum w_k (b_k(c) - b_k(32)) + wh h; tests/test_picker.py on a non-linear weight set (bit 4 at 1.7x, bit 2 at 0.8x: code 15 where a uniform picker gives 26) | tests pass | tests |
| R11 | CI time rested on untimed guesses | one residual sample and one startup run at tt timed first; CI wall time recorded | docs/design-notes.md, "Timing" | block run; CI run |
| R12 | Beta term and latch term of the offset budget | untrimmed_offset stretch row (sigma over 16 samples at each corner) | see README's table | CI run |
| R13 | Series switch: ~500 ohm and ~20 fF a side at ss_cold | preamp_ac has the real switch and a 100 ohm source in front; switch measured 610/800 ohm (tt/ss_cold) at 8u/2u, now 16u/4u | preamp_bw misses 2.0 GHz (on signoff/pending) | block run; CI run |
| S1 | The stored bit of the SR latch shifts the StrongARM threshold | cells/srlatch.spice buffers lp and ln with matched inverters (same state in precharge whatever dout); the residual bench measures each threshold with dout preset to 0 and to 1 and reports the worse (tests/test_residual.py checks the worse is picked either way round) | see residual_offset in README's table | CI run; tests |
| S2 | The trim DAC loads each preamp output with ~50 fF | block run: 40 fF a side with saturated per-bit switches, 68-74 fF with triode switches; now triode switches behind one 3u cascode a side; the cascode itself runs near triode at tt and ff_hot (bench report), so part of the DAC's capacitance still reaches op/on | preamp_bw misses 2.0 GHz (on signoff/pending) | block run; CI run |

# Design review table

The findings of the plan's review (R1 to R13) and the cases of its second review (S1, S2), each
with the test or run that shows it, its result and the run that made it. "Sign-off run" means
`signoff run signoff/scout_slicer.toml -j 8` on commit 1624b78 (its figures are in README.md's
table, all schematic); "tests" means `make check` (pytest, tests/); "block run" means a short
deck outside the sign-off tool (docs/design-notes.md says which). What belongs to a later part
says so plainly.

| # | Finding (short) | Test or run that shows it | Result | Run |
|---|---|---|---|---|
| R1 | The SAR floors: residual up to a full step plus DAC error | Rounding cell of I_u/2 in cells/trimdac.spice, steered by `half` (search: into on; done: into op); the logic sets half = 1 at the end (tests/test_cal_ctrl.py checks half = 1 after done and the code against a model); residual row at every corner | residual 0.61 mV worst of 16 at tt, 0.51 ff_cold, 0.71 ff_hot; not measured in 15 of 16 samples at ss_cold and ss_hot (latch dead band, R5): open | sign-off run; tests |
| R2 | 31 steps up from mid code: step must be >= 0.80 mV at the cold corners | trim row (trim bench) at every corner | range 32.46 mV at tt; 23.11 mV at ss_cold (step 0.745 mV): open | sign-off run |
| R3 | Headroom stack: PMOS DAC raising the outputs, output common mode ~0.78 V at ss_cold | headroom bench prints out_cm_mv (codes 32, 0, 63) beside tail_margin_mv at every corner; delay and function at ss_cold | tail margin >= 46.9 mV (ss_hot); output common mode 763 mV at ss_cold, 732 mV at ss_hot; function met at ss_cold; delay at ss_cold open (R5) | sign-off run |
| R4 | Two switch controls; gates must not float from power-up | cells/inshort.spice has iso (series) and short (shunt); the startup bench starts gp/gn at 0 V and prints cm_start_mv/cm_end_mv (held common mode less vcm at the search's start and end); project rows held_cm_start/held_cm_end | 5.8/5.4 mV at tt, 16.1/14.6 mV at ss_cold; 28.9/29.0 mV at ff_hot: open (design notes 4) | sign-off run |
| R5 | Delay budget at 1.08 V and the slow process | delay row at every corner, in the first whole-circuit run (ss_hot and ss_cold included) | 284 ps at tt; 449 ps at ss_cold and 477 ps at ss_hot: open (design notes 12) | sign-off run |
| R6 | A reversed trim bus passes at nominal mismatch | the startup bench prints code; project rows startup_code (31 or 32 at tt) and function_mismatch (3 mismatch samples at tt, no error) | code 31 at tt; 0 errors in each of the 3 samples | sign-off run |
| R7 | Flow constraints: generated clock, crossing, unconstrained endpoints | belongs to the OpenROAD flow, not built yet (signoff/pending: flow) | not built | - |
| R8 | A second reset after done must restart calibration | rtl/cal_ctrl.sv: rst_n clears done asynchronously, reset synchroniser on the ungated clk; tests/test_cal_ctrl.py (second reset after done; resets during the search at cycles 3, 37, 66); the startup bench resets again after done (project row second_calibration) | tests pass; second calibration in 68.1 cycles at every corner | tests; sign-off run |
| R9 | Bisection bracket; failed measures keep old values | residual bench: each bisection checks its +/-102.4 mV ends first and fails otherwise (tests/test_residual.py); the startup deck reads each decision with meas ... find ... at= into a value cleared first (tests/test_startup_count.py); the model's delay cap belongs to the model, not built yet | tests pass; model part not built | tests |
| R10 | The picker must use each bit's own weight | benches/residual/picker.py runs rtl/cal_ctrl.sv in Icarus on offset(32) + sum w_k (b_k(c) - b_k(32)) + wh h; bit 5 weighed at the carry 31 -> 32 (design notes 11); tests/test_picker.py on a non-linear weight set (code 15 where a uniform picker gives 26), tests/test_residual.py on a compressed MSB | tests pass; at tt nominal the picker chooses 31, as the chip's own search (startup bench) does | tests; block run |
| R11 | CI time rested on untimed guesses | one residual sample and one startup run at tt timed first; the whole sign-off run timed | residual sample 60-94 s, startup run 5 min 22 s, whole sign-off run 20 min 22 s on 8 cores | design notes, "Timing" |
| R12 | Beta term and latch term of the offset budget | untrimmed_offset stretch row (sigma over 16 samples at each corner) | sigma 4.57 mV at tt, 4.79 ff_cold, 6.64 ff_hot (ss corners not measured), against the plan's 4.8 / 5.3 mV | sign-off run |
| R13 | Series switch: ~500 ohm and ~20 fF a side at ss_cold | preamp_ac has the real switch and a 100 ohm source in front | 8u/2u measured 610/800 ohm (tt/ss_cold); now 16u/4u, ~30 fF a side; preamp_bw 1.83 GHz at tt: open | block run; sign-off run |
| S1 | The SR latch's stored bit shifts the StrongARM threshold | cells/srlatch.spice buffers lp and ln with matched inverters (same state in precharge whatever dout); the residual bench measures each threshold with dout preset to 0 and to 1, reports the worse (tests/test_residual.py, each preset the worse in turn) and prints the shift (project row latch_memory, <= 0.2 mV, 16 samples at each of the residual row's five corners) | shift 0.025 mV worst of 16 at tt, 0.05 at ff_cold, 0.10 at ff_hot: fixed there; 2.18 mV at ss_cold and 0.95 mV at ss_hot in the one sample measured at each: open at the slow corners, where an undecided evaluation (the dead band of R5) leaves the SR latch holding its last bit; latch_memory on signoff/pending | sign-off run (tt); the residual bench in the CI run of commit 89778a4 (other corners); tests |
| S2 | The trim DAC loads each preamp output with ~50 fF | benches/dac_load.sp: the DAC's admittance at op and on at 2 GHz, in slicing at code 32, every corner (project rows dac_load_cap <= 5 fF, the plan's budget, and dac_load_shunt >= 18 kohm); tests/test_dac_load.py checks its arithmetic on known R and C; block runs of the cascode gate and sizes (design notes 13) | the case's mechanism does not reach op/on: the common-gate cascode a side (design notes 2) holds the DAC to 5.25-12.67 fF; but the cascodes run near triode in the 0.31 V left above the outputs, so the DAC shows a shunt of 4.46 kohm (ff_hot) to 17.06 kohm (ss_cold), which takes most of the preamp's missing bandwidth (ideal DAC: 2.18-3.11 GHz). Open: dac_load_cap, dac_load_shunt and preamp_bw on signoff/pending, after three recorded attempts | signoff sim of dac_load at each corner; block runs; tests |

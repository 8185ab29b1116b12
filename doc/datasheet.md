# scout-slicer datasheet

scout-slicer is a self-calibrating data slicer hard macro for one phase of the half-rate receiver
of a 2.5 Gb/s optical-link chip, in IHP SG13G2 with sg13_lv devices at 1.2 V. A bias mirror, input
shorting switches, a resistively loaded NMOS preamplifier, a 6-bit offset-binary current trim DAC,
a StrongARM latch and an SR output latch make up the analog core. At start-up the calibration
logic (cal_ctrl) shorts the inputs and searches for the trim code that nulls the input offset.
It then releases the inputs and stops the state machine's clock, and the macro slices.

The preamplifier and the StrongARM latch are drawn from the kit's device cells, and every
transistor figure below comes from a simulation of their extracted layout with the other blocks
as schematics.

dout is the output latch's own node, set two gates after the StrongARM's falling output crosses
the latch's input threshold. When an evaluation ends undecided, a sense pair in the output
latch turns the split that the StrongARM leaves into a bit, so the stored bit does not hold the
threshold and dout settles to a rail. Within a few microvolts of the threshold at ss_cold that
can take most of a cycle, which the synchroniser downstream must allow for.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | core supply and ground |
| inp, inn | input | differential data from the equalizer, common mode 0.8 V |
| clk | input | 1.25 GHz CMOS clock; the latch evaluates while clk is high |
| ibias | input | 20 uA reference current, sunk by the macro |
| rst_n | input | asynchronous reset, active low; each rising edge starts a calibration; hold low for at least 1 us after vdd and the 20 uA reference are up (step 1 of the calibration sequence) |
| dout | output | sliced bit, valid after the rising clk edge and held through the precharge |
| cal_done | output | high once the code is chosen, the inputs released and the state machine's clock stopped |
| trim[5:0] | output | the chosen trim code, for read-back in test |

Inside the macro, cal_ctrl drives the analog core (cells/slicer_analog.spice) through five
controls: short (shunt switch across the preamplifier inputs), iso (series switches open), half
(the rounding cell of the DAC), trim[5:0] and the sampled dout.

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| input common mode | 0.8 V |
| input source | 50 ohm a side (100 ohm in the gain and bandwidth testbench) |
| clock | 1.25 GHz, 400 ps high, 30 ps edges through 50 ohm |
| reference | 20 uA into ibias |
| dout load | 10 fF (synchroniser and deserialiser with their wire) |

The five sign-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 105 C),
ff_cold (1.32 V, -40 C) and ff_hot (1.32 V, 105 C). Slow corners use the kit's worst-case resistors
and capacitors, fast corners its best case.

## Modes

| Mode | When | short | iso | half | trim | Logic clock |
|---|---|---|---|---|---|---|
| reset | rst_n low | 1 | 0 | 0 | 100000 | stopped, divider held |
| search | from the first divided cycle after rst_n rises | 1 | 1 | 0 | bit under test | 625 MHz |
| slicing | after cal_done rises | 0 | 0 | 1 | chosen code | state machine's gated off; divider at 625 MHz |

In reset the series switches stay closed and the shunt switch joins the preamplifier inputs, so
the inputs follow the common mode of the equalizer. During the search the series switches open,
which keeps upstream data away from the joined inputs while they hold that common mode. In
slicing mode the clock gate stops the state machine's clock. The divider and the reset
synchroniser stay on clk, and their power is not in slicing_power.

## Calibration sequence

The logic runs on clk divided by two (625 MHz, a 1.6 ns cycle). rst_n is synchronised on the
undivided clock, then the sequence is:

1. Hold rst_n low for at least 1 us after vdd and the 20 uA reference are up. The reference
   charges about 18 pF at the ibias pin (Pin loads), and a calibration that starts before it
   settles picks a wrong code. After rst_n rises, one divided cycle opens the series switches
   (iso = 1). The reset code 100000 already has bit 5 set.
2. For each bit from 5 down to 0, the bit is set and the logic waits 4 cycles for the DAC and
   preamplifier to settle and for the two-flop synchroniser on dout to fill. It then takes 7
   decisions. When 4 or more of them say that the trimmed offset is above zero, the bit is
   cleared, otherwise kept. This is 11 cycles a bit and 66 for the six bits.
3. On the edge that decides bit 0, half flips to its final position, which adds half a step, the
   shunt switch opens, the series switches close and cal_done rises; the clock gate then closes.

The search ends at the largest code whose trimmed offset is at most zero, and the rounding cell
then centres the residual within a step. cal_done rises 68 divided cycles (108.8 ns) after rst_n
rises. A new reset at any time, also during the search or after cal_done, restarts the sequence.

The code is held until the next reset. The offset and the trim step move with temperature and
supply, and a held code can then leave more than 1.5 mV, so a rising edge of rst_n recalibrates
after such a change.

## Pin loads

These figures come from the testbenches benches/pin_loads.sp and benches/pin_clk.sp, run by
`signoff sim signoff/scout_slicer.toml pin_loads pin_clk` at the five corners on commit 5673abf
with the extracted preamplifier and StrongARM latch. No row holds them, so CI does not run them. The macro was in slicing mode at code 32.
The clk load is the charge drawn through the clock's 50 ohm source on a rising edge at 1.25 GHz,
divided by vdd, with 10 mV of alternating data at the inputs. The inp load is the admittance at
the pin, driven directly at 0.8 V with inn held at 0.8 V (inn is its mirror image). The ibias
figures are the pin voltage with 20 uA sunk and its small-signal resistance at 1 kHz.

| Pin | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| clk | charge / vdd on a rising edge (fF) | 27.1 | 26.3 | 26.2 | 28.2 | 28.0 |
| inp, inn | capacitance at 1.25 GHz, slicing (fF) | 92.5 | 91.1 | 90.8 | 96.2 | 95.2 |
| inp, inn | shunt resistance at 1.25 GHz, slicing (kohm) | 7.7 | 6.2 | 6.6 | 9.2 | 9.7 |
| inp, inn | capacitance at 2 GHz, slicing (fF) | 87.6 | 83.8 | 84.2 | 92.7 | 92.0 |
| inp, inn | capacitance at 1.25 GHz, search (fF) | 11.0 | 11.4 | 11.5 | 10.7 | 10.8 |
| ibias | pin voltage at 20 uA (mV) | 345 | 396 | 358 | 328 | 290 |
| ibias | resistance at 1 kHz (kohm) | 4.3 | 3.5 | 5.5 | 3.4 | 5.4 |
| ibias | pole of the pin's impedance (MHz) | 2.1 | 2.4 | 1.7 | 2.5 | 1.7 |

The inp load with clk high differs from the one with clk low by less than 0.1 fF. Taken as a
single pole, the ibias figures give about 18 pF at the pin. The pin sits lowest at ff_hot, so the
reference source must stay in compliance down to 0.29 V.

## Figures

Every row of the specification and every row of the project's own is listed with its limit and
its value at each corner where it is judged. Rows with mismatch samples show the worst sample at
each corner, or the sigma over the samples. Source says what was simulated: extraction (the
drawn core extracted, the rest schematic), schematic, or model. Model rows come from the
model bench: its parameters are taken from block simulations of the extracted core at the same
corner, the logic bench runs cal_ctrl around the model, and the flow rows are OpenROAD's timing
of the routed and extracted logic. Status is the sign-off verdict of the row. Unmet rows are
listed in signoff/pending with their reasons. input_noise is an estimate from a .noise analysis
about the operating point with clk low, since ngspice has no periodic noise analysis and its
devices are silent in a transient. It leaves out the latch's own noise at its decision.
The model carries no memory of the output latch's stored bit, which the transistors' residual
runs put at 0.15 mV at most (latch_memory).

<!-- BEGIN FIGURE TABLE: generated by doc/figure_table.py from a sign-off run; edit the generator, not the table -->
Figures from the CI run of commit 5673abf (sign-off verdict PASS).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| residual_offset, worst of 16 samples | at most 1.5 | 0.4625 | 0.4625 | 0.5375 | 0.5125 | 0.5125 | mV | extraction | met |
| untrimmed_offset, sigma of 16 samples | reported (stretch) | 3.404 | 3.602 | 3.546 | 3.36 | 3.37 | mV | extraction | reported (stretch) |
| trim_range | at least 24 | 29.83 | 30 | 34.29 | 26.37 | 29.82 | mV | extraction | met |
| function_tt | at most 0 | 0 |  |  |  |  |  | extraction | met |
| function | at most 0 | 0 | 0 | 0 | 0 | 0 |  | extraction | met |
| cal_done_tt | at most 128 | 67.99 |  |  |  |  | cycles | extraction | met |
| cal_done | at most 128 | 67.99 | 67.99 | 67.99 | 67.99 | 67.99 | cycles | extraction | met |
| clk_to_q | at most 400 | 196.8 | 312 | 322.8 | 131.1 | 147.5 | ps | extraction | met |
| preamp_gain | at least 3 | 3.876 | 4.066 | 3.627 | 3.969 | 3.546 | V/V | extraction | met |
| preamp_bw | at least 2 | 2.351 | 2.075 | 2.074 | 2.712 | 2.681 | GHz | extraction | met |
| tail_saturation | at least 0 | 82.31 | 39.86 | 33.68 | 126.3 | 132.9 | mV | extraction | met |
| slicing_power | at most 2.4 | 1.496 |  |  |  |  | mW | extraction | met |
| model_delay | at most 10 | 2.606 | 2.5 | 3.042 | 1.754 | 1.544 | % | model | met |
| logic_bench | at most 0 | 0 |  |  |  |  |  | model | met |
| logic_reset | at most 0 | 0 |  |  |  |  |  | model | met |
| flow_routed | at most 0 | 0 |  |  |  |  |  | extraction | met |
| flow_setup | at least 0 | 0.0463 |  |  |  |  | ns | extraction | met |
| flow_hold | at least 0 | 0.1194 |  |  |  |  | ns | extraction | met |
| input_noise | at most 0.8 (stretch) | 0.3757 | 0.3377 | 0.4361 | 0.3228 | 0.4125 | mV rms | extraction | met (stretch) |
| model_yield | at least 99 (stretch) | 99.6 | 99.4 | 99.8 | 99.6 | 99.8 | % | model | met (stretch) |
| startup_code | 31 to 32 | 31 |  |  |  |  |  | extraction | met |
| function_mismatch, worst of 3 samples | at most 0 | 0 |  |  |  |  |  | extraction | met |
| held_cm_start | at most 20 | 6.353 | 7.076 | 7.511 | 4.734 | 2.842 | mV | extraction | met |
| held_cm_end | at most 20 | 6.035 | 6.086 | 5.229 | 4.212 | 1.348 | mV | extraction | met |
| second_calibration | at most 128 | 68.13 | 68.13 | 68.13 | 68.13 | 68.12 | cycles | extraction | met |
| latch_memory, worst of 16 samples | at most 0.2 | 0.05 | 0.15 | 0.05 | 0.05 | 0.025 | mV | extraction | met |
| dac_load_cap | at most 5 | 3.205 | 2.995 | 3.029 | 3.819 | 3.393 | fF | extraction | met |
| dac_load_shunt | at least 18 | 25.5 | 32.76 | 24.7 | 23.99 | 21.86 | kohm | extraction | met |
| halfrate | at most 0 | 0 | 0 | 0 | 0 | 0 |  | extraction | met |
| trim_step | 0.8 to 1.3 | 0.9533 | 0.9552 | 1.094 | 0.8434 | 0.9551 | mV | model | met |

Extraction means that preamp and strongarm were simulated from their extracted layout and the other blocks from their schematics.
Sigma is the sample standard deviation (n - 1) over the samples that gave a value.
<!-- END FIGURE TABLE -->

## Curves

The plots are generated by doc/plots.py from a sign-off run's folder (`make plots`); those below
come from the CI run of commit 5673abf.

![Clock-to-output delay against overdrive](delay_overdrive.png)

Clock-to-output delay against the differential input, the worse of the two dout edges, on the
extracted core (dots, from the model bench's transient at each corner), with the model's fit of
t0 + tau ln(vref / v) (lines). The fit never sees 10 mV, so the model's delay there is a
prediction; it agrees with the transistors within 3.1 % at every corner (model_delay).

![Preamplifier gain against frequency](preamp_response.png)

Preamplifier differential gain against frequency, loaded by the StrongARM latch and the trim DAC
at code 32, in both clock phases, from the response points of benches/preamp_ac.sp.

![Offset against trim code](offset_code.png)

Input-referred offset against trim code for the first three mismatch samples at each corner,
computed from each sample's bisected offset at code 32 and its bit weights as
Vos(c) = Vos(32) + sum over k of w_k (b_k(c) - b_k(32)). The dot marks the code that the
calibration logic picked. From the residual runs.

![Residual offset over samples and corners](residual.png)

Residual offset after calibration for every mismatch sample at every corner, the worse of the two
stored bits of the output latch. From the residual runs.

![Drawn preamplifier](preamp_layout.png)

![Drawn StrongARM latch](strongarm_layout.png)

The drawn core, made by layout/picture.py (make layout-png) from the GDS that `make gds` builds.

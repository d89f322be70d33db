# Sugel

Sugel is an integer-N clock synthesizer for the PHY of a wide stacked-memory interface, on IHP
SG13G2. It multiplies a 200 MHz reference by 31 or 32 to 6.2 or 6.4 GHz with an LC oscillator and
drives a 100 fF clock-tree load on each side of a CML output. It is rated for 1.2 V ±5 % and −40
to 125 °C. Its loop filter has two paths: a proportional pump into a small resistor and an integral
pump into a capacitor, each with a 5-bit current trim, so that calibration can hold the bandwidth
at 4 MHz as the oscillator gain moves with bank code and corner.

```
REFIN -> refbuf -REF-> pfd -UP/DN-> pumps -VP-> RP to VREF, CP  --+
           |  /2         ^                 -VI-> CI               |
         CLK2            | FDIV                                   v
                  divider /31 /32  <- div_buf <-  vco (coil, core, bank B[4:0], varactor VI/VP)
                  (3 CML 2/3, lvl, 2/3 CMOS x2)                   |
                                                                  +-> cml_buf -> CKP, CKN (100 fF)
bias_bm -> IREF_VCO (core tail), IREF_CML (CML tails); the pumps hold their own IREF_CP core
```

## Blocks

| leaf | function |
|---|---|
| `refbuf` | reference buffer (kit inverters) with REF loaded as FDIV is, and CLK2 = REF/2 for the logic (kit flip-flop) |
| `pfd` | tristate PFD with transistor-level flip-flops, direct reset, a reset gate of two NAND halves and an rppd reset delay, one driver for UP and DN with dummy gates on DN and DNB that match the pumps' load on UP and UPB; PFD_EN low holds both flip-flops reset |
| `pumps` (drawn) | IREF_CP from a beta multiplier of their own on rsil with start-up (flat Ip·RP over temperature), proportional and integral current-steering pumps with replica loops and dummy nodes, 5-bit trims Ip = (16 + PTRIM)·22 µA and Ii = (16 + ITRIM)·2 µA, Iu/4 calibration legs; the DACs feed the steering switches directly, the integral pump's switches have inverters of their own, and both currents go to the dummies while PFD_EN holds UP and DN low |
| `lpf` | RP 10 kΩ to VREF, CP 0.7 pF, CI 11.9 pF, the VREF ladder (0.6 VDD), a second ladder for the taps VI_LO, VI_MID and VI_HI with rsil in its lower half, so the taps rise with temperature (0.263, 0.505 and 0.746 VDD at −40 °C), the VI select switch |
| `bias_bm` | beta multiplier on rppd with start-up for IREF_VCO, and IREF_CML from that core and a second one on rsil, so the CML currents fall less at cold |
| `vco_core`, `vco_bank`, `varactor`, `coil_pi` | cross-coupled NMOS core with a filtered tail gate, 5-bit cap_cmim bank, MOS varactor with integral (VI) and proportional (VP) sections, and the coil's π model (1.0 nH, Q = 10) |
| `vco_amp` | amplitude loop: a peak detector AC-coupled to TP and TN against a replica at a tap difference of an rppd ladder (0.15 VDD), an integrator and a limiter that sets the core's tail between 0.8 mA and about 15 mA; while IREF_VCO is off, and for about 80 ns after, the integrator is held where the tail starts at 2.4 to 3.7 mA |
| `div_buf`, `cml_buf` | CML buffers from the tank to the divider (0.5 V clock) and to the 100 fF outputs |
| `div23_cml`, `lvl_cml2cmos`, `div23_cmos` | Vaucher 2/3 cells (three CML, two of kit gates) with range extension for 31 and 32, and the level shifter between them |

The parents `vco`, `divider` and `sugel_pll` in `top/` connect them. The divider retimes NSEL with
FDIV, so a channel change takes effect at a division boundary. FDIV leaves the divider through the
same two kit inverters as REF leaves `refbuf`. FDIV also carries the divider's wire and the logic's
input, and `refbuf` loads REF with a kit inverter and 4 fF to match, so both PFD inputs see the
same edge (design failures, "FDIV's slower edge at the top level").

## Control logic

`sugel_ctrl` (SystemVerilog in `rtl/`, one module a file, on CLK2 = 100 MHz) brings the synthesizer
up from reset, finds each channel's bank code by a binary search with a neighbour and a reach
check, calibrates both pump gains of each channel from FDIV counts with the PFD held and the pumps
on, closes the loop and qualifies lock over 16 windows of 1024 reference cycles. Its ports,
registers and sequence are in `doc/registers.rst`. The cocotb testbench in `tb/` closes the loops
around the sampled model, with the oscillator, pump and filter figures of each corner taken from
block runs (`tests/cases/plant_*.json`, written by `make cases`). A case tabulates every bank code
at the three VI taps, halfway from VI_LO to VI_MID and where CALI_UP takes VI from VI_MID, and
takes KP over the VP that the calibration legs set, since the logic's counts read the oscillator
there. It names the last commit of `cells/` that it was made from and holds the model bench's own
tank runs at its corner, and `tests/test_cases.py` compares the calibration that the logic counts
on the case with the model bench's.

The `flow` bench (`flow/run.py`) takes `sugel_ctrl` through the kit's stock OpenROAD flow in
`$FLOW_HOME` (ihp-sg13g2, CLK2 at 10 ns and FDIV at 5 ns as asynchronous clock groups, repaired at
the kit's slow and fast Liberty corners, fixed seed) and then times the routed block in OpenSTA
one corner at a time with the flow's parasitics and a 5 % derate. It prints the worst setup and
hold slack over both corners, the detailed router's violations, and the block's cells and area
for the datasheet. The flow's LVS target fails as installed and is not called. The clock trees
are built of `sg13g2_buf_2` alone, since the fanout limit of 8 leaves a larger buffer nothing to
drive but its own input load.

The logic's power in lock comes from its own activity. The flow bench writes the routed netlist
and its typical delays as SDF, runs it in Icarus (`tb/lock_activity.sv`) from reset with both
presets valid, so the loop closes without calibration, and records a VCD of the 1024 CLK2 cycles
after LOCK rises, with CLK2 at 100 MHz, FDIV at 200 MHz and the register port idle. OpenSTA
reads that activity on every pin of the routed block at the kit's typical Liberty corner. The
bench prints both clocks' rates over the window and the power by group (`lock_power_mw`). Icarus
reads no escaped names in an SDF, so the netlist and the power run both give the cells and nets
that have one a numbered plain name (`flow/routed.tcl`).

## Loop model

`sugel/model.py` holds the sampled loop: the core open loop k(z−α)/(z−1)², the extended form with
the ripple pole exp(−T/(RP·CP)) and the PFD and divider delay, and a cycle-by-cycle nonlinear form
with pump and node clipping, cycle slips and the logic's integer rules. The `model` bench measures
the blocks at the corner, counts the calibration exactly as the logic does, and gives bandwidth,
phase margin and relock from the model. CP, the decay of VP and each pump's charge at zero width
come from a short run of the PFD, pumps and filter with a train of pump pulses at the corner,
because the pumps' source nodes join VP during a pulse. KP is the slope between the calibration
legs' VP levels at the lock code, which is where the logic measures it. The cycle-by-cycle form
adds the zero-width charges at every pair of edges, so the model bench also predicts the static
phase error (`spe_predicted_ps`). P_TARGET (7319) is the mean of the model bench's fits for a
4.0 MHz bandwidth over every corner and channel.

The oscillator's amplitude loop settles over tens of nanoseconds, far longer than a tank run. The
model and c2 benches settle it once at each VI level of the code that the bank search runs first,
and every tank run starts from that level's preset with a kick sized to the settled amplitude.
The held tail that suits VI_MID leaves the tank at VI_LO far below its amplitude, and a VI step
inside a run keeps the tail of the level before, so each VI level runs as a start of its own. The
first level takes `amp.settle` in full, with its long run of the loop. The others take its gain
and the step of ctrl over that long run in place of their own. In the model bench at slow
(N = 32, schematic, cells of eabf95d) that took 11 to 35 s a level against 100 to 150 s for a full
settle, and put ctrl 0.7 and 3.4 mV from where a full `amp.settle` at the same code put it at
VI_LO and VI_HI. The loop bench settles once more at the lock code and VI for its tank runs and
the whole-loop deck, and prints how far the loop's integrator moved over that run
(`amp_ctrl_drift_mv`).

## Jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
`noise` bench estimates the jitter from simulated sensitivities and device noise. At the
calibrated lock point it takes the oscillator's impulse sensitivity from 20 charge kicks in one
transient at 200 steps a cycle, the tank's device noise from `.noise` at 16 frozen points of the
cycle, the pumps' and the filter's noise from `.noise` at the lock voltages, and the reference
buffer's, PFD's and divider output stage's edge jitter from their output noise at the threshold
over the edge's slope. Each source is shaped by its own transfer in the sampled loop and
integrated from 10 kHz to 100 MHz. The reference source's own noise is not included.

## Results

The figures below come from one sign-off run of `make signoff` by `.ci/run` on a clean clone of
commit 02a2f5d, with nothing else running on a machine with 8 cores. `signoff/pumps.toml` gave
SIGNOFF OPEN, with only its two listed wiring rows open, and `signoff/sugel.toml` gave SIGNOFF
OPEN, with only its listed rows open. All four planted faults were caught (three in
`signoff/sugel.toml`, the layout fault in `signoff/pumps.toml`). The whole of CI took 3528 s of
wall time. The figures are ngspice simulations with the kit's models, except the logic's, which
come from its routed netlist. The pumps come from their extracted layout (capacitance
only) in every bench that holds them, every other block from its schematic, and a row marked
model comes from the sampled model with its parameters from such block runs at that corner. The
two channels are N = 31 (6.2 GHz) and N = 32 (6.4 GHz), given as N = 31 / 32. The datasheet,
`doc/datasheet.rst`, holds every row with its limit, source and run, and the area, power and
device stress. The synthesizer's power is the goal `synthesizer_power_mw` of that run, the
loop's 29.68 mW at N = 31 and the logic's 4.38 mW.

| row | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| lock on transistors, ten reference cycles after a 150 ps step | 10 of 10 cycles | 10 / 10 | 10 / 10 | 10 / 10 | `loop` |
| settling run, 2 µs from a 1 ns error with a fitted oscillator and divider: largest deviation from the mean over the last 0.5 µs | 0 to 5 ps | 0.36 / 0.80 ps | 1.11 / 2.03 ps | 0.90 / 0.53 ps | `loop` |
| supply power of the whole loop in lock | at most 36 mW | 29.7 / 29.5 mW | | | `loop` |
| power of the routed logic in lock, typical Liberty corner (own row) | at most 36 mW | 4.38 mW | | | `flow` |
| synthesizer power in lock, the loop's worse channel and the logic (own goal) | at most 36 mW | 34.06 mW | | | `loop`, `flow` |
| model against transistors on the 150 ps step | at most 20 % (own row 10 %) | 0.87 / 0.88 % | 1.79 / 1.85 % | 2.52 / 1.71 % | `loop` |
| closed-loop bandwidth after trim (model) | 3.2 to 4.8 MHz | 4.12 / 4.26 | 4.19 / 4.26 | 3.69 / 3.68 | `model` |
| phase margin after trim (model) | at least 55° | 65.6 / 66.3° | 67.3 / 67.1° | 71.0 / 71.0° | `model` |
| integrated jitter, 10 kHz to 100 MHz (estimate from device noise, model) | at most 1.5 ps | | 0.378 / 0.405 ps | | `noise` |
| relock after a 200 MHz channel change, to 10 ppm (model) | at most 5 µs | 0.93 / 1.04 µs | 0.62 / 0.68 µs | 0.09 / 0.08 µs | `model` |
| reference spur in lock, KP and KI from oscillator runs at the corner | at most −40 dBc | −74.7 / −76.0 dBc | −76.3 / −75.6 dBc | −64.5 / −65.1 dBc | `spur` |
| static phase error, 16 mismatch samples, mean ± 3σ | −30 to 30 ps | | −27.7 / +20.3 ps | | `spe` |
| overlap of adjacent bank codes | at least 30 % of a step | 222 % | 162 % | 249 % | `vco` |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | `logic` |
| logic setup and hold slack at the kit's slow and fast corners, 5 % derate (routed) | at least 0 ns | 0.867, 0.109 ns | | | `flow` |
| logic router violations | 0 | 0 | | | `flow` |
| PFD reset overlap (own row, R1, L7) | 120 to 250 ps | 173.4 ps | 222.8 ps | 133.0 ps | `pfd` |
| input error for equal UP and DN widths (own row, S2) | −2 to 2 ps | 0.77 ps | 0.88 ps | 0.66 ps | `pfd` |
| UP and DN while PFD_EN holds the PFD (own row, L2) | within 120 mV | 0.004 mV | 0.004 mV | 0.005 mV | `pfd` |
| Ip·RP drift over −40 to 125 °C with the trim held (own row, C2) | at most 5 % | 2.58 % | 1.95 % | 3.46 % | `bias` |
| calibration step's slope against the slope at VREF (own row, R2, L10) | −3 to 3 % | −0.82 % | −0.53 % | −1.17 % | `vco` |
| lead-in frequency against the tank run (own row, L1) | within 200 ppm | 45 / 90 ppm | 29 / 51 ppm | −32 / 92 ppm | `loop` |
| integral reach left at the opposite extreme (own row, C1, L3) | at least 0.2 step | 1.09 | 1.06 | 1.45 | `vco` |
| bandwidth with trims from the other temperature end (own row, C2, model) | 3.2 to 4.8 MHz | 4.70 | **5.02** | **2.94** | `c2` |
| charge per pump pulse against the static current times the width (own row, L9) | at most 5 % | **22.1 %** | **24.0 %** | **20.9 %** | `charge` |
| integral pump's charge at zero width, worst VI tap (own row, S2) | −0.25 to 0.25 fC | **+0.48 fC** | **+0.27 fC** | **+0.58 fC** | `charge` |
| VP step per cycle against the model (own row, R8, S4) | within 5 % | −0.7 / +0.1 % | −3.2 / −2.4 % | +2.8 / −1.6 % | `loop` |
| VI step per cycle against the model (own row, R8, S4) | within 5 % | +2.7 / +1.8 % | +4.4 / +4.9 % | +4.1 / +3.8 % | `loop` |
| divider periods with a wrong count, driven 3 % beyond the oscillator's range (own row, L5) | 0 | 0 | 0 | 0 | `divider` |
| divider at slow process and −40 °C, periods with a wrong count (own row, S6) | 0 | | 0 | | `divider` |
| largest terminal voltage of the oscillator's devices from the enable through the settled state (own row, S6, S9) | at most 1.6 V | 1.521 V | 1.443 V | 1.595 V | `vco` |
| tank amplitude over −40 to 125 °C, codes 0 and 31 (own row, S10) | within 10 % | 3.21 % | 3.50 % | 3.39 % | `vco` |

The drawn pumps' own row is in the pump layout section below. Missed figures are in bold and
stand in `signoff/pending` with their reasons. The static phase error is −3.7 ps in the mean
with a sigma of 8.0 ps over the 16 samples (the plan's budget is 5.5 ps, listed), and the model
bench predicts −1.7 / −0.7 ps at slow from the pumps' zero-width charges. On nominal devices the
spe bench's calibration gives bank codes 14 and 10, PTRIM 15 and 14 and ITRIM 23 and 21 at slow
(N = 31 / 32). The jitter is dominated by the amplitude loop's own noise (55 / 58 % of the
variance), then the proportional (13 / 12 %) and integral (8 / 7 %) pumps.

The loop bench calibrates the bank code and both trims as the logic does, through the model
bench's block runs, presets VI from two tank runs at the loop's own time step, and runs the whole
transistor deck (every leaf block, the output buffer into 100 fF a side, the reference from a PWL
source through 100 Ω with 100 ps edges) through an 8 ns lead-in. It then places the reference
150 ps ahead of the divider and runs ten cycles. A cycle counts when it holds exactly one FDIV
edge, N oscillator cycles between FDIV edges, and a VI step of the sign that reduces the phase
error. Each block's supply runs through a probe of its own in the bench's copy of the parent, so
the bench prints the power of every block.

The `spe` and `spur` benches calibrate at their corner in the same way. Both channels come from
one tank, and the oscillator runs of the chosen codes hold only VI_MID, the calibration legs' VP,
the CALI_UP step and VI_HI. The benches print the bank code, both trims, the count differences,
the lock VI and the integral current that their in-lock runs use. The kit draws mismatch device by
device in the order of a deck, so a calibration deck of a mismatch sample would hold other
devices than the in-lock deck. The calibration therefore runs on nominal devices at the corner,
and each sample's in-lock run holds its own mismatch at those codes (design failures,
"Calibration on the sample's own decks").

After the ten cycles the loop bench runs the settling run for `lock_hold` (`sugel/settle.py`) in
the same command. It places the transistor PFD, pumps and filter around one behavioural block
that integrates the oscillator's phase from VI and VP, fitted to the loop bench's own block runs
at the corner, and emits FDIV with no carrier. It starts from the calibrated codes with a 1 ns
phase error, runs 2 µs with the trapezoidal rule, and reads the largest deviation of the phase
error from its mean over the last 0.5 µs.

In the sign-off run of 02a2f5d a loop point took 15.5 to 17.7 CPU-minutes with its settling run
(3.3 to 3.9 of them), a vco corner 24.6 to 27.5 (the nine-point tuning table, the amplitude
loop's settles at three temperatures and two 500 ns starts from the enable), a noise point 8.4
to 8.5, a model point 4.9 to 5.8, a c2 corner 7.2 to 8.2, a spur point 4.2 to 4.5, a divider
corner 1.7 to 4.1, a charge corner 0.8 to 0.9, the spe bench 7.9 for its 16 samples (one
calibration, shared), the logic bench 1.3 and the flow 8.3 with its gate-level lock run. The
command benches of `signoff/sugel.toml` took 305 CPU-minutes against the budget of 150, which
stands in `signoff/pending`. The sign-off run of 5d2db61, whose benches differ only in the flow's,
took 252 on the same kind of machine, so the same benches read 15 to 35 % higher here. About 100
of them are the amplitude loop's settles and starts, which every bench that runs the oscillator
now makes.

The plots are made by `make plots` (`doc/plots.py`) from the sign-off run of 5d2db61: the tuning
curves from the `vco` bench at typical, slow and fast (nine VI points a code), the lock transient
from the `loop` bench at typical with N = 32, with the extracted pumps, and the phase noise by
source from the `noise` bench at slow with N = 32.

![lock transient](doc/lock_transient.png)

![tuning curves](doc/tuning_curves.png)

![phase noise by source](doc/phase_noise.png)

## Pump layout

The pumps and their reference core are the one drawn block. `layout/pumps.py` places the kit's
PCells (sg13_lv_nmos, sg13_lv_pmos, rsil, rppd, cap_cmim) by function, with finger widths,
lengths and counts from a table at its top that follows `cells/pumps.spice`. The integral pump
stands in a column on the left and the proportional pump on the right, each with its DAC rows,
steering pairs, switches, dummy buffer and replica amplifier, and the reference core and the
control inverters with the calibration legs stand above them. Between them a channel of Metal3
lines carries the supplies, VI, VP, UP, UPB, DN, DNB, the bias and trim lines, and the nets local
to each column. Each band is a row of one device type in a ptap or ntap ring, with drains and
sources on Metal2 tracks on one side and gates on the other. Each DAC fills two rows whose
halves stand in common-centroid order, with replica units at both ends of the integral rows and
diode units in the middle of the integral NMOS rows. The steering pair, its main switch in two
halves around its dummy-side twin, each in a diffusion of its own so that the two gates meet
only at the breaks, and, in the integral pump, the inverters that drive its gates stand at the
channel end of the first row. The steering source node runs on a Metal3 track straight over its rows, and a
Metal3 jumper joins the two rows, so that no other net runs beside it. The eight capacitors lie
over the outer parts of the columns, and the rsil of the reference core is 16 straight
segments in series. `layout/picture.py` renders the picture below from the GDS.

Magic extracts every gate finger as a device of its own (1,370 in place of 171), so the loop
benches and the `pumpq` bench simulate that netlist with the fingers of each device merged by
`layout/fingers.py` (summed widths, junction areas and perimeters, every wiring capacitor kept).
The `pumpq` bench merges the netlist that signoff extracts in its own run folder, and takes
0.26 to 0.38 CPU-minutes a corner in place of 3 to 3.9 on Magic's netlist. It also prints the
wiring on the four steering source nodes, the sum of every extracted capacitor on each.

| figure (extracted layout, the sign-off run of 0de8669) | value |
|---|---|
| area | 84,922 µm² |
| wiring capacitance | 5,343 fF |
| DRC errors, LVS | 0, match |
| integral pump offset at zero phase error, worst of the VI taps and both channels' trims (`pump_offset`, −30 to 30 ps) | −3.5, −9.9 and −9.7 ps at typical, slow and fast |
| wiring on the integral source nodes, src_ip and src_in (`source_node_wiring`, at most 10 fF) | 19.17 and 16.9 fF, pending |
| wiring on the proportional source nodes, src_pn and src_pp (`source_node_wiring_proportional`, at most 20 fF) | 33.47 and 26.2 fF, pending |
| layout fault (a via left out of the proportional PMOS DAC) | caught by LVS |

![pump layout](doc/pumps_layout.png)

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the design machines; the
project needs it and does not replace it. Two configurations are signed off. `signoff/pumps.toml`
(kind analog) holds the drawn pumps alone: DRC with the kit's KLayout deck, LVS of Magic's
extraction against `cells/pumps.spice`, the capacitance-only extracted netlist, the `pumpq`
bench at every corner on that netlist and the layout fault. `signoff/sugel.toml` runs every
bench of the loop at the typical, slow and fast corners, with the pumps from their extracted
layout, and compares each figure with the locked limits in `signoff/sugel.limits.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending`.

## Set-up and use

The machine needs ngspice 45, Icarus Verilog, Magic and KLayout, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff` and
Python 3.11; cocotb comes from `requirements.txt`.
Each of these two commands does its own set-up (a virtual environment in `build/venv` with the
packages of `requirements.txt`) on a fresh machine:

| command | what it does |
|---|---|
| `make signoff` | the pump layout and its extracted netlist, then the sign-off runs of `signoff/pumps.toml` and `signoff/sugel.toml` |
| `make test` | the tests of the measurement code, the model and the testbench helpers (pytest) |

`make layout` draws the pumps into `build/gds/pumps.gds` and `make extracted` writes their extracted netlist, `make flow` runs the logic's flow and timing as the `flow` bench does (in `build/flow`), `make area` regenerates the device-area estimate `doc/area.rst`, `make sizing` regenerates the gm/ID tables, `make cases` the plant cases of the logic testbench
(15 to 20 CPU-minutes a corner), `make plots` the plots, and `make crossings` runs the blocks'
benches at the corner crossings (`benches/crossings.toml`, results in `doc/crossings.rst`)
outside CI, side by side with `make -j`. `doc/results.py` writes the datasheet's results
table, `doc/results.rst`, from the `values.csv` files that a sign-off run leaves in
`build/signoff/*/spec/`. CI runs `.ci/run`, which installs what it needs, runs both commands and
prints `signoff/pending` and its wall time.

## Contents

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE |
| `top/` | the parents `vco`, `divider` and `sugel_pll`, included by benches |
| `layout/` | the pumps' layout script, the finger merge of their extracted netlist and the layout picture's script |
| `benches/` | the `pfd` deck bench, the command benches (`sugel_bench.py`), the crossings configuration and the fitted oscillator-and-divider block of the settling run |
| `sugel/` | the bench code: kit set-up, block runs, the whole-loop run, the settling run, the sampled model and the measurements |
| `rtl/`, `tb/` | the control logic and its cocotb testbench, reset test and bench script |
| `flow/` | the logic's flow configuration, constraints and the `flow` bench script |
| `sizing/` | gm/ID and CML latch tables with the scripts that write them |
| `tests/` | tests of the measurement code and the model; `tests/cases/` the plant cases, `tests/faults/` the planted faults |
| `doc/` | datasheet with its generated results and device-area chapters, control logic, design review table, corner crossings, design failures and plots |

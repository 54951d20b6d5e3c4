# viera-pipe

viera-pipe is an 8-bit, 10 MS/s pipelined ADC hard macro for IHP SG13G2. It
digitises a rail-droop sense signal in bursts for a power manager, sleeps
between bursts with PD high, and returns to valid codes after PD falls. It runs
from one 1.2 V analog rail on sg13_lv devices, with a differential full scale
of +-0.4 V around a 0.6 V common mode.

Six identical 1.5-bit stages (flip-around MDAC, two comparators at +-Vr/4,
three-level DAC) are followed by a 2-bit flash behind the sampling network of
a seventh stage. The redundancy and add-only correction follow section III of
"A 10-b 20-Msample/s Analog-to-Digital Converter" (Lewis et al., IEEE Journal
of Solid-State Circuits, 1992), and the flip-around MDAC with early clocks for
bottom-plate sampling follows its section IV. The correction logic only adds,
so codes 0 and 255 exercise the no-change and the add path of every stage.
Every comparator fires as its stage's early phase falls, together with the
top plates, while the previous stage still holds its residue in closed loop.

```
VINP/VINN -> [stage 1] -> [stage 2] -> ... -> [stage 6] -> [sampling load + flash]
                |d1          |d2                 |d6            |d7
                +------------+-------------------+--------------+--> adc_logic -> CODE[7:0], VALID
CLK, PD  -> [phasegen] -> PH1, PH1E, PH2, PH2E and complements, CLKD, PDS, PRESET
IBIAS    -> [bias_split] -> 10 uA a stage -> [bias] -> op-amp bias, VCMI
VREFP/N  -> [ladder] -> taps 0.50 V to 0.70 V -> comparators
```

## 1. Results

RESULTS_PLACEHOLDER

## 2. Blocks

The macro is built from the leaf blocks below, each a hand-written SPICE
subcircuit on sg13_lv devices, cap_cmim and rppd. stage, flash and adc_core
join them. The stage is drawn (section 2.1); the other blocks are simulated as
schematics with estimated wire loads.

| Block | File | Contents |
|---|---|---|
| opamp | `circuits/opamp.sp` | telescopic cascode without tail device, NMOS input, boost amplifier on each cascode, switched-capacitor CMFB with PRESET |
| bias | `circuits/bias.sp` | high-swing cascode bias from 10 uA, VCMI replica, power-down switches, kick capacitors for a fast start |
| bias_split | `circuits/bias_split.sp` | cascoded NMOS mirror, IBIAS to six 10 uA sinks, power-down shunt |
| bootswitch | `circuits/bootswitch.sp` | bootstrapped NMOS switch pair with cascoded discharge |
| mdac | `circuits/mdac.sp` | flip-around Cs = Cf = 150 fF a side with dummies, bootstrapped input and flip switches, plain NMOS top-plate switches at VCMI, middle switch, break-before-make DAC decode |
| comparator | `circuits/comparator.sp` | StrongARM with input and reference pairs, NOR hold latch cleared by PD |
| ladder | `circuits/ladder.sp` | 8 x 2.5 kohm rppd string, both ends opened in sleep, stage and flash taps decoupled |
| phasegen | `circuits/phasegen.sp` | sg13g2_stdcell clock gate, two-flop wake-up count, non-overlapping PH1 and PH2 with early phases and their complements, RC-timed CLKD, PRESET |
| stage | `circuits/stage.sp` | mdac, opamp, bias and two comparators |
| flash | `circuits/flash.sp` | input switches, Cs and Cf of a seventh stage as stage 6's load, three comparators |
| adc_core | `circuits/adc_core.sp` | the macro, with reference and common-mode decoupling |

The logic `rtl/adc_logic.sv` captures the 15 decisions on CLKD, delays d1 to
d7 by 3, 2, 2, 1, 1, 0 and 0 cycles, and registers
CODE = 64 d1 + 32 d2 + 16 d3 + 8 d4 + 4 d5 + 2 d6 + d7, 4.25 cycles after the
sample. PDS clears it asynchronously. In the benches it runs in ngspice through
d_cosim, built by Verilator with ngspice's vlnggen. The design review is in
`doc/design_review.rst`, the failures met in design in `doc/design_notes.rst`,
and the block rows, mismatch runs and corner crossings in
`doc/verification.rst`.

### 2.1 Drawn stage

`layout/stage.py` draws the stage with gdstk from the kit's PCells (nmos,
pmos, cmim, rppd), made one at a time through KLayout, and wires them with
explicit paths. Each of Cs and Cf is four 25 um2 units in a common-centroid
pattern (ABBA, CDDC, DCCD, BAAB) inside a ring of 20 dummies. The op-amp input
pair is interleaved finger by finger and each comparator pair is
interdigitated. The GDS is built by `make layout` and never committed.

![stage layout](doc/stage_layout.png)

![MDAC array](doc/mdac_array.png)

## 3. Use

The commands below do the whole set-up on a fresh machine of the project's
kind. A whole-converter bench costs about 40 CPU minutes a ramp, so the
commands that run one say so before they start.

| Command | What it does |
|---|---|
| `make ramp` | builds the logic, runs the whole converter at the typical corner at 10 MHz and 20 MHz (two runs side by side, about 45 minutes), and ends by naming `build/ramp_tt.png` (codes against input) and printing the ramp's figures |
| `make test` | what CI runs: builds the logic and the layout, runs the measurement tests and `signoff run` on every configuration in `signoff/` |
| `make block BENCH=opamp_ac CORNER=ss_hot` | one block bench at one corner |
| `make bench BENCH=wake CORNER=ff_hot` | one converter bench at one corner |
| `make speed` | benchmark: a 28-cycle slice of the ramp deck at tt, printing CPU seconds a clock cycle, timepoints, iterations and the share of device load |
| `make speed_check` | a 20-sample slice at tt and ss_hot with the deck's settings and at reltol 1e-4, comparing every stage's residue |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges |
| `make mismatch_ramp` | the tt ramp with two fixed mismatch seeds |
| `make layout` | builds `build/gds/stage.gds` and the layout pictures |

The project needs these tools, which the chip machine carries: ngspice 45
with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator (through ngspice's
vlnggen), KLayout with its Python module, Magic and Netgen for extraction and
LVS, Python 3 with the packages of `requirements.txt`, and `signoff`, the
sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means every failure is on the pending list,
`signoff/pending`, which CI prints.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE |
| `layout/` | the stage's layout script, its PCell helper and picture script |
| `rtl/` | `adc_logic.sv`, alignment and add-only correction |
| `benches/` | converter benches (ramp, wake, pd, residue, stage_residue, loop, startup) and `blocks/` for block benches |
| `measure/` | Python measurement code read by the benches' post scripts |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, design notes, verification, layout pictures |
| `tests/` | measurement tests, their cases and the planted faults |

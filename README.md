# 2.4 GHz receive front end

A SKY130 hard macro that takes a 2.40 to 2.48 GHz signal at two differential 50 ohm RF pins and delivers a
10 MHz IF in quadrature, an I and a Q pair of source-follower outputs, from an LO at 2.41 GHz that comes from
outside in quadrature. The microcontroller combines the two into I + jQ and rejects the image, which lies 20 MHz
above the wanted channel, inside the band. It runs from one supply of 1.62 to 1.98 V over -40 to 85 C and is
built from nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1. The input match works at low
current: a MIM capacitor across each input device's Cgs lets Ls, Lg and Cgs + Cex resonate at 2.44 GHz and
present 50 ohms with a small device at about 0.6 mA a half. Lg is the bond wire in series with an on-chip gate
spiral, so Ct stays near 0.4 pF and the input runs at a usable fT. An `enable` pin puts the macro into
power-down, where every bias node is held at a rail.

```
 rf_p ─Lg─┬─Lgate─Cdc─┐  ┌─────┐    ┌─────────┐    ┌─────────────┐
         pad          ├──┤ lna ├─┬──┤ mixer_i ├────┤ if_buffer_i ├── if_i_p, if_i_n
 rf_n ─Lg─┴─Lgate─Cdc─┘  └──┬──┘ │  └─┬──┬──┬─┘    └──────┬──────┘   (2 pF || 10 kohm each)
                            │    │    │  │  └─ lo_i_p, lo_i_n (2.41 GHz, AC coupled)
                            │    │  ┌─┴──┴────┐    ┌─────────────┐
                            │    └──┤ mixer_q ├────┤ if_buffer_q ├── if_q_p, if_q_n
                            │       └─┬──┬──┬─┘    └──────┬──────┘   (2 pF || 10 kohm each)
                            │         │  │  └─ lo_q_p, lo_q_n (90 degrees behind lo_i)
                            │   ┌─────┴──┴───┐            │
                            │   │ mixer_bias │ one copy,  │
                            │   └─────┬──────┘ both mixers│
             ┌──────────────┴──┐      │                   │
   code[3:0]─┤   trim_mirror   │      │                   │
             └──────────────┬──┘      │                   │
             ┌──────────────┴─────────┴───────────────────┴──┐
             │       reference: beta multiplier, start-up     │
             └────────────────────────────────────────────────┘
   enable ─┤ mode_control ├─ en, en_n to every block
```

The LNA is a differential inductively degenerated cascode with spiral tank loads. Its tank feeds two identical
double-balanced Gilbert mixers, I and Q, each AC coupled from the tank with no interstage match and to its own LO
pair, with res_high_po loads and resistor current sinks; one mixer bias sets both mixers' gate and switch lines,
so that the two paths see one bias. Each IF leaves through an LVT source follower on each side. A beta-multiplier
constant-gm reference with cascoded outputs biases every block, and the LNA bias passes through a 4-bit
binary-weighted mirror whose code sits on pins. Production test reads the I and Q amplitudes at 27 C, 1.8 V and
mid code, and `frontend/trim.py` picks the code from the I reading and refuses a part whose Q reading does not
match it. Every transistor is drawn, in seven leaf cells (`layout/`, one file a cell): `lna_core`, `mixer_core`,
`trim_mirror`, `reference`, `mixer_bias`, `if_buffer` and `mode_control`. The inductors, pads, MIM capacitors
and the poly resistors outside the cells are simulated from their lumped or kit models, and no top cell places
the leaf cells yet.

![The seven drawn cells: trim_mirror on top; lna_core, mixer_core and mixer_bias; reference, if_buffer and mode_control](doc/layout.png)

## Results

Every transistor figure below comes from one whole `signoff run signoff/frontend.toml` on a clean clone of
commit 5c130f8 (its `.ci/run`), with all seven leaf cells simulated from their extracted layouts (capacitance
only) and the passives from their lumped or kit models. The testbench that made each figure is named, and model
figures say so. Corners are tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, res and cap high) and ff_hot (fast,
1.98 V, 85 C, res and cap low). Mismatch samples are at tt. Every figure is taken with `enable` high and both LO
pairs running, except those of the power-down section below. The locked rows are judged on the I path; the Q path
has rows of its own.

| Figure | Limit | Result | Worst at | Testbench |
|---|---|---|---|---|
| Conversion gain, mid code, typical | at least 14 dB | 19.85 dB (Q path 19.85 dB) | tt | `chain` |
| Conversion gain after trim, corners (1.62 and 1.98 V by -40 and 85 C each) | at least 14 dB | 19.57 to 20.35 dB | ss_cold | `trim` |
| Conversion gain after trim, 8 mismatch samples | at least 14 dB | 19.57 to 20.12 dB | sample 4 | `trim` |
| Q path conversion gain after trim, corners and 8 samples (own rows) | at least 14 dB | 19.55 to 20.35 dB | sample 5 | `trim` |
| Image rejection, mid code, three corners (own row) | at least 35 dB | 85.6 dB | ff_hot | `chain` |
| Image rejection of the trimmed part, corners and 8 samples, 1.62 and 1.98 V by -40 and 85 C (own row) | at least 35 dB | 45.5 dB | sample 3 | `trim` |
| Trimmed gain spread, corners and samples | at most 2 dB | 0.78 dB (untrimmed 1.93 dB) | | `trim` |
| Trimmed gain spread, corners alone (own goal) | no wider than untrimmed | narrower by 1.15 dB | | `trim` |
| S11, 2.40 to 2.48 GHz, every code | at most -8 dB | -13.9 dB | ss_cold, code 0 | `s11` |
| LNA noise figure at 2.44 GHz | at most 6 dB | 3.81 to 3.96 dB | tt | `noise` |
| LNA noise figure, 85 C, 1.62 and 1.98 V, slow and typical (own row) | at most 6 dB | 4.47 to 5.26 dB | ss_cold, 85 C, 1.62 V | `noise` |
| LNA noise figure of the trimmed part at its code, corners and samples (own rows) | at most 6 dB | 4.72 dB | ss_cold | `trim` |
| Chain IIP3, mid code (model) | at least -20 dBm | -17.97 dBm | tt | `model` |
| Chain IIP3, code 15 (model, own row) | at least -20 dBm | -18.45 dBm | tt | `model` |
| Chain IIP3, two tones of -40 dBm, at the pins (own row) | at least -20 dBm | -17.49 dBm | tt | `model` |
| Model IIP3 against the two-tone transient, as available power at the pins (own row) | within 1.5 dB | 0.79 dB | ss_cold | `model` |
| Model against transistors, conversion gain at mid code | within 1 dB | 0.13 dB | ss_cold | `model` |
| LNA stability, least mu to 100 GHz, differential and common mode, codes 0, 8 and 15 | at least 1 | 1.0061 | ss_cold, code 0 | `stability` |
| Supply power, 1.8 V, 27 C, typical, both paths | at most 5 mW | 4.75 mW | tt | `power` |
| Start-up, reference current after 10 us and 1 ms ramps over its designed value, 10 samples | at least 0.95 | 1.000 | ss_cold | `startup` |
| Least Vds - Vdsat, LNA and both mixers, LO running, 1.62 V, slow, -40 C, 10 samples, codes 0, 8 and 15 | at least 50 mV | 157.6 mV | ss_cold sample 6, code 15 | `startup`, `saturation` |
| Least Vds - Vdsat, as above, fast, 85 C, codes 0, 8 and 15 (own rows) | at least 50 mV | 135.2 mV | ff_hot, code 0 | `startup`, `saturation` |
| Start-up circuit current after the ramps, 10 samples (own row) | under 1 uA | 1.32 nA | ss_cold sample 9 | `startup` |
| Tank peak, code 8 (own row) | 2.40 to 2.48 GHz | 2.41 to 2.47 GHz | ff_hot | `lna_gain` |
| Gain rise from 1.62 to 1.98 V, typical, code 8 (own row) | at most 0.3 dB | 0.345 dB, open | tt | `trim` |
| Chain DSB noise figure (stretch, an estimate from .noise at frozen LO phases) | at most 12 dB | 9.04 to 9.18 dB | ff_hot | `chain_noise` |
| Yield at 1.62 V, -40 and 85 C, trimmed, both paths, 200 typical samples (stretch; 50 slow and 50 fast samples beside) | at least 99% | 200 of 200 (50 of 50 slow, 50 of 50 fast); gain 18.92 dB, image rejection 42.3 dB and margin 99.8 mV at worst | slow seed 42, typical seed 1, fast seed 28 | `make yield` on 5c868e1, before the four bias cells were drawn |

Drawing the reference, the mixer bias, the IF buffers and the mode control moved the chain's figures by little.
Against the clean-clone run of commit 528aff6, with three cells extracted:

| Figure | Three cells extracted (528aff6) | Seven cells extracted (5c130f8) | Testbench |
|---|---|---|---|
| Conversion gain, mid code, tt | 19.856 dB | 19.854 dB | `chain` |
| LNA noise figure, tt | 3.955 dB | 3.957 dB | `noise` |
| Image rejection, mid code, least of three corners | 86.3 dB (tt) | 85.6 dB (ff_hot) | `chain` |
| Image rejection at ss_cold | 88.1 dB | 90.6 dB | `chain` |
| Wake-up, worst of three corners and codes 3, 8 and 15 | 3.55 us | 3.59 us | `mode_change` |
| Gain rise from 1.62 to 1.98 V, tt | 0.3454 dB | 0.3450 dB | `trim` |

The image rejection at a corner without mismatch rests on a numerical residue of the transient (a gain ratio
under 0.001 dB and a phase error under 0.005 degrees), and its 2.5 dB move at ss_cold is explained in the design
notes. The chain transients also read their Fourier window from 10 ns in place of 20 ns in the later run.

Image rejection is stated in one convention (see Pins): the chain's own figure at three corners is 86 to 91 dB,
because the two paths differ only by their LO. Over mismatch samples the two paths' res_high_po loads,
degeneration and sinks set it: the least is 45.5 dB, where Q lags I by 0.59 degrees beyond quadrature. An LO pair
off quadrature by 1 degree alone limits it to about 41 dB, which the datasheet plots. The trim moves ss_cold to
code 15, tt to code 9 and ff_hot to code 4, and the samples to codes 4 to 12; ss_cold then sits at the end of the
codes' reach, 0.3 dB under typical. The mismatch samples are not those of earlier runs, because each drawn cell's
extracted devices take their own mismatch draws.

The yield run trims 200 mismatch samples of the typical process and 50 each of the slow and fast process, and
judges them at 1.62 V, -40 and 85 C (`doc/yield.rst`, `make yield` on commit 5c868e1, with three cells extracted
and the bias cells from their schematics; not rerun since they were drawn). Every sample passes. The
gains lie at least 27 standard deviations above 14 dB, and the margins about 7 above 50 mV. The image rejection
is the figure nearest its limit, 3.0 standard deviations above 35 dB at its mean of 52.6 dB (typical, -40 C),
because it rests on the mismatch between the two paths alone. Its distribution is skewed towards high values, so
the least of the 300 samples, 42.3 dB, says more than the count of standard deviations.

The planted faults are caught in the same run. With the reference's start-up kick tied to ground, in its schematic
and its layout alike, the part never wakes (`wake_up`, `mode_change`). With the mixer's degeneration resistor drawn with w and l swapped the model's
chain IIP3 falls under -20 dBm (`model`). With the trim mirror's bit NANDs tied as plain inverters, so that `en`
no longer clears the bits, the trim mirror's outputs carry 8 to 30 nA after power-down entry (`trim_off_output`,
`trim_mirror_off`). With the Q mixer's LO pins crossed, a Q path inverted against its LO, the image rejection
reads negative (`image_rejection`, `chain`).

The model takes the LNA's and the IF buffer's third-order coefficients from swept-bias runs, and the mixer's
intercept at the tank from a two-tone transient of the mixer alone. A staircase at the mixer's gates with the LO
running, the swept-bias method, read the mixer 6 to 13 dB too linear, because its third order at the RF comes
largely from the tails' products at twice the RF, which no dc run reaches (design notes, Model); it is run by
hand in the `model_staircase` testbench. The model bench runs the chain's own two-tone transient as well, and
the model agrees with it within 0.8 dB at every corner, as available power at the pins.

Every drawn cell passes DRC (the kit's KLayout deck and Magic's rules) and LVS, and holds rows of its own on its
extracted netlist at the three corners (`signoff run signoff/CELL.toml`, in the same `.ci/run` of 5c130f8):

| Cell | Row | Limit | Result | Testbench |
|---|---|---|---|---|
| `lna_core` | each input device's current over the replica's, against 12, codes 0, 8 and 15 | within 3% | 2.70% | `lna_core` |
| `mixer_core` | share of a transconductor's current that the quad steers to its output, LO static | at least 99% | 99.999% | `mixer_core` |
| `trim_mirror` | output over input current against (19 + code)/5, codes 0, 8 and 15 | within 1% | 0.89% | `trim_mirror` |
| `reference` | largest change of its three output currents from 1.62 to 1.98 V, each into its real load | at most 1.5% | 0.78% | `reference` |
| `mixer_bias` | each replica leg's current against half the mirror's 20 uA | within 3% | 2.04% | `mixer_bias` |
| `if_buffer` | follower gain at 1.98 V less at 1.62 V, 10 MHz, into 2 pF and 10 kohm | at most 0.065 dB | 0.058 dB | `if_buffer` |
| `if_buffer` | each sink's current against 80 uA at 1.62 V | within 5% | 1.13% | `if_buffer` |
| `if_buffer` | least Vds - Vdsat of either sink at 1.62 V | at least 50 mV | 532 mV | `if_buffer` |
| `mode_control` | supply current with `enable` low, fast, 85 C, 1.98 V | at most 100 nA | 36.9 nA | `mode_control` |

The datasheet is `doc/datasheet.rst`, and the yield record is `doc/yield.rst`. The open row and the top
cell not yet drawn are listed in `signoff/pending`. The crossings of the specification's ranges outside the three
corners (`make crossings`) and the design failures met on the way are in `doc/design_notes.rst`; the review
findings and the rows that cover them are in `doc/design_review.rst`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF pins, 50 ohms each to ground (100 ohms differential), through the bond wire and pad |
| lo_i_p, lo_i_n | input | I LO, 2.41 GHz, 600 mV peak differential from 50 ohms a pin, AC coupled inside |
| lo_q_p, lo_q_n | input | Q LO, as the I LO and 90 degrees behind it |
| if_i_p, if_i_n | output | I IF, into 2 pF in parallel with 10 kohm a side |
| if_q_p, if_q_n | output | Q IF, into 2 pF in parallel with 10 kohm a side |
| code0 to code3 | input | trim code, static CMOS levels; code 8 (1000) is mid code |
| enable | input | high for receive, low for power-down, a static CMOS level |
| vdd, vss | supply | 1.62 to 1.98 V |

The image-rejection convention, used everywhere in this project: the Q LO is 90 degrees behind the I LO, and
the wanted tone, below the LO, then lands at +10 MHz in Z = I + jQ (each output taken as its differential
voltage) and its image at -10 MHz. Image rejection is |Z(+10 MHz)| over |Z(-10 MHz)| for the wanted tone, read
over one Fourier window of the chain's transient (`frontend/quadrature.py`). A Q path inverted against its LO
reads negative. The gain ratio |Q|/|I| and the phase error, angle(Q/I) + 90 degrees, are printed beside it.

The LNA current is (19 + code)/27 of its nominal value, 0.70 at code 0 and 1.26 at code 15. The 19 fixed
units of the trim mirror feed the LNA's cascode line and drop through its level shift; the code units join its
gate line below the shift.

## Trim

The production reading is the differential amplitude of each IF pair in volts (peak) with a -40 dBm tone at
2.40 GHz from a 100 ohm differential source, at 27 C, 1.8 V and code 8. `frontend.trim.pick_code(reading,
q_reading)` returns the code from the I reading. A source-referred reading moves with 20 log|1 + S11| as well as
with the pin-referred gain, and a process corner moves the two in another ratio than a mismatch sample does, so
the map from reading to code comes from the model. Model runs of the three process corners and 12 mismatch
samples at 27 C and 1.8 V give 0.793 dB of gain correction per dB of reading error (a least-squares fit), and
the typical part's model gain against code turns the correction into the code whose gain lies nearest. The
procedure refuses a missing, non-finite, zero or negative reading of either pair, one whose implied correction
lies more than 1 dB beyond the codes' reach, and a part whose Q reading lies more than 0.2 dB from its I reading,
such as one with a dead Q half or a dead Q mixer. Its table, `frontend/trim_table.json`, is written by `make
trim-table`. The datasheet (`doc/datasheet.rst`) gives the procedure as production test runs it.

## Power-down

With `enable` low the macro is off. `mode_control` buffers the pin into `en` and `en_n`, and no block reads
the pin itself. Each block holds its bias nodes at a rail, because a bias line left to discharge through a
diode-connected device decays as 1/t and its current never settles:

| Block | Held off by |
|---|---|
| `reference` | vn and the start-up's kick gate at vss, vp at vdd, and a pfet in series at the top of the start-up's pull-up chain, so the pull-ups draw nothing |
| `trim_mirror` | iin at vdd, and each bit's first gate a NAND with `en`, so every unit gate is held at vdd |
| `lna` | gate and cascode lines at vss |
| `mixer_bias` (one for both mixers) | ibias and lo_bias at vdd, gate_bias at vss, and an nfet that opens the switch replica's leg |
| `if_buffer` (I and Q) | bias line at vss, and a 40/0.35 um pfet in each follower's drain |

The switch gates go to vdd rather than vss because the idle mixer outputs sit at vdd: with the gates at vss,
the running LO would put vdd plus its swing from drain to gate. When `enable` rises the start-up finds vn low
and kicks the reference. The slowest currents to settle are the LNA pair's, through its 31 kohm gate resistors
against the 7 pF DC-block node, and the mixer transconductors', through the replica that sets their gate line.

The power-down figures come from the same run of commit 5c130f8:

| Figure | Limit | Result | Worst at | Testbench |
|---|---|---|---|---|
| Supply current, enable low, LO and RF tone running (own row) | at most 1 uA | 0.219 uA (0.024 uA at tt) | ff_hot | `power_down` |
| Supply current, enable low, LO and tone off (own row) | at most 1 uA | 0.188 uA | ff_hot | `power_down` |
| Largest voltage across a switch of either quad, drain, gate and source, enable low, LO running (own row) | at most vdd | 0.66 V at 1.62 V (0.45 V at tt, 0.32 V at ff_hot) | ss_cold | `power_down` |
| Wake-up, enable rising to every current read within 2%, codes 3, 8 and 15 (own row) | at most 5 us | 1.94 to 3.59 us | ss_cold, code 15 | `mode_change` |
| Supply current after a 10 us supply ramp with enable held low (own row) | at most 1 uA | 0.194 uA | ff_hot | `mode_change` |
| Restart after a 100 ns power-down pulse (own row) | at most 5 us | 1.83 to 3.15 us | ss_cold, code 8 | `mode_change` |
| Trim mirror outputs 0.4 to 0.5 us after power-down entry, code 15 (own row) | at most 1 nA | 0.12 nA | ff_hot | `trim_mirror_off` |
| Start-up from enable, reference current over its designed value, 10 samples (own row) | at least 0.95 | 1.000 | ss_cold | `startup` |
| Start-up circuit current after the wake-up, 10 samples (own row) | under 1 uA | 1.32 nA | ss_cold sample 9 | `startup` |
| Least Vds - Vdsat, LNA and both mixers, LO running after the wake-up, 10 samples (own row) | at least 50 mV | 159.0 mV | ss_cold sample 6 | `startup` |

The wake-up reads the supply current, the reference's core and outputs, each LNA source inductor's current, both
IF buffers' sinks, the mixer bias mirror and both mixers' transconductor sink voltages, each against an operating
point with `enable` high at the designed state. The drawn cells' devices are renamed by extraction, so the bias
currents come from copies of their devices at the cells' labelled nets (`benches/sense_bias.inc`). The mixer
transconductors, I and Q alike, are the last to settle (3.59 us at ss_cold, code 15), then the supply current
(2.74 us) and the LNA's currents (2.69 us); the IF buffers' sinks settle in 0.66 us and the reference in about
0.47 us. The settled values come from the operating point and not from the transient's end, so a part that never
starts reads the whole 6 us window and fails.

## Set-up and test

The project needs ngspice with its shared library, Magic and Netgen, the SKY130 PDK under `$PDK_ROOT`, Python 3
with NumPy and the `klayout` module, GNU make, patch, and `signoff`, the sign-off command installed on the
design machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on `signoff/pending`.

On a fresh machine two commands do all the set-up and work. The first draws the cells and runs the chain
testbench at typical on the extracted cores, printing its gain:

```
make chain
```

The second runs the unit tests of the measurements and the procedure, draws the cells, and runs `signoff run`
on each configuration in `signoff/` (the chain, and the seven drawn cells with their DRC, LVS and extraction):

```
make check
```

`.ci/run` installs the packages, runs `make check`, and prints `signoff/pending`, its own CPU minutes with those of
every process it ran (bash's `times`), its wall minutes and each configuration's verdict. The CPU figure is the one
to hold, because a later machine may have two cores. CI is held to 110 CPU minutes and 25 minutes on 8 cores. A
clean clone of commit 5c130f8, with all seven cells extracted, took 110 CPU minutes and 22 minutes; by the file
times of its run folders, the trim testbench took about half of it (11 parts, nine chain transients each), the
model testbench and its planted fault about 30 minutes, and the saturation and start-up testbenches 12. A second clean clone, of commit 611ec93 (documents,
a code comment and a layout refactor that leaves every GDS byte-identical), gave the same figures in 107 CPU
minutes and 21 minutes. Earlier runs of the same work moved by up to a fifth between clean clones, so the hold
is met with little margin. The levers used: chain transients of 110 ns read
from 10 ns, the saturation, start-up, power and power-down windows at a 10 ps step, the two-tone and staircase
testbenches run by hand only, and each planted fault aimed at the one row that it must fail. Drawing the four bias
cells made each chain transient about a third longer (design notes, Testbenches).

The corners and limits in `signoff/corners.toml` and `signoff/frontend.limits.toml` are copies of the
project's lock and are never edited; `signoff lock` compares them, and refreshing them is a maintenance step. Three
longer runs stay outside CI and record their results: `make trim-table` rewrites the procedure's table, `make
crossings` reruns the crossings table, and `make yield` runs the 200-sample Monte Carlo at 1.62 V, with 50
samples each at slow and fast process, into `doc/yield.rst`. `make plots` redraws the datasheet's plots in `doc/plots/`; it needs matplotlib (`python3 -m pip
install matplotlib`), which nothing else uses. The image-rejection plot takes the chain's measured gain ratio and
phase error: `python3 scripts/plots.py irr_lo --quadrature G E`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `circuits/models/` holds the lumped spiral, bond-wire and pad models |
| `benches/` | ngspice testbenches, one analysis set a deck; `sense_devices.inc` reads saturation margins and `sense_bias.inc` bias currents from labelled nets |
| `layout/` | one klayout.db script a cell, `shapes.py` with the drawing functions they share, `draw.py` that writes them all into `build/gds`, and `picture.py` for `doc/layout.png` |
| `crossings/` | the crossing corners and the configurations that `scripts/crossings.py` runs outside CI |
| `frontend/` | measurements, the numpy model and its testbench, the trim procedure and its testbench, the yield testbench |
| `yield/` | the configuration of the yield run (200 typical, 50 slow and 50 fast samples), outside CI |
| `signoff/` | the sign-off configurations (the chain and the seven drawn cells), the locked limits and corners, and `pending` |
| `tests/` | unit tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes with the crossings table, the yield record, the layout picture and the datasheet's plots |

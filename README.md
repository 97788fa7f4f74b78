# 2.4 GHz receive front end

A SKY130 hard macro that takes a 2.40 to 2.48 GHz signal at two differential 50 ohm RF pins and delivers a
10 MHz IF at two source-follower outputs, with a 2.41 GHz LO from outside. It runs from one supply of 1.62 to
1.98 V over -40 to 85 C and is built from nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1.
The input match works at low current: a MIM capacitor across each input device's Cgs lets Ls, Lg and
Cgs + Cex resonate at 2.44 GHz and present 50 ohms with a small device at about 0.5 mA a half.

```
 rf_p ─Lg─┬─Cdc─┐  ┌─────┐ Cc ┌───────┐    ┌───────────┐
         pad    ├──┤ lna ├─||─┤ mixer ├────┤ if_buffer ├── if_p, if_n  (2 pF || 10 kohm each)
 rf_n ─Lg─┴─Cdc─┘  └──┬──┘    └─┬───┬─┘    └─────┬─────┘
                      │ ibias   │   └─ lo_p, lo_n (2.41 GHz, AC coupled)
             ┌────────┴──┐      │                │
   code[3:0]─┤trim_mirror│      │                │
             └────────┬──┘      │                │
             ┌────────┴─────────┴────────────────┴──┐
             │ reference: beta multiplier, start-up  │
             └───────────────────────────────────────┘
```

The LNA is a differential inductively degenerated cascode with spiral tank loads. It is AC coupled, with no
interstage match, into a double-balanced Gilbert mixer with res_high_po loads, and the IF leaves through an LVT
source follower on each side. A beta-multiplier constant-gm reference biases every block, and the LNA bias
passes through a 4-bit binary-weighted mirror whose code sits on pins. Production test reads one IF amplitude
at 27 C, 1.8 V and mid code, and `frontend/trim.py` picks the code.

## Results

Every figure below comes from the schematic (no block is drawn or extracted yet), from one whole
`signoff run signoff/frontend.toml` on a clean clone of commit 6158887. The testbench that
made each figure is named. Corners are tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C, res and cap high) and
ff_hot (fast, 1.98 V, 85 C, res and cap low); mismatch samples are at tt.

| Figure | Limit | Result | Worst at | Testbench |
|---|---|---|---|---|
| Conversion gain, mid code, typical | at least 14 dB | 17.40 dB | tt | `chain` |
| Conversion gain after trim, corners (1.62 and 1.98 V by -40 and 85 C each) | at least 14 dB | 16.68 to 17.87 dB | ff_hot | `trim` |
| Conversion gain after trim, 8 mismatch samples | at least 14 dB | 16.71 to 17.73 dB | sample 3 | `trim` |
| Trimmed gain spread, corners and samples | at most 2 dB | 1.19 dB (untrimmed 1.31 dB) | | `trim` |
| S11, 2.40 to 2.48 GHz, every code | at most -8 dB | -9.9 dB | ff_hot, code 15 | `s11` |
| LNA noise figure at 2.44 GHz | at most 6 dB | 4.6 to 5.4 dB | ss_cold | `noise` |
| LNA stability, least mu from 0.1 to 10 GHz | above 1 | 1.057 | ss_cold, 10 GHz | `stability` |
| Supply power, 1.8 V, 27 C, typical | at most 5 mW | 3.92 mW | tt | `power` |
| Start-up, reference current after 10 us and 1 ms ramps over its designed value, 10 samples | at least 0.95 | 1.000 | ss_cold | `startup` |
| Least Vds - Vdsat, LNA and mixer, LO running, 1.62 V | at least 50 mV | 118 mV (slow, -40 C), 135 mV (fast, 85 C) | ss_cold sample 4 | `startup` |
| Start-up circuit current after the ramps, 10 samples | under 1 uA | 1.4 nA | ss_cold | `startup` |
| Chain IIP3 | at least -20 dBm | not built yet (model) | | |
| Model against transistors, gain | within 1 dB | not built yet (model) | | |
| Chain DSB noise figure (stretch, an estimate from .noise at frozen LO phases) | at most 12 dB | 9.9 to 11.0 dB | ss_cold | `chain_noise` |

The rows still open, and the parts not built yet (layout, extraction, the model, the datasheet and the
200-sample Monte Carlo), are listed in `signoff/pending`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_p, rf_n | input | RF pins, 50 ohms each to ground (100 ohms differential), through the bond wire and pad |
| lo_p, lo_n | input | LO, 2.41 GHz, 300 mV peak a pin in antiphase from 50 ohms, AC coupled inside |
| if_p, if_n | output | IF, into 2 pF in parallel with 10 kohm a side |
| code0 to code3 | input | trim code, static CMOS levels; code 8 (1000) is mid code |
| vdd, vss | supply | 1.62 to 1.98 V |

The LNA current is (19 + code)/27 of its nominal value, 0.70 at code 0 and 1.26 at code 15.

## Trim

The production reading is the differential IF amplitude in volts (peak) with a -40 dBm tone at 2.40 GHz from a
100 ohm differential source, at 27 C, 1.8 V and code 8. `frontend.trim.pick_code(reading)` returns the code. A
source-referred reading moves with 20 log|1 + S11| as well as with the pin-referred gain, and both follow the
LNA's gm, so the procedure's table holds the typical gain and the typical pin error at every code. The
procedure returns the code that brings the part's reading back to the typical part's reading at mid code,
which restores the typical gm. It refuses a missing, non-finite, zero or negative reading, and one whose implied
error lies more than 1 dB beyond the codes' reach. Its table, `frontend/trim_table.json`, is written by
`make trim-table` from typical runs of the `lna_gain` and `chain` testbenches.

## Set-up and test

The project needs ngspice with its shared library, the SKY130 PDK under `$PDK_ROOT`, Python 3 with NumPy,
GNU make, patch, and `signoff`, the sign-off command installed on the design machine. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
`signoff/pending`.

```
apt-get install -y make patch && python3 -m pip install numpy
rsync -rl --exclude pending ../shared/lock/ .
```

The second command copies the locked corners and limits into `signoff/`; the copies are never edited.

The test command runs the unit tests of the measurements and the procedure, then `signoff run` on each
configuration in `signoff/`:

```
make check
```

`make chain` runs the chain testbench at typical and prints its gain. `.ci/run` installs the packages, runs
`make check` and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE; `circuits/models/` holds the lumped spiral, bond-wire and pad models |
| `benches/` | ngspice testbenches, one analysis set a deck |
| `frontend/` | measurements, the trim procedure and the trim testbench |
| `signoff/` | the sign-off configuration, the locked limits and corners, and `pending` |
| `tests/` | unit tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review and design notes |

# Talvo

Talvo is a 1.20 V, 5 mA low-dropout regulator hard macro in IHP SG13G2 for the
core supply of an NFC-powered sensor tag. It runs from the tag's rectified rail
(VIN, 1.8 to 3.0 V, with 10% ASK dips), drives a 300 pF on-chip cap_cmim output
capacitor, powers down on EN and raises READY once the output has been good for
eight clocks. The error amplifier's PMOS cascode load runs from VIN, so the pass
gate follows every dip of the rail and the pass device's source-gate voltage
holds (supply-referenced gate drive).

```
 VIN ─┬──────────────┬──────────────────┬───────────────────┐
      │              │                  │                   │
 EN ─►├─ talvo_bias ─┼─ pbias nbias ───►├─ talvo_ea ─ gate ►├─ talvo_pass ─┬─► VOUT 1.20 V
      │  [drawn]     │  enb bgood       │  [drawn]          │  PMOS 600/0.4 │   300 pF
      │  beta mult.  │                  │  folded cascode   │  rppd divider │
      │  + start-up  │                  │  Cc to VOUT ◄─────┼── fb          │
      │  + headroom  │        VREF ────►│  VIN feed-forward │  pg taps      │
      │    flag      │        0.6 V     │                   │               │
      │              └─────────────────►├─ talvo_pg ◄───────┘               │
      │                                 │  comparator, arm latch ──► pg, rst_n
      │                                                                     │
 CLK 1 MHz ───────────────────────────────► talvo_seq (SystemVerilog) ──────┴─► READY
```

talvo_bias and talvo_ea are drawn by `layout/core.tcl` and simulated from
their extracted layouts in every bench. talvo_pass and talvo_pg are still
simulated from their schematics, with estimated wire loads.

## Results

The next table gives the worst figure of each row of the specification over
the typical (tt, 27 C, 2.4 V), slow_cold (ss, -40 C, 1.8 V) and fast_hot (ff,
85 C, 3.0 V) corners, from the run `signoff run signoff/talvo.toml` of the
commit that carries this table. In that run talvo_bias and talvo_ea are
simulated from their extracted layouts (capacitance only), and talvo_pass and
talvo_pg from their schematics with estimated wire loads, which is why signoff
marks each row "on the schematic".

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output voltage, 0 to 5 mA, every input, 30 mismatch samples | 1.164 to 1.236 V | 1.1950 to 1.2074 V | fast_hot, 1.8 V, samples 26 and 22 | met |
| Whole circuit with sequencer, 5 mA (function) | 1.164 to 1.236 V | 1.1996 V | slow_cold | met |
| Load-step undershoot, 0.5 to 5 mA, 1.8 V | 200 mV | 90.5 mV | fast_hot | met |
| Load-step undershoot, stretch | 120 mV | 90.5 mV | fast_hot | met |
| Load-step settling to 1% | 1 us | 0.35 us | slow_cold | met |
| READY falls over load steps at four clock phases | 0 | 0 | all | met |
| Phase margin, no load | 45 deg | 62.2 deg | fast_hot | met |
| Phase margin, 5 mA | 45 deg | 50.5 deg | slow_cold | met |
| Line step 1.8 to 2.4 V, 5 mA | 80 mV | 14.3 mV | slow_cold | met |
| READY falls over line steps at four clock phases | 0 | 0 | all | met |
| Wake-up settling to 2% | 5 us | 3.63 us | slow_cold, 5 mA | met |
| Wake-up to READY | 15 us | 12.01 us | slow_cold, no load | met |
| Wake-up overshoot | 1.30 V | 1.203 V | fast_hot, no load | met |
| Bias start-up current ratio | 0.9 | 1.00 | all | met |
| Quiescent current, typical | 350 uA | 232.3 uA | typical | met |
| Power-down current, fast_hot | 2 uA | 0.020 uA | fast_hot | met |
| Sequencer testbench and reset test (Icarus) | 0 | 0 | | met |
| Model agreement, sequencer flow | | | | not built (pending) |

Among the project's own rows, the release peak after a 5 to 0.5 mA step is
1.2993 V at fast_hot (limit 1.30 V). The supply rejection at 1.8 V is a
stretch aim of 30 dB: it is 71.4 dB at 1 kHz, 46.0 dB at 100 kHz, 29.9 dB at
1 MHz (fast_hot) and 22.9 dB at its worst over 100 Hz to 10 MHz (slow_cold).
bgood's rise on a slow input ramp is missed on the extracted bias at
slow_cold and stands in `signoff/pending`. The other project rows, the drawn
core's own rows and every open item are listed in the datasheet and in
`signoff/pending`.

The drawn core is signed off by `signoff run signoff/talvo_core.toml` (kind
analog): both blocks pass the kit's DRC deck with no error and match their
schematics in LVS. The crossings of the corner ranges and the worst-offset
run, made outside CI by `make crossings`, are recorded in
`doc/crossings.rst`.

## Set-up

```
make typical    # the whole regulator with its sequencer at the typical corner
make layout     # the drawn core in Magic, GDS under build/layout
make check      # sequencer build, Python tests, layout and signoff run on every configuration
make crossings  # crossings of the corner ranges and the worst-offset run, outside CI
```

`make plots` renews the datasheet curves in `doc/plots/`, and `make
layout-png` the layout pictures.

## Tools

The project needs ngspice 45 with XSPICE code models and Icarus Verilog 13 (for
the sequencer in d_cosim), Magic with the kit's device generators, netgen and
KLayout with its Python module (for the drawn core), the IHP SG13G2 PDK under
`PDK_ROOT`, Python 3 with NumPy and pytest (Matplotlib for the plots), and
`signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS
is signed off. The current verdict is SIGNOFF OPEN, because the rows and parts
in `signoff/pending` are not met or not built yet.

## Contents

The folders are listed in the next table.

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the analog top `talvo_ldo` |
| `rtl/` | sequencer, its d_cosim wrappers, testbench and reset test |
| `benches/` | ngspice decks and their shared source and sequencer harnesses |
| `talvo/` | Python measurement, plotting and crossings report code |
| `layout/` | Magic script of the drawn core and its GDS post-pass |
| `crossings/` | configuration of the crossings run, outside CI |
| `signoff/` | configurations, the copy of the locked limits, pending list |
| `tests/` | pytest on synthetic waveforms, planted faults in `faults/` |
| `doc/` | datasheet, design review, failure notes, plots |

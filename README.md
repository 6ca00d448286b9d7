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

The next table gives the worst figure of each row over the typical (tt, 27 C,
2.4 V), slow_cold (ss, -40 C, 1.8 V) and fast_hot (ff, 85 C, 3.0 V) corners.
Every figure comes from the schematic (no layout is drawn yet), in the run
`signoff run signoff/talvo.toml` of the commit that carries this table.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output voltage, 0 to 5 mA, every input, 30 mismatch samples | 1.164 to 1.236 V | 1.1489 V | typical, 1.8 V, sample 16 | missed (pending) |
| Whole circuit with sequencer, 5 mA (function) | 1.164 to 1.236 V | 1.1975 V | slow_cold | met |
| Load-step undershoot, 0.5 to 5 mA, 1.8 V | 200 mV | 127.5 mV | fast_hot | met |
| Load-step undershoot, stretch | 120 mV | 127.5 mV | fast_hot | missed (stretch) |
| Load-step settling to 1% | 1 us | 0.37 us | slow_cold | met |
| READY falls over load steps at four clock phases | 0 | 0 | all | met |
| Phase margin, no load | 45 deg | 53.4 deg | fast_hot | met |
| Phase margin, 5 mA | 45 deg | 68.7 deg | slow_cold | met |
| Line step 1.8 to 2.4 V, 5 mA | 80 mV | 62.5 mV | slow_cold | met |
| READY falls over line steps at four clock phases | 0 | 0 | all | met |
| Wake-up settling to 2% | 5 us | 1.75 us | slow_cold, 5 mA | met |
| Wake-up to READY | 15 us | 10.01 us | slow_cold | met |
| Wake-up overshoot | 1.30 V | 1.210 V | fast_hot, no load | met |
| Bias start-up current ratio | 0.9 | 1.00 | all | met |
| Quiescent current, typical | 350 uA | 177.5 uA | typical | met |
| Power-down current, fast_hot | 2 uA | 0.013 uA | fast_hot | met |
| Sequencer testbench and reset test (Icarus) | 0 | 0 | | met |
| Model agreement, sequencer flow | | | | not built (pending) |

The project's own rows (power-good thresholds with mismatch, pg pulse width,
input ramp, brownout, enable clear) and every open item are listed in the
datasheet and in `signoff/pending`.

## Set-up

```
make typical    # the whole regulator with its sequencer at the typical corner
make check      # sequencer build, Python tests and signoff run on every configuration
```

`make plots` renews the datasheet curves in `doc/plots/`.

## Tools

The project needs ngspice 45 with XSPICE code models and Icarus Verilog 13 (for
the sequencer in d_cosim), the IHP SG13G2 PDK under `PDK_ROOT`, Python 3 with
NumPy and pytest (Matplotlib for the plots), and `signoff`, the sign-off
command of this machine. Its last line is the verdict, and only SIGNOFF PASS
is signed off. The current verdict is SIGNOFF OPEN, because the rows and parts
in `signoff/pending` are not met or not built yet.

## Contents

The folders are listed in the next table.

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the analog top `talvo_ldo` |
| `rtl/` | sequencer, its d_cosim wrappers, testbench and reset test |
| `benches/` | ngspice decks and their shared source and sequencer harnesses |
| `talvo/` | Python measurement and plotting code |
| `signoff/` | configuration, the copy of the locked limits, pending list |
| `tests/` | pytest on synthetic waveforms, planted faults in `faults/` |
| `doc/` | datasheet, design review, failure notes, plots |

# stailgm

A four-quadrant analog multiplier hard macro on SKY130 for a power-gated analog inference tile. Two extended
long-tail pair (ELTP) transconductors (Ismail, ElMeteny and Soliman, "A new family of highly linear CMOS
transconductors based on the current tail differential pair", Microelectronics Journal 30, 1999, sections 2.2
and 4) are steered by a PMOS control quad as in a folded Gilbert cell. Each ELTP is two nfet_01v8_lvt pairs that
share the input through a res_high_po averaging network, so each pair sees X/2. Around them: a PMOS-degenerated
beta-multiplier reference with start-up and a fast-settle path, low-voltage cascode PMOS output mirrors with
level-shifted inputs, a PMOS header, an output clamp and a SystemVerilog wake sequencer.
Supply 1.62 to 1.98 V, 0 to 85 C; X and Y are each +-200 mV differential; the output is the difference of two
currents into the summing column's NMOS diodes.

```
 VDD ─[header, pfet_01v8_hvt]─ VDDA                                   VDD_LOGIC ─ wake sequencer
                                │                                     CLK, EN ─► OR-type clock gate,
  reference: beta multiplier, start-up, MIM filter,                              2-flop sync, counter,
  fast-settle path while FAST ─► NBIAS, PBIAS                         release flop, READY 2 edges on
                                │                                                 │ SLEEP FAST CLAMP READY
  YP,YN ─► PMOS quad (2.5 kOhm degeneration), tail IP from PBIAS                  │
             │ into cell B tails      │ into cell A tails   (sinks IT from NBIAS)
  XP ─ Ravg ─ XM ─ Ravg ─ XN   ELTP cell A: pairs (XP,XM) (XM,XN); cell B the same
                     │ DP, DN: drains cross-coupled, DP - DN = B - A
  2 x LV cascode PMOS mirror, input level-shifted by an NMOS follower (local loop, 0.35 pF MIM)
        OUTP ◄──┘        └──► OUTN        (clamp OUTP-OUTN until release)
```

## Results

From `signoff run` of each configuration on the final circuits of this change, run in the work tree on 8 cores
(core 18 min, fs 13 min, macro about 35 min, the three at once); the clean-clone CI run of this commit is not quoted
here. Netlists: the ELTP core drawn (layout/stailgm_eltp.tcl) and simulated extracted with capacitance; the
other blocks transistor schematics from xschem with junction areas and estimated wire loads; the sequencer's
kit cells extracted from the kit layout. "Model" rows are the Verilog-A model, characterised from block
simulations at the same corner. Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold); ss 1.62 V 85 C; ff, fs
1.98 V 85 C (hot). Margin is at the worst corner, against the limit.

| row | limit | tt | ss_cold | sf_cold | fs_cold | ss_hot | ff_hot | fs_hot | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| linearity (% FS) | 1 | 0.23 | 0.75 | 0.82 | 0.81 | 0.73 | 0.92 | 0.89 | 8% | met |
| linearity_margin, stretch (% FS) | 0.7 | 0.23 | 0.75 | 0.82 | 0.81 | 0.73 | 0.92 | 0.89 | -31% | stretch: met at tt only |
| core_linearity, core alone (% FS) | 1 | 0.54 | 0.76 | 0.83 | 0.83 | | 0.32 | | 17% | met |
| core_linearity_mismatch, 30 seeds (% FS) | 1 | 0.45-0.72 | | | 0.66-1.15 | | | | -15% | pending (6 of 30 over at fs_cold) |
| linearity_mismatch, 8 seeds (% FS) | 1 | 0.18-0.99 | | | | | | | 1% | met, thin |
| multiply (5 x 5 grid error, % FS) | 2 at tt, 3 | 3.20 | 0.72 | 0.58 | 2.11 | 3.28 | 4.02 | 4.15 | -60% tt, -38% fs_hot | pending |
| bandwidth (MHz) | >= 20 | 142 | 115 | 114 | 113 | 108 | 160 | 142 | 5.4x | met |
| headroom, worst VDS - Vdsat (mV) | >= 50 | 56 | -4 | -45 | -35 | 10 | -78 | -180 | | pending: mirror input cascode hot |
| wake-up, worst of 4 EN phases (ns) | 500 (stretch 200) | 162 | 163 | 162 | | 163 | 162 | | 67% (19% stretch) | met, stretch met |
| output error from READY on (% FS) | 1 | 0.09 | 0.14 | 0.11 | | 0.15 | 0.08 | | 85% | met |
| power-down current (nA) | 250 | | | | | | 5.8 | | 98% | met |
| active current (uA) | 400 | 369 | | | | | | | 7.7% | met |
| feedthrough, 3-sigma of 30 seeds (% FS) | 3 | -1.52 / +1.65 | | | | | | | 45% | met |
| THD, 1 MHz, 300 mVpp (dBc) | -40 (stretch -50) | -64.3 | | | | | | | 24 dB | met, stretch met |
| start-up: reference over on-state, worst | 0.95..1.05 | 0.99995 | 0.99994 | 0.99994 | | 0.99995 | 0.99995 | | 99.9% | met |
| mirror-loop phase margin, worst of 18 cases (deg) | >= 60 | 68.6 | 69.6 | 70.4 | | 71.5 | 70.5 | | 14% | met |
| model against transistors, full scale (%) | +-3 | +0.17 | +0.38 | +0.62 | | -0.05 | -0.14 | | 79% | met |
| model grid error (% FS) | 3 | 2.57 | 0.54 | 0.85 | | 2.74 | 3.45 | | -15% | pending (follows the transistors' grid) |
| sequencer bench around the model: failed checks | 0 | 0 | | | | | | | | met |
| sequencer reset: x or z outputs | 0 | 0 | | | | | | | | met |
| sequencer flow: route DRC violations | 0 | 0 | | | | | | | | met |
| sequencer slack slow / fast (ns) | >= 0 | 0.607 / 0.120 | | | | | | | | met |
| project: p+ forward bias over a wake and a sleep (mV) | 300 | | 141 | | | | 188 | | 37% | met |
| project: power-up in the legal order: reference ratio / output error (% FS) / p+ forward bias asleep (mV) | 0.95..1.05 / 1 / 100 | | 1.000 / 0.14 / 0 | | | | 1.000 / 0.08 / 0 | | 86% (output error) | met |

Rows marked pending are listed in signoff/pending with their best figures and reasons; the configurations end
SIGNOFF OPEN, not PASS. The linearity row is met at all seven corners with 8% margin at ff hot, not the 30% aimed
at: the design notes (doc/design_notes.rst, "The core linear by itself") record twelve attempts over pair size,
quad tail and degeneration, and the analysis: the quad's full-steer voltage follows the beta multiplier's 1/mu_p
(about +25% from 0 to 85 C), so the steered-off cell is cut off cold and keeps 2-4 uA hot, and no point of those
knobs met the core alone, linearity and the grid error together. The chosen point keeps the specification's main
figure and the core alone; the grid error (a locked row that was met before the pairs were resized) is pending.
`make linearity-mismatch` (30 samples at tt and sf_cold) was not run in this change: no result is recorded yet.

The drawn core (signoff/stailgm_core.toml): no DRC violation (KLayout deck and Magic's full rules), LVS match
(16 devices with the dummies). Planted faults (3 of 4 caught in the macro run, the fourth pending), each a patch in tests/faults applied to a copy: startup_gate_vdda
(start-up injector's gate on VDDA) fails startup_injector; b_tail_fingers (cell B's sinks with 8 fingers) aims at
model_multiply, which the design now misses itself, so that fault stands pending; terminal_count and
ready_from_release fail sequencer_bench; core_drain_swap fails the core's LVS (caught in this run). The plots in
doc/ (doc/plots.py) are from the earlier design and were not remade; doc/eltp_layout.png is the new core.

## Commands

    make test                               # builds everything and runs the measurement tests (pytest)
    signoff run signoff/stailgm_core.toml   # the drawn core: DRC, LVS, its rows on the core alone
    signoff run signoff/stailgm.toml        # the macro's sign-off at its five corners
    signoff run signoff/stailgm_fs.toml     # the macro's signal-path rows at fs cold and fs hot (all three: make signoff)
    make linearity-mismatch                 # 30 mismatch samples of the macro's linearity at tt and sf_cold (not in CI)

`signoff` is the project's sign-off command and a required tool, with ngspice 45 (with d_cosim and Icarus's
libvvp), xschem, Magic, OpenVAF, Yosys (read_slang built in), Icarus Verilog, OpenROAD with its flow scripts,
and the SKY130 kit under PDK_ROOT; Python 3 with numpy and pytest. The datasheet's pictures are made by
doc/plots.py (matplotlib) and doc/layout_png.py (the klayout module), which CI does not run. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is on the pending
list. `.ci/run` installs what is missing, builds from source, runs `make test` and the sign-off.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf cells: reference, ELTP core, Y steering, mirror, cascode bias, header, clamp |
| layout/ | the ELTP core's layout, a Magic Tcl script |
| model/ | the Verilog-A model and its block-simulation decks |
| spice/stailgm.spice | the top level |
| rtl/, seq/ | the wake sequencer, its synthesis, Icarus benches and OpenROAD flow |
| benches/ | ngspice decks, one for each row |
| stailgm_meas/ | measurement code (fits, grid error, THD, band exit, phase margin), the model and sequencer benches |
| tests/ | pytest tests of the measurement code; tests/faults: planted faults |
| signoff/ | the three sign-off configurations (signoff/macro.toml holds the cells and benches that both macro configurations share), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |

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
  YP,YN ─► PMOS quad (1.7 kOhm degeneration), tail IP from PBIAS                  │
             │ into cell B tails      │ into cell A tails   (sinks IT from NBIAS)
  XP ─ Ravg ─ XM ─ Ravg ─ XN   ELTP cell A: pairs (XP,XM) (XM,XN); cell B the same
                     │ DP, DN: drains cross-coupled, DP - DN = B - A
  2 x LV cascode PMOS mirror, input level-shifted by an NMOS follower (local loop, 0.86 pF MIM); cascode bias from a replica leg
        OUTP ◄──┘        └──► OUTN        (clamp OUTP-OUTN until release)
```

## Results

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it) on commit 6317d8f, on 8 cores with the
three configurations at once: 31 minutes (the macro configuration runs 22 minutes of rows and 9 of planted
faults). All three ended SIGNOFF PASS, with signoff/pending empty. The figures are from each configuration's
build/signoff/NAME/spec/values.csv; later commits change only documents.
Netlists: the ELTP core drawn (layout/stailgm_eltp.tcl) and simulated extracted with capacitance; the other
blocks transistor schematics from xschem with junction areas and estimated wire loads; the sequencer's kit cells
extracted from the kit layout. "Model" rows are the Verilog-A model, characterised from block simulations at the
same corner. Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold); ss 1.62 V 85 C; ff, fs 1.98 V 85 C (hot).
Margin is at the worst corner, against the limit.

| row | limit | tt | ss_cold | sf_cold | fs_cold | ss_hot | ff_hot | fs_hot | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| linearity (% FS) | 1 | 0.44 | 0.57 | 0.66 | 0.63 | 0.39 | 0.34 | 0.36 | 34% | met |
| linearity_margin, stretch (% FS) | 0.7 | 0.44 | 0.57 | 0.66 | 0.63 | 0.39 | 0.34 | 0.36 | 5% | stretch: met |
| core_linearity, core alone (% FS) | 1 | 0.43 | 0.56 | 0.66 | 0.59 | | 0.29 | | 34% | met |
| core_linearity_mismatch, 30 seeds (% FS) | 1 | 0.41-0.56 | | | 0.55-0.79 | | | | 21% | met |
| linearity_mismatch, 8 seeds (% FS) | 1 | 0.44-0.56 | | | | | | | 44% | met |
| multiply (5 x 5 grid error, % FS) | 2 at tt, 3 | 0.70 | 1.01 | 0.83 | 2.00 | 2.10 | 0.56 | 1.26 | 65% tt, 30% ss_hot | met |
| y_law, stretch: Y swept at X = +200 mV (% FS) | 2 | 5.26 | 3.37 | 2.99 | 6.50 | 5.15 | 5.13 | 4.66 | -225% | stretch: missed (see below) |
| bandwidth (MHz) | >= 20 | 69 | 60 | 59 | 59 | 50 | 73 | 74 | 2.5x | met |
| headroom, worst VDS - Vdsat (mV) | >= 50 | 86 | 68 | 70 | 68 | 96 | 102 | 54 | 8% | met |
| wake-up, worst of 4 EN phases (ns) | 500 (stretch 200) | 162 | 163 | 163 | | 163 | 162 | | 67% (18% stretch) | met, stretch met |
| output error from READY on (% FS) | 1 | 0.03 | 0.38 | 0.36 | | 0.15 | 0.01 | | 62% | met |
| power-down current (nA) | 250 | | | | | | 5.8 | | 98% | met |
| active current (uA) | 400 | 345 | | | | | | | 14% | met |
| feedthrough, 3-sigma of 30 seeds (% FS) | 3 | -1.72 / +1.71 | | | | | | | 43% | met |
| THD, 1 MHz, 300 mVpp (dBc) | -40 (stretch -50) | -56.0 | | | | | | | 16 dB | met, stretch met |
| start-up: reference over on-state, worst | 0.95..1.05 | 0.9999 | 0.9999 | 0.9999 | | 0.9999 | 1.0000 | | 99.9% | met |
| mirror-loop phase margin, worst of 18 cases (deg) | >= 60 | 65.8 | 66.5 | 67.0 | | 68.2 | 65.5 | | 9% | met |
| model against transistors, full scale (%) | +-3 | -0.17 | -0.01 | +0.01 | | -0.18 | -0.29 | | 90% | met |
| model grid error (% FS) | 3 | 0.57 | 1.02 | 0.57 | | 1.72 | 0.54 | | 43% | met |
| sequencer bench around the model: failed checks | 0 | 0 | | | | | | | | met |
| sequencer reset: x or z outputs | 0 | 0 | | | | | | | | met |
| sequencer flow: route DRC violations | 0 | 0 | | | | | | | | met |
| sequencer slack slow / fast (ns) | >= 0 | 0.607 / 0.120 | | | | | | | | met |
| project: p+ forward bias asleep (mV) | 100 | | 0 | | | | 0 | | | met |
| project: p+ forward bias over a wake and a sleep (mV) | 300 | | 0.9 | | | | 19 | | 94% | met |
| project: power-up in the legal order: reference ratio / output error (% FS) / p+ forward bias asleep (mV) | 0.95..1.05 / 1 / 100 | | 1.000 / 0.38 / 0 | | | | 1.000 / 0.014 / 0 | | 62% (output error) | met |

Rows and benches added after that run, each from `signoff sim` at the corner named (core extracted, other blocks
schematic), not yet from a clean-clone run:

| row or bench | limit | figure | status |
|---|---|---|---|
| plane: X ramped at 17 Y levels, fit k X Y + a X + b Y + c (% FS) | 2 at tt, 3 | tt 5.57; ss_cold 4.01, sf_cold 3.66, ss_hot 5.73, ff_hot 4.30, fs_cold 5.38, fs_hot 4.85 | pending |
| plane_mismatch, 10 seeds at tt (% FS) | 2 | 4.84-9.24 | pending |
| plane_margin, stretch (% FS) | 1 | as plane | stretch: missed |
| offset_mismatch, stretch: out at X = Y = 0, 30 seeds, mean -+ 3 sigma (% FS) | +-5 | -14.1 / +14.4 | stretch: missed |
| active current, the macro's pins alone (uA) | 400 | tt 283.1 (the column's own supply 61.5 apart) | met |
| power-down current (nA) | 250 | ff_hot 5.48 | met |
| wake-up: READY's delay after EN, worst of 4 EN phases (ns) | | tt 200.8 (output 162.3) | figure |
| supply: full scale per volt over 1.62-1.98 V, stretch (%/V) | +-25 | tt +10.3 (16.87 / 17.23 / 17.51 uA) | stretch: met |
| noise, .noise estimate, X = Y = +200 mV: 1 kHz / 100 kHz / 1 MHz (pA/sqrt(Hz)), rms 1 kHz-20 MHz (nA), SNR (dB) | SNR >= 40, stretch | tt 118.9 / 16.5 / 8.8, 32.4 nA, 54.5 dB (X = Y = 0: 59.9 / 7.9 / 6.0, 27.2 nA) | stretch: met |

30 mismatch seeds of the macro's linearity (`make linearity-mismatch`, not in CI; run on commit 6317d8f's sources
in a work tree, schematic top level with the core extracted): tt 0.44-0.67% FS, sf cold 0.30-0.97%, none over
1% (sf cold with MT W=103: 0.46-0.97%). Before the output mirror devices were enlarged (W=16 L=0.5) the same
target read tt 0.44-0.79% and sf cold 0.47-1.12%, 3 of 30 over.

What changed in this revision (doc/design_notes.rst, "Linearity under mismatch"):

- The pairs are W=3 L=2.75 (L=2 before): more overdrive for the core's linearity and for matching. The core alone
  meets 0.7% FS at every corner, and its 30 seeds at fs cold stay under 0.79%.
- The quad tail is W=104 L=0.9: its shorter channel makes IT/IP fall faster with temperature, which the longer
  pairs' Y law needs. At 1.62 V hot it gives less, and ss_hot keeps the worst grid error (2.10% FS against 3; W=103
  left 2.84%).
- The output mirror devices MIN/MOUT are W=24 L=0.75 (18 um2, 8 before). Their VT mismatch carried most of
  the macro's linearity spread. The mirror loop's compensation went from 0.5 to 0.86 pF to hold its phase
  margin, and the X bandwidth fell from 78-115 to 50-74 MHz.
- The benches' operating point could land with READY high but FAST on and the clamp shut (one sf cold mismatch
  sample). The release flop's D and its gates now get nodesets, and the DC-started benches stop with an error in
  that state.
- The model's ELTP block is characterised over tail currents up to twice the macro's. Its law's residual fell from
  0.69% to 0.32% FS at worst, and its guard went from 0.75% to 0.5%.

Open, not rows:
- Margins thinner than 30%: headroom 8% (the strong cell's sinks at fs hot), stability 9%, active current 14%,
  core mismatch 21%; linearity_margin (stretch) 5%. The grid error at ss hot has 30%.
- The grid samples Y at 0, +-100 and +-200 mV only. Between those points the Y law bends: a Y sweep at X = +200 mV
  deviates from its best-fit line by 3.0-6.5% FS (stretch row y_law; 2.6-5.3% with MT W=103, 2.6-4.6% with the
  L=2 pairs). No point of the steering tried holds it under 3% at every corner (design notes).
- The grid point is narrow against mismatch. A review ran 10 seeds at tt (L=2 pairs) and found the grid error,
  after trim, between 1.1% and 4.1% FS. No row runs the grid with mismatch, and it was not re-run for these sizes.
- The static output offset at X = Y = 0 (mirror devices of 18 um2): 30 seeds at tt give -11.0 to +8.2% FS,
  sigma 4.76% (stretch row offset_mismatch, +-5% at 3 sigma: missed).
- The bias reference's small devices (W=4 L=1, W=10 L=1) spread the tail current by 7.5% sigma at fs cold. They
  were not upsized: their gate is on the wake-up path.

The drawn core (signoff/stailgm_core.toml): no DRC violation (KLayout deck and Magic's full rules), LVS match
(16 devices with the dummies). Planted faults, each a patch in tests/faults applied to a copy, all caught in
the runs above:
- startup_gate_vdda (the start-up injector's gate on VDDA) fails startup_injector.
- b_tail_fingers (cell B's sinks with 16 fingers instead of 20) fails model_multiply.
- terminal_count and ready_from_release fail sequencer_bench.
- core_drain_swap fails the core's LVS.

The transfer plots in doc/ (doc/plots.py) are from an earlier design and were not remade. doc/eltp_layout.png is
the drawn core at the present sizes (doc/layout_png.py).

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

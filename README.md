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

From `signoff run signoff/stailgm.toml` in the clean-clone CI run of this design (`.ci/run` on commit
1e2d3ea, whose circuits, benches and configuration this commit keeps): SIGNOFF PASS for stailgm and for
stailgm_core; the whole run took 20 minutes on 8 cores.
Netlists: the ELTP core drawn (layout/stailgm_eltp.tcl) and simulated extracted with capacitance; the other
blocks transistor schematics from xschem with junction areas and estimated wire loads between blocks; the
sequencer's kit cells extracted from the kit layout. "Model" rows are the Verilog-A model, characterised from
block simulations at the same corner. Corners: tt 1.8 V 27 C; ss 1.62 V 0 C; sf 1.62 V 0 C; ss 1.62 V 85 C;
ff 1.98 V 85 C.

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| multiply (5 x 5 grid error, % FS) | 2 at tt, 3 | 0.75 | 0.82 | 1.05 | 0.92 | 1.21 | core extracted | met |
| linearity (deviation, % FS) | 1 | 0.17 | 0.84 | 0.98 | 0.72 | 0.99 | core extracted | met, thin at sf_cold, ff_hot |
| bandwidth X to out (MHz) | >= 20 | 145 | 118 | 116 | 112 | 165 | core extracted | met |
| wake-up, worst of 4 EN phases (ns) | 500 (stretch 200) | 162 | 163 | 163 | 163 | 162 | core extracted | met, stretch met |
| power-down current (nA) | 250 | | | | | 5.8 | core extracted, kit cells extracted | met |
| active current (uA) | 400 | 377 | | | | | core extracted | met |
| feedthrough at Y = 0, 3-sigma of 30 seeds (% FS) | 3 | -1.66 / +1.86 | | | | | core extracted, mismatch | met |
| THD, 1 MHz, 300 mVpp (dBc) | -40 (stretch -50) | -55.4 | | | | | core extracted | met, stretch met |
| start-up: reference over on-state, worst (ratio) | 0.95..1.05 | 0.99995 | 0.99994 | 0.99994 | 0.99995 | 0.99995 | core extracted | met |
| start-up injector left (% of reference) | 1 | 2e-6 | 2e-7 | 9e-7 | 4e-5 | 9e-5 | core extracted | met |
| mirror-loop phase margin, worst of 18 cases (deg) | >= 60 | 68.3 | 69.6 | 70.3 | 71.1 | 69.6 | core extracted | met |
| model against transistors, full scale (%) | +-3 | +1.61 | +1.26 | +1.03 | +1.35 | +1.49 | model | met |
| model grid error (% FS) | 3 | 0.43 | 0.52 | 0.72 | 0.63 | 0.93 | model | met |
| sequencer bench around the model: failed checks | 0 | 0 | | | | | RTL in d_cosim, model | met |
| sequencer reset: x or z outputs | 0 | 0 | | | | | Icarus, RTL | met |
| sequencer flow: route DRC violations | 0 | 0 | | | | | OpenROAD, sky130hd | met |
| sequencer slack slow / fast (ns) | >= 0 | 0.613 / 0.122 | | | | | OpenROAD, 5% derate | met |
| project: output error from READY on (% FS) | 1 | 0.045 | 0.077 | 0.076 | 0.093 | 0.048 | core extracted | met |
| project: p+ forward bias on VDDA, asleep (mV) | 100 | | 0 | | | 0 | core extracted | met |
| project: the same over a wake and a sleep (mV) | 300 | | 162 | | | 200 | core extracted | met |

The drawn core's own configuration, `signoff run signoff/stailgm_core.toml`, passes: no DRC violation (KLayout
deck and Magic), LVS match, and row core_linearity (core alone, extracted) 0.62 / 0.95 / 0.96 / 0.53 / 0.29% FS
against 1%; the cold corners have about 5% margin.

Planted faults, each a patch in tests/faults applied to a copy: startup_gate_vdda (start-up injector's gate on
VDDA) fails startup_injector; b_tail_fingers (cell B's sinks with 8 fingers) fails model_multiply (47-56% FS);
terminal_count (off by one) fails sequencer_bench; ready_from_release (READY from the release flop) fails
sequencer_bench (READY on the release edge, the product 12% FS off at READY); core_drain_swap (two drains swapped in the drawn core) fails the core's LVS. signoff/pending is
empty.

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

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

From `signoff run signoff/stailgm.toml`; every figure is from the transistor schematic (leaf cells from xschem
with junction areas, estimated wire loads, the sequencer's kit cells extracted from the kit layout). The ELTP core
is not drawn yet, so no figure here is from an extracted layout. Rows marked pending stand in signoff/pending.

Run: `.ci/run` on a clean clone of this commit's design (`signoff run signoff/stailgm.toml`), verdict
SIGNOFF OPEN: all that failed is pending. Corners: tt 1.8 V 27 C; ss 1.62 V 0 C; sf 1.62 V 0 C; ss 1.62 V 85 C;
ff 1.98 V 85 C.

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|---|
| multiply (5 x 5 grid error, % FS) | 2 at tt, 3 | 0.78 | 0.80 | 1.03 | 0.93 | 1.22 | schematic | met |
| linearity (deviation, % FS) | 1 | 0.18 | 0.81 | 0.95 | 0.73 | 1.003 | schematic | pending: missed at ff_hot |
| bandwidth X to out (MHz) | >= 20 | 150 | 121 | 120 | 115 | 171 | schematic | met |
| wake-up, worst of 4 EN phases (ns) | 500 (stretch 200) | 162 | 163 | 163 | 163 | 162 | schematic | met, stretch met |
| power-down current (nA) | 250 | | | | | 5.2 | schematic, kit cells extracted | met |
| active current (uA) | 400 | 377 | | | | | schematic | met |
| feedthrough at Y = 0, 3-sigma of 30 seeds (% FS) | 3 | -2.05 / +1.74 | | | | | schematic mismatch | met |
| THD, 1 MHz, 300 mVpp (dBc) | -40 (stretch -50) | -55.0 | | | | | schematic | met, stretch met |
| start-up: reference over on-state, worst (ratio) | 0.95..1.05 | 0.99995 | 0.99994 | 0.99994 | 0.99995 | 0.99995 | schematic | met |
| start-up injector left (% of reference) | 1 | 2e-6 | 2e-7 | 9e-7 | 4e-5 | 9e-5 | schematic | met |
| mirror-loop phase margin, worst of 18 cases (deg) | >= 60 | 68.1 | 69.4 | 70.1 | 70.9 | 69.4 | schematic | met |
| sequencer reset: x or z outputs | 0 | 0 | | | | | Icarus, RTL | met |
| sequencer flow: route DRC violations | 0 | 0 | | | | | OpenROAD, sky130hd | met |
| sequencer slack slow / fast (ns) | >= 0 | 0.828 / 0.191 | | | | | OpenROAD, 5% derate | met |
| model agreement, model grid error | 3, 3 | | | | | | | pending: model not built |
| sequencer bench around the model | 0 | | | | | | | pending: model not built |

The planted fault startup_gate_vdda (the start-up injector's gate on VDDA) is caught by the startup_injector row.
The ELTP core's layout, the model and three planted faults are not built yet (signoff/pending). The whole run
took 16 minutes on 8 cores.

## Commands

    make test                          # builds everything and runs the measurement tests (pytest)
    signoff run signoff/stailgm.toml   # the sign-off (or: make signoff)

`signoff` is the project's sign-off command and a required tool, with ngspice 45, xschem, Yosys (read_slang
built in), Icarus Verilog, OpenROAD with its flow scripts, and the SKY130 kit under PDK_ROOT; Python 3 with numpy
and pytest. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is on the pending
list. `.ci/run` installs what is missing, builds from source, runs `make test` and the sign-off.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf cells: reference, ELTP core, Y steering, mirror, cascode bias, header, clamp |
| spice/stailgm.spice | the top level |
| rtl/, seq/ | the wake sequencer, its synthesis, Icarus benches and OpenROAD flow |
| benches/ | ngspice decks, one for each row |
| stailgm_meas/ | measurement code (fits, grid error, THD, band exit, phase margin) |
| tests/ | pytest tests of the measurement code; tests/faults: planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |

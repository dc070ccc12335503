stailgm column dot product on the structured vectors alone (the mismatch rows): the buses and every tap
* A quasi-static staircase (build/column/dot_vectors_cells.spice, from stailgm_meas.column by make all): X = 0 and
* Y = +200 mV for 1 us, then each vector held 0.4 us after a 0.1 us edge, read at the hold's end and 0.2 us into it (the
* settling figure). A DC point of the whole column takes about 35 s from the nodesets, a transient step about
* 0.2 s; the transient also keeps the sequencer's latches in their done state.
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
.include build/column/dot_vectors_cells.spice
.include benches/column_dot_run.spice
.end

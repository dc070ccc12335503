stailgm column dot product, long record: 500 fixed-seed random vectors and the structured set (make column-dot-long)
* As column_dot.sp, with the longer include build/column/dot_vectors_long.spice.
.include benches/column_fixture.spice
.include build/seq/seq_done.spice
.include benches/column_mirror_nodeset.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include build/seq/stailgm_wake.spice
.include build/column/dot_vectors_long.spice
.include benches/column_dot_run.spice
.end

"""stailgm post-processing: figures from the ngspice benches' wrdata files."""

# Deliberate bad input for tests/prototype.test: a source and a load with no element between them, which the reader must refuse naming this file and the load's line, 7.

approximation butterworth
cutoff_mhz    5

source        1
load          1

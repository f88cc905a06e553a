# Deliberate bad input for tests/mim.test: mim_unit_ff_low is missing
size mim_w_um 10
size mim_l_um 10
size mim_unit_ff_typical 206.045
size mim_unit_ff_high    234.0609

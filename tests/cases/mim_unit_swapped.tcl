# Deliberate bad input for tests/mim.test: the low and high units are swapped
size mim_w_um 10
size mim_l_um 10
size mim_unit_ff_typical 206.045
size mim_unit_ff_low     234.0609
size mim_unit_ff_high    179.9634

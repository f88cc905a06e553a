# Deliberate bad input for tests/mim.test: the typical unit carries its unit as a second value
size mim_w_um 10
size mim_l_um 10
size mim_unit_ff_typical 206.045 fF
size mim_unit_ff_low     179.9634
size mim_unit_ff_high    234.0609

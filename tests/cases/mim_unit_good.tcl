# A unit table as bin/odeladder mimunit writes it, for tests/mim.test
size mim_w_um 10
size mim_l_um 10
size mim_unit_ff_typical 206.045
size mim_unit_ff_low     179.9634
size mim_unit_ff_high    234.0609

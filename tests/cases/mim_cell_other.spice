** The cell of tests/cases/mim_cell_small.spice with twice its transconductance (Go 2m), for
** tests/mim.test: the counts of one cell must be refused for the other. The sha256 of its
** statements is 21aeadb13ac4dddb734352acf5f43c7678895c9bc2016a9dd27a912e010983ac (Python's hashlib).
.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss
Rz z vss 1k
Go o vss z vcm 2m
.ends

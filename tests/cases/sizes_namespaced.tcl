# Deliberate bad input for tests/sizes.test: a valid first size and then a namespaced Tcl command (line 4), which the reader must refuse, naming this file and line 4.

size ib1_ua          15
::tcl::dict::create a b
